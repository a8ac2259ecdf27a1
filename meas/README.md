# meas: measurement scripts of the benches

Hand-written Tcl (tclsh 8.6, no packages) run by the benches' `post` and `command` scripts from the
project's root; each reads ngspice `wrdata` files (written after `set wr_singlescale` and `set
wr_vecnames`: one line of vector names, then rows; a complex vector is two columns, real then
imaginary, both headed by its name), prints figures as `name = number` on stdout, and on any
unreadable input (missing or empty file, short row, non-number, missing column, too few edges)
prints the reason on stderr, prints no figure and exits 1. `lib.tcl` holds the shared code
(namespace `::meas`: the reader, threshold crossings, interpolated sampling, window measures, a QR
least-squares fit of DC plus sines with a condition check, worst-of helpers); the options of every
script are listed in its header. Tests: `tclsh tests/meas.test` and `tclsh tests/blockmeas.test`.

The block benches write their records and these scripts make the figures. They read a record as
ngspice's `meas` does (the window measures of `lib.tcl`): crossings are interpolated linearly, and
averages, minima and maxima take the points inside a window without interpolating its ends. The decks
write with `set numdgt=16`, so every double reaches the script exactly. Note that ngspice rounds a
`meas` result in a .control section to seven digits (`%e`); the scripts do not, so a delay taken from
two times near 6 us keeps more than the four digits that rounding leaves.

- `tone.tcl FILE`: samples OUT - AGND and IN - AGND 5 ns before each falling edge of the phase
  signal that ends the output-valid phase, fits DC + 1 kHz + 4.2 kHz to the last 512 samples and
  prints `gain_1k_db` (OUT over IN at 1 kHz) and `atten_4k2_db` (gain_1k_db minus the 4.2 kHz gain). With
  `--modes M` (model/cunsc_modes.txt) OUT's fit also holds the ladder's decaying natural modes, read by
  `::meas::read_modes`, so a transient still ringing in the window is not read as tone.
- `step.tcl --with A --without B --tstep T --model M`: the difference of two whole-filter runs (with
  and without a step at T) sampled before edges 0..n-1 after T, against AMP times the model's
  unit-step response in M; prints `err_max_mv` and `err_at` (its sample index).
- `settle.tcl FILE [--tstep T]`: the last time from the step to 3 us that OUT is TOL (0.1 %) of the
  0.8 V step away from its value at 3 us; prints `t_us` (benches/settle.sp).
- `pm.tcl FILE...`: phase margin of each loop gain T = -V(ret)/V(inj) (positive at DC; PM = 180 +
  phase(T) at |T| = 1, unwrapped from the lowest frequency); prints `pm_NAME_deg`, `fc_NAME_mhz` per
  file and `pm_min_deg`.
- `startup.tcl --ramp FILE... [--line FILE]`: time from VDD at 90 % to the reference current within
  2 % of its value at the end, per supply ramp (`settle_STEM_us`) and the worst (`settle_us`); a copy
  that never started reads the whole run, a lower bound; with a DC sweep of the supply,
  `line_pct_per_v` from 2.7 to 3.6 V relative to 3.3 V (benches/startup.sp, startup_bias.sp).
- `fit.tcl FILE --f0 F --harm H [--vref V]`: fits DC and harmonics 1..H of F to OUT - AGND at the
  output samples; prints `thd_db` and, with V the supply tone's amplitude, `rej_db`; `--modes M` as for
  tone.tcl.
- `ls.tcl FILE`: the level shifter's worst delay, smaller swing, larger rest current and the levels
  with VDDD missing (benches/ls.sp).
- `clkgen.tcl FILE`: non-overlaps, early lead, shortest duty and slowest edge of the phase lines over
  two cycles, and the clock generator's power (benches/clkgen.sp).
- `ctrl.tcl FILE`: READY's cycles, the reset count, READY's asynchronous fall and the highest READY
  and clk_run while bias_ok_lv is low (benches/ctrl.sp).
- `biasok.tcl FILE`: bias_ok and bias_ok_lv at 20 us (benches/biasok.sp).
- `peak.tcl FILE`: the OTA's peak output currents over its output branch's quiescent current
  (benches/peak.sp).
- `range.tcl FILE`: the OTA's DC gain at the output levels and the range with 60 dB left
  (benches/range.sp).
- `stab.tcl DIR`: phase margin and crossover of every loop and the node poles over the highest
  crossover (benches/stab_body.inc).
- `power.tcl FILE`: each supply's power averaged over 16 cycles once READY is up (benches/power.sp).
