// ctrl_tb: self-checking Icarus bench of cunsc_ctrl (hand-written).
// The same bench runs on the RTL and on the gate netlist syn/cunsc_ctrl.v with the kit's cell models:
//   iverilog -g2012 -o ctrl.vvp tests/ctrl_tb.sv rtl/cunsc_ctrl.sv $CELLS/sg13g2_stdcell.v $CELLS/sg13g2_udp.v
//   iverilog -g2012 -o ctrl.vvp tests/ctrl_tb.sv syn/cunsc_ctrl.v  $CELLS/sg13g2_stdcell.v $CELLS/sg13g2_udp.v
// (CELLS = $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog; make -C syn test runs both).
// Checks: no unknown output after the first nanosecond; held reset (en or bias_ok low) stops clk_run,
// holds rst high and ready low; bias_ok first, EN first and both together; a release interrupted
// during the count restarts it; exactly 8 clk_run edges with rst high before ready; every clk_run pulse
// a whole clk pulse; ready drops within 3 cycles of EN or bias_ok falling. Last line: N passed, N failed;
// the exit code is non-zero on any failure.
`timescale 1ns / 1ps
module ctrl_tb;
  localparam real T = 3906.25;              // 256 kHz
  logic clk = 1'b0, en, bias_ok;           // en, bias_ok unknown until 0.5 ns
  wire  clk_run, rst, ready;
  int   passed = 0, failed = 0;
  int   nrun;                               // clk_run rising edges since the last release
  int   nrun_rst;                           // ... of them with rst high
  bit   xseen = 1'b0;
  real  t_up;

  cunsc_ctrl dut (.CLK(clk), .EN(en), .bias_ok_lv(bias_ok), .clk_run(clk_run), .rst(rst), .READY(ready));

  always #(T / 2) clk = ~clk;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // any unknown output after the first nanosecond fails (the reset test)
  always @(clk_run, rst, ready)
    if ($realtime >= 1.0 && ((^{clk_run, rst, ready}) === 1'bx)) begin
      if (!xseen) $display("unknown output at %0.1f ns", $realtime);
      xseen = 1'b1;
    end

  always @(posedge clk_run) begin
    nrun++;
    if (rst) nrun_rst++;
  end

  // every clk_run pulse is a whole clk pulse: no runt, no stretched pulse
  real t_rise;
  always @(posedge clk_run) t_rise = $realtime;
  always @(negedge clk_run)
    check($realtime - t_rise > T / 2 - 1.0 && $realtime - t_rise < T / 2 + 1.0, "clk_run pulse width");

  task automatic held(input int cycles);
    int n0;
    n0 = nrun;
    #(cycles * T);
    check(nrun == n0, "clk_run runs while held in reset");
    check(rst === 1'b1 && ready === 1'b0, "rst high and ready low while held in reset");
  endtask

  // order 0: bias_ok first; 1: EN first; 2: both together. Releases land off the clock edges.
  task automatic bring_up(input int order, input string name);
    real t_ready;
    held(4);
    case (order)
      0: begin #(1.3 * T) bias_ok = 1'b1; held(3); #(0.37 * T) en = 1'b1; end
      1: begin #(1.3 * T) en = 1'b1; held(3); #(0.61 * T) bias_ok = 1'b1; end
      default: begin #(1.49 * T) begin en = 1'b1; bias_ok = 1'b1; end end
    endcase
    t_up = $realtime;
    nrun = 0;
    nrun_rst = 0;
    fork
      begin
        @(posedge ready);
      end
      #(60 * T);
    join_any
    disable fork;
    t_ready = $realtime;
    #1.0;
    check(ready === 1'b1 && rst === 1'b0, {name, ": ready within 60 cycles"});
    check(nrun_rst == 8, $sformatf("%s: %0d clk_run edges with rst high (8)", name, nrun_rst));
    $display("%s: ready %0.2f cycles after both high, %0d clk_run edges in reset", name,
             (t_ready - t_up) / T, nrun_rst);
    #(5 * T);
    check(ready === 1'b1 && rst === 1'b0 && nrun >= nrun_rst + 5, {name, ": stays ready, clock running"});
  endtask

  // drop: which = 0 EN, 1 bias_ok; the drop lands inside a clock cycle
  task automatic drop(input int which, input string name);
    real t_dn;
    int  n0;
    #(0.23 * T);
    if (which == 0) en = 1'b0; else bias_ok = 1'b0;
    t_dn = $realtime;
    fork
      begin
        if (ready !== 1'b0) @(negedge ready);
      end
      #(3 * T);
    join_any
    disable fork;
    #1.0;
    check(ready === 1'b0 && rst === 1'b1, {name, ": ready drops within 3 cycles"});
    $display("%s: ready dropped %0.2f cycles after the fall", name, ($realtime - t_dn) / T);
    #(1 * T);
    n0 = nrun;
    #(3 * T);
    check(nrun == n0, {name, ": clk_run stopped"});
    if (which == 0) bias_ok = 1'b0; else en = 1'b0;
  endtask

  initial begin
    #0.5;
    en = 1'b0;                              // the asynchronous reset, from an unknown state
    bias_ok = 1'b0;
    #0.5;
    check(!((^{clk_run, rst, ready}) === 1'bx), "outputs known at 1 ns");
    bring_up(0, "bias_ok first");
    drop(0, "EN falls");
    bring_up(1, "EN first");
    drop(1, "bias_ok falls");
    // a release interrupted during the count restarts it
    held(2);
    en = 1'b1;
    #(10.4 * T) bias_ok = 1'b1;
    #(5.3 * T) bias_ok = 1'b0;
    check(ready === 1'b0 && rst === 1'b1, "interrupted count: still in reset");
    en = 1'b0;
    bring_up(2, "both together");
    drop(0, "EN falls");
    check(!xseen, "no unknown output after 1 ns");
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $finish_and_return(1);
    $finish(0);
  end
endmodule
