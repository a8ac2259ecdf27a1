// Drives the ladder model with a step, an impulse or two tones, one input sample a clock period.
`timescale 1ns / 1ps

module cunsc_model_tb;
  localparam real T = 3906.25;   // 256 kHz
  localparam real FS = 1.0e9 / T;

  logic clk = 1'b0;
  real  vin = 0.0, vout;
  cunsc_ladder dut (.clk(clk), .vin(vin), .vout(vout));

  string params, mode, path;
  int    kind;                   // 0 step, 1 impulse, 2 tone
  real   amp = 0.0, f1 = 0.0, a1 = 0.0, f2 = 0.0, a2 = 0.0;
  int    n = 0, fd;

  function automatic real sample(int i);
    if (kind == 0) return amp;
    if (kind == 1) return i == 0 ? amp : 0.0;
    return a1 * $sin(2.0 * 3.14159265358979 * f1 * i / FS) + a2 * $sin(2.0 * 3.14159265358979 * f2 * i / FS);
  endfunction

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "cunsc_model_tb: +params=FILE is missing");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "cunsc_model_tb: +mode=step|impulse|tone is missing");
    if (!$value$plusargs("n=%d", n) || n < 1) $fatal(1, "cunsc_model_tb: +n=SAMPLES is missing");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "cunsc_model_tb: +out=FILE is missing");
    if (mode == "step") kind = 0;
    else if (mode == "impulse") kind = 1;
    else if (mode == "tone") kind = 2;
    else $fatal(1, "cunsc_model_tb: unknown mode %s", mode);
    void'($value$plusargs("amp=%f", amp));
    void'($value$plusargs("f1=%f", f1));
    void'($value$plusargs("a1=%f", a1));
    void'($value$plusargs("f2=%f", f2));
    void'($value$plusargs("a2=%f", a2));
    dut.load_params(params);
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "cunsc_model_tb: cannot write %s", path);
    $fdisplay(fd, "# n vin vout: OUT - AGND read at the end of phase 2 as IN is sampled (model)");

    // sample i is taken by the i-th rising edge; OUT read then has not seen it yet
    vin = sample(0);
    for (int i = 0; i < n; i++) begin
      #(T / 2) clk = 1'b1;
      #(T / 2) clk = 1'b0;
      $fdisplay(fd, "%0d %.9e %.9e", i, vin, vout);
      vin = sample(i + 1);
    end
    $fclose(fd);
    $finish;
  end
endmodule
