cunsc clock chain: control logic as kit-cell transistors through the level shifters, reset gate and clock generator
* cunsc_ctrl (spice/cunsc_ctrl_gates.sp), both cunsc_ls, cunsc_bias, the reset gate and cunsc_clkgen as the top
* level connects them, in the whole-filter supply arrangement (VDD through 1 Ohm, VDDD through 5 Ohm, 1 nF at each
* pin; CLK and EN through 100 Ohm with 2 ns edges). Loads as in spice/cunsc.sp: the cunsc_tg switches on each
* phase line (11 on p1 and p2, 5 on p1e and p2e, their pmos on the complements), the five reset switches, and
* the wire estimates. Start: the operating point with the supplies up and EN low; EN rises at 5 us.
* meas/chain.tcl (post) reads chain.dat: reset count, READY's cycles, and non-overlap and early lead over
* eight running cycles after the reset falls.
.include $ROOT/spice/cunsc.sp
.include $ROOT/spice/cunsc_ctrl_gates.sp
* rshunt 1e10 Ohm (0.33 nA at 3.3 V): with 1e12, as the whole-filter decks have, the run stopped at the same CLK
* edge at 39.06 us (trouble with node vdd) at reltol 1e-5 and 1e-6, with maxord 1, 1 mOhm in VDD, or loaded switch
* channels (doc/failures.md)
.option rshunt=1e10 klu reltol=1e-5 trtol=50
.param tclk = 3.90625u
Vdd vdd_s 0 {vdd}
Rdd vdd_s VDD 1
Cdd VDD 0 1n
Vddd vddd_s 0 {vddd}
Rddd vddd_s VDDD 5
Cddd VDDD 0 1n
Vag ag_s 0 {vdd/2}
Rag ag_s AGND 100
Vclk clk_s 0 PULSE(0 {vddd} 0 2n 2n {tclk/2 - 2n} {tclk})
Rclk clk_s CLK 100
Ven en_s 0 PWL(0 0 5u 0 5.002u {vddd})
Ren en_s EN 100

Xctrl CLK EN bias_ok_lv clk_run rst READY VDDD 0 cunsc_ctrl
Xlsc clk_run clk_hv clk_hvb VDDD VDD 0 cunsc_ls
Xlsr rst rst_hv rst_hvb VDDD VDD 0 cunsc_ls
Xbias VDD 0 vbn vbp vcn vcp vcno bias_ok bias_ok_lv VDDD cunsc_bias
Xclk clk_hv p1 p1b p1e p1eb p2 p2b p2e p2eb VDD 0 cunsc_clkgen
Xrg rst_hvb bias_ok reset resetb VDD 0 cunsc_rstgate

* ---- loads ----
XW1 p1 0 cparasitic c=150f
XW2 p1b 0 cparasitic c=150f
XW3 p2 0 cparasitic c=150f
XW4 p2b 0 cparasitic c=150f
XW5 p1e 0 cparasitic c=150f
XW6 p1eb 0 cparasitic c=150f
XW7 p2e 0 cparasitic c=150f
XW8 p2eb 0 cparasitic c=150f
XW9 vbn 0 cparasitic c=40f
XW10 vbp 0 cparasitic c=40f
XW11 vcn 0 cparasitic c=40f
XW12 vcp 0 cparasitic c=40f
XT1_1 AGND AGND p1 p1b VDD 0 cunsc_tg
XT1_2 AGND AGND p1 p1b VDD 0 cunsc_tg
XT1_3 AGND AGND p1 p1b VDD 0 cunsc_tg
XT1_4 AGND AGND p1 p1b VDD 0 cunsc_tg
XT1_5 AGND AGND p1 p1b VDD 0 cunsc_tg
XT1_6 AGND AGND p1 p1b VDD 0 cunsc_tg
XT1_7 AGND AGND p1 p1b VDD 0 cunsc_tg
XT1_8 AGND AGND p1 p1b VDD 0 cunsc_tg
XT1_9 AGND AGND p1 p1b VDD 0 cunsc_tg
XT1_10 AGND AGND p1 p1b VDD 0 cunsc_tg
XT1_11 AGND AGND p1 p1b VDD 0 cunsc_tg
XT2_1 AGND AGND p2 p2b VDD 0 cunsc_tg
XT2_2 AGND AGND p2 p2b VDD 0 cunsc_tg
XT2_3 AGND AGND p2 p2b VDD 0 cunsc_tg
XT2_4 AGND AGND p2 p2b VDD 0 cunsc_tg
XT2_5 AGND AGND p2 p2b VDD 0 cunsc_tg
XT2_6 AGND AGND p2 p2b VDD 0 cunsc_tg
XT2_7 AGND AGND p2 p2b VDD 0 cunsc_tg
XT2_8 AGND AGND p2 p2b VDD 0 cunsc_tg
XT2_9 AGND AGND p2 p2b VDD 0 cunsc_tg
XT2_10 AGND AGND p2 p2b VDD 0 cunsc_tg
XT2_11 AGND AGND p2 p2b VDD 0 cunsc_tg
XT1e_1 AGND AGND p1e p1eb VDD 0 cunsc_tg
XT1e_2 AGND AGND p1e p1eb VDD 0 cunsc_tg
XT1e_3 AGND AGND p1e p1eb VDD 0 cunsc_tg
XT1e_4 AGND AGND p1e p1eb VDD 0 cunsc_tg
XT1e_5 AGND AGND p1e p1eb VDD 0 cunsc_tg
XT2e_1 AGND AGND p2e p2eb VDD 0 cunsc_tg
XT2e_2 AGND AGND p2e p2eb VDD 0 cunsc_tg
XT2e_3 AGND AGND p2e p2eb VDD 0 cunsc_tg
XT2e_4 AGND AGND p2e p2eb VDD 0 cunsc_tg
XT2e_5 AGND AGND p2e p2eb VDD 0 cunsc_tg
XTr_1 AGND AGND reset resetb VDD 0 cunsc_tg
XTr_2 AGND AGND reset resetb VDD 0 cunsc_tg
XTr_3 AGND AGND reset resetb VDD 0 cunsc_tg
XTr_4 AGND AGND reset resetb VDD 0 cunsc_tg
XTr_5 AGND AGND reset resetb VDD 0 cunsc_tg

.control
set num_threads=1
save v(en) v(vdd) v(vddd) v(clk_run) v(rst) v(ready) v(reset) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb)
tran 1n 81.25u 0 60n
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(en) v(vdd) v(vddd) v(clk_run) v(rst) v(ready) v(reset) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb)
.endc
.end
