Design review of cunsc
======================

The plan was reviewed before design work by reviewers who had only the requirements and the plan; each finding
below was shown with a failing case and accepted, and the plan carries its fix. A second reading of the plan
added R12, a review of the stage-2 plan (fast runs, mismatch, drawn core) R13 to R17, and a review of
the drawn core's power-up R18 to R23. This table is the project's record: the failing case, its severity, the fix, and the test or run
that covers it now ("not yet" where nothing does).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The OTA benches loaded the OTA with its own integrator's capacitors only; INT3 integrating really carries
       the couplings of its neighbours and the next stages' sampling capacitors (about 19-21 pF/beta against
       3.3 pF on the bench).
     - serious
     - design/capgen.tcl writes spice/cunsc_loads.sp, every integrator in both phases with its real switches;
       its report names the heaviest (i3p1, 18.5 pF/beta) and lightest cases.
     - settle, peak and stab benches on the generated loads; design/capgen_report.txt
   * - R2
     - OTA current budgeted at typical; a constant-gm reference gives 0.55-0.7x at slow, so settling misses.
     - serious
     - OTA budgeted at slow (>= 31 uA there); power re-budgeted.
     - settle row at slow; power row at tt
   * - R3
     - The lightest load was not named: a light integrator holding crosses over near 45 MHz and loses phase
       margin; without switch resistance the crossover reads 1.5x low.
     - serious
     - stab covers every integrator in both phases at every corner with cunsc_tg in series; floor loads
       (cap_cmim) of 1.5 pF on integrator 2's output and 3.0 pF on integrator 4's (R14).
     - stability row (benches/stab.sp, ten cases)
   * - R4
     - READY counted clock cycles from EN alone: with VDD on a slow ramp the integrators are released unbiased;
       with VDDD missing the level shifters float.
     - serious
     - bias_ok / bias_ok_lv; reset forced in the VDD domain by rst_hv OR NOT bias_ok (spice/cunsc.sp); the
       logic's asynchronous reset is EN and bias_ok_lv through a two-flop synchroniser; cunsc_ls reads as reset
       with VDDD missing.
     - power-up run (make powerup; with the count of 8 READY follows bias and supplies in every case that
       ran, doc/runs.md); rtl bench (tests/ctrl_tb.sv); benches/ls.sp (out_vddd_off_v). Open: on a 1 ms VDD
       ramp bias_ok rises near VDD = 1.0 V, before the OTAs work (signoff/pending, ready_low_vdd), and no 1 ms
       power-up run has ended
   * - R5
     - A full-range step overshoots 17 % at OUT (AGND + 1.08 V), above the planned swing.
     - serious
     - OTA linear over AGND +- 1.1 V at slow.
     - range rows (benches/range.sp, DC gain against output level on the heaviest load): at slow 71.6 and
       74.9 dB at AGND -1.1 and +1.1 V, 60 dB out to -1.147 and +1.189 V (schematic); the full-range step run at
       slow (make fullstep) peaked at AGND + 1.1245 V with the logic as transistors, inside that range. Since
       the output cascodes have their own bias (vcno), the range rows also hold at the five crossings, VDD
       3.0 V hot included (doc/runs.md)
   * - R6
     - Only 4.2 kHz was judged in the stopband; a tank capacitor 20 % low passes it while the stopband
       minimum falls to 32.9 dB; a garbled table would pass a check on the specification's figures alone.
     - serious
     - stopband row on the model; capgen checks As 36.12 +- 0.05 dB and each zero within 0.1 %; a table with
       one value 5 % off must fail.
     - tests/capgen.test (table-3, table-6); stopband row on the timed model at every corner (benches/model.tcl,
       4.2 to 128 kHz with each lobe refined; tests/model.test)
   * - R7
     - The start-up figure on a 1 ms ramp counted from VDD at 90 % while a plain beta multiplier still moved
       with VDD.
     - serious
     - bias line sensitivity <= 3 %/V; the startup deck prints it.
     - startup row (settle_us, line_pct_per_v)
   * - R8
     - CPU: a whole-filter cycle costs more than planned; a long tone run times out.
     - serious
     - seconds a cycle measured and written into the README; tone <= 1,000 cycles; short CI forms of thd and
       psrr; each bench's minutes from its measured time.
     - README CPU table. A cycle costs about 3.5 to 5 s at tt with the logic in Icarus (planned 1.1 s); with
       the reset count of 8 tone runs 194 cycles, psrr 226 and thd 322 (the fits take the ladder's natural
       modes); see R13
   * - R9
     - The step bench subtracted one pre-step level while the slowest mode still settled from reset, and half a
       cycle of misalignment cost 6 mV.
     - moderate
     - the step response is the difference of two runs; the step lies >= 100 ns from IN's sampling edges; the
       model's index counts from the input-sampling edge (falling p2e) that capgen reports.
     - step bench (benches/step.tcl), against the timed model at the corner from its own block runs;
       tests/meas.test (step cases, half-cycle shift); tests/model.test (the ideal model against capgen's step)
   * - R10
     - A tone on VDD reached AGND through a VDD/2 source, so psrr read 6 dB for a good design.
     - moderate
     - AGND from its own DC source in every bench; psrr reads OUT - AGND.
     - benches/wf_common.inc; psrr bench
   * - R11
     - OTA benches used capacitors without switches (part of R3).
     - moderate
     - cunsc_tg in series in the generated loads.
     - stab, settle benches
   * - R12
     - One hv inverter on VDDD fed from the VDD domain gives bias_ok_lv high when VDD is missing (its input is
       then 0 V): with VDDD up, CLK running and EN high the logic leaves reset and raises READY with the filter
       unpowered.
     - serious
     - bias_ok_lv comes from active-high bias_ok through two hv inverters on VDDD, with a pull-down on the first
       input, so VDD = 0 gives bias_ok_lv low; the power-up run holds VDD at 0 for 1 ms after VDDD and requires
       READY low.
     - bias_ok_lv_vdd_off row (benches/biasok.sp, every corner); ctrl_vdd_missing row (benches/ctrl.sp);
       power-up run (make powerup, doc/runs.md)
   * - R13
     - The CPU aim of 3 s a clock cycle does not follow from taking the lv cells out alone: XSPICE forces trtol
       to 1, so the timepoints barely fall; at 4 s a cycle CI holds about 195 CPU-min before mismatch samples
       and fault reruns.
     - serious
     - the logic in Icarus in every whole-filter run but power, one tone run in each form at tt measured
       first; trtol through xtrtol; psrr's CI form at 250 cycles (the tone bench's 218-cycle window gave an
       ill-conditioned fit); the solver settings by corner (reltol 3e-5 at slow and tt, chgtol 1e-13 at tt and
       fast, 3e-14 at slow), each the loosest that ran.
     - doc/runs.md (the two forms compared: 13.2 against about 5.3 s a cycle, figures within 0.002 and
       0.013 dB); README CPU table; CI time and summed CPU of the clean-clone runs (7a04f4a: 28.1 minutes,
       168.1 CPU-minutes, with the reset count of 8 and the solver settings by corner; d06c2a3, the drawn
       core extracted: 29.2 and 196.7; 1ae4f1e on a 2.0 GHz machine about 1.8 times as slow: 54.6 and
       394.4; ed851cb with the model, logic and flow benches and chgtol 3e-14 at slow: 28.7 and 193.2). The aim
       of 3 s a cycle is not reached (3.67 s alone at tt), and on the slower machine neither the 40 minutes
       nor the 200 CPU-minutes would be (signoff/pending, ci_time)
   * - R14
     - The drawn OTA loses its phase margin at fast: on i4p1 the side-node and mirror-gate poles cost 19 deg,
       and a layout's 25 fF on na and 20 fF on xa leave about 55.6 deg.
     - serious
     - floor load on integrator 4 raised to 3.0 pF (MIM total 81.1 of 82 pF); stab with the layout allowance
       on the schematic; na and nb short and a grounded track between the xa and xb buses in the layout.
     - stab with the allowance (schematic, doc/runs.md, make stab-allowance): 68.8 deg at fast, poles 5.1x
       the crossover; stability and pole_ratio rows and their mismatch rows on the extracted OTA
       (signoff/cunsc_ota.toml on Magic's full extraction, signoff/cunsc.toml on its reduction)
   * - R15
     - I3 = I1 - I6 carries the tail's copy error about four times larger, and the plan sampled stab at tt.
     - moderate
     - mismatch rows at the corner where each row is tightest; a tracking I6 sink if the samples show the need
       (they did not: settling's spread follows the reference current, not I3).
     - stability_mismatch, pole_ratio_mismatch, peak_ratio_mismatch (fast), settle_mismatch (slow),
       startup_mismatch (tt), 20 fixed-seed samples each, on the drawn OTA and bias extracted (on the
       schematics 6 of startup_mismatch's 20 samples stopped in the simulator; extracted all 20 run)
   * - R16
     - An OTA bench with fixed bias voltages cannot judge peak_ratio: the tail and the I6 sinks stop tracking.
     - serious
     - the drawn OTA's own configuration biases it with cunsc_bias.
     - peak_ratio in signoff/cunsc_ota.toml (benches/peak.sp, extracted OTA)
   * - R17
     - The matching plan did not fit the finger counts: single-finger devices cannot be common centroid, and
       a 26-finger mirror row has no centre slot.
     - moderate
     - side b drawn as the mirror image of side a in one row with end dummies (28 fingers); M3T, M6, MS6 and R6
       side by side in one orientation.
     - LVS of the drawn OTA (signoff/cunsc_ota.toml); layout/cunsc_ota.tcl
   * - R18
     - On a 1 ms VDD ramp bias_ok rose near 1.0 V and chattered, so READY could rise near 1.1 V while the OTAs'
       input stages were latched (up to about 1.85 V at tt), and the integrators started from garbage.
     - serious
     - bias_ok also needs VDD above a supply-valid threshold with hysteresis in cunsc_bias: a comparator of an
       rhigh divider against a pnp V_BE plus a copy of the reference current through rppd (about 1.245 V),
       with about 100 mV of hysteresis; the start-up injector stays on the current detector.
     - por rows (von_margin, voff_margin, von_max, voff_max, hyst, edges_up, edges_down) at every corner and
       on 20 samples at slow and fast; the whole filter through V_on (make von-ramp, doc/runs.md)
   * - R19
     - A threshold from the reference's PTAT current alone spreads about 2.1 to 2.9 V over the corners.
     - serious
     - most of V_on from the divider (both legs rhigh) against the temperature-compensated voltage; the spread
       is written beside the devices in spice/cunsc_bias.sp (2.58 to 2.61 V over corners and temperature,
       about 37 mV a sigma of mismatch).
     - por rows at every corner and on 20 samples at slow and fast
   * - R20
     - A por bench that drove one follower OTA through its low-supply latch stopped in the simulator, a stopped
       run could still print its measures, and no whole-filter ramp had reached V_on.
     - serious
     - thresholds and edges from cunsc_bias and the reset gate alone; work_v from short fixed-VDD runs started
       latched, where a stop counts as not working; every deck fails on a stop; the whole filter through V_on
       at every corner as a recorded run; the bench's CPU counted.
     - por bench (benches/por.tcl); make von-ramp
   * - R21
     - A hysteresis read from a noiseless 1 ms ramp cannot tell a slow comparator from real hysteresis.
     - moderate
     - V_on and V_off from a quasi-static ramp (0.03 V/ms, state carried); edges counted on 1 ms ramps with
       25 mV peak-to-peak of 256 kHz ripple on VDD. DC sweeps lost the state at the pnp (doc/failures.md).
     - por rows hyst, edges_up and edges_down
   * - R22
     - A dip below V_off about as long as the comparator's response gave a runt on bias_ok that closed the
       reset switches while the logic on VDDD never saw it, so READY stayed high.
     - moderate
     - one reset decision for both domains: a timer with a Schmitt trigger holds bias_ok low for at least
       about 3 us once the supply or the current is missing, and shorter faults never reach bias_ok.
     - dips bench (misses = 0 at every corner)
   * - R23
     - Nothing bounded V_off from below, so a large hysteresis could leave READY high below work_v.
     - moderate
     - V_off at least work_v + 0.1 V at every corner and sample.
     - por row voff_margin

Ports
-----

No top or block port differs from the plan.
