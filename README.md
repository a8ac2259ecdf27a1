# cunsc

cunsc is a fifth-order elliptic switched-capacitor low-pass filter on IHP SG13G2 (sg13_hv devices, one 3.3 V
supply, 1.2 V logic supply, 256 kHz clock): the anti-alias and smoothing stage behind the bridge amplifier of a
strain-gauge load-cell sensor chip. It passes 0 to 3.2 kHz within 0.3 dB and is to attenuate at least 34 dB from
4.2 kHz. It ports a published 3 um p-well design ("Design of a Switched-Capacitor Filter Using a High-Performance
OP-AMP", Kim Young-Hwan and Park Song-Bae, KAIST) from a split 5 V supply to one 3.3 V supply. Its amplifier is
a slew-boosted current-mirror OTA: crossed devices lift the peak output current to several times the quiescent
current, a cascoded output gives the gain, and the load capacitance compensates it (no Miller capacitor).

State: every block exists as a schematic and the whole circuit is simulated at tt, slow and fast. The OTA,
its bias cell and the switch are drawn in Magic (layout/, `make layout`) and pass DRC, LVS and extraction, and
every bench of signoff/cunsc.toml, the whole filter included, simulates the drawn OTA and bias as extracted.
The timed model of the ladder (model/) takes the OTA's gain, peak currents and settling and every capacitor
from its own block runs at each corner; the control logic has a self-checking bench and goes through the stock
OpenROAD flow (flow/). doc/datasheet.md describes the design and gives every row with its source. What is not
met yet stands in signoff/pending.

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

doc/datasheet.md gives every row with its figure, limit, margin, corner and source, the curves and the
circuit description. The figures below are from `signoff run` on each configuration in `.ci/run`'s clean-clone
run of 2026-12-25 on commit ed851cb (build/signoff/NAME/spec/table.md of that run). "Model" is the timed model
of the ladder with the OTA and capacitor figures of its own block runs at the corner; "extracted" is the drawn
OTA and bias as extracted (Magic's extraction reduced by layout/reduce_extracted.py in signoff/cunsc.toml),
the switches, level shifters and clock generator as schematics; "full extraction" is signoff/cunsc_ota.toml
and signoff/cunsc_bias.toml on Magic's extraction as it is. Whole-filter runs take the control logic as its
gate netlist in Icarus, except power, where it runs as the kit cells' transistors. Margins are to the limit at
the worst corner.

| row | limit | figure (worst corner; margin) | other corners | source | status |
|---|---|---|---|---|---|
| gain_1k, atten_4k2, stopband | -0.3 to 0.3 dB; >= 34; >= 34 dB | -0.0824 dB, 45.927 dB, 35.878 dB (fast; 0.218, 11.9, 1.88) | tt -0.0790, 45.935, 35.879; slow -0.0792, 45.966, 35.879 | model | met |
| ripple (30 samples) | <= 0.3 dB | 0.1865 dB (sample 17; 0.114) | nominal 0.1782 | model | met |
| step_match (against the timed model) | <= 5 mV | 0.553 mV (fast; 4.45) | tt 0.459, slow 0.400 | extracted | met |
| tr_gain_1k, tr_atten_4k2 | -0.3 to 0.3 dB; >= 34 dB | -0.0885 dB (fast; 0.212); 45.508 dB (slow; 11.5) | tt -0.0855, 45.939; slow -0.0769; fast 45.931 | extracted | met |
| psrr, thd (stretch, tt) | >= 45 dB; <= -60 dB | 57.76 dB; -66.29 dB | | extracted | printed |
| power (tt, logic as transistors) | <= 1.5 mW | 1.017 mW (0.48) | | extracted | met |
| settle (slow), peak_ratio, stability, pole_ratio | <= 1.0 us; >= 3; >= 60 deg; >= 4 | 0.848 us; 4.14; 62.0 deg; 4.47 (fast) | | full extraction | met |
| noise (estimate, 85 C) | <= 220 uV rms | 188.8 uV rms (slow; 31.2) | | full extraction | met |
| startup; line_sensitivity | <= 50 us; <= 3 %/V | 4.91 us (slow); 0.207 %/V (fast) | | full extraction; extracted | met |
| range_gain_low, _high, _inner | >= 60, 60, 66 dB | 72.2, 63.7, 67.6 dB (fast each) | | extracted | met |
| mismatch, 20 samples: stability, pole ratio, peak ratio (fast), settle (slow), startup (tt) | as the rows | 61.0 deg, 4.23, 3.96, 0.924 us, 3.17 us | | extracted | met |
| latchup_ties, latchup_tie_distance, wide_line_space (own rules) | 0; <= 20 um; 0 | 0; 11.72 um (OTA), 5.44 um (bias); 0 | | layout | met |
| switch, level shifter, clock generator, bias_ok rows | see table.md | every corner | | schematic | met |
| logic_bench | 0 | 0 (302 checks each on the RTL and the gate netlist) | | Icarus | met |
| setup_slack, hold_slack, route_violations | >= 0 ns; >= 0 ns; 0 | 3123.4 ns; 0.108 ns; 0 | | ORFS flow | met |
| ctrl and clock-chain rows (logic as transistors) | | tt and fast as before (8 edges, 23.7 ns, 10.2 ns) | slow stops | schematic | pending |

The routed control logic (flow/, `make flow`) has 35 cells on a 96 x 96 um die with a core of 60.48 x 56.70 um
(3,429 um^2).

The model and the transistors agree within 0.007 dB on gain_1k at every corner and within 0.005 dB on
atten_4k2 at tt and fast. At slow they differ by 0.46 dB on atten_4k2 (45.966 against 45.508 dB), of which
0.17 dB is the slow runs' solver setting (doc/runs.md: a reference run at reltol 1e-5 reads 45.682 dB).

The OTA's output offset, estimated from 200 input-offset samples at tt (sigma 2.2 mV) through the ladder's DC
gains from each OTA to OUT (-3.84, -1.74, +2.93, -1.33, -1.51, from capgen's charge equations), has a mean of
-2.1 mV and a sigma of 13.6 mV over 40 draws of the five OTAs (-35 to +21 mV). That estimate was made outside
CI from the stab bench's offset samples, on the OTA as it was before the output-stage change.

### CPU cost

One ngspice thread a run. `.ci/run` on a clean clone of ed851cb (empty HOME, 8 cores of an AMD EPYC of family
23, model 49, at 2.25 GHz under KVM) took 28.7 minutes and 193.2 CPU-minutes (user + system of all its
processes); for its first five minutes one more ngspice run (the slow-corner reference of doc/runs.md) shared
the machine. The runs of a537bab and 6c9a789, alone on the machine, gave the same figures in 31.7 and 31.5
minutes and 213.8 and 211.4 CPU-minutes, every whole-filter run about 10 % slower a cycle: over the aims of
30 minutes and 200 CPU-minutes, inside the limit of 40 minutes. The wall time sits at the floor that the CPU
sets (211 CPU-minutes over 8 cores is 26 minutes), and the longest run, thd, takes 27 minutes of it. Seconds of wall time a simulated clock cycle as the benches print
them in the run of ed851cb, all whole-filter runs started together beside the block benches:

| bench | logic | clock cycles | runs | tt | slow | fast | timepoints a cycle (tt, slow, fast) |
|---|---|---|---|---|---|---|---|
| tone | Icarus | 194 | 3 | 7.95 | 6.28 | 7.35 | 599.5, 800.2, 491.7 |
| step | Icarus | 120 | 6 | 10.6 | 11.5 | 9.84 | 604.6, 808.0, 495.8 |
| psrr | Icarus | 226 | 1 | 7.27 | | | 573.7 |
| thd | Icarus | 322 | 1 | 4.72 | | | 620.6 |
| power | transistors | 32 | 1 | 25.7 | | | 413.8 |

The solver settings differ by corner (benches/wfrun.tcl), each the loosest that ran: with fast transistors
reltol 1e-4 and chgtol 5e-14, with typical ones 3e-5 and 1e-13, with slow ones 3e-5 and 3e-14 (since ed851cb;
1,070 timepoints a cycle before at the default chgtol); the power run takes reltol 1e-5 and chgtol 1e-13.

| commit | machine | wall | CPU (user + system) | verdicts |
|---|---|---|---|---|
| d06c2a3 | first | 29.2 min | 196.7 min | cunsc OPEN |
| 1f047e0 | 2.0 GHz | 59.6 min | 423.7 min | cunsc_ota PASS, cunsc_bias PASS, cunsc OPEN |
| ed851cb | 2.25 GHz (this session's) | 28.7 min | 193.2 min | cunsc_ota PASS, cunsc_bias PASS, cunsc OPEN (model, logic and flow benches added) |
| a537bab | 2.25 GHz | 31.7 min | 213.8 min | the same verdicts and figures (a measurement reader shared, model input checks, docs) |
| 6c9a789 | 2.25 GHz | 31.5 min | 211.4 min | the same verdicts and figures (the model's settling run at a 10 ns maximum step, plot tests) |

The tone at tt alone on this machine took 3.67 s a cycle (599.5 timepoints; 11.9 minutes), so the plan's aim
of 3 s a cycle on one idle core is missed (signoff/pending, ci_time). The per-cycle figures of ed851cb match
those of the first machine (tone at tt 7.95 against 8.31 s a cycle)
and not the 2.0 GHz machine's (15.6). On a machine of that speed CI would take about 55 minutes (an estimate:
28.7 minutes times the ratio of the per-cycle figures, about 1.9); doc/runs.md
keeps every run.

## Set-up and use

## Sign-off

The project needs the machine's sign-off command **`signoff`**: it runs every bench at the corners of the
locked limits (signoff/cunsc.limits.toml, an equal copy of the specification's lock) and judges each row. Its
last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending, which lists every row, part and planted fault not built or not met yet, with
its reason; CI prints it. The project writes no check of its own for what signoff checks.

Planted faults (patches that signoff applies to a copy; each must fail a check that passes without it):

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/no_startup.patch | the bias cell's start-up device left out (schematic and layout) | startup |
| tests/faults/bias_replica_source.patch | the output-cascode replica's source on vss in cunsc_bias, R_o hanging (schematic and layout) | gain_1k (model) |
| tests/faults/ota_ring_ntap.patch | the OTA's nmos ring drawn with n-taps | latchup_ties (own LU.b) |
| tests/faults/ctrl_count7.patch | the reset count's decode drops q[1], so READY sets after 7 edges | logic_bench |

The project needs, on the machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), tclsh 8.6
with tcllib (tcltest), Icarus Verilog 13, Yosys, Magic and Netgen, KLayout's Python module, OpenROAD with the
flow scripts under `$FLOW_HOME` (`/opt/orfs/flow`), and `signoff`.
`.ci/run` installs what is missing from Debian's packages (the klayout module from PyPI) and fails when
signoff or the kit is missing.

    make        # the main job: capacitors from the prototype, then the whole filter at typical, tone and
                # power side by side; prints gain_1k_db, atten_4k2_db and total_mw (about 12 minutes on
                # the first machine of README's CPU cost; on the 2.0 GHz one, where make was not timed,
                # the tone run alone took 18.5 minutes)
    make test   # what CI runs (.ci/run): the project's own tests, the layouts, then `signoff run` on
                # signoff/cunsc_ota.toml, signoff/cunsc_bias.toml and signoff/cunsc.toml

`make help` lists the other targets, among them the recorded runs kept outside CI (`make powerup`,
`make fullstep`, `make stab-allowance`, `make thd-full`, `make psrr-full`), the model at one corner (`make model`)
and the logic's flow (`make flow`). The crossings run through `signoff sim benches/crossings.toml BENCH
--corner NAME` (doc/runs.md).

## Layout of the repository

| path | what |
|---|---|
| design/ | `protogen.tcl` (the C05 prototype table), `capgen.tcl` (the table's check, the bilinear mapping, scaling, the SC ladder's own response, the generated capacitors and loads), `tone_window.tcl` (what the tone bench's window costs) |
| spice/ | one block a file, hand-written: cunsc (top), cunsc_ota, cunsc_bias, cunsc_tg, cunsc_ls, cunsc_clkgen; generated: cunsc_caps, cunsc_loads (capgen), cunsc_ctrl_gates (syn/) |
| rtl/, syn/ | the control logic in SystemVerilog, its Yosys script and gate netlist |
| benches/ | ngspice decks and command benches; `wf_common.inc` is the whole-filter harness, `ctrl_cosim.*` the logic in Icarus |
| layout/ | Magic Tcl scripts of the drawn cells (cunsc_ota, cunsc_bias, cunsc_tg); `gds_post.py`, which adds the layers Magic leaves out of their GDS; `png.py`, which renders doc/*_layout.png; `reduce_extracted.py`, which reduces Magic's extraction of the OTA and bias for signoff/cunsc.toml (fingers merged, couplings under 1 fF to vss, resistor chains joined; tests/reduce.test) |
| meas/ | the benches' own measurement scripts (Tcl), tested by tests/meas.test and tests/chain.test; `rules.py`, the own LU.b and wide-line spacing checks on the built layouts (KLayout's Python), tested by tests/rules.test on the small layouts in tests/cases/rules/ |
| model/ | the timed model of the ladder (cunsc_ladder.sv) and its testbench, hand-written; generated by capgen: capacitor values, branches and loads (cunsc_caps.svh), the ideal ladder's step response and natural modes |
| flow/ | the control logic through the stock ORFS flow: config.mk, the SDC, run.sh and the report reader figures.tcl |
| signoff/ | the locked limits (copies), the configurations (cunsc, cunsc_ota, cunsc_bias), the pending list |
| doc/ | datasheet.md, design_review.rst (the review's table), failures.md (design failures, cause and fix), runs.md (recorded runs), the plots and plots.py, which draws response.png and step.png from named runs |
