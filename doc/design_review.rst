Design review of cunsc
======================

The plan was reviewed before design work by reviewers who had only the requirements and the plan; each finding
below was shown with a failing case and accepted, and the plan carries its fix. A second reading of the plan
added R12. This table is the project's record: the failing case, its severity, the fix, and the test or run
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
     - stab covers every integrator in both phases at every corner with cunsc_tg in series; floor loads of
       1.5 pF (cap_cmim) on the outputs of integrators 2 and 4, whose holding phase had 0.4 pF/beta.
     - stability row (benches/stab.sp, ten cases)
   * - R4
     - READY counted clock cycles from EN alone: with VDD on a slow ramp the integrators are released unbiased;
       with VDDD missing the level shifters float.
     - serious
     - bias_ok / bias_ok_lv; reset forced in the VDD domain by rst_hv OR NOT bias_ok (spice/cunsc.sp); the
       logic's asynchronous reset is EN and bias_ok_lv through a two-flop synchroniser; cunsc_ls reads as reset
       with VDDD missing.
     - power-up run (make powerup); rtl bench (tests/ctrl_tb.sv); benches/ls.sp (out_vddd_off_v)
   * - R5
     - A full-range step overshoots 17 % at OUT (AGND + 1.08 V), above the planned swing.
     - serious
     - OTA linear over AGND +- 1.1 V at slow.
     - full-range step run at slow (make fullstep, doc/runs.md): OUT peaked 25 mV above the planned range on an
       unsettled start; open (signoff/pending, fullstep_range)
   * - R6
     - Only 4.2 kHz was judged in the stopband; a tank capacitor 20 % low passes it while the stopband
       minimum falls to 32.9 dB; a garbled table would pass a check on the specification's figures alone.
     - serious
     - stopband row on the model; capgen checks As 36.12 +- 0.05 dB and each zero within 0.1 %; a table with
       one value 5 % off must fail.
     - tests/capgen.test (table-3, table-6); stopband row: not yet (the model is not built)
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
     - README CPU table. Still open: a cycle costs about 9 s at tt (planned 1.1 s), so tone, thd and psrr
       were cut to 321 cycles (the tone bench fits the ladder's natural modes) and CI still takes longer than
       30 minutes on 8 cores (signoff/pending, ci_time)
   * - R9
     - The step bench subtracted one pre-step level while the slowest mode still settled from reset, and half a
       cycle of misalignment cost 6 mV.
     - moderate
     - the step response is the difference of two runs; the step lies >= 100 ns from IN's sampling edges; the
       model's index counts from the input-sampling edge (falling p2e) that capgen reports.
     - step bench (benches/step.tcl); tests/meas.test (step cases, half-cycle shift)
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

Ports
-----

No top or block port differs from the plan.
