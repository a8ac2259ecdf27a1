cunsc_bias start-up from the zero-current state, drawn cell with its five OTA loads
* Two copies of cunsc_bias start from VDD = 0: VDD ramps to {vdd} in 1 us (copy 1) and in 1 ms (copy 2),
* VDDD sits at {vddd}. Each copy carries five cunsc_ota on its bias lines (inputs on agnd, outputs on 2 pF),
* taken from the OTA's schematic so that only the reference is judged drawn. The current is read as a pmos
* copy of the core (gate on vbp, cascode on vcp) into a 0 V source.
* meas/startup.tcl (post) reads startup_1us.dat and startup_1ms.dat: settle_Xus_us, the time from VDD at 90 %
* until the copy is within 2 % of its value at 1.2 ms and stays there; settle_us, the worse ramp.
.include $ROOT/spice/cunsc_ota.sp
* rshunt and chgtol as in benches/startup.sp: the core carries tens of nA while VDD is low
.option rshunt=1e14 chgtol=1e-16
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

* five OTAs on each copy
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
* maximum step 0.1 us: at 0.2 us the fast corner stopped on 'timestep too small' in the 1 ms ramp (t = 494 us)
tran 10n 1.2m 0 0.1u
let iref = i(Vi1)
let vsup = v(vdd1)
set numdgt=16
wrdata startup_1us.dat vsup iref
let iref = i(Vi2)
let vsup = v(vdd2)
wrdata startup_1ms.dat vsup iref
.endc
.end
