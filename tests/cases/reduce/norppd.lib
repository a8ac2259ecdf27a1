* a resistor library that lacks rppd
.subckt rhigh 1 2 bn
+rzspec=80e-6
.ends rhigh
