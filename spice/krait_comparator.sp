* krait_comparator
.subckt krait_comparator VDD VSS INP INM IBN IBP EN OUT

* PAIR SELECT
* INM sits at 0.75 VDD in HI and at 0.25 VDD in LO. hsel is high in HI, which
* keeps the NMOS tail and opens the PMOS one, and the reverse in LO. The idle
* pair has no gain at that threshold, and with its tail running it would draw
* its whole current whenever CX is away from the threshold.
XMS1P hselb INM VDD VDD sg13_lv_pmos w=0.15u l=0.13u ; INM is a threshold off either rail, crowbar stays in nA
XMS1N hselb INM VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMS2P hsel hselb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMS2N hsel hselb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* NMOS INPUT PAIR
* Current sources use unit fingers (1u NMOS, 2u PMOS at l=1u). A wide single
* finger does not share the unit's threshold, so it does not copy its current.
XMTN tn IBN VSS VSS sg13_lv_nmos w=4u l=1u ng=4 ; 10 uA
XMSN tailn hsel tn VSS sg13_lv_nmos w=2u l=0.13u ; full gate drive, small drop
XMN1 pfold INP tailn VSS sg13_lv_nmos w=4u l=0.13u ; 5 uA a side
XMN2 psrc INM tailn VSS sg13_lv_nmos w=4u l=0.13u

* PMOS INPUT PAIR
XMTP tp IBP VDD VDD sg13_lv_pmos w=18u l=1u ng=9 ; 22.5 uA
XMSP tailp hsel tp VDD sg13_lv_pmos w=8u l=0.13u ng=2 ; small drop, the tail has little headroom at slow
* gm_p is three times gm_n at tt. The pair stays under 60 um of gate so that
* its charge drawn from the VL tap stays small.
XMP1 nfold INP tailp VDD sg13_lv_pmos w=24u l=0.13u ng=6
XMP2 nsnk INM tailp VDD sg13_lv_pmos w=24u l=0.13u ng=6

* PAIR LOADS AND FOLDING MIRRORS
* Every mirror is 1:1, so X takes the whole differential current of the pair.
* For a given gm times mirror ratio this needs half the tail current of a
* 1:2 mirror, and the current X draws from the clamp at rest stays the same.
* Every diode whose copy lands on a far node is cascoded like its copy, so
* diode and copy see the same drain voltage. An uncascoded fold mirror runs
* high at the fast corner and moves LO's trip point by millivolts.
XDPS psd psrc VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XDPSC psrc pcas psd VDD sg13_lv_pmos w=8u l=0.3u ng=2
XDPF pfd pfold VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XDPFC pfold pcas pfd VDD sg13_lv_pmos w=8u l=0.3u ng=2
XMPF pfc pfold VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMPFC nsnk pcas pfc VDD sg13_lv_pmos w=8u l=0.3u ng=2
XDNS nsnk nsnk VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XDNF nfd nfold VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XDNFC nfold ncas nfd VSS sg13_lv_nmos w=4u l=0.3u ng=2
XMNF nfc nfold VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMNFC psrc ncas nfc VSS sg13_lv_nmos w=4u l=0.3u ng=2

* FOLD BLEEDS
* A standing 2.5 uA in each fold diode keeps the idle path warm. Without it
* the idle diode's drain couples below VSS as CX falls, and LO starts cold.
XMBN nfold IBP VDD VDD sg13_lv_pmos w=2u l=1u
XMBP pfold IBN VSS VSS sg13_lv_nmos w=1u l=1u

* SUMMING NODE
XMXP xpc psrc VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMXPC x pcas xpc VDD sg13_lv_pmos w=8u l=0.3u ng=2
XMXN x nsnk VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2

* TRIP REPLICA AND CLAMP BIAS
* ref sits at the trip point of the second stage (XMR matches XMG2 at the
* load current). XMD puts glo one gate drop above ref.
XMRS glo IBP VDD VDD sg13_lv_pmos w=2u l=1u
XMD glo glo ref VSS sg13_lv_nmos w=12u l=0.3u ng=12
XMR ref ref VSS VSS sg13_lv_nmos w=2u l=0.13u

* CASCODE BIAS
XMPCB pcas pcas VDD VDD sg13_lv_pmos w=1u l=1u
XMPCK pcas IBN VSS VSS sg13_lv_nmos w=1u l=1u
XMNCB ncas ncas VSS VSS sg13_lv_nmos w=0.5u l=3u ; mirror drains near 0.2 V
XMNCK ncas IBP VDD VDD sg13_lv_pmos w=2u l=1u

* CLAMP
* XMCL is 1/12 of XMD, so it passes about 0.2 uA with X at the trip point.
* At rest it holds X near 0.2 V at tt. X has no upper clamp. Above the trip
* point the pull-up copy runs into the rail and its current stops, and X comes
* back down within a few ns at precharge.
XMCL VDD glo x VSS sg13_lv_nmos w=1u l=0.3u

* SECOND STAGE
XMG2 y x VSS VSS sg13_lv_nmos w=2u l=0.13u
XMLD y IBP VDD VDD sg13_lv_pmos w=2u l=1u ; one unit
* Holds y at VDD when the bias is off, so the inverter does not float. It
* passes tens of nA while the bias runs.
XMOFF y IBN VDD VDD sg13_lv_pmos w=0.15u l=10u

* BIAS-OFF HOLDS
* EN low holds X at VSS and pcas at VDD. Left floating over a long idle, X
* drifts up to about 0.5 V and the second stage pulls y down against XMOFF.
* With the bias off, XMPCB alone holds pcas, about 0.18 V below VDD at 125 C,
* and the PMOS cascodes leak tens of nA each. Both holds follow EN and not
* the bias nodes, because a hold sensed from pcas and ncas can latch on with
* pcas at VDD while the bias runs cold.
XMXOFFP xoff EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMXOFFN xoff EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMXOFF x xoff VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPCOFF pcas EN VDD VDD sg13_lv_pmos w=0.3u l=1u

* OUTPUT INVERTER
XMIP OUT y VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN OUT y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends krait_comparator
