# cunsc

cunsc is a fifth-order elliptic switched-capacitor low-pass filter on IHP SG13G2 (sg13_hv devices, one 3.3 V
supply, 1.2 V logic supply, 256 kHz clock): the anti-alias and smoothing stage behind the bridge amplifier of a
strain-gauge load-cell sensor chip. It passes 0 to 3.2 kHz within 0.3 dB and is to attenuate at least 34 dB from
4.2 kHz. It ports a published 3 um p-well design ("Design of a Switched-Capacitor Filter Using a High-Performance
OP-AMP", Kim Young-Hwan and Park Song-Bae, KAIST) from a split 5 V supply to one 3.3 V supply. Its amplifier is
a slew-boosted current-mirror OTA: crossed devices lift the peak output current to several times the quiescent
current, a cascoded output gives the gain, and the load capacitance compensates it (no Miller capacitor).

State: every block exists as a schematic and the whole circuit is simulated at tt, slow and fast. The OTA,
its bias cell and the switch are drawn in Magic (layout/, `make layout`) and pass DRC, LVS and extraction; their
block rows are met on the extracted netlists, and the project's own LU.b and wide-line spacing checks
(meas/rules.py) pass on the built layouts. The whole filter in CI is still simulated with the schematics of
those blocks; recorded tone runs at tt have the drawn core in it (doc/runs.md). The blocks' short benches
ran at the five crossings of the specification's ranges (doc/runs.md); the logic's transistor bench still
stops at two of them. The timed model of the ladder, the logic's flow and the datasheet are not built yet
(signoff/pending).

## Block diagram

```
            VDDD (1.2 V)                      VDD (3.0-3.6 V)                    VSS (one ground)
 CLK ──►┌────────────┐ clk_run ┌────────┐ clk_hv ┌──────────────┐ p1 p1e p2 p2e (+ complements)
 EN  ──►│ cunsc_ctrl │────────►│cunsc_ls│───────►│ cunsc_clkgen │──────────────┐
READY◄──│ (kit cells)│ rst ───►│cunsc_ls│─rst_hv──►(OR NOT bias_ok)─reset──┐   │
        └────────────┘         └────────┘                                  ▼   ▼
              ▲ bias_ok_lv                                             ladder (cunsc.sp)
 AGND ────────┼─────────────────────────────────────┬───────────────────────┤
 IN ──[ input ┼branch ]──► INT1 ─► INT2 ─► INT3 ─► INT4 ─► INT5 ────────────┴──► OUT
              │             ▲  ◄────┘  ◄────┘  ◄────┘  ◄────┘  (LDI coupling, both ways)
              │             └──── C2, C4 unswitched couplings (transmission zeros)
        ┌─────┴──────┐ vbn vbp vcn vcp
        │ cunsc_bias │──────────────► five cunsc_ota (one design, one cell)
        └────────────┘ bias_ok ─────► reset gate in the VDD domain
```

## Results

Whole-filter figures come from the whole circuit on transistors through the plan's source impedances and with
the next stage as load; the control logic runs as its synthesised gate netlist in Icarus (XSPICE d_cosim) in
every whole-filter bench but power, where it runs as the kit cells' transistors. Unless a row names another
run, figures are from `signoff run` on each configuration in `.ci/run`'s clean-clone run of 2026-12-24
(build/signoff/NAME/spec/table.md of that run). "Schematic" and "extracted" say what was simulated.

| row | limit | figure (worst corner) | from | status |
|---|---|---|---|---|
| tr_gain_1k, tr_gain_1k_tt (tone) | -0.3 to 0.3 dB | -0.0842 dB (fast); tt -0.0839, slow -0.0833 | schematic | met at every corner |
| tr_atten_4k2, tr_atten_4k2_tt (tone) | >= 34 dB | 45.86 dB (fast); tt 45.90, slow 45.90 | schematic | met at every corner |
| step_match (against capgen's ideal ladder) | <= 5 mV | 0.677 mV (slow; reltol 3e-5 there); tt 0.630, fast 0.638 | schematic | met at every corner |
| psrr (stretch, tt, 250 cycles) | >= 45 dB | 63.8 dB | schematic | printed |
| thd (stretch, tt, 346 cycles) | <= -60 dB | -67.8 dB | schematic | printed |
| power (tt, logic as transistors) | <= 1.5 mW | 1.023 mW | schematic | met |
| peak_ratio | >= 3 | 5.55 (fast) extracted, margin 2.55; 5.40 (fast) schematic | both | met |
| settle (slow, heaviest load) | <= 1.0 us | 0.870 us (slow) extracted, margin 0.130 us; 0.847 us schematic | both | met |
| stability | >= 60 deg | 61.7 deg (fast) extracted, margin 1.7 deg; 68.8 deg (fast) schematic with the layout allowance | both | met |
| pole_ratio (node poles over crossover) | >= 4 | 4.25 (fast) extracted, margin 0.25; 5.12 (fast) schematic with the allowance | both | met |
| noise (estimate: .noise of the OTAs plus folded kT/C, 85 C) | <= 220 uV rms | 198.4 uV rms (slow) extracted, margin 21.6 uV; 199.9 uV rms (slow) schematic | both | met |
| startup (1 us and 1 ms ramps) | <= 50 us | 5.20 us (slow) extracted, margin 44.8 us; 5.11 us (slow) schematic | both | met |
| range_gain_low, _high, _inner (OTA DC gain at AGND -1.1, +1.1 V; over +-0.9 V) | >= 60, 60, 66 dB | 71.6, 71.2, 76.5 dB (slow, fast, fast) | schematic | met |
| mismatch, 20 samples: stability (fast), pole ratio (fast), peak ratio (fast), settle (slow) | as the rows | stability 67.6 deg, pole ratio 4.86, peak ratio 5.08, settle 0.953 us (worst of 20 each) | schematic | met |
| latchup_ties, latchup_tie_distance (own LU.b: N+ outside a well within 20 um of a substrate tie) | 0 pieces; <= 20 um | 0; 11.72 um (OTA), 5.44 um (bias) | layout | met |
| wide_line_space (own: Metal1 0.22 um, Metal2-5 0.24 um, 0.6 um past 10 um, TopMetal2 5 um) | 0 places | 0 (OTA, switch, bias) | layout | met |
| startup_mismatch (tt, 20 samples) | <= 50 us | 6 of 20 samples stop in the 1 ms ramp | schematic | pending |
| clock chain (logic as transistors, whole-filter supplies): reset cycles, non-overlap, lead | 8; 15-80 ns; >= 5 ns | tt: 8, 23.7 ns, 10.2 ns; fast: 8, 21.9 ns, 9.4 ns; slow stops | schematic | pending (slow) |
| model rows (gain_1k, atten_4k2, stopband, ripple), logic_bench, slack and route rows | | not built yet | | pending |

Block rows that are the project's own (bias line sensitivity, switch on-resistance, level shifter, clock
generator, control logic) are met at every corner on the schematic; build/signoff/cunsc/spec/table.md lists
them. The two logic forms agree within 0.002 dB on gain_1k and 0.013 dB on atten_4k2 at tt (doc/runs.md).

The OTA's output offset, estimated from 200 input-offset samples at tt (sigma 2.2 mV) through the ladder's DC
gains from each OTA to OUT (-3.84, -1.74, +2.93, -1.33, -1.51, from capgen's charge equations), has a mean of
-2.1 mV and a sigma of 13.6 mV over 40 draws of the five OTAs (-35 to +21 mV). That estimate was made outside
CI from the stab bench's offset samples.

### CPU cost

One ngspice thread a run. Seconds of wall time a simulated clock cycle as the benches print them
(`*_s_per_cycle`) in the clean-clone CI run, with all whole-filter runs started together on 8 cores, so a lone
run is faster.

| bench | logic | clock cycles | runs in CI | tt s/cycle (CI) |
|---|---|---|---|---|
| tone | Icarus | 218 | 3 | 7.71 (slow 7.89, fast 7.63) |
| step (reltol 3e-5 at slow) | Icarus | 144 | 6 | 9.59 (slow 11.6, fast 9.69; the run with the step) |
| psrr | Icarus | 250 | 1 | 7.04 |
| thd | Icarus | 346 | 1 | 4.26 (at normal priority, the others at nice 5) |
| power | transistors | 56 | 1 | 24.2 |

The tone bench at tt cost 13.2 s a cycle with the logic as transistors (reltol 1e-5, 741 timepoints a cycle
in the older measurement) and about 5.3 s with the logic in Icarus (reltol 1e-4, about 720 timepoints a cycle)
with a few other runs beside it (doc/runs.md); with slow transistors the step bench's runs take reltol 3e-5
(about 1,100 timepoints a cycle), since at 1e-4 they stopped there. The aim of 3 s a cycle is not reached: at
looser reltol the running filter stops with 'timestep too small' (doc/failures.md). `.ci/run` on a clean clone
took 30.0 minutes on 8 cores and 207 CPU-minutes in all (2026-12-24, commit d607c32: SIGNOFF PASS for cunsc_ota
and cunsc_bias, SIGNOFF OPEN for cunsc). Earlier clean-clone runs of the same day took 31.5 minutes and 224
CPU-minutes (every step run at reltol 3e-5, thd sharing the cores equally: 39.2 minutes once); the times
vary from run to run by a quarter on this shared machine. The aims of 30 minutes and 200 CPU-minutes are not
met with margin (signoff/pending, ci_time). With the drawn core in the whole filter a cycle costs about 14.7 %
more (doc/runs.md).

## Set-up and use

## Sign-off

The project needs the machine's sign-off command **`signoff`**: it runs every bench at the corners of the
locked limits (signoff/cunsc.limits.toml, an equal copy of the specification's lock) and judges each row. Its
last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending, which lists every row, part and planted fault not built or not met yet, with
its reason; CI prints it. The project writes no check of its own for what signoff checks.

Planted faults (patches that signoff applies to a copy; each must fail a check that passes without it):
tests/faults/no_startup.patch removes the bias cell's start-up device (caught by the startup row) and
tests/faults/ota_ring_ntap.patch draws the OTA's nmos ring with the n-tap types in its layout script (caught by
the own LU.b row, latchup_ties).

The project needs, on the machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), tclsh 8.6
with tcllib (tcltest), Icarus Verilog, Yosys, Magic and Netgen, KLayout's Python module, and `signoff`.
`.ci/run` installs what is missing from Debian's packages (the klayout module from PyPI) and fails when
signoff or the kit is missing.

    make        # the main job: capacitors from the prototype, then the whole filter at typical, tone and
                # power side by side; prints gain_1k_db, atten_4k2_db and total_mw (about 12 minutes)
    make test   # what CI runs (.ci/run): the project's own tests, the layouts, then `signoff run` on
                # signoff/cunsc_ota.toml, signoff/cunsc_bias.toml and signoff/cunsc.toml

`make help` lists the other targets, among them the recorded runs kept outside CI (`make powerup`,
`make fullstep`, `make core-tone`). The crossings run through `signoff sim benches/crossings.toml BENCH
--corner NAME` (doc/runs.md).

## Layout of the repository

| path | what |
|---|---|
| design/ | `protogen.tcl` (the C05 prototype table), `capgen.tcl` (the table's check, the bilinear mapping, scaling, the SC ladder's own response, the generated capacitors and loads), `tone_window.tcl` (what the tone bench's window costs) |
| spice/ | one block a file, hand-written: cunsc (top), cunsc_ota, cunsc_bias, cunsc_tg, cunsc_ls, cunsc_clkgen; generated: cunsc_caps, cunsc_loads (capgen), cunsc_ctrl_gates (syn/) |
| rtl/, syn/ | the control logic in SystemVerilog, its Yosys script and gate netlist |
| benches/ | ngspice decks and command benches; `wf_common.inc` is the whole-filter harness, `ctrl_cosim.*` the logic in Icarus |
| layout/ | Magic Tcl scripts of the drawn cells (cunsc_ota, cunsc_bias, cunsc_tg); `gds_post.py`, which adds the layers Magic leaves out of their GDS; `png.py`, which renders doc/*_layout.png; `merge_fingers.py`, which merges the extracted fingers for whole-filter runs (tests/merge.test) |
| meas/ | the benches' own measurement scripts (Tcl), tested by tests/meas.test and tests/chain.test; `rules.py`, the own LU.b and wide-line spacing checks on the built layouts (KLayout's Python), tested by tests/rules.test on the small layouts in tests/cases/rules/ |
| model/ | generated: capacitor values, the ideal ladder's step response and natural modes |
| signoff/ | the locked limits (copies), the configurations (cunsc, cunsc_ota, cunsc_bias), the pending list |
| doc/ | design_review.rst (the review's table), failures.md (design failures, cause and fix), runs.md (recorded runs), the layout plots |
