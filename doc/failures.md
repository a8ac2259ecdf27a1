# Design failures met on the way, with cause and fix

Short notes, newest knowledge kept; each says what was seen, its cause and what was done.

## Whole filter and benches

- The whole filter's operating point failed (nan; 'singular matrix' at an internal node of a switch): the nodes
  that only capacitors and open switches reach have no DC path. A first fix, supplies ramped from 0, ran into
  the next failure. Fix: `.option rshunt=1e12` in benches/wf_common.inc (1.7 pA at AGND; it only offsets the
  held virtual grounds, which the integrators' feedback supplies), and the benches start from the operating
  point with both supplies up and EN low.
- Whole-filter runs stopped with 'timestep too small' (trouble with node vdd, vddd or clk) at CLK edges and
  during supply ramps: with reltol 1e-3 and 3e-4 within 4 to 20 clock cycles, and now and then with 1e-4;
  with backward Euler and the trapezoidal rule, with or without pin decoupling, wire loads on every net, rshunt
  from 1e9 to 1e13, gmin, vntol, abstol and trtol changes (itl4 below 100 does nothing in ngspice; gmin does
  not reach OSDI devices). Without the control logic (its outputs from sources) the same circuit ran at reltol
  1e-3; the logic alone ran with an ideal supply and clock and stopped with VDDD through 5 Ohm. The stop is a
  lottery: a 1 fF change of a load moves it from 25 us to 0.6 us or to 119 us. Cause, found on copies of the
  kit's model files (diagnosis only): the lv PSP card's gate-tunnelling current (swigate = 1); with it off, six
  perturbed runs of the logic ran 120 us each at reltol 1e-3, against 1 of 6 with it on. The kit's models are
  not the project's to change. Fix, within the kit: the whole-filter decks run at reltol 1e-5 (5 of 6 perturbed
  logic runs passed 120 us; a logic bed that stopped at 0.6 us with 1e-4 ran through), and the benches
  (benches/wfbench.tcl, benches/step.tcl through benches/wfrun.tcl) run a deck again from the start with a
  smaller maximum step when it stops, reporting the attempts.
- Power-up runs (benches/powerup.tcl) and the full-range step at slow stopped with 'timestep too small'
  (trouble with node vdd): in VDD's 1 ms ramp at 0.79 V and 0.96 V (tt, reltol 1e-4, 60 ns and 20 ns maximum
  step) and with EN low at 1.50 V (also at reltol 1e-5); in VDDD's 1 us ramp at 0.38 to 0.39 V; the full-range
  step at slow inside the reset count at reltol 1e-4 (it ran at 1e-5); the power-up at slow after VDD came up.
  Cause: as above (the kit's lv cells), worse while a supply ramps through the cells' near-threshold region.
  Open: the 1 ms ramps and every power-up case at slow and fast (signoff/pending, powerup_cases).
- The full-range step at slow (-0.8 V to +0.8 V at IN, 25 periods after READY) took OUT to AGND + 1.1245 V,
  25 mV above the top of the OTA's planned range (VDD - 0.4 V at 3.0 V) for 36.5 us; the sampled peak equals
  the ideal ladder's (1.1219 V against 1.1225 V), so nothing clipped. Cause: the schedule starts before the
  ladder has settled at -0.8 V (the ideal ladder peaks at 1.12 V on it, 1.09 V from a settled start, 10 mV
  inside the range). Open: the OTA's range at slow has no margin (signoff/pending, fullstep_range).
- The clean-clone CI run ended SIGNOFF FAIL although every whole-filter run gave its figures: at slow the tone
  and step runs stopped once and ran again (attempt 2), and the bench wrote that note on stderr, which signoff
  takes as a failed command. Fix: the note goes to attempts.log in the run folder; the attempts stay a figure.
- CPU: a whole-filter clock cycle costs about 12.7 s at tt (690 timepoints a cycle, 4.7 iterations each,
  4.1 ms an iteration with 318 lv and about 330 hv PSP devices), against the plan's 1.1 s. About 190
  timepoints cluster in the 20 ns after each CLK edge and each phase change. The tone bench was cut from
  973 to 321 cycles (see the next entry); the whole CI still exceeds 30 minutes on 8 cores (README).
- The tone bench's fit read the ideal ladder's attenuation 3.5 dB high (973 cycles, 512 samples) and
  11 dB off in a 513-cycle window: the slowest mode (153 cycles) still rings in the window and leaks into
  the 4.2 kHz estimate, whose output is 46 dB down. Fix: capgen writes the ladder's natural modes
  (model/cunsc_modes.txt) and meas/tone.tcl fits them beside the tones; design/tone_window.tcl gives the
  window's cost on the ideal ladder (0 with exact modes, 0.25 dB on atten_4k2_db for modes off by 0.1 %).
- The whole-filter runs with the control logic's gate netlist in Icarus (d_cosim) and the supplies up at
  t = 0 failed at the operating point: gmin and source stepping failed with 'singular matrix' inside a bias
  resistor (xbias.xrsbp). With `gmin=1e-15` or the sparse solver in place of KLU it converged at reltol 1e-3 and
  3e-4, but not at 1e-4. Fix: the Icarus form ramps every supply from 0 in 1 us and starts with uic, as the
  first trial on the tone deck did.
- In that ramp, near VDD = 1.0-1.2 V, 6 of 12 trial runs stopped with 'timestep too small' at reltol 3e-4
  and 1e-3 (any xtrtol or maximum step); `chgtol=1e-16` made all eight at 1e-4 and 3e-4 pass, but it doubles
  the timepoints of the whole run (ngspice's `option` between a stopped and a resumed run does not take
  effect). At reltol 1e-4 with xtrtol 7 the ramp passed; a stop there costs seconds and the bench runs the deck
  again (benches/wfrun.tcl).
- With the logic in Icarus the running filter still stopped with 'timestep too small' (once 'trouble with node
  vdd') at reltol 1e-3 and 3e-4, within 450 us in 9 of 11 trial runs, always 5 to 35 ns after a CLK edge, where
  the phases switch. No lv cell is left in those runs, so the kit's lv gate-current model is not the whole
  cause. Fix: the Icarus form runs at reltol 1e-4 with xtrtol 7 (4.9 to 5.4 s a clock cycle, about 720
  timepoints a cycle); the tone runs at tt, slow and fast went through in one attempt each. The stop at slow
  at 85.94 us that every whole-filter run with the transistor logic met at one review did not occur.
- The clock-chain bench (benches/chain.sp: cunsc_ctrl as kit-cell transistors, both level shifters, the
  bias, the reset gate and the clock generator with their switch loads, in the whole filter's supply
  arrangement) stopped at tt at the CLK edge at 39.06 us (trouble with node vdd), the same instant with
  reltol 1e-5 or 1e-6, maxord 1, a 20 ns maximum step (then at 44.92 us), VDD through 1 mOhm instead of
  1 Ohm, a resistive load on the supplies, or 1 pF on each switch channel. Fix: rshunt 1e10 Ohm in that deck
  (1e9 also ran; 1e12 did not), 0.33 nA a node at 3.3 V.
- The next-stage load's switches in the harness switched 60 ns away from cunsc's own phase edges and
  added about 100 timepoints a cycle. Fix: they switch with cunsc's edges (30 ns non-overlap from CLK).

- The step bench at slow gave no figure in the clean-clone CI run: both runs (with and without the step), logic
  in Icarus at reltol 1e-4, stopped with 'timestep too small' (cause unrecorded by ngspice) in attempts of
  60, 53 and 47 ns maximum step (the run without the step ran at the third); reruns with 41 ns and 30 ns
  stopped at 148 us and 1.9 us, with xtrtol 1 at 1.9 us, with xtrtol 20 at 0.5 us to 66 us (at tt too). Five
  of eight runs at slow stopped. Fix: with slow transistors (ss) the step bench's runs take reltol 3e-5 (about
  1,100 timepoints a cycle against 720); at slow that ran in one attempt (err_max 0.68 mV), and at 1e-5 too
  (0.65 mV, 1,580 timepoints a cycle). At tt and fast the runs keep 1e-4, where they went through in both CI
  runs: 3e-5 everywhere took CI to 224 CPU-minutes. The cause of the stops with the logic in Icarus is not
  found (ngspice records none).
- The psrr bench's CI form, cut to 218 clock cycles (128 samples, 0.5 ms) to save CPU, gave no figure in
  the clean-clone CI run: the fit of DC, two tones and the ladder's modes over that window had a condition
  number of 2.4e4 (fit.tcl refuses above 1e4). Fix: back to 282 cycles and 192 samples (0.75 ms).
- The clean-clone CI run of 2026-12-25 (commit 45526ae, the new output stage) ended SIGNOFF FAIL: the tone
  run at slow stopped with 'timestep too small' in all three attempts (359, 613 and 43 us; reltol 1e-4, which
  the step runs at slow no longer used), and the logic's bench at slow stopped at 70.36 us (trouble with node
  x1._02_; the 8-cycle count's netlist, whose 32-cycle predecessor ran there). The failed attempts also cost
  CI about 20 CPU-minutes (36.4 minutes, 218 CPU-minutes in all). Fixes: every whole-filter run with slow
  transistors takes reltol 3e-5 (benches/wfrun.tcl, tests/wfrun.test). The logic's bench at slow stays open
  (signoff/pending): rshunt 1e10 stopped at 52.78 us, reltol 1e-5 with trtol 50 at 70.36 us, a 20 ns maximum
  step at 60.59 us, the three together at 52.78 us, and reltol 1e-6 ran at slow and fast but stopped at tt
  (17.6 us).
- A looser charge tolerance cut the whole-filter timepoints by 40 to 70 % (chgtol 1e-13 for the default
  1e-14: 424 against 720 timepoints a cycle, 2.9 s a cycle, tone at fast within 0.0002 dB and 0.006 dB of the
  default run), but with the logic in Icarus the runs stopped with 'timestep too small' at tt (54.7 us) and
  at slow in the supply ramp, and with 3e-14 at slow in the ramp, in all three attempts each. With reltol
  3e-5 it ran at tt (about 600 timepoints a cycle against 720 at 1e-4 with the default; tone within 0.0004 dB
  and 0.02 dB, step within 0.001 mV) but at slow it still stopped (15.7 us, then 84 us). Adopted where it ran:
  the cosim runs with fast transistors at 1e-4 (tone and step: 0.0002 dB, 0.006 dB and 0.01 mV from the
  default), those with typical transistors at 3e-5, and the power run (gates form, 1.0307 mW either way);
  benches/wfrun.tcl.
- The stab bench on the extracted OTA at slow did not finish in 15 minutes in CI (it ran in 3 minutes alone):
  each of its four analyses repeats the operating point through gmin stepping, and the bench ran at a lower
  priority beside sixteen whole-filter runs. Fix: 30 minutes for that bench.
- On a slower machine (8 cores of an AMD EPYC of family 23 at 2.0 GHz, about 1.8 times as slow for a lone
  run) the same run at slow, on Magic's full extraction, had not ended after its 30 minutes in CI (4 min 22 s
  alone there), and peak used 8.0 of its 10 minutes; CI took 64.7 minutes and 458.9 CPU-minutes. Fix: the
  time-outs at least twice the longest wall time seen there (stab 90, peak 30, bias startup 60, step 150,
  power 90 minutes). The time and CPU stay over their aims there (signoff/pending, ci_time).
- With the drawn core in the whole filter, the tone and both step runs with fast transistors stopped in all
  three attempts at 0.299 us, in the supply ramp, under chgtol 1e-13, which had run on the schematics (reltol
  3e-5, rshunt 1e10, gmin 1e-11 or no klu beside it stopped too). Fix: chgtol 5e-14 at fast (492 timepoints
  a cycle for 424; doc/runs.md); 2e-13 ran too but moved atten_4k2 by 0.06 dB.
- The stab bench's nodesets were those of the OTA before its output cascodes took vcno (n10 and n8 at 0.37 V
  for 0.25 V): every operating point at tt and slow went through gmin stepping, most of the bench's time on
  Magic's full extraction. Fix: nodesets at the drawn core's tt state; at tt Newton converges from them
  (2.8 s for the operating point against several times that), slow still steps.
- The startup bench's line-sensitivity sweep fell back to ngspice's transient operating point in 16 of the
  20 mismatch samples (signoff noted that a node may float): it starts from nothing near the started state of
  a reference with a zero-current state. In tt sample 1 that gave 2.727 uA at 2.7 V for 2.740 uA, 0.72 %/V for
  0.19 (no row reads the samples' figure). Tried: nodesets at copy 1's started state in benches/startup.sp
  (commit 761a107; tt sample 1 then read 0.19 %/V by source stepping, the transient unchanged). In the next
  CI run 14 of the 20 samples still fell back, with line figures from -0.027 to 1.64 %/V, so this is not
  mended: the nodesets are tt's state at VDD = {vdd} while the sweep starts at 2.65 V. With the sweep
  reversed (from 3.65 V down) sample 2 converged by gmin stepping and read 0.1733 %/V (doc/runs.md); one
  sample, not in the bench yet. Open (signoff/pending, startup_line_samples).
- The line sweep's fallback points were solved at the wrong supply. Inside `dc Vdd1`, ngspice's transient
  fallback runs Vdd1's PWL instead of the swept value, so tt sample 12 solved its 2.65 V point with VDD at 0
  (23 pA) and its 2.7 V point with VDD at 3.3 V. Swept upwards, the first point at 2.65 V starts far from the
  started state and needed that fallback in most samples. Fix: benches/startup.sp sweeps from 3.65 V down,
  where gmin stepping finds the started state without nodesets, and raises itl2 from 50 to 100 for the sweep,
  because fast sample 1 still fell back once at 2.70 V with 50. The nodesets are gone. The upward sweep with
  itl2 100 alone still fell back in 11 of 20 tt samples. No sample at tt, slow or fast falls back now, and the
  samples read 0.173 to 0.222 %/V (doc/runs.md).

- The full-length psrr run (make psrr-full: the CI deck to 1,000 cycles at tt, schematic) stopped with
  'timestep too small' (cause unrecorded) in all three attempts, at 1.811, 0.356 and 0.889 ms, where the CI form
  of 226 cycles runs in one attempt. Cause: as above, a stop that moves with any change of the time steps, and
  a run four times as long draws it more often. Open (signoff/pending, full_thd_psrr); thd-full ran.
- With slow transistors chgtol 5e-14 cut a cycle from about 1,070 to 708 timepoints, but the step bench's run
  with the step stopped twice (at 418 us, then early) before it ran at the third maximum step. Fix: chgtol
  3e-14 (808 timepoints), under which the tone and both step runs at slow run in one attempt; at tt chgtol 5e-14
  with reltol 1e-4 stopped the step run too and was not adopted (doc/runs.md).

- With the logic in Icarus, the bridges' output edges of 0.1 ns stopped a run at the level shifter's latch.
  Fix: 0.3 ns edges in benches/ctrl_cosim.inc.
- The psrr bench now fits 160 samples (226 cycles), as 128 left the fit ill-conditioned (above). On the data
  of a 192-sample CI run the 160-sample window reads 63.81 dB against 63.53 dB.

## OTA and bias reference

- Noise estimate 3.16 mV rms against the 220 uV limit (first cut, tt at 85 C). Cause: the input pair
  was degenerated by an rppd resistor between split tails (G_m,in about 11 uS), so every side-node
  device was referred to the input through that small G_m: the 0.5/0.5 um mirror diodes alone gave
  two thirds of the in-band noise, the crossed-device sinks (wide, weak inversion, gm/I 25) and the
  split tails (whose noise the degeneration turns into a differential current) the rest. Fix: one
  tail, no input degeneration, input pair in moderate inversion (gm/I about 6.9, 80 um^2), mirror
  input carrying only I1 - I6 (gm3/gm1 about 0.4) at 9 um^2, sinks degenerated by 20 kOhm.
  Estimate now 197 uV at tt, 201 at slow, 195 at fast (85 C).
- Mirror degeneration (rppd in the sources of M3, M10, M8, M9, M5) cut the mirror noise by 2.5x but
  clamped the peak current: at 5x the quiescent current the resistor drop (0.5 V) pushed M10 and M5
  into triode under their fixed cascode gates (sourcing peak 2.6x at slow, row limit 3). Fix: no
  degeneration in the mirrors; noise taken by area and by a small I3 instead.
- Crossed device as a triode switch under a degenerated sink: with the side node at only
  Vgs3 (0.75 V) the switch could not stay in triode, acted as a crossed transconductor (gm6 185 uS
  against gm3 56 uS) and latched; the OTA's G_m flipped sign. Fix: stacked diode (M3T over M3) lifts
  the side node to 1.7 V, and the crossed device is a follower on a high-impedance degenerated sink,
  which adds no small-signal conductance.
- Settling 1.13 us at slow (limit 1.0). Cause: the sourcing peak was limited by the pmos cascode
  (M5C, 20 um) whose Vsg at 5x current left M5 in triode. Fix: wider output cascodes (M10C, M8C 40 um;
  M9C, M5C 60 um). Settling now 0.85 us.
- Phase margin 38.7 deg on the lightest load (i4p1, fast) with the degenerated mirrors; 55 deg with the
  60/3 um input pair. Cause: the side-node and mirror-gate poles (about 35 MHz) against a 17 MHz
  crossover. Fix: smaller mirror input (6/1.5 um) and input pair (40/2 um, less drain and overlap
  capacitance on the side node): both nodes near 100 MHz, 62.7 deg at fast.
- The startup bench took 2.5-3 min at slow and fast (0.9 min at tt) once the OTAs had their final
  sizes; it carries ten OTAs over 1.2 ms.

- Stab bench operating point at tt: gmin and source stepping failed and ngspice's transient fallback left an
  unsettled state (vcn 1.119 V against 1.108 V, an output 7 mV off AGND); with other fallback settings it
  returned a dead bias core. Cause: ten OTAs and the bias cell starting from zero. Fix: nodesets near the tt
  state and node windows in benches/stab.sp that fail the bench when a node is off.
- Phase margin 55.9 deg at fast with the layout allowance (25 fF on na/nb, 20 fF on xa/xb, 10 fF on pm): i4p1
  crossed at 18.4 MHz against node poles at 64.6 MHz (3.5x). Fix: the floor load on integrator 4 raised from
  1.5 to 3.0 pF (capgen), giving 68.8 deg and 5.1x (schematic with the allowance).
- An ngspice loop variable written as `$c` right before `[` or `.` is not substituted: `alter @Vp_$c[acmag]`
  did nothing and the loop gain read 3.6e-3 at 180 deg. Fix: `{$c}`.
- Settling spread under mismatch (0.72 to 0.95 us at slow, 20 samples) follows the bias reference's current
  (tail sigma 4.1 %, correlation -0.69 with the settling time), not the I3 copy error (sigma 3.8 %), so the
  tracking I6 sink was not added.
- Startup with mismatch at tt: 6 of 20 samples stop with 'timestep too small' at xb2.pa1 near 0.56 ms of the
  1 ms ramp (again 6 in CI). Attempts on copies of benches/startup.sp: a 0.1 us
  maximum step, 8 of 20 stopped; reltol 3e-5, all 20 ran at tt (worst 13.7 us against 50 us) but the nominal
  run at fast stopped at 0.49 ms; reltol 1e-5, 1 of 20 stopped at tt; reltol 3e-5 with 0.1 us, 3 of 20. The
  stop moves with the solver's settings, as the whole-filter stops do. Open (signoff/pending).

  What happens at the stop: nothing in the bias. bias_ok asserts near 0.30 ms (VDD about 1.0 V) and toggles
  18 to 22 times over the next 15 us, because det, sun and the start-up device form a loop without hysteresis
  there; at the stop det, sun and pa1 move smoothly. The five OTAs on copy 2 switch instead. From VDD of about
  1.1 V their input stages sit latched (one side node near 0 V, the other near VDD): with AGND at VDD/2 the
  tail has no headroom and carries less than the two crossed-device sinks, which vcn already holds at full
  current. Near 1.85 V the tail catches up and the latch lets go, and every stopping sample stops during that
  release (samples 5, 6, 8, 16, 19, 20 checked). With AGND ramped to 0.3 VDD instead, the latch lets go at
  1.21 V and samples 6 and 20 stop there (0.367 ms). xb2.pa1 is only the first unknown of copy 2 in ngspice's
  node order, which the convergence test names first. The stop does not come from the iteration count (itl4
  100 stops at the same instant) and a looser truncation test does not remove it (trtol 50 stops 0.16 us
  later). Which model or node fails inside the release is not found.
  Attempts on copies of the sample decks: the layout allowance of benches/stab.sp on the OTA loads, 19 of 20
  ran (worst 13.6 us) but sample 12, which ran before, stopped at 0.570 ms; the extracted bias's capacitance
  to ground on its inner nodes, 5 of the 6 stopping samples ran; the OTAs as followers, sample 5 stopped
  earlier (0.485 ms) in the same latch. With the drawn bias and OTA (build/merged netlists) all 20 samples ran
  at tt (worst 8.20 us), and tt, slow and fast ran nominally (2.97, 5.68, 4.52 us).
- bias_ok rises at about VDD = 1.0 V in a 1 ms ramp (startup bench, copy 2, tt), once the reference passes
  70 % of its final current, and toggles 18 to 22 times over the next 15 us because det, sun and the start-up
  device form a loop without hysteresis there. The logic releases the reset 10 clock periods later, with VDD
  near 1.1 V, while the OTAs' input stages are still latched (until about 1.85 V). In a 1 ms ramp the
  integrators would then start from what the latched OTAs drive, and OUT would stay wrong for several of the
  slowest mode's time constants (0.6 ms each) with READY high, which is the R4 case that bias_ok is meant to
  cover. The 1 ms power-up runs stopped before they could show it. Open: bias_ok needs a supply condition
  (VDD within the OTAs' working range, about 2.7 V) with hysteresis, a change to cunsc_bias and its layout
  (signoff/pending, ready_low_vdd).
- peak_ratio on the extracted OTA found no quiescent current: benches/peak.sp probed M10's drain current by its
  schematic device name, which extraction renumbers and splits into fingers. Fix: a 10x copy of M10 in the
  bench, held at M10's gate and drain nets (whose names survive extraction), reads the current.

## Crossings

- The OTA's range at VDD 3.0 V hot (ff and ss at 85 C): DC gain at AGND -+ 1.1 V 44.7 / 54.6 dB (ff) and
  43.9 / 53.5 dB (ss) against 60 dB; met at slow, the corner the plan budgets it at. Cause: the cascodes'
  self-bias (I_ref R_sb) is proportional to absolute temperature while the cascodes' Vgs falls with
  temperature, so the output cascode's source rises and the output ends lose headroom. Smaller self-bias
  resistors (300 and 260 um of rppd for 350) cost the cold corners gain and did not bring the hot ends back.
  Open: the output devices need a smaller saturation voltage (doc/runs.md, crossings; signoff/pending).
  At 3.0 V hot the device that leaves saturation is the cascode, not the output device: at out = 0.4 V,
  M10C had 31 mV of Vds against a Vdsat of 0.17 V while M10 kept 0.37 V against 0.20 V (n10 at 0.43 V), and
  at 2.6 V M5C had 32 mV against 0.19 V. Lowering vcn alone is not possible, because the sinks MS6 take their
  current from it. Fix on the schematics: the output cascodes M10C and M8C on a net of their own (vcno, a
  replica of M10C over rhigh in the bias cell), R_sbp in rhigh, so that both cascode biases stay nearly flat
  over temperature, and wider output mirrors (M3, M10, M8 fingers 1.2 to 1.8 um; M9, M5 20 to 40 um) for a
  smaller Vdsat. Range now 63.4 dB at both ends at ss_hot_3v0. The weakest rows are now range_gain_inner at
  fast (67.3 dB; rhigh's bcs corner sits 17 % below rppd's) and peak_ratio at ss_hot_3v0 (3.82). The layouts
  were redrawn to match (vcno port, wider fingers, rhigh).
- The logic's bench with kit-cell transistors stopped at three of the five crossings ('timestep too small',
  trouble with node clk), with rshunt 1e10 and with the trapezoidal rule too. Cause: as for the whole-filter
  stops above (the kit's lv gate-tunnelling current). Open, listed.

## Drawn core

- LVS of the OTA: 9 pmos in the layout against 7 in the schematic. Cause: the input pair's end dummies had
  their gate on s and both sides on na/nb, and only dummies shorted on every terminal are dropped. Fix: each
  end dummy takes its neighbour's net on every terminal.
- LVS of the OTA: M9/M5 at W = 10 um against 20 um. Cause: the ABBA pattern counted one device's fingers,
  right for the two-row input pair, half for the one-row pmos mirror. Fix: it takes the total finger count.
- xb wiring 29.7 fF against xa 20.7 fF. Cause: both trunks came down at the mirror row's left edge, so the xb
  buses ran the whole row. Fix: each trunk comes down in the middle of its own side (xb 24.0 fF, xa 19.2 fF).
- Magic moved port labels placed on via centres onto the via layers. Fix: labels are offset from the vias. A
  Tcl procedure named `snap` replaced Magic's own command; it is named `grid`.
- Bias cell: the generators' gate vias gave M2.b and M2.d errors (the gate's M2 bar 0.10 um from the M2
  stripes), and the rppd heads' M2 was too small. Fix: `viagate 0` and `vias 0`, gates reached through the
  script's own via stack over a finger, resistor heads through their own stubs.
- Bias cell: 0.3 um wide devices (MDL1/2, MPDN) failed the M1 and M2 area rules at their contacts. Fix: the
  generator's ring moved outward (`set_x_to_guard 1.0`) and the stripes' metal grown along them.
- Magic writes rppd without EXTBlock; bars given it one by one failed EXTB.b. Fix: the scripts add EXTBlock
  over each bar through KLayout's Python, merged across neighbouring bars.
- The bias start-up on the extracted cell stopped at fast at 494 us in the 1 ms ramp, at a resistor link
  node. Fix: a maximum step of 0.1 us in benches/startup_bias.sp (4.75 us settling).
- The whole filter with the extracted OTA and bias cost about 5x the schematic's time a clock cycle: Magic
  gives every finger its own device (the OTA's 21 devices become 104). Fix: layout/merge_fingers.py merges
  parallel fingers into one device (w, ng and the junction areas summed; the OTA back to 23 devices, the bias
  to 55 with its resistor segments), which gives the stab bench's phase margin within 0.44 deg of the full
  extraction (62.10 against 61.66 deg at fast). Still about 14 % slower a cycle than the schematics (tone at
  tt, both runs side by side), which CI's time did not allow then (the next entry mends it).
- With fingers merged the drawn core still cost 13.4 % more CPU a timepoint than the schematics (tone at tt,
  2026-12-25), at the same timepoints: Magic's 122 capacitances an OTA and 460 for the bias (most under 1 fF),
  the bias's 22 resistor segments, each an r3_cmc instance with its own nodes, and 22 resistor-body pieces
  held only by capacitance. Fix: layout/reduce_extracted.py (merge_fingers.py renamed) also moves couplings
  under 1 fF to vss at both ends, leaves out the pieces so isolated, and joins each resistor chain into one
  kit resistor with the joints' contacts as a plain resistor: +5.6 % a timepoint (doc/runs.md), and
  signoff/cunsc.toml simulates the drawn core in every bench.
- Bias cell, redrawn with the vcno replica: the ring tie of MNO, which meets its VSS trunk through via3 only,
  left 0.06 um^2 of Metal3 (M3.d). Fix: a 0.3 x 0.6 um Metal3 pad at the tie.

## Level shifter, clock generator and control logic

- The level shifter's VDDD-absent detector did not flip the latch at slow. Cause: a stack of four
  diode-connected hv pmos (then two) between VDD and the detector node; at ss, -40 C each drop is about
  0.65-0.85 V even at leakage currents, so with VDDD at 0 the node reached only 0.4 V (two diodes: 0.7-0.9 V,
  and the latch flipped 6 us late), below what XMF needs against the latch pmos. Fix: one long diode
  (0.3u x 20u) in series with the VDDD-gated pmos (0.3u x 20u): the node reaches 2.3 V at slow, 3.1 V at
  fast; the price is the stack's current while VDDD is up, 14 nA at tt and 34 nA at fast (52 nA at fast
  with VDDD 1.08 V), from subthreshold conduction of the gated pmos.
- The first level-shifter bench read 3-14 uA of rest current. Cause: the instance whose VDDD falls at 5 us
  shared the measured VDD source, so its detector's switching current was counted. Fix: each instance of
  benches/ls.sp has its own supply.
- benches/ls.sp and benches/clkgen.sp stopped at the operating point ('timestep too small' in gmin and
  source stepping): the cross-coupled latch and NOR pair have no unique DC state with the supplies up.
  Fix: supplies ramp from 0 in 1 us, so the operating point is the all-off state.
- The first clock-generator bench ran 6.6 min for 25 us. Cause: `tran 0.1n 25u` with no maximum step, so
  ngspice capped the step at 0.1 ns throughout. Fix: `tran 1n 25u 0 10n` (25 s). Its worst-case logic used
  vecmax/vecmin with two scalar arguments, which ngspice does not take as a pairwise max/min (a non-overlap
  of 1e9 ns was printed): now plain comparisons.
- benches/ctrl.sp stopped with 'timestep too small' (trouble with node clk, ready, en or vddd) at a CLK edge
  or during the supply ramp, at tt and at slow, with method=gear and with method=trap alike, with wire
  loads on the ports or without. It came and went with small changes (a second cunsc_ctrl instance beside
  the first, VDDD through 5 Ohm and 1 nF, the maximum step 20 ns against 10 ns); .option rshunt=1e9 made it
  pass, 1e11 and 1e12 did not. Cause not found (numerics of the kit's lv cells with PSP at low supply
  and at -40 C are suspected). What passes at all three corners: one cunsc_ctrl instance, supplies at
  their values from t = 0 (every flop is held reset by EN and bias_ok_lv low, so the operating point is
  that one state), maximum step 100 ns. The case of bias_ok_lv low throughout now runs on the same
  instance for 36 clock periods before bias_ok_lv rises. Open: a clocking chain (cunsc_ctrl, both
  cunsc_ls, cunsc_clkgen with its loads) in the whole-filter supply arrangement (VDD through 1 Ohm and
  1 nF, VDDD through 5 Ohm and 1 nF, ramps from 0) stops the same way at tt, slow and fast (trouble with
  node vdd, at 0.65 us, 0.94 us, 31.25 us); with VDD ideal it runs.
- The synthesised netlist was written by Yosys's write_spice with the cells' supply pins added by a
  global-input pass and the Makefile ran only from the project root, while the top Makefile calls
  `make -C syn test`. Fix: syn/Makefile runs in syn/; syn/gates2spice.tcl writes the subcircuit from the
  gate netlist with each cell's pin order read from the kit's SPICE, and `make -C syn test` first checks
  that the committed netlists equal what the generators give.
- The first reset counter (6 bits to 40, 2+7 flops, 370 transistors) carried more state and logic than
  ">= 32 cycles" needs. Fix: a 5-bit de Bruijn shift register (all 32 states from 00000, the 32nd decoded
  with the feedback's zero detect) and READY as the sixth bit, its clock stopped by an OR with READY:
  8 flops, 318 transistors, exactly 32 clk_run edges with rst high.
- The reset count of 32 cost every whole-filter run 24 clock cycles that nothing needed: in reset each
  integrator is closed to unity gain through its reset switch, which takes 0.9 V of stray charge off the
  largest integrating capacitor (14.3 pF, at most 5.65 kOhm) to below 1 uV in about 1.1 us, and one clock
  cycle sets the sampling capacitors and the clock generator's phases. Fix: a count of 8 (a 3-bit de Bruijn
  register, 6 flops and 250 transistors with the synchroniser and READY), four times the two cycles needed;
  the whole-filter schedules start 24 cycles (93.75 us) earlier. Tone at tt with the logic in Icarus, before
  and after: -0.0839 / 45.901 dB and -0.0835 / 45.889 dB (schematic).

## Measurement scripts

- Every data file failed to read ("can't read num_re(...): variable isn't array"). Cause: in
  meas/lib.tcl the row pattern was built as "$num_re(?:...)", which Tcl reads as an element of an
  array num_re. Fix: write ${num_re}; tests/meas.test reads the ngspice-45 fixtures first.
- A deck probing v(xdut.p2) stopped with "Error: no such vector xdut.p2" when p2 was a port of the
  subcircuit: ngspice names a port by the net it connects to above, so only nets inside the
  subcircuit have the xdut. prefix. Fix: probe the phase signal on a net internal to the subcircuit
  (or by its top-level name) and pass that name to --ph.
- The fixture check of tests/meas.test looked up 1 kHz with lsearch -real and found nothing: lsearch
  defaults to glob matching even with -real. Fix: lsearch -exact -real.
- The whole-filter benches printed `*_cpu_s_per_cycle` from ngspice's "Transient analysis time", which
  ngspice counts in seconds of wall time: in CI it equalled the run's elapsed time (3,518 of 3,525 s) while
  the run had about a third of a core (13 min 26 s of CPU in its first 41 minutes). Fix: the figure is
  `*_analysis_s_per_cycle` (benches/wfrun.tcl, ::wf::usage); CPU time comes from /usr/bin/time or ps.
- `*_iter_per_point` divided two integers in Tcl's expr and printed the whole part only (4.00 for 538,377
  iterations over 116,062 points, 4.64), and its test could not see it. Fix: one proc for the run-cost
  figures of wfbench.tcl and step.tcl (::wf::cost_lines) that divides in floating point, with a known answer
  of 2.50 that the integer division fails. The "iterations a point" in doc/runs.md before this are whole
  parts.

## Logic bench and flow

- The first logic fault to plant (the clock gate's enable from the first synchroniser stage) could not be
  built: syn/gates2spice.tcl rejects a synthesised netlist with an `assign` or a constant on a cell pin, which
  that slip and a synchronous-reset slip both give. The planted fault is a count of 7 (the decode drops q[1]),
  which the bench catches in 600 of its checks. The older directed bench had missed the first-stage slip (73
  passed); the self-checking bench with its reference model catches it.
- With Icarus 12 (/usr/bin/iverilog) the kit's sg13g2_lgcp_1 model gives clk_run = X and the old directed
  bench crashed vvp with an assertion. Icarus 13 (/usr/local/bin, first on PATH here) is what the benches use;
  under 12 the bench reports 602 failures rather than a pass.
- The stock ORFS flow stopped at the power grid (PDN-0185: too little width for the TopMetal1 and TopMetal2
  straps) with a core sized from utilisation, about 39 um for cunsc_ctrl. Cause: the platform's grid needs a
  core about 54 um wide. Fix: an explicit DIE_AREA of 96 x 96 um and CORE_AREA in flow/config.mk.

## Timed model

- Icarus rejected the first model: unpacked array parameters ('sorry'), a task named `solve` (an
  SV keyword), and a string `case` (wrong compares at run time); an automatic task with string locals crashed
  vvp. Fix: design/capgen.tcl writes the branches and the per-case loads into model/cunsc_caps.svh as tasks,
  the model builds its connection tables once when it reads its parameters (a static task), and the parameter
  file takes capacitors by index (ci K, cb BRANCH).
- The first model ran at 3.4 ms a sample in Icarus (10 s for 3,072 samples): every phase scanned all 15
  branches through function calls. Fix: per integrator and phase connection lists built once, two passes of
  the gain iteration, and 1,024 tone samples with the ladder's modes in the fit; about 3 s a run now.
- The model's block runs took 44 s at slow: the steps deck ran at reltol 1e-5 with a 2 ns maximum step over
  7 us. At the header's reltol with 5 ns over 5 us it took 14 s, and with 10 ns 4 s; the model's figures are
  unchanged to their printed digits at every corner (tt: gain_1k -0.079 dB, atten_4k2 45.935 dB, ripple
  0.1782 dB), the time constants move by under 2 % and the sinking peak current reads 5 % lower (66.6 against
  70.1 uA at tt), which only sets the slew rate of a step that does not slew.
- The gain run stopped the model bench when the OTA's output missed a level by 5 mV, as the range bench does.
  Under the planted bias fault the output cannot reach AGND - 1.2 V, and the bench gave no figure at all.
  Fix: the gain run keeps the levels the output reached and the gains there (meas/model.tcl, gain_table), so
  an OTA with a short range shows as a model with a short range.

## Supply-valid threshold

- On a 1 ms VDD ramp bias_ok rose at about 1.0 V, once the reference passed 70 % of its current, and chattered
  there, so READY could rise near 1.1 V while the OTAs' input stages were still latched (up to about 1.85 V at
  tt). Fix: cunsc_bias compares a VDD divider (rhigh, about 100 mV of hysteresis from a switched piece) against
  a pnp V_BE plus a copy of the reference current through rppd, about 1.245 V and flat over temperature, and
  a timer with a Schmitt trigger holds bias_ok low for at least about 3 us once either the current or the
  supply is missing.
- The thresholds were first to come from DC sweeps up and down. With the pnp in the cell, ngspice needs gmin
  stepping at many points of the sweep in the supply-valid state, and where it falls back to source stepping
  the state is lost: the down sweep fell at V_on (2.747 V for 2.634 V in a transient). An ideal source in
  place of the pnp, or the divider removed, sweeps clean; the pnp's base resistance model and the resistor
  models are not the cause. The por bench reads V_on and V_off from a ramp of 0.03 V/ms instead.
- The dips bench with the logic as kit-cell transistors stopped at the pnp with 'timestep too small' as
  bias_ok returned after a dip (tt, 186.7 us) and at 17.58 us at slow, the time at which the clock-chain bench
  stops there. 0.1 pF on the reference and on the emitter, and the emitter drawn 4 x 2 um (a=8p) instead of the
  default 2 x 0.7 um, moved the stops but did not end them. Fix: benches/dips.tcl runs the same deck with the
  logic's gate netlist in Icarus where the transistor run stops, and prints logic_icarus = 1.
- The por bench's ramps stop in about one mismatch sample in 20 at the pnp as the comparator switches (slow
  sample 11 on the edges ramp at 1.29 ms, fast sample 16 on the slow ramp at 63.8 ms). Small changes to the
  cell (a cap on the tap or on the mirror node) move the stop to other samples. Fix: a ramp deck that stops
  runs again from the start at a smaller maximum step, three attempts in all, as the whole-filter decks do;
  slow sample 11 then ran in its second attempt.
- The redrawn bias cell's resistor bars failed DRC in places: bars of different lengths 0.8 um apart (Sal.d,
  0.2 um more space where the length changes), two stacked MIMs 1.6 um apart at their top plates (TM1.b, a
  9.4 um pitch and an M5 strip between the bottom plates), a bar jog 0.1 um from a core pmos stripe (M2.b),
  two same-net jogs 0.27 um apart (V2.b, the jog check now covers same-net jogs) and two pmos nwells 0.08 um
  apart (NW.b, MH moved).
- The bias cell's pnp stops a transient with 'timestep too small' at random, about one run in 30, whenever
  the cell is disturbed (the comparator switching, the filter starting to clock): tt startup sample 20 at
  0.56 ms, the tone at slow at 54.7 us in its first attempt. Fix, first part: benches/retry.tcl runs the
  start-up and bias_ok decks again at a smaller maximum step after such a stop, as the whole-filter decks and
  the por and dips benches do.
- A clean-clone CI run of 0201f2e then failed: the tone at tt stopped at the pnp in all three attempts (257.8
  us, then 4.92 us and 4.91 us), and the step and tone at slow needed a second attempt. The trouble is the
  truncation error of the pnp's junction charge while the cell is quiet: Newton's residual noise on its
  internal nodes, up to vntol (1 uV), reads as a charge current and shrinks the step without end. With vntol
  1e-7 (or abstol 1e-13) the tt tone deck of the second attempt, the slow tone deck and tt startup sample 20 all
  ran through, at about the same cost (78.8 s against 76 s for 70 us of the slow tone). Fix: vntol 1e-7 in the
  [spice] options of every configuration.
