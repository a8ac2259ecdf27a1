cunsc clock chain: control logic as kit-cell transistors through the level shifters, reset gate and clock generator
.include $ROOT/spice/cunsc.sp
.include $ROOT/spice/cunsc_ctrl_gates.sp
* rshunt 1e10 Ohm (0.33 nA a node at 3.3 V): at the whole-filter decks' 1e12 this run stops at a CLK edge.
.option rshunt=1e10 klu reltol=1e-5 trtol=50
.param tclk = 3.90625u

* SUPPLIES, CLOCK AND ENABLE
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
* EN high at 5 us
Ven en_s 0 PWL(0 0 5u 0 5.002u {vddd})
Ren en_s EN 100

* CHAIN
Xctrl CLK EN bias_ok_lv clk_run rst READY VDDD 0 cunsc_ctrl
Xlsc clk_run clk_hv clk_hvb VDDD VDD 0 cunsc_ls
Xlsr rst rst_hv rst_hvb VDDD VDD 0 cunsc_ls
Xbias VDD 0 vbn vbp vcn vcp vcno bias_ok bias_ok_lv VDDD cunsc_bias
Xclk clk_hv p1 p1b p1e p1eb p2 p2b p2e p2eb VDD 0 cunsc_clkgen
Xrg rst_hvb bias_ok reset resetb VDD 0 cunsc_rstgate

* LOADS
* wire estimates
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
* phase-line switches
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
* reset switches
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
