* three rppd segments in series from a to b, joined by m1 and m2 (a third and two thirds along); a segment of
* another width beyond b; a chain through the port p stays apart
.subckt cell a b c p vss
X0 a m1 vss rppd l=10u w=0.5u
X1 m1 m2 vss rppd l=10u w=0.5u
X2 m2 b vss rppd l=10u w=0.5u
X3 b q vss rppd l=10u w=1u
X4 q c vss rppd l=5u w=1u
X5 c p vss rhigh l=10u w=0.5u
X6 p vss vss rhigh l=10u w=0.5u
C0 m1 vss 3f
C1 m2 c 3f
.ends cell
