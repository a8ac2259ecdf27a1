// cunsc_ctrl: clock gating and reset sequence of cunsc (hand-written, synthesisable SystemVerilog).
//
// EN and bias_ok_lv together form the asynchronous reset: either low clears every flop at once, which
// raises rst and drops READY without a clock edge, and stops clk_run after the CLK pulse in progress
// (the gate's latch holds while CLK is high). The release passes a two-flop synchroniser on the
// free-running CLK, so the count starts only once both are high, in whatever order the supplies and EN
// come up. The clock gate is the kit's latch-based cell sg13g2_lgcp_1, instantiated here (not
// inferred): its latch is transparent while CLK is low, so the enable, which changes just after a
// rising CLK edge or at once on reset, never cuts or adds a clk_run pulse.
//
// Reset count: rst stays high for exactly 8 rising edges of clk_run, then READY sets and rst falls.
// Eight is the fewest with a margin of four: with rst high each integrator's reset switch closes it to
// unity gain, which takes the largest integrating capacitor (14.3 pF, reset switch at most 5.65 kOhm) from
// 0.9 V of stray charge to below 1 uV in about 1.1 us, and one clock cycle sets every sampling capacitor
// and the clock generator's phases, so two cycles do; every whole-filter run pays each cycle of the count.
// A 3-bit shift register q with one feedback bit (x^3 + x^2 + 1 with the all-zero state inserted, a de
// Bruijn sequence) passes through all 8 states from its reset state 000; the 8th state is 100, the only one
// with q[2] = 1 and q[1:0] = 0, whose decode shares the zero detect z of the feedback. READY samples that
// decode at the 8th edge.
// The count's clock cclk = clk_run OR READY stops high once READY sets (READY rises just after a
// rising edge, while clk_run is high, so cclk has no glitch), which holds the count and READY
// without enable logic and keeps them quiet while the filter runs; the OR is a kit cell, instantiated
// so that synthesis leaves the clock path alone. rst is READY's complement. The synchroniser's
// constant 1 is arst_n, which is 1 whenever its flop is out of reset (no tie cell).
`timescale 1ns / 1ps

module cunsc_ctrl (
  input  logic CLK,         // 256 kHz, VDDD logic
  input  logic EN,          // asynchronous enable, VDDD logic
  input  logic bias_ok_lv,  // from cunsc_bias: bias up and VDD present, VDDD logic
  output logic clk_run,     // gated clock to the level shifter and the clock generator
  output logic rst,         // high = integrators in reset
  output logic READY        // high once the integrators are released
);
  logic       arst_n;       // asynchronous reset, active low
  logic [1:0] sync;         // release synchroniser on CLK
  logic       cclk;         // the count's clock: clk_run until READY
  logic [2:0] q;            // count state, 000 after reset
  logic       z;            // q[1:0] == 0

  assign arst_n = EN & bias_ok_lv;

  always_ff @(posedge CLK or negedge arst_n)
    if (!arst_n) sync <= 2'b00;
    else         sync <= {sync[0], arst_n};

  // kit clock gate: GCLK = CLK & (GATE latched while CLK is low)
  sg13g2_lgcp_1 u_cg (.GCLK(clk_run), .CLK(CLK), .GATE(sync[1]));
  // the count's clock stops high once READY is set
  sg13g2_or2_1 u_cc (.X(cclk), .A(clk_run), .B(READY));

  // feedback q[2] ^ q[1] ^ (q[1:0] == 0): q[1] and the zero term never are 1 together, so
  // q[1] ^ (q[1:0] == 0) = q[1] | z
  assign z = ~(q[0] | q[1]);

  always_ff @(posedge cclk or negedge arst_n)
    if (!arst_n) begin
      q     <= 3'b000;
      READY <= 1'b0;
    end else begin
      q     <= {q[1:0], q[2] ^ (q[1] | z)};
      READY <= q[2] & z;                    // q == 3'b100: the 8th state
    end

  assign rst = ~READY;
endmodule
