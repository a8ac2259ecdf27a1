* three fingers of one device (the middle one drawn the other way round), a second device, a shorted dummy
.subckt cell d g s vdd vss
X0 d g s vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=1u pre_layout=0
X1 s g d vss sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=10u l=1u pre_layout=0
X2 d g s vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=1u pre_layout=0
X3 d g s vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=2u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=0.4p pd=3u as=0 ps=0 w=1.2u l=1.5u pre_layout=0
X5 s vss vss rppd l=40u w=0.5u
Cw0 d g 1.5e-15
.ends cell
