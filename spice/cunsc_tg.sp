* cunsc_tg: hv transmission gate (hand-written)
* widths from the switch RC, not the 20 kOhm limit (which allows half of them): R_on * C <= 13 ns, so
* R_on <= 6.5 kOhm on the 2 pF branches
.subckt cunsc_tg a b on onb vdd vss
* nmos: hv minimum L for the least charge; 1 um carries the low half of the range
XMN a on b vss sg13_hv_nmos w=1.0u l=0.45u ng=1
* pmos: twice the nmos width for its lower mobility; carries the high half of the range
XMP a onb b vdd sg13_hv_pmos w=2.0u l=0.45u ng=1
.ends cunsc_tg
