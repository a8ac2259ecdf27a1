# Measurement scripts

The benches write their records and the scripts here make the figures. Each script is hand-written Tcl
(tclsh 8.6, no packages), runs from the project's root and reads ngspice `wrdata` files written after
`set wr_singlescale` and `set wr_vecnames`. Such a file has one line of vector names and then one row a point,
and a complex vector is two columns (real, then imaginary) headed by its name. A script prints its figures as
`name = number` on stdout. On any unreadable input (a missing or empty file, a short row, a non-number, a
missing column, too few edges) it prints the reason on stderr, prints no figure and exits 1.

`lib.tcl` holds the shared code in namespace `::meas`: the reader, threshold crossings, interpolated sampling,
window measures, a QR least-squares fit of DC plus sines with a condition check, and worst-of helpers. The
tcltest suites in tests/ (`make unit`) cover every script.

We read a record as ngspice's `meas` does. Crossings are interpolated linearly, while averages, minima and
maxima take the points inside a window without interpolating its ends. The decks write with `set numdgt=16`,
so every double reaches the script exactly. Note that ngspice rounds a `meas` result in a .control section to
seven digits; the scripts do not, so a delay taken from two times near 6 us keeps more than four digits.

Options are given with their defaults. Columns named by `--time`, `--out` and similar options are vector names
as the deck wrote them.

## Whole filter

### tone.tcl

    tclsh meas/tone.tcl FILE [--n 512] [--f1 1000] [--f2 4200] [--guard 5e-9] [--modes M]
        [--time time] [--out v(out)] [--agnd v(agnd)] [--in v(in)] [--ph v(ph)]

OUT - AGND and IN - AGND are sampled GUARD before each falling edge of PH (at half its high level), which ends
the output-valid phase. The last N samples of each are fitted with DC and sines at F1 and F2 on the actual
sample times. With `--modes` (model/cunsc_modes.txt, one `r theta` pole a line) OUT's fit also holds the
ladder's decaying natural modes, so that a transient still ringing in the window is not read as tone.

| figure | meaning |
|---|---|
| gain_1k_db | 20 log10 of OUT over IN at F1 |
| atten_4k2_db | gain_1k_db less the gain at F2, positive for a low-pass |

### fit.tcl

    tclsh meas/fit.tcl FILE --f0 F --harm H [--n 512] [--vref V] [--modes M]
        [--guard 5e-9] [--time time] [--out v(out)] [--agnd v(agnd)] [--ph v(ph)]

OUT - AGND is sampled as in tone.tcl and its last N samples are fitted with DC and harmonics 1 to H of F (and
the modes, as in tone.tcl). The thd and psrr benches use it.

| figure | meaning |
|---|---|
| thd_db | 20 log10 of the rms of harmonics 2 to H over harmonic 1 |
| rej_db | with `--vref V`: 20 log10 of V over harmonic 1, the supply rejection when V is the supply tone |

### step.tcl

    tclsh meas/step.tcl --with A --without B --tstep T --model M [--n 100] [--amp 0.5] [--guard 5e-9]
        [--time time] [--out v(out)] [--agnd v(agnd)] [--ph v(ph)]

A and B are two whole-filter runs with and without an input step of AMP at T. Index 0 is the first falling
edge of PH after T, and OUT - AGND of each run is sampled GUARD before edges 0 to N-1. Their difference is the
transistor step response, free of what both runs share (the settling from reset, the offsets). M holds the
model's unit-step response, one number a line from k = 0. The script fails when a run has fewer than N edges
after T, when the runs' edges differ by more than GUARD, or when M holds fewer than N values.

| figure | meaning |
|---|---|
| err_max_mv | the largest \|A - B - AMP y\| over the N samples |
| err_at | its sample index |

### power.tcl

    tclsh meas/power.tcl FILE [--from 62.5e-6] [--to 125e-6] [--ready 0.6]

FILE holds v(READY) and each supply's source node and current (v(vdd_s), i(Vdd), v(vddd_s), i(Vddd)). The
power is the source voltage times the current drawn, averaged from FROM to TO (16 clock cycles). The script
fails when READY has not risen through READY volts by FROM.

| figure | meaning |
|---|---|
| vdd_mw, vddd_mw | each supply's power |
| total_mw | their sum |

### von_ramp.tcl

    tclsh meas/von_ramp.tcl RAMP CLEAN --von V --vdd-final-time T [--window 16] [--guard 20e-9]
        [--limit 1e-3] [--align 100e-9]

RAMP is the whole filter with VDD ramping through V_on, CLEAN the same filter and input with VDD at its final
value from the start. Both hold v(VDD), v(VDDD), v(AGND), v(READY), v(xdut.bias_ok), v(xdut.p2e), the four
integrator outputs v(xdut.v1)..v(xdut.v4) and v(OUT) with their virtual grounds v(xdut.vg1)..v(xdut.vg5).
bias_ok and p2e are read at VDD/2, READY at VDDD/2. The integrators are read at READY's last rise, which
releases the filter. OUT - AGND is sampled GUARD before each fall of p2e after READY in both runs, and the
k-th samples are compared. A pair that lies more than ALIGN apart from its own READY fails, as does a clean
run with more than one READY rise or too few output phases in the window.

| figure | meaning |
|---|---|
| vdd_at_bias_ok_v | VDD at bias_ok's first rise |
| vdd_at_ready_v | VDD at READY's first rise |
| ready_rises | READY's rises in RAMP |
| ready_above_von | 1 when every READY rise is at VDD >= V and follows bias_ok's rise |
| t_ready_us, t_ready_clean_us | READY's last rise in RAMP and its rise in CLEAN |
| reset_out_agnd_max_mv, reset_out_agnd_stage | the largest \|output - AGND\| of the five integrators at READY, and which |
| reset_cap_max_mv, reset_cap_stage | the same for \|output - virtual ground\|, the integrating capacitor's voltage |
| reset_clear | 1 when both are within LIMIT |
| window_from_us, window_to_us | the first WINDOW output phases at or after T, when VDD is final |
| out_diff_max_mv | the largest \|difference\| of OUT - AGND between the runs in that window |
| out_diff_ramp_max_mv | the same from READY until T |
| out_clean_last_mv | OUT - AGND of CLEAN at the window's last sample |
| out_match | 1 when out_diff_max_mv is within LIMIT |

### model.tcl

Procedures for benches/modelrun.tcl, not a script: the OTA's small-signal time constant, peak currents, the
capacitors and the DC gain table from the block runs, and ripple, stopband attenuation and two-tone gain from
the model's samples. tests/model.test covers them.

## OTA and bias

### settle.tcl

    tclsh meas/settle.tcl FILE [--tstep 1e-6] [--before 0.99e-6] [--final 3e-6] [--step 0.8] [--tol 0.001]
        [--time time] [--out v(out)]

The step is OUT at FINAL less OUT at BEFORE and must lie within 10 % of STEP, sign included.

| figure | meaning |
|---|---|
| t_us | the last time from TSTEP to FINAL that \|OUT - OUT(FINAL)\| crosses TOL times STEP, less TSTEP |

### peak.tcl

    tclsh meas/peak.tcl FILE

FILE (benches/peak.sp) holds v(out), iout (positive when sourcing) and irep, the current of a 10x replica of
the output sink. OUT steps up at 1 us and down at 3 us, and each peak leaves out the 10 ns edge and 20 ns after
it. The script fails when OUT moves less than 1 V (the OTA did not slew) or iq is below 1 uA.

| figure | meaning |
|---|---|
| iq_ua | the replica's current at 0.95 us over 10 |
| ipk_src_ua | the largest iout from 1.03 to 3 us |
| ipk_snk_ua | the largest sunk current from 3.03 to 5 us |
| ratio | the smaller peak over iq |

### range.tcl

    tclsh meas/range.tcl FILE [--min 60] [--settle 5e-3] [--cal 0.05]

FILE (benches/range.sp) has one row a level: the output's set level against AGND (increasing, 0 among them),
gain, cal (the 60 dB stand-in) and out (the level reached). The script fails when a level was not reached to
SETTLE volts or the stand-in reads more than CAL dB off 60 dB.

| figure | meaning |
|---|---|
| a0_lo_db, a0_hi_db | the gain at -1.1 and +1.1 V |
| a0_mid_db | the gain at 0 V |
| a0_09_db | the smallest gain within +-0.9 V |
| range_lo_v, range_hi_v | how far the output goes below and above AGND with the gain still at MIN, interpolated (the last level where it never falls that low, 0 when the gain at 0 V is below MIN) |

### stab.tcl

    tclsh meas/stab.tcl DIR [--cases "i1p1 i1p2 ... i5p2"] [--nodes "na nb xa xb pm"] [--cal 159.155e3]

DIR is the run folder of benches/stab_body.inc. stab_CASE.dat holds the loop gain T of each case (complex
column t_CASE), stab_pole_NODE.dat the driving-point impedance z of each node, and stab_pole_cal.dat the same
reading of a known RC pole at CAL Hz. The script fails when \|T\| never falls through 1, a node shows no pole, or
the known pole reads more than 2 % off.

| figure | meaning |
|---|---|
| pm_CASE_deg, fc_CASE_mhz | 180 + phase(T), unwrapped from the lowest frequency, at the last fall of \|T\| through 1, and that frequency |
| pm_min_deg, fc_max_mhz | the smallest margin and the highest crossover |
| fp_NODE_mhz, pole_ratio_NODE | the node's pole (the first fall of \|z\| to its low-frequency value over sqrt 2) and its ratio to fc_max_mhz |
| pole_ratio_min | the smallest ratio |

### pm.tcl

    tclsh meas/pm.tcl [--re NAME --im NAME] [--freq frequency] FILE...

Each FILE holds frequency and the loop gain T, by default the file's only complex vector. T is positive at DC:
for a loop broken at the OTA output, T = -V(ret)/V(inj), so that the closed loop divides its errors by 1 + T.
PM = 180 + phase(T) at \|T\| = 1, unwrapped from the lowest frequency; where \|T\| crosses 1 more than once, the
smallest margin counts. The script fails when \|T\| is not above 1 at the first frequency, never crosses 1, when
the first phase lies outside +-90 deg (T of the wrong sign), when the phase steps more than 90 deg between
points, or when the frequencies do not increase.

| figure | meaning |
|---|---|
| pm_NAME_deg, fc_NAME_mhz | margin and crossover of each file (NAME without stab_ and .dat) |
| pm_min_deg | the smallest margin |

### noise.tcl

    tclsh meas/noise.tcl --ktc UV --ota "K TOTAL_V INBAND_V G_WHITE G_PEAK" [--ota ...]

An estimate, since ngspice has no periodic noise analysis:
out^2 = ktc^2 + sum over the OTAs of (G_WHITE TOTAL)^2 + (G_PEAK INBAND)^2. TOTAL is OTA k's rms output noise in
its integrating-phase load over the whole band, which sampling folds and the ladder then shapes (G_WHITE).
INBAND is its part from 20 Hz to 3.2 kHz (the 1/f noise, already in band) and G_PEAK the largest in-band gain.
The gains and ktc, the folded kT/C of the switched capacitors, come from design/capgen.tcl.

| figure | meaning |
|---|---|
| out_uvrms | the total |
| ota_uvrms, ktc_uvrms | the OTAs' part and the kT/C part |

### startup.tcl

    tclsh meas/startup.tcl --ramp FILE [--ramp FILE ...] [--line FILE] [--imin 0.3e-6] [--tol 0.02]

Each ramp FILE (startup_STEM.dat) holds vsup (VDD) and iref from a start in the zero-current state. A copy whose
final iref stays below IMIN did not start, and its figure is the whole run after VDD's 90 %, a lower bound. The
line FILE is a DC sweep of VDD (v-sweep) with iref.

| figure | meaning |
|---|---|
| settle_STEM_us | the last time \|iref / final - 1\| crosses TOL, less VDD's first rise through 90 % |
| settle_us | the worst ramp |
| line_pct_per_v | (iref at 3.6 V - iref at 2.7 V) / 0.9 V / iref at 3.3 V, in % |

### biasok.tcl

    tclsh meas/biasok.tcl FILE [--at 20e-6]

FILE (benches/biasok.sp) holds v(oklv1) of the copy without VDD and v(oklv2), v(ok2) of the copy with both
supplies up.

| figure | meaning |
|---|---|
| lv_vdd_off_v | bias_ok_lv with VDD missing |
| lv_up_v, ok_up_v | bias_ok_lv and bias_ok with both supplies up |

### dips.tcl

    tclsh meas/dips.tcl FILE [--first 60e-6] [--spacing 60e-6] [--dips 8] [--count 8] [--reset-level 0.3]

benches/dips.tcl (a command bench) runs cunsc_bias, the reset gate, both level shifters and the logic with the
logic running, and dips VDD from 60 us on, one dip every 60 us: to 2.0 V for 10 ns, 100 ns, 1 us and 10 us,
and to 1.2 V for 100 ns and 1 us. The logic runs as kit-cell transistors first; where that run stops with
'timestep too small', the same deck runs with the gate netlist in Icarus and `logic_icarus = 1` says so (the
stop goes to attempts.log). FILE has the columns v(bias_ok_lv), v(reset), v(rst), v(clk_run) and v(READY).

Each dip's window runs to the next dip. A dip gives no reset edge (reset stays below RESET_LEVEL and READY
high), or a recount: READY falls once and rises once, and exactly COUNT clk_run edges come between
bias_ok_lv's return and rst's fall (the edge that releases rst counts). Anything else, or READY low at the
window's end, is a miss. READY must be high before the first dip, and the record must cover every window.

| figure | meaning |
|---|---|
| misses | dips that reset without a full recount, or left READY low |
| recounts | dips that gave READY low and a full recount |
| dipN_recount | 1 when dip N gave a recount, 0 when nothing happened or it missed |

### por.tcl

    tclsh meas/por.tcl ramp FILE [--settle 1e-6] [--stop T]
    tclsh meas/por.tcl edges FILE [--split 1.05e-3] [--stop T]
    tclsh meas/por.tcl follower FILE... [--from 18e-6] [--to 20e-6] [--tol 0.01]

The readings of the supply-valid threshold, which benches/por.tcl (a command bench) sources. The bench runs
cunsc_bias with the reset gate alone (its rst_hvb input at VDD), so that no OTA latch enters the thresholds:

- a ramp of VDD from 1.5 V to 3.0 V and back at 0.03 V/ms (`ramp`, columns v(vdd), v(ok), v(reset)),
- a 1 ms ramp from 0 V to the corner's VDD, a 0.1 ms hold and a 1 ms ramp down, with 25 mV peak-to-peak of
  256 kHz ripple throughout (`edges`, columns v(vdd), v(ok)),
- one cunsc_ota as a follower at AGND = VDD/2 with 2 pF on its output, at fixed VDD for 6 us, started with
  its side nodes latched each way (`follower`, columns v(out), v(ag)); the bench reads it from 4 to 6 us.

A ramp deck that stops with 'timestep too small' runs again at a smaller maximum step, three attempts in all
(attempts.log in the run folder).

`ramp` takes bias_ok's crossings of VDD/2. It fails unless bias_ok starts low, rises once before the top of
the ramp and falls once after it. The reset reading leaves out the points within SETTLE of either edge.
`edges` reads bias_ok with hysteresis (high above 0.7 VDD, low below 0.3 VDD), starting from its state at the
first point with VDD at 0.5 V or more, and leaves out every point below 0.5 V. Edges before SPLIT count on
the ramp up. With `--stop` a record that ends before T fails.

A VDD works when every start ran without an ngspice error and held \|out - AGND\| below TOL over the points
from FROM to TO. The bench searches a 25 mV grid from 1.0 V, which must not work, to 3.0 V, which must. It
bisects down to eight grid steps and then steps down from the working end, because a run just below work_v
(where the follower oscillates) costs many times one that works. A start that fails skips the other, and
work_v.txt in the run folder lists every VDD tried.

| figure | meaning |
|---|---|
| von_v, voff_v | VDD where bias_ok rises and falls through VDD/2 on the slow ramp |
| hyst_mv | von_v less voff_v |
| reset_comp_pct | reset as bias_ok's complement: the lowest reset while bias_ok is low, or 100 less the highest reset while it is high, whichever is lower, % of VDD |
| edges_up, edges_down | bias_ok's edges on the 1 ms ramp up and down |
| works, err_mv | (`follower`) 1 when every FILE holds, and the largest error |
| work_v | (bench) the lowest VDD on the grid where the follower works from both starts |
| von_margin_v, voff_margin_v | (bench) von_v and voff_v less work_v |
| work_runs | (bench) follower runs of the search |

## Switch, level shifter, clock generator and logic

### ls.tcl

    tclsh meas/ls.tcl FILE

FILE (benches/ls.sp) holds the three copies' outputs and detector nodes and X1's supply currents. in rises at
5 us and falls at 6 us and crosses at VDDD/2, the outputs at VDD/2. With VDDD missing the top level's reset copy
must read as reset (out high, outb low).

| figure | meaning |
|---|---|
| delay_ns | the worst of out and outb, rising and falling, after in |
| swing_pct | the smaller of out's and outb's swing at rest (5.7-5.9 us, 6.7-6.9 us), % of VDD |
| iq_na | X1's VDD plus VDDD current at rest, the larger state |
| vdddoff_out_pct, vdddoff_outb_pct | the lower of out2 and out3 and the higher of outb2 and outb3 at 20 us, % of VDD |
| det_on_v | the lower detector node of X2 and X3 at 20 us |
| det_off_v | X1's detector node, the highest from 2 to 20 us |

### clkgen.tcl

    tclsh meas/clkgen.tcl FILE [--tclk 3.90625e-6] [--tstart 2.1e-6] [--cycles 2]

FILE (benches/clkgen.sp) holds the eight phase lines, i(Vdd) and v(vdd). The window opens at TSTART + 3.25 TCLK
(mid phase 1) and holds CYCLES cycles. Every crossing is at VDD/2. A line turns off as a main or early line
falls or a complement rises.

| figure | meaning |
|---|---|
| nov12_ns, nov21_ns | the first turn-on of a phase-2 line after the last turn-off of a phase-1 line, and the reverse, smallest cycle |
| lead_ns | each main line's turn-off after its early line's, the smallest |
| duty_pct | the shortest high time of p1, p2, p1e and p2e, % of TCLK |
| edge_ns | the slowest 10-90 % edge of the eight lines |
| power_uw | VDD times the mean supply current over the window |

### chain.tcl

    tclsh meas/chain.tcl FILE [--cycles 8] [--tclk 3.90625e-6]

FILE (benches/chain.sp) holds EN, VDD, clk_run, rst, READY, the reset and the eight phase lines. Logic signals
cross at half their highest value, the VDD-domain ones at half of VDD at the end. Overlapping phases read as a
negative non-overlap.

| figure | meaning |
|---|---|
| rst_edges | rising clk_run edges while rst is high, from EN's rise until READY rises |
| reset_p1_cycles | rising p1 edges while the VDD-domain reset is high |
| ready_cycles | clock periods from EN's rise to READY's |
| nov12_ns, nov21_ns, lead_ns | as in clkgen.tcl, over CYCLES cycles after the reset falls |

### ctrl.tcl

    tclsh meas/ctrl.tcl FILE [--tclk 3.90625e-6] [--tclock 2e-6] [--tail 191.75e-6]

FILE (benches/ctrl.sp) holds v(bias1) (bias_ok_lv), clk_run, rst, READY and VDDD. The clock runs from TCLOCK,
and bias_ok_lv rises once and falls once. Crossings are at VDDD/2.

| figure | meaning |
|---|---|
| ready_cycles | clock periods from bias_ok_lv rising to READY rising |
| rst_edges | rising clk_run edges from bias_ok_lv rising until rst falls |
| ready_fall_ns | bias_ok_lv falling to READY falling |
| ready_low_v | the highest READY while bias_ok_lv is low (before it rises, and from 20 ns after READY fell) |
| clk_run_low_v | the highest clk_run while bias_ok_lv is low (before it rises, and from TAIL) |

### logic.tcl

    tclsh meas/logic.tcl LOG...

Each LOG is the output of tests/ctrl_tb.sv with vvp's exit code appended as `exit N` (`make -C syn logic`). It
prints `NAME: N passed, N failed` for each log, then `failures`, the sum of the failed counts. A log without
exactly one closing line, or with an exit code that does not match its failures, is an error.

## Layout rules

### rules.py

    python3 meas/rules.py [--netlist NETLIST] LAYOUT [LAYOUT ...]

Two of the kit's layout rules, checked with KLayout's Python module (tests/rules.test). LU.b asks that every
part of an N+ area outside a well lies within 20 um of a substrate tie. The wide-line rule asks for 0.22 um
beside Metal1 wider than 0.3 um and 0.24 um beside Metal2 to Metal5 wider than 0.39 um, each over a parallel run
above 1 um, 0.6 um on Metal1 to Metal5 where width and run pass 10 um, and 5 um beside TopMetal2 wider than 5 um
over a run above 50 um. LAYOUT is a GDS file (its top cell, flattened) or a box list (.txt, `LAYER x0 y0 x1 y1`
in um a line, `#` comments). With `--netlist`, each GDS top cell must be a .subckt of the extracted netlist, so
that the figures are of the cells that the netlist simulates.

| figure | meaning |
|---|---|
| lub_max_um | the largest distance from N+ outside a well to the nearest tie (left out, with a comment, where there is no tie at all) |
| lub_violations | N+ pieces beyond 20 um of every tie |
| wide_space_violations | places where a wide line's neighbour is nearer than its rule |

Each figure is printed per layout (prefixed with its name) and then over all of them.

## Command benches (benches/)

A command bench runs from signoff with the corner's model header, cells and run folder in its environment.

| script | what it does | prints |
|---|---|---|
| `wfbench.tcl [--logic gates\|cosim] [--tstop T] DECK [-- MEAS ARGS...]` | writes a whole-filter DECK (title, the harness include, sources, one `tran TSTEP TSTOP 0 TMAX` line) with the corner's header, the control logic (cosim: the gate netlist in Icarus; gates: the kit cells' transistors) and the harness, runs it again at a smaller maximum step after 'timestep too small', then runs MEAS from meas/ with ARGS (`@DIR@` is the run folder). `--tstop` runs the transient to T past the deck's own stop. | the deck's figures, NAME_attempts, NAME_cycles, seconds, analysis seconds and timepoints a cycle, iterations a point, then MEAS's figures |
| `retry.tcl [--tmax "T1 T2 T3"] DECK -- MEAS ARGS...` | runs a plain block deck (startup, startup_bias, biasok) with the corner's header and cells, again from the start at a smaller maximum step after 'timestep too small' (the deck's own TMAX, then 0.7 and 0.45 of it), then MEAS from meas/ with ARGS (`@DIR@` is the run folder) | NAME_attempts, then MEAS's figures |
| `step.tcl` | the two step runs and the timed model at the corner, then meas/step.tcl | err_max_mv, err_at, step_cycles, step_timepoints, step_attempts and the cost figures |
| `model.tcl` | the model's block runs at the corner (benches/modelrun.tcl), then the model in Icarus for a two-tone run and an impulse | gain_1k_db, atten_4k2_db, stop_min_db, ripple_db, stop_min_hz, tau1..5_ns, isrc_ua, isnk_ua, a0_mid_db |
| `noise.tcl` | .noise of each OTA in its integrating-phase load, then meas/noise.tcl | out_uvrms, ota_uvrms, ktc_uvrms |
| `von_ramp.tcl` | sources powerup.tcl's harness and writes two decks: VDD held at 2.1 V for 10 us, then up at 3 V/ms to the corner's VDD with AGND and IN (AGND + 0.3 V) following, the integrating capacitors charged to +-0.9 V (`.ic`, alternating signs); and the same filter and input with VDD at the corner's value from t = 0 and EN up at 5 us. Both run at once, each through up to three attempts (transistor logic at 60 ns and 20 ns maximum step, then the logic in Icarus with every source ramped from 0 in 1 us, `uic`); stops go to attempts.log with the time and VDD, and each attempt's record stays as KIND_aN.dat (`make von-ramp`) | ramp_ and clean_attempts, _icarus, _analysis_s, _points, _iterations, then meas/von_ramp.tcl's figures with V_on from the por bench and a window of 16 output phases |
| `powerup.tcl` | one deck a power-up case, two at a time (`make powerup`; doc/runs.md lists the cases) | the figures below, each prefixed with the case's name |

The power-up figures read READY at VDDD/2 and the bias as the voltage across the core's source resistor
(xdut.xbias.nr), whose final value is the run's last point:

| figure | meaning |
|---|---|
| ready_max_vdd_off_v | the largest READY while VDD's source is still at 0 V (VDD-last cases) |
| ready_max_before_up_v | the largest READY until both supplies are at 90 % and the bias within 2 % |
| ready_waits | 1 when READY stays low until then and, with EN high, rises afterwards |
| t_ready_after_vdd90_us | VDD at 90 % to READY rising (EN high) |
| t_ready_after_up_us | the latest of VDD 90 %, VDDD 90 % and bias within 2 %, to READY rising (EN high) |
| bias2_after_ready_us | bias within 2 % less READY's rise (EN high) |
| out_agnd_max_v | the largest \|OUT - AGND\| over the run (EN low) |
| out_agnd_max_before_ready_v | the same until READY rises (EN high) |

benches/fullstep.sp prints its own figures from READY to the end of the run: out_peak_v (the largest
OUT - AGND after the step), out_max_v and out_min_v, v1..v4_max_v and v1..v4_min_v of the inner integrators,
out_in_range and ints_in_range (1 when OUT, or all four inner outputs, stay within 0.4 V to VDD - 0.4 V) and
t_ready_us.

design/tone_window.tcl runs capgen's ideal ladder with the tone bench's input from rest at READY and fits its
last N samples as tone.tcl does. It prints the fitted gain_1k_db and atten_4k2_db, the exact figures of the
same ladder and their differences (err_gain_1k_db, err_atten_4k2_db), the error that the window's leftover
transient adds to the bench. `--modes 0` leaves the modes out of the fit and `--detune X` detunes them.
