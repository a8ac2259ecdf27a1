# cunsc

cunsc is a fifth-order elliptic switched-capacitor low-pass filter on IHP SG13G2 (sg13_hv devices, one 3.3 V
supply, 1.2 V logic supply, 256 kHz clock): the anti-alias and smoothing stage behind the bridge amplifier of a
strain-gauge load-cell sensor chip. It passes 0 to 3.2 kHz within 0.3 dB and is to attenuate at least 34 dB from
4.2 to 128 kHz. It ports a published 3 um p-well design ("Design of a Switched-Capacitor Filter Using a
High-Performance OP-AMP", Kim Young-Hwan and Park Song-Bae, KAIST) from a split 5 V supply to one 3.3 V supply.
Its amplifier is a slew-boosted current-mirror OTA: crossed devices lift the peak output current to several times
its output branch's quiescent current, a cascoded output gives the gain, and the load capacitance compensates it
(no Miller capacitor).

Every block exists as a schematic, and the whole circuit is simulated at tt, slow and fast. The OTA, its bias
cell and the switch are drawn in Magic and pass DRC, LVS and extraction, and every bench of signoff/cunsc.toml
simulates the drawn OTA and bias as extracted. A timed model of the ladder (model/) takes the OTA and capacitor
figures of its own block runs at each corner. The control logic has a self-checking bench and goes through the
stock OpenROAD flow (flow/). The bias cell holds the filter in reset until VDD passes a supply-valid threshold
with hysteresis (about 2.59 V up, 2.49 V down), well above the lowest VDD at which the OTAs work.
doc/datasheet.md describes the design and gives every figure with its source, and what is not met yet stands
in signoff/pending.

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

The figures are from `signoff run` on each configuration in the clean-clone CI run of commit 55a249a on
2026-12-26 (build/signoff/NAME/spec/table.md). "Model" is the timed model with the OTA and capacitor figures of
its own block runs at the corner. "Extracted" is the drawn OTA and bias as Magic extracts them, reduced by
layout/reduce_extracted.py, with the switches, level shifters and clock generator as schematics. "Full
extraction" is signoff/cunsc_ota.toml and signoff/cunsc_bias.toml on Magic's extraction as it is. Whole-filter
runs take the control logic as its gate netlist in Icarus, except power, which runs the kit cells' transistors.
Margins are to the limit at the worst corner.

| row | limit | figure (worst corner; margin) | other corners | source | status |
|---|---|---|---|---|---|
| gain_1k, atten_4k2, stopband | -0.3 to 0.3 dB; >= 34; >= 34 dB | -0.0824 dB, 45.927 dB, 35.878 dB (fast; 0.218, 11.9, 1.88) | tt -0.0790, 45.935, 35.879; slow -0.0792, 45.966, 35.879 | model | met |
| ripple (30 samples) | <= 0.3 dB | 0.1865 dB (sample 17; 0.114) | nominal 0.1782 | model | met |
| step_match (against the timed model) | <= 5 mV | 0.554 mV (fast; 4.45) | tt 0.455, slow 0.390 | extracted | met |
| tr_gain_1k, tr_atten_4k2 | -0.3 to 0.3 dB; >= 34 dB | -0.0935 dB (slow; 0.207); 45.917 dB (fast; 11.9) | tt -0.0850, 45.921; fast -0.0881; slow 46.096 | extracted | met |
| psrr, thd (stretch, tt) | >= 45 dB; <= -60 dB | 56.64 dB; -66.40 dB | | extracted | printed |
| power (tt, logic as transistors) | <= 1.5 mW | 1.024 mW (0.48) | | extracted | met |
| settle (slow), peak_ratio (peak output current over the output branch's quiescent current), stability, pole_ratio | <= 1.0 us; >= 3; >= 60 deg; >= 4 | 0.848 us; 4.14; 62.0 deg; 4.47 (fast) | | full extraction | met |
| noise (estimate, 85 C) | <= 220 uV rms | 188.8 uV rms (slow; 31.2) | | full extraction | met |
| startup; line_sensitivity | <= 50 us; <= 3 %/V | 4.81 us (slow); 0.210 %/V (fast) | | extracted | met |
| range_gain_low, _high, _inner | >= 60, 60, 66 dB | 72.2, 63.7, 67.6 dB (fast each) | | extracted | met |
| mismatch, 20 samples: pole ratio, peak ratio (fast), settle (slow), startup (tt) | as the rows | 4.11, 4.02, 0.902 us, 8.62 us | | extracted | met |
| stability_mismatch (fast, 20 samples) | >= 60 deg | 59.89 deg (sample 12; -0.11) | other samples 61.1 to 63.6 | extracted (met on the full extraction) | pending |
| por: V_on - work_v, V_off - work_v, V_on, V_off, hysteresis, edges up and down (every corner and 20 samples at slow and fast) | >= 0.2 V; >= 0.1 V; <= 2.8 V; <= 2.75 V; >= 50 mV; 1 and 1 | 0.564 V (slow sample 15); 0.466 V (slow sample 15); 2.687 V (fast sample 16); 2.586 V (fast sample 16); 96.3 mV (fast sample 11); 1 and 1 | nominal V_on 2.581 / 2.592 / 2.612 V (slow / tt / fast), V_off 98 mV lower, work_v 2.000 / 1.875 / 1.825 V | extracted | met |
| dips_misses (VDD dips to 2.0 and 1.2 V, 10 ns to 10 us) | 0 | 0 at every corner (the logic in Icarus where its transistor run stopped) | | extracted | met |
| latchup_ties, latchup_tie_distance, wide_line_space (own rules) | 0; <= 20 um; 0 | 0; 11.72 um (OTA), 5.44 um (bias); 0 | | layout | met |
| switch, level shifter, clock generator, bias_ok rows | see table.md | every corner | | schematic | met |
| logic_bench | 0 | 0 (302 checks each on the RTL and the gate netlist) | | Icarus | met |
| setup_slack, hold_slack, route_violations | >= 0 ns; >= 0 ns; 0 | 3123.4 ns; 0.108 ns; 0 | | ORFS flow | met |
| ctrl and clock-chain rows (logic as transistors) | | tt and fast as before (8 edges, 23.7 ns, 10.2 ns) | slow stops | schematic | pending |

## Set-up and use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), tclsh 8.6 with tcllib
(tcltest), Icarus Verilog 13, Yosys, Magic and Netgen, KLayout's Python module, OpenROAD with the flow scripts
under `$FLOW_HOME` (`/opt/orfs/flow`), and `signoff`. `.ci/run` installs what is missing from Debian's packages
(the klayout module from PyPI) and fails when signoff or the kit is missing.

    make        # capacitors from the prototype, the drawn core, then the whole filter at typical (tone and
                # power side by side); prints gain_1k_db, atten_4k2_db and total_mw
    make test   # what CI runs: the project's own tests, the layouts, then `signoff run` on every configuration

`make help` lists the other targets and the recorded runs kept outside CI, and meas/README.md the measurement
scripts and command benches.

| path | contents |
|---|---|
| spice/ | one block a file: cunsc (top), cunsc_ota, cunsc_bias, cunsc_tg, cunsc_ls, cunsc_clkgen; generated capacitors, loads and logic gates |
| design/ | the C05 prototype, capgen (capacitors, loads and the ideal ladder) and the tone window's cost |
| rtl/, syn/ | the control logic, its Yosys script and gate netlist |
| benches/, meas/ | ngspice decks, command benches and their measurement scripts |
| layout/ | Magic scripts of the drawn cells and the GDS and extraction helpers |
| model/ | the timed model of the ladder and its testbench |
| flow/ | the control logic through the stock ORFS flow |
| signoff/ | the locked limits, the configurations and the pending list |
| doc/ | datasheet, design review, failures, recorded runs and plots |

## Sign-off

`signoff` is the machine's sign-off command. It runs every bench at the corners of the locked limits
(signoff/cunsc.limits.toml) and judges each row, and its last line is the verdict. Only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row,
part and planted fault not built or not met yet, with its reason. The project writes no check of its own for
what signoff checks.

Planted faults are patches that signoff applies to a copy; each must fail a check that passes without it.

| patch | slip | caught by |
|---|---|---|
| tests/faults/no_startup.patch | the bias cell's start-up device left out (schematic and layout) | startup |
| tests/faults/bias_replica_source.patch | the output-cascode replica's source on vss in cunsc_bias, R_o hanging (schematic and layout) | gain_1k (model) |
| tests/faults/ota_ring_ntap.patch | the OTA's nmos ring drawn with n-taps | latchup_ties (own LU.b) |
| tests/faults/ctrl_count7.patch | the reset count's decode drops q[1], so READY sets after 7 edges | logic_bench |
| tests/faults/bias_hyst_gate.patch | the hysteresis switch's gate in cunsc_bias on vdd, not okn (schematic and layout) | hyst (por) |

The por bench costs about 33 CPU-s a run (43 runs in CI, about 24 CPU-minutes) and the dips bench 1 to 3
CPU-minutes a corner. The last clean-clone CI run (commit 55a249a, 8 cores at 2.25 GHz) took 41.4 minutes of
wall time and 282.3 CPU-minutes; doc/runs.md keeps every run.
