cunsc_ctrl: reset sequence of the control logic as kit-cell transistors
.include $ROOT/spice/cunsc_ctrl_gates.sp
.param tclk = 3.90625u
* Supplies stand at their values from t = 0, where EN and bias_ok_lv low hold every flop reset. A ramp
* through the cells' near-threshold region stops gear with 'timestep too small'.
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
* clock and enable
Vclk clk_s 0 PULSE(0 {vddd} 2u 2n 2n {tclk/2 - 2n} {tclk})
Rclk clk_s CLK 100
Ven en_s 0 PWL(0 0 1.5u 0 1.502u {vddd})
Ren en_s EN 100
* bias_ok_lv rises after 12 clock periods, longer than the count takes, and falls 100 ns after a rising CLK
* edge, so that only the asynchronous reset can drop READY before the next edge.
Vb1 b1_s 0 PWL(0 0 49.55u 0 49.552u {vddd} 189.6u {vddd} 189.602u 0)
Rb1 b1_s bias1 100
* One instance only: two side by side stop at -40 C with 'timestep too small'.
X1 CLK EN bias1 clk_run rst READY vddd 0 cunsc_ctrl
* level shifters as loads
XLc clk_run clk_hv clk_hvb vddd vdd 0 cunsc_ls
XLr rst rst_hv rst_hvb vddd vdd 0 cunsc_ls
.control
set num_threads=1
save v(CLK) v(bias1) v(clk_run) v(rst) v(READY) v(vddd)
tran 1n 198.25u 0 100n
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata ctrl.dat v(CLK) v(bias1) v(clk_run) v(rst) v(READY) v(vddd)
.endc
.end
