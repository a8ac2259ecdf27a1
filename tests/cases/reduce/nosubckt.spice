* no subcircuit
X0 d g s vss sg13_hv_nmos w=10u l=1u
