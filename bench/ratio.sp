krait ratio bench: one sensor and one reference interval, edge-timed
.param rsens=10k rref=20k cpin_s=0.1p cpin_r=0.1p
.include ../spice/krait_macro.sp
.include pins.sp
.include channel.sp

XCH hi lo cx vdd krait_channel vs={vdd} rs={rsens} rr={rref} cs={cpin_s} cr={cpin_r}
VHALF half 0 {vdd/2}

* The run starts at the operating point with EN high and CX at 0 V, and the
* first precharge follows a short settle. The startup and conversion benches
* show the bias waking. The largest step, tmax, sets the run time, and 2 ns
* reads the ratio within 0.003% of 0.1 ns. The comparators' edges need the
* tight truncation-error bound, without which some mismatch samples and
* temperatures stop with "Timestep too small".
.param tmax=2n
.option trtol=1 acct
.ic v(cx)=0
.tran 0.2n {tstop} 0 {tmax}

* OPERATING POINT
* The supply current at the start, and its drift until just before the
* first precharge, which shows that the operating point converged.
.meas tran idd_start find i(v.xch.vsup) at=0
.meas tran idd_settled find i(v.xch.vsup) at={t1 - 1n}
.meas tran idd_start_ua param='abs(idd_start)*1e6'
.meas tran idd_drift_pct param='abs(idd_settled/idd_start - 1)*100'

* EDGES
.meas tran ths when v(hi)=v(half) rise=1 td={t3}
.meas tran tls when v(lo)=v(half) rise=1 td={t3}
.meas tran thr when v(hi)=v(half) rise=1 td={t7}
.meas tran tlr when v(lo)=v(half) rise=1 td={t7}

* FIRST PRECHARGE
* CX starts from 0 V, so this is the longest time HI takes to fall after
* PRE rises, which the control's CX-short check must allow for.
.meas tran thpre when v(hi)=v(half) fall=1 td={t1}
.meas tran precharge_hi_ns param='(thpre - t1)*1e9'

* RATIO
.meas tran interval_s_ns param='(tls - ths)*1e9'
.meas tran interval_r_ns param='(tlr - thr)*1e9'
.meas tran error_signed_pct param='((tls - ths)/(tlr - thr)/(rsens/rref) - 1)*100'
.meas tran error_pct param='abs(error_signed_pct)'

.save v(hi) v(lo) v(half) v(cx)
.end
