.subckt cell d g s vss
X0 d g s vss sg13_hv_nmos ad=1p w=10u l=1u oops
.ends cell
