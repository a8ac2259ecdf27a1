# meas: measurement scripts of the benches

Hand-written Tcl (tclsh 8.6, no packages) run by the benches' `post` and `command` scripts from the
project's root; each reads ngspice `wrdata` files (written after `set wr_singlescale` and `set
wr_vecnames`: one line of vector names, then rows; a complex vector is two columns, real then
imaginary, both headed by its name), prints figures as `name = number` on stdout, and on any
unreadable input (missing or empty file, short row, non-number, missing column, too few edges)
prints the reason on stderr, prints no figure and exits 1. `lib.tcl` holds the shared code
(namespace `::meas`: the reader, threshold crossings, interpolated sampling, a QR least-squares fit
of DC plus sines with a condition check, worst-of helpers); the options of every script are listed
in its header. Tests: `tclsh tests/meas.test`.

- `tone.tcl FILE`: samples OUT - AGND and IN - AGND 5 ns before each falling edge of the phase
  signal that ends the output-valid phase, fits DC + 1 kHz + 4.2 kHz to the last 512 samples and
  prints `gain_1k_db` (OUT over IN at 1 kHz) and `atten_4k2_db` (gain_1k_db minus the 4.2 kHz gain). With
  `--modes M` (model/cunsc_modes.txt) OUT's fit also holds the ladder's decaying natural modes, read by
  `::meas::read_modes`, so a transient still ringing in the window is not read as tone.
- `step.tcl --with A --without B --tstep T --model M`: the difference of two whole-filter runs (with
  and without a step at T) sampled before edges 0..n-1 after T, against AMP times the model's
  unit-step response in M; prints `err_max_mv` and `err_at` (its sample index).
- `settle.tcl FILE --tstep T`: settling of OUT to TOL (0.1 %) of the step, from T; prints `t_us`.
- `pm.tcl FILE...`: phase margin of each loop gain T = -V(ret)/V(inj) (positive at DC; PM = 180 +
  phase(T) at |T| = 1, unwrapped from the lowest frequency); prints `pm_NAME_deg`, `fc_NAME_mhz` per
  file and `pm_min_deg`.
- `startup.tcl --ramp FILE... [--line FILE]`: time from VDD at 90 % to the reference current within
  2 % of its final value, per supply ramp (`settle_STEM_us`) and the worst (`settle_us`); with a DC
  sweep of the supply, `line_pct_per_v` from 2.7 to 3.6 V relative to 3.3 V.
- `fit.tcl FILE --f0 F --harm H [--vref V]`: fits DC and harmonics 1..H of F to OUT - AGND at the
  output samples; prints `thd_db` and, with V the supply tone's amplitude, `rej_db`; `--modes M` as for
  tone.tcl.
