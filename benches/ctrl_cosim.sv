// cunsc_ctrl's gate netlist behind one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module cunsc_ctrl_cosim (
  input  logic [2:0] din,   // CLK, EN, bias_ok_lv
  output logic [2:0] dout   // clk_run, rst, READY
);
  cunsc_ctrl u_ctrl (
    .CLK(din[2]), .EN(din[1]), .bias_ok_lv(din[0]),
    .clk_run(dout[2]), .rst(dout[1]), .READY(dout[0])
  );
endmodule
