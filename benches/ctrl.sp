cunsc_ctrl: reset sequence of the control logic as kit-cell transistors
* spice/cunsc_ctrl_gates.sp (generated from the synthesised netlist) at VDDD = {vddd}; the kit's cells come with
* the deck. CLK (256 kHz, 2 ns edges, from 2 us) and EN (high from 1.5 us) through 100 Ohm. The supplies stand
* at their values from the start: with EN and bias_ok_lv low every flop is held reset, so the operating point is
* that one state (a ramp from 0 V through the cells' near-threshold region made gear integration stop with
* 'timestep too small': doc/failures). Loads as in spice/cunsc.sp: clk_run and rst each drive a cunsc_ls (on
* VDD); the subcircuit carries its own port wire estimates.
*   bias_ok_lv low until 49.55 us (12 clock periods with EN high and the clock running, longer than the
*   reset count takes: the case of VDD missing, READY must stay low), then high (off the clock edges); it falls
*   at 189.6 us, 100 ns after a rising CLK edge, so that only an asynchronous reset drops READY before the
*   next clock edge (1.85 us later). One instance only: two side by side made ngspice stop at -40 C with
*   'timestep too small' (doc/failures).
* meas/ctrl.tcl (post) reads ctrl.dat: READY's cycles, the reset count, READY's fall and the levels of READY and
* clk_run while bias_ok_lv is low.
.include $ROOT/spice/cunsc_ctrl_gates.sp
.param tclk = 3.90625u
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vclk clk_s 0 PULSE(0 {vddd} 2u 2n 2n {tclk/2 - 2n} {tclk})
Rclk clk_s CLK 100
Ven en_s 0 PWL(0 0 1.5u 0 1.502u {vddd})
Ren en_s EN 100
Vb1 b1_s 0 PWL(0 0 49.55u 0 49.552u {vddd} 189.6u {vddd} 189.602u 0)
Rb1 b1_s bias1 100
X1 CLK EN bias1 clk_run rst READY vddd 0 cunsc_ctrl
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
