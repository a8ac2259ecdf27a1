// ctrl_tb: self-checking bench of cunsc_ctrl against a reference model of its reset sequence (hand-written).
`timescale 1ns / 1ps

module ctrl_tb;
  localparam real T      = 3906.25;  // CLK period, 256 kHz
  localparam real SETTLE = 1.0;      // outputs are compared this long after every clock or input edge
  localparam real GUARD  = 20.0;     // no input edge closer than this to a CLK edge
  localparam int  SYNC   = 2;        // synchroniser stages
  localparam int  COUNT  = 8;        // clk_run edges with rst high
  localparam int  PRINTS = 20;       // FAIL lines printed, the rest only counted

  logic clk = 1'b0, en = 1'bx, bias_ok = 1'bx;
  wire  clk_run, rst, ready;

  cunsc_ctrl dut (.CLK(clk), .EN(en), .bias_ok_lv(bias_ok), .clk_run(clk_run), .rst(rst), .READY(ready));

  // ---- RANDOM NUMBERS ----
  integer seed = 1;
  int     sequences = 300;

  function automatic int pick(input int lo, input int hi);
    pick = lo + int'($unsigned($random(seed)) % (hi - lo + 1));
  endfunction

  function automatic real uniform(input real lo, input real hi);
    uniform = lo + (hi - lo) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  function automatic bit chance(input int percent);
    chance = pick(0, 99) < percent;
  endfunction

  // ---- CHECK STATE ----
  int  failures = 0;                 // failed checks
  bit  watch_x  = 1'b0;              // set once reset is applied
  int  seq      = 0;                 // sequence in progress, for the messages
  int  rst_edges = 0;                // clk_run rising edges with rst high since the release
  int  run_rise = 0, run_fall = 0, ready_rise = 0, ready_fall = 0, rst_rise = 0, rst_fall = 0;
  bit  was_run = 1'b0, was_ready = 1'b0;
  logic was_rst = 1'b1;

  // ---- REFERENCE MODEL ----
  // Released means EN and bias_ok both high; anything else is reset, at once and without a clock. The
  // release takes SYNC rising CLK edges to pass the synchroniser, and the gate's latch takes it while CLK
  // is low, so the first clk_run pulse comes with edge SYNC + 1. READY sets with the COUNT-th pulse.
  // A pulse in progress at a reset ends with CLK.
  bit m_up    = 1'b0;
  int m_edges = 0;                   // rising CLK edges since the release
  bit m_run   = 1'b0;
  bit m_ready = 1'b0;

  task automatic model_inputs();
    bit up;
    up = en === 1'b1 && bias_ok === 1'b1;
    if (!up) begin
      m_edges = 0;
      m_ready = 1'b0;
    end else if (!m_up) begin
      m_edges = 0;
      rst_edges = 0;
    end
    m_up = up;
  endtask

  task automatic model_clk();
    if (clk) begin
      if (m_up && m_edges < SYNC + COUNT) m_edges++;
      m_run = m_up && m_edges > SYNC;
      if (m_up && m_edges == SYNC + COUNT) m_ready = 1'b1;
    end else
      m_run = 1'b0;
  endtask

  // ---- CHECKS ----
  task automatic fail(input string what);
    failures++;
    if (failures <= PRINTS)
      $display("FAIL sequence %0d at %0.1f ns: %s", seq, $realtime, what);
  endtask

  // every output edge, counted between comparisons
  always @(posedge clk_run) run_rise++;
  always @(negedge clk_run) run_fall++;
  always @(posedge ready)   ready_rise++;
  always @(negedge ready)   ready_fall++;
  always @(posedge rst)     rst_rise++;
  always @(negedge rst)     rst_fall++;

  // unknown outputs, looked at 1 ps after each change: rst follows READY a delta cycle later
  always begin
    @(clk_run, rst, ready);
    #0.001;
    if (watch_x && (^{clk_run, rst, ready}) === 1'bx)
      fail($sformatf("unknown output: clk_run %b rst %b READY %b", clk_run, rst, ready));
  end

  task automatic clear_edges();
    run_rise = 0;
    run_fall = 0;
    ready_rise = 0;
    ready_fall = 0;
    rst_rise = 0;
    rst_fall = 0;
  endtask

  // Levels against the model, and the edges since the last comparison against the model's changes. Inputs
  // never move within GUARD of a CLK edge, so a clk_run edge counted after an input edge, or a rising one after
  // a falling CLK edge, is a cut or added pulse: every clk_run pulse must be a whole CLK pulse.
  task automatic compare(input string after);
    if (clk_run !== m_run || ready !== m_ready || rst !== !m_ready)
      fail($sformatf("after %s: clk_run %b rst %b READY %b, model %b %b %b", after, clk_run, rst, ready,
                     m_run, !m_ready, m_ready));
    if (run_rise != (!was_run && m_run) || run_fall != (was_run && !m_run))
      fail($sformatf("after %s: clk_run rose %0d and fell %0d times, model %0d and %0d", after, run_rise,
                     run_fall, !was_run && m_run, was_run && !m_run));
    if (ready_rise != (!was_ready && m_ready) || ready_fall != (was_ready && !m_ready) ||
        rst_rise != ready_fall || rst_fall != ready_rise)
      fail($sformatf("after %s: READY rose %0d and fell %0d times, rst rose %0d and fell %0d, model READY %0d and %0d",
                     after, ready_rise, ready_fall, rst_rise, rst_fall, !was_ready && m_ready,
                     was_ready && !m_ready));

    if (run_rise == 1 && was_rst === 1'b1) rst_edges++;
    if (ready_rise == 1 && rst_edges != COUNT)
      fail($sformatf("READY rose after %0d clk_run edges with rst high (%0d)", rst_edges, COUNT));

    clear_edges();
    was_run = m_run;
    was_ready = m_ready;
    was_rst = rst;
  endtask

  // ---- STIMULUS ----
  // One process drives CLK and the inputs, so that no input edge lands near a clock edge. A held clock is a
  // longer half period.
  real t_edge   = 0.0;               // last CLK edge
  real half_len = T / 2;             // current half period

  task automatic clock_edge();
    #(t_edge + half_len - $realtime);
    clk = ~clk;
    t_edge = $realtime;
    half_len = T / 2;
    model_clk();
    #(SETTLE);
    compare(clk ? "CLK rise" : "CLK fall");
  endtask

  task automatic hold_clock(input real extra);
    half_len += extra;
  endtask

  // wait about DT with the clock running, landing at least GUARD away from every CLK edge
  task automatic wait_for(input real dt);
    real t;
    t = $realtime + dt;
    if (t < t_edge + GUARD) t = t_edge + GUARD;
    while (t > t_edge + half_len - GUARD) begin
      clock_edge();
      if (t < t_edge + GUARD) t = t_edge + GUARD;
    end
    #(t - $realtime);
  endtask

  task automatic drive(input logic en_new, input logic ok_new, input string what);
    en = en_new;
    bias_ok = ok_new;
    model_inputs();
    #(SETTLE);
    compare(what);
  endtask

  task automatic set_input(input int which, input logic value);
    if (which == 0) drive(value, bias_ok, value ? "EN rise" : "EN fall");
    else            drive(en, value, value ? "bias_ok rise" : "bias_ok fall");
  endtask

  task automatic clock_edges(input int n);
    repeat (n) clock_edge();
  endtask

  // ---- COVERAGE ----
  // sequences that held each case; every count must end above zero
  int cover_en_last, cover_ok_last, cover_together, cover_bounce, cover_count_drop, cover_glitch,
      cover_held_drop, cover_held_release, cover_pulse_drop, cover_held_count;

  // ---- SEQUENCES ----
  // From READY (or from reset): a drop of EN, bias_ok or both, reset held with bounces of either input, a
  // release in either order or both together, drops and glitches during the synchroniser and the count, and
  // a held clock here and there, then READY and a few running cycles. LAST is the input that rises last (0 EN,
  // 1 bias_ok), 2 both together, -1 random; an input still high makes the other the last. PLAIN leaves every
  // extra out.
  task automatic run_sequence(input int last, input bit plain);
    int which, first, n;
    real width;

    // return to reset
    if (m_ready) begin
      wait_for(uniform(0.2, 3.0) * T);
      if (!plain && chance(25)) begin
        hold_clock(uniform(1.0, 4.0) * T);
        wait_for(uniform(30.0, 600.0));
        cover_held_drop++;
      end
      if (m_run) cover_pulse_drop++;
      case (plain ? 2 : pick(0, 3))
        0: set_input(0, 1'b0);
        1: set_input(1, 1'b0);
        2: drive(1'b0, 1'b0, "EN and bias_ok fall");
        default: begin
          which = pick(0, 1);
          set_input(which, 1'b0);
          wait_for(uniform(10.0, 2.0 * T));
          set_input(1 - which, 1'b0);
        end
      endcase
    end

    // held in reset, either input bouncing alone
    wait_for(uniform(0.1, 3.0) * T);
    if (!plain && chance(40)) begin
      which = pick(0, 1);
      if (which == 0 && bias_ok !== 1'b0 || which == 1 && en !== 1'b0) set_input(1 - which, 1'b0);
      repeat (pick(1, 3)) begin
        set_input(which, 1'b1);
        wait_for(uniform(3.0, 1.5 * T));
        set_input(which, 1'b0);
        wait_for(uniform(3.0, 1.5 * T));
      end
      cover_bounce++;
    end

    // release: the input that rises last starts the synchroniser
    if (en === 1'b1) last = 1;
    else if (bias_ok === 1'b1) last = 0;
    else if (last < 0) last = pick(0, 2);
    if (last != 2) begin
      first = 1 - last;
      if ((first == 0 ? en : bias_ok) !== 1'b1) begin
        set_input(first, 1'b1);
        wait_for(uniform(0.05, 5.0) * T);
      end
      if (!plain && chance(30)) begin
        set_input(first, 1'b0);
        wait_for(uniform(3.0, 300.0));
        set_input(first, 1'b1);
        wait_for(uniform(0.05, 2.0) * T);
        cover_bounce++;
      end
    end
    if (!plain && chance(15)) begin
      hold_clock(uniform(1.0, 3.0) * T);
      wait_for(uniform(30.0, 600.0));
      cover_held_release++;
    end
    case (last)
      0: cover_en_last++;
      1: cover_ok_last++;
      default: cover_together++;
    endcase
    if (last == 2) drive(1'b1, 1'b1, "EN and bias_ok rise");
    else           set_input(last, 1'b1);

    // drops and glitches before READY, each followed by a new release
    for (n = 0; !plain && n < 2 && chance(n == 0 ? 45 : 30); n++) begin
      wait_for(uniform(0.05, 1.0 * (SYNC + COUNT)) * T);
      if (!m_ready && m_edges > SYNC) cover_count_drop++;
      which = pick(0, 1);
      width = chance(50) ? uniform(3.0, 300.0) : uniform(0.3, 4.0) * T;
      if (width < T / 2) cover_glitch++;
      set_input(which, 1'b0);
      wait_for(width);
      set_input(which, 1'b1);
    end
    if (!plain && chance(15)) begin
      wait_for(uniform(0.05, 1.0 * (SYNC + COUNT)) * T);
      hold_clock(uniform(1.0, 3.0) * T);
      if (!m_ready && m_edges > 0) cover_held_count++;
    end

    // READY, then a few running cycles
    for (n = 0; n < 4 * (SYNC + COUNT) && !m_ready; n++) clock_edge();
    if (!m_ready) fail("the model never set READY");
    clock_edges(pick(2, 8));
  endtask

  // ---- MAIN ----
  int passed = 0, failed = 0;

  task automatic verdict(input int start);
    if (failures == start) passed++;
    else failed++;
  endtask

  int start;
  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("sequences=%d", sequences));

    // Reset test: the inputs start unknown; one goes low while CLK is low. From then on every output must be
    // known. The reset lands in a low CLK phase because the gate's latch would hold its unknown power-up state
    // through a high one.
    start = failures;
    #(uniform(50.0, 500.0));
    if (chance(50)) en = 1'b0;
    else            bias_ok = 1'b0;
    model_inputs();
    watch_x = 1'b1;
    #(SETTLE);
    clear_edges();
    compare("reset");
    wait_for(uniform(1.0, 3.0) * T);
    drive(1'b0, 1'b0, "both low");
    verdict(start);

    // the three release orders plain, then random sequences
    for (seq = 1; seq <= sequences; seq++) begin
      start = failures;
      run_sequence(seq <= 3 ? seq - 1 : -1, seq <= 3);
      verdict(start);
    end

    $display("coverage: EN last %0d, bias_ok last %0d, together %0d, bounce %0d, drop in count %0d, glitch %0d",
             cover_en_last, cover_ok_last, cover_together, cover_bounce, cover_count_drop, cover_glitch);
    $display("coverage: drop with clock held %0d, release with clock held %0d, held in count %0d, drop in a pulse %0d",
             cover_held_drop, cover_held_release, cover_held_count, cover_pulse_drop);
    start = failures;
    if (cover_en_last == 0 || cover_ok_last == 0 || cover_together == 0 || cover_bounce == 0 ||
        cover_count_drop == 0 || cover_glitch == 0 || cover_held_drop == 0 || cover_held_release == 0 ||
        cover_held_count == 0 || cover_pulse_drop == 0)
      fail("a case was never reached (coverage)");
    verdict(start);

    if (failures > PRINTS) $display("%0d more FAIL lines not printed", failures - PRINTS);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $finish_and_return(1);
    $finish(0);
  end
endmodule
