* cunsc_tg: hv transmission gate (hand-written)
* Limits: R_on <= 20 kOhm over AGND +- 0.9 V at slow, and the switch RC <= 5 % of the 1.85 us settling
* window (about 90 ns for 7 time constants, so R_on * C <= 13 ns: <= 6.5 kOhm on the 2 pF branches).
* The 20 kOhm limit alone would allow half this width; the RC share sets it. benches/tg.sp prints
* ron_max_kohm (5.65 at slow, 4.22 tt, 3.36 fast, schematic).
.subckt cunsc_tg a b on onb vdd vss
* nmos: hv minimum L for the least charge; 1 um carries the low half of the range
XMN a on b vss sg13_hv_nmos w=1.0u l=0.45u ng=1
* pmos: twice the nmos width for its lower mobility; carries the high half of the range
XMP a onb b vdd sg13_hv_pmos w=2.0u l=0.45u ng=1
.ends cunsc_tg
