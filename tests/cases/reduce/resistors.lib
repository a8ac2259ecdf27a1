* the contact figures of the kit's rppd and rhigh (resistors_mod.lib: rzspec and tc1rc), typed in for the tests
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6
+rzspec=35e-6
.model res_rppd r3_cmc
+tc1rc=-950e-6
.ends rppd
.subckt rhigh 1 2 bn
+rzspec=80e-6
+tc1rc=-2300e-6
.ends rhigh
