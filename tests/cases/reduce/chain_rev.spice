* chain.spice's chain listed from b to a, with its middle segment drawn the other way round
.subckt cell a b c p vss
X2 b m2 vss rppd l=10u w=0.5u
X1 m1 m2 vss rppd l=10u w=0.5u
X0 m1 a vss rppd l=10u w=0.5u
C1 c m2 3f
C0 vss m1 3f
.ends cell
