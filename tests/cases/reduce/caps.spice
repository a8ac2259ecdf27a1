* wiring capacitances: small couplings, ground caps written both ways round, a loose resistor-body piece and
* one that a large coupling keeps
.subckt cell a b r vss
X0 a b vss vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=1u pre_layout=0
X1 a r vss rppd l=40u w=0.5u
C0 a b 0.4f
C1 a vss 2f
C2 vss b 1f
C3 a r 1.5e-15
C4 body1 vss 2.7f
C5 body1 a 0.3f
C6 body2 b 1.2f
C7 body2 vss 0.5f
Rfloat0 body1 0 1e15
Rfloat1 body2 0 1e15
.ends cell
