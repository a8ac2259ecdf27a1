cunsc_bias start-up from the zero-current state, and its line sensitivity
* Two copies of cunsc_bias, each with five cunsc_ota on its bias lines (inputs on agnd, outputs on 2 pF),
* start from VDD = 0 (the operating point at t = 0 is the zero-current state): VDD ramps to {vdd} in 1 us
* (copy 1) and in 1 ms (copy 2); VDDD is at {vddd} throughout. The reference current is read as a pmos
* copy of the core's source and cascode (gate on vbp, cascode on vcp) into a 0 V source.
* meas/startup.tcl (post) reads startup_1us.dat, startup_1ms.dat and line.dat: settle_Xus_us, the time from VDD
* at 90 % until the copy is within 2 % of its final value (at 1.2 ms) and stays there; settle_us, the worse ramp;
* line_pct_per_v, the DC change of the copy from 2.7 V to 3.6 V, in % per V of its value at 3.3 V (copy 1).
* rshunt 1e14 Ohm (36 fA at 3.6 V) and chgtol 1e-16: the core carries tens of nA while VDD is low;
* without them the transient stopped on 'timestep too small' at node xb2.pa1 (tt, slow, fast)
.option rshunt=1e14 chgtol=1e-16
* Nodesets at copy 1's started state (tt): the DC sweep's first points then converge by source stepping in the
* started state. Without them ngspice fell back to a transient operating point in mismatch samples and read
* 2.727 uA at 2.7 V for 2.740 uA (tt sample 1, 0.72 %/V for 0.19). With VDD at 0 at t = 0 the transient's
* start is the zero-current state with or without them (settle_us unchanged at tt, slow and fast).
.nodeset v(vbn1)=0.62 v(vbp1)={vdd-0.76} v(vcn1)=1.11 v(vcp1)={vdd-1.12} v(vcno1)=0.95 v(ok1)={vdd}
.nodeset v(xb1.det)={vdd-0.11} v(xb1.sun)=0 v(xb1.pa1)={vdd-0.24} v(xb1.pb1)={vdd-0.24} v(xb1.pd1)={vdd-0.1}
.nodeset v(xb1.na1)=0.38 v(xb1.nb1)=0.45 v(xb1.nr)=0.065 v(xb1.nk)=0.064
Vdd1 vdd1 0 PWL(0 0 1u {vdd})
Vdd2 vdd2 0 PWL(0 0 1m {vdd})
Vddd vddd 0 {vddd}
Vag1 ag1 0 {vdd/2}
Vag2 ag2 0 PWL(0 0 1m {vdd/2})
Xb1 vdd1 0 vbn1 vbp1 vcn1 vcp1 vcno1 ok1 oklv1 vddd cunsc_bias
Xb2 vdd2 0 vbn2 vbp2 vcn2 vcp2 vcno2 ok2 oklv2 vddd cunsc_bias
* reference copies
XMC1 c1 vbp1 vdd1 vdd1 sg13_hv_pmos w=20u l=2u ng=2
XMCC1 d1 vcp1 c1 vdd1 sg13_hv_pmos w=20u l=2u ng=2
Vi1 d1 0 0
XMC2 c2 vbp2 vdd2 vdd2 sg13_hv_pmos w=20u l=2u ng=2
XMCC2 d2 vcp2 c2 vdd2 sg13_hv_pmos w=20u l=2u ng=2
Vi2 d2 0 0
* five OTAs on each bias
XO11 ag1 ag1 o11 vdd1 0 vbn1 vbp1 vcn1 vcp1 vcno1 cunsc_ota
XO12 ag1 ag1 o12 vdd1 0 vbn1 vbp1 vcn1 vcp1 vcno1 cunsc_ota
XO13 ag1 ag1 o13 vdd1 0 vbn1 vbp1 vcn1 vcp1 vcno1 cunsc_ota
XO14 ag1 ag1 o14 vdd1 0 vbn1 vbp1 vcn1 vcp1 vcno1 cunsc_ota
XO15 ag1 ag1 o15 vdd1 0 vbn1 vbp1 vcn1 vcp1 vcno1 cunsc_ota
C11 o11 0 2p
C12 o12 0 2p
C13 o13 0 2p
C14 o14 0 2p
C15 o15 0 2p
XO21 ag2 ag2 o21 vdd2 0 vbn2 vbp2 vcn2 vcp2 vcno2 cunsc_ota
XO22 ag2 ag2 o22 vdd2 0 vbn2 vbp2 vcn2 vcp2 vcno2 cunsc_ota
XO23 ag2 ag2 o23 vdd2 0 vbn2 vbp2 vcn2 vcp2 vcno2 cunsc_ota
XO24 ag2 ag2 o24 vdd2 0 vbn2 vbp2 vcn2 vcp2 vcno2 cunsc_ota
XO25 ag2 ag2 o25 vdd2 0 vbn2 vbp2 vcn2 vcp2 vcno2 cunsc_ota
C21 o21 0 2p
C22 o22 0 2p
C23 o23 0 2p
C24 o24 0 2p
C25 o25 0 2p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd1 vdd2 vi1#branch vi2#branch
tran 10n 1.2m 0 0.2u
let iref = i(Vi1)
let vsup = v(vdd1)
set numdgt=16
wrdata startup_1us.dat vsup iref
let iref = i(Vi2)
let vsup = v(vdd2)
wrdata startup_1ms.dat vsup iref
dc Vdd1 2.65 3.65 0.05
let iref = i(Vi1)
wrdata line.dat iref
.endc
.end
