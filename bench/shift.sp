krait supply shift bench: the ratio at 0.9 and 1.1 of the typical supply
.param rsens=10k rref=20k
.include ../spice/krait_macro.sp
.include pins.sp
.include channel.sp

* CHANNELS
* Two independent macros in one run, at 1.08 V and 1.32 V when vdd is 1.2 V.
XLOW hil lol cxl vddl krait_channel vs={0.9*vdd} rs={rsens} rr={rref}
XHIGH hih loh cxh vddh krait_channel vs={1.1*vdd} rs={rsens} rr={rref}
VHALFL halfl 0 {0.45*vdd}
VHALFH halfh 0 {0.55*vdd}

* The run starts at the operating point with EN high and CX at 0 V, and the
* first precharge follows a short settle. The startup and conversion benches
* show the bias waking. The largest step, tmax, sets the run time. At 2 ns
* the ratio bench reads within 0.003% of 0.1 ns. The comparators' edges need the
* tight truncation-error bound, without which some mismatch samples and
* temperatures stop with "Timestep too small".
.param tmax=2n
.option trtol=1 acct
.ic v(cxl)=0 v(cxh)=0
.tran 0.2n {tstop} 0 {tmax}

* OPERATING POINT
* The supply currents at the start, and their drift until just before the
* first precharge, which shows that the operating point converged.
.meas tran idd_start_low find i(v.xlow.vsup) at=0
.meas tran idd_start_high find i(v.xhigh.vsup) at=0
.meas tran idd_settled_low find i(v.xlow.vsup) at={t1 - 1n}
.meas tran idd_settled_high find i(v.xhigh.vsup) at={t1 - 1n}
.meas tran idd_start_low_ua param='abs(idd_start_low)*1e6'
.meas tran idd_start_high_ua param='abs(idd_start_high)*1e6'
.meas tran idd_drift_pct param='max(abs(idd_settled_low/idd_start_low - 1), abs(idd_settled_high/idd_start_high - 1))*100'

* EDGES
.meas tran thsl when v(hil)=v(halfl) rise=1 td={t3}
.meas tran tlsl when v(lol)=v(halfl) rise=1 td={t3}
.meas tran thrl when v(hil)=v(halfl) rise=1 td={t7}
.meas tran tlrl when v(lol)=v(halfl) rise=1 td={t7}
.meas tran thsh when v(hih)=v(halfh) rise=1 td={t3}
.meas tran tlsh when v(loh)=v(halfh) rise=1 td={t3}
.meas tran thrh when v(hih)=v(halfh) rise=1 td={t7}
.meas tran tlrh when v(loh)=v(halfh) rise=1 td={t7}

* RATIOS
.meas tran ratio_low param='(tlsl - thsl)/(tlrl - thrl)'
.meas tran ratio_high param='(tlsh - thsh)/(tlrh - thrh)'
.meas tran error_low_pct param='abs(ratio_low/(rsens/rref) - 1)*100'
.meas tran error_high_pct param='abs(ratio_high/(rsens/rref) - 1)*100'
.meas tran shift_pct param='abs(ratio_high/ratio_low - 1)*100'

.save v(hil) v(lol) v(halfl) v(hih) v(loh) v(halfh)
.end
