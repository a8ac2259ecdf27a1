// Clock gating and reset sequence of cunsc.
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

  // EN or bias_ok_lv low clears every flop at once: rst rises and READY drops without a clock edge.
  assign arst_n = EN & bias_ok_lv;

  // The release passes two flops on the free-running CLK, so that the count starts once both inputs are high,
  // in whatever order they come. arst_n serves as the constant 1, as it is 1 whenever the flop is out of reset.
  always_ff @(posedge CLK or negedge arst_n)
    if (!arst_n) sync <= 2'b00;
    else         sync <= {sync[0], arst_n};

  // The kit's latch-based clock gate is instantiated, not inferred. Its latch is transparent while CLK is low,
  // so the enable, which changes just after a rising edge or at reset, never cuts or adds a clk_run pulse.
  sg13g2_lgcp_1 u_cg (.GCLK(clk_run), .CLK(CLK), .GATE(sync[1]));
  // The count's clock stops high once READY sets, which holds the count without enable logic. READY rises while
  // clk_run is high, so cclk has no glitch. The OR is a kit cell, so that synthesis leaves the clock path alone.
  sg13g2_or2_1 u_cc (.X(cclk), .A(clk_run), .B(READY));

  // RESET COUNT
  // rst stays high for exactly 8 clk_run edges. With rst high the integrators settle in about 1.1 us (14.3 pF
  // through at most 5.65 kOhm) and a cycle sets the sampling capacitors and phases, so two cycles would do and 8
  // leaves a margin of four. Every whole-filter run pays each cycle of the count.
  // q is a 3-bit de Bruijn register (x^3 + x^2 + 1 with 000 inserted) through all 8 states from 000. The 8th,
  // 100, is decoded with the feedback's zero detect z, and q[1] ^ z = q[1] | z as they are never 1 together.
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
