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
* Figures (crossings at VDDD/2):
*   ready_cycles     clock periods from bias_ok_lv high to READY high
*   rst_edges        rising clk_run edges while rst is high, counted from bias_ok_lv high (the count: 8)
*   ready_fall_ns    bias_ok_lv falling to READY falling
*   ready_low_v      the highest READY while bias_ok_lv is low (from 2 us, and from 20 ns after READY fell)
*   clk_run_low_v    the highest clk_run while bias_ok_lv is low (before, and after the pulse in progress at
*                    the fall has ended)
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
let vm = v(vddd)[length(v(vddd)) - 1] / 2
let tclk = 3.90625e-6
let nerr = 0
let tb = -1
let tf = -1
let tr = -1
let trf = -1
let trst = -1
meas tran tb when v(bias1)=$&vm rise=1
meas tran tf when v(bias1)=$&vm fall=1
meas tran tr when v(READY)=$&vm rise=1
meas tran trf when v(READY)=$&vm fall=1 td=$&tb
meas tran trst when v(rst)=$&vm fall=1
if (tb > 0) & (tr > tb) & (tf > tr) & (trf > tf) & (trst > tb) & (trst < tf)
  let ready_cycles = (tr - tb) / tclk
  let ready_fall_ns = (trf - tf) * 1e9
else
  echo "error: a crossing of bias_ok_lv, READY or rst was not found or out of order"
  let nerr = nerr + 1
end
* rising clk_run edges from bias_ok_lv high until rst falls; the loop ends at the first edge after rst
* falls (clk_run keeps running until bias_ok_lv falls, so that edge exists)
let rst_edges = 0
let more = 1
while (more > 0) & (nerr = 0)
  let tx = -1
  let kk = rst_edges + 1
  meas tran tx when v(clk_run)=$&vm rise=$&kk td=$&tb
  if tx < 0
    echo "error: no clk_run edge after rst fell"
    let nerr = nerr + 1
    let more = 0
  else
    if tx < trst
      let rst_edges = rst_edges + 1
    else
      let more = 0
    end
  end
  if rst_edges > 100
    let more = 0
  end
end
let r1 = -1
let r2 = -1
let c1 = -1
let c2 = -1
meas tran r1 max v(READY) from=2u to=$&tb
let trf2 = trf + 20e-9
meas tran r2 max v(READY) from=$&trf2 to=198.25u
meas tran c1 max v(clk_run) from=2u to=$&tb
meas tran c2 max v(clk_run) from=191.75u to=198.25u
if (r1 > -1) & (r2 > -1) & (c1 > -1) & (c2 > -1)
  let ready_low_v = r1
  if r2 > ready_low_v
    let ready_low_v = r2
  end
  let clk_run_low_v = c1
  if c2 > clk_run_low_v
    let clk_run_low_v = c2
  end
else
  echo "error: a level was not measured"
  let nerr = nerr + 1
end
if nerr > 0
  echo "error: $&nerr measures failed"
  quit 1
end
echo "ready_cycles = $&ready_cycles"
echo "rst_edges = $&rst_edges"
echo "ready_fall_ns = $&ready_fall_ns"
echo "ready_low_v = $&ready_low_v"
echo "clk_run_low_v = $&clk_run_low_v"
quit 0
.endc
.end
