cunsc_bias start-up from the zero-current state, and its line sensitivity
* rshunt 1e14 Ohm (36 fA at 3.6 V) and chgtol 1e-16 keep the transient going while the core carries tens of nA
* at low VDD. Without them it stopped on 'timestep too small' at node xb2.pa1 (tt, slow, fast).
.option rshunt=1e14 chgtol=1e-16

* supplies from VDD = 0, the zero-current state
Vdd1 vdd1 0 PWL(0 0 1u {vdd})
Vdd2 vdd2 0 PWL(0 0 1m {vdd})
Vddd vddd 0 {vddd}
Vag1 ag1 0 {vdd/2}
Vag2 ag2 0 PWL(0 0 1m {vdd/2})
Xb1 vdd1 0 vbn1 vbp1 vcn1 vcp1 vcno1 ok1 oklv1 vddd cunsc_bias
Xb2 vdd2 0 vbn2 vbp2 vcn2 vcp2 vcno2 ok2 oklv2 vddd cunsc_bias

* reference copies of the core's source and cascode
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

* 1 us and 1 ms ramps
tran 10n 1.2m 0 0.2u
let iref = i(Vi1)
let vsup = v(vdd1)
set numdgt=16
wrdata startup_1us.dat vsup iref
let iref = i(Vi2)
let vsup = v(vdd2)
wrdata startup_1ms.dat vsup iref

* line sweep, copy 1
* Swept from the top, where gmin stepping finds the started state, and itl2 is raised from 50 so that every
* point converges from the one above. ngspice's transient fallback would solve a point at the ramp's own VDD
* (0 or the final value), not at the swept one.
option itl2=100
dc Vdd1 3.65 2.65 -0.05
let iref = i(Vi1)
wrdata line.dat iref
.endc
.end
