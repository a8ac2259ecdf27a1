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

Whole-filter figures come from the whole circuit on transistors through the plan's source impedances and with
the next stage as load; the control logic runs as its synthesised gate netlist in Icarus (XSPICE d_cosim) in
every whole-filter bench but power, where it runs as the kit cells' transistors. "Extracted" is the drawn OTA
and bias as extracted, the switches, level shifters and clock generator as schematics (signoff/cunsc.toml, on
Magic's extraction reduced by layout/reduce_extracted.py); "full extraction" is signoff/cunsc_ota.toml and
signoff/cunsc_bias.toml, on Magic's extraction as it is; "schematic" is every block as its schematic. Unless a
row names another run, the extracted and full-extraction figures are from `signoff run` on each configuration
in `.ci/run`'s clean-clone run of 2026-12-25 on commit d06c2a3 (the runs of b23bae8 and 1ae4f1e gave the
same figures), and the schematic figures from the one on commit 7a04f4a (build/signoff/NAME/spec/table.md of
each run). Margins are to the limit, at the worst corner.

| row | limit | extracted (worst corner; margin) | schematic (7a04f4a) | status |
|---|---|---|---|---|
| tr_gain_1k, tr_gain_1k_tt (tone) | -0.3 to 0.3 dB | -0.0885 dB (fast; 0.21); tt -0.0855, slow -0.0807 | -0.0887 (fast); tt -0.0851, slow -0.0758 | met at every corner |
| tr_atten_4k2, tr_atten_4k2_tt (tone) | >= 34 dB | 45.69 dB (slow; 11.7); tt 45.94, fast 45.93 | 45.76 (slow); tt 45.93, fast 45.93 | met at every corner |
| step_match (against capgen's ideal ladder) | <= 5 mV | 1.063 mV (fast; 3.94); tt 0.720, slow 0.681 | 1.109 (fast); tt 0.730, slow 0.689 | met at every corner |
| psrr (stretch, tt, 226 cycles) | >= 45 dB | 57.8 dB (12.8) | 57.6 | printed |
| thd (stretch, tt, 322 cycles) | <= -60 dB | -66.3 dB (6.3) | -66.0 | printed |
| power (tt, logic as transistors) | <= 1.5 mW | 1.017 mW (0.48) | 1.031 | met |
| peak_ratio | >= 3 | 4.14 (fast; 1.14); full extraction 4.14 | 4.11 (fast) | met |
| settle (slow, heaviest load) | <= 1.0 us | 0.838 us (0.162); full extraction 0.848 | 0.842 | met |
| stability | >= 60 deg | 62.4 deg (fast; 2.4); full extraction 62.0 | 68.3 (fast, with the layout allowance) | met |
| pole_ratio (node poles over crossover) | >= 4 | 4.46 (fast; 0.46); full extraction 4.47 | 5.29 (fast, with the allowance) | met |
| noise (estimate: .noise of the OTAs plus folded kT/C, 85 C) | <= 220 uV rms | 188.9 uV rms (slow; 31.1); full extraction 188.8 | 189.9 (slow) | met |
| startup (1 us and 1 ms ramps) | <= 50 us | 4.73 us (slow; 45.3); full extraction 4.91 | 4.85 (slow) | met |
| line_sensitivity (bias current, 2.7 to 3.6 V) | <= 3 %/V | 0.207 %/V (fast; 2.79) | | met |
| range_gain_low, _high, _inner (OTA DC gain at AGND -1.1, +1.1 V; over +-0.9 V) | >= 60, 60, 66 dB | 72.2, 63.7, 67.6 dB (fast each; 12.2, 3.7, 1.6) | 71.7, 63.4, 67.3 (slow, fast, fast) | met |
| mismatch, 20 samples: stability, pole ratio, peak ratio (fast), settle (slow), startup (tt) | as the rows | 61.0 deg, 4.23, 3.96, 0.924 us, 3.17 us (worst of 20 each; margins 1.0 deg, 0.23, 0.96, 0.076 us, 46.8 us) | 66.8, 4.93, 3.93, 0.909 (startup: 6 of 20 stopped) | met |
| latchup_ties, latchup_tie_distance (own LU.b: N+ outside a well within 20 um of a substrate tie) | 0 pieces; <= 20 um | 0; 11.72 um (OTA), 5.44 um (bias) | | met (layout) |
| wide_line_space (own: Metal1 0.22 um, Metal2-5 0.24 um, 0.6 um past 10 um, TopMetal2 5 um) | 0 places | 0 (OTA, switch, bias) | | met (layout) |
| ctrl rows (logic as transistors, ideal supplies): reset cycles, asynchronous reset, VDD missing | 8; <= 1000 ns; <= 0.1 V | (no drawn block in this bench) | tt 8, 0.7 ns, 11 mV; fast 8, 0.5 ns, 16 mV; slow stops | pending (slow) |
| clock chain (logic as transistors, whole-filter supplies): reset cycles, non-overlap, lead | 8; 15-80 ns; >= 5 ns | tt: 8, 23.7 ns, 10.2 ns; fast: 8, 21.9 ns, 9.4 ns; slow stops (17.58 us) | the same at tt and fast; slow stops | pending (slow) |
| model rows (gain_1k, atten_4k2, stopband, ripple), logic_bench, slack and route rows | | not built yet | | pending |

On the whole filter the drawn core moves gain_1k by at most 0.005 dB and atten_4k2 by 0.08 dB (slow) from the
schematics. The reduced extraction reads the OTA's block rows within 0.4 deg of phase margin (62.4 against
62.0, so the full extraction is the sign-off figure), 0.013 in pole ratio and 0.01 us in settling of Magic's
full extraction.

Block rows that are the project's own (bias line sensitivity on the extracted bias; switch on-resistance, level
shifter, clock generator on their schematics) are met at every corner, the control logic's at tt and fast;
build/signoff/cunsc/spec/table.md lists them. The two logic forms agree within 0.002 dB on gain_1k and 0.019 dB
on atten_4k2 at tt (doc/runs.md, the transistor form with the reset count of 32 against the Icarus form with
8). The whole filter's figures moved with the output-stage change of 2026-12-25 (doc/runs.md): psrr from 63.8
to 58.0 dB and step_match at fast from 0.64 to 1.11 mV, both within their limits; the solver settings at tt
move psrr and thd by 0.36 and 0.86 dB more (doc/runs.md).

The OTA's output offset, estimated from 200 input-offset samples at tt (sigma 2.2 mV) through the ladder's DC
gains from each OTA to OUT (-3.84, -1.74, +2.93, -1.33, -1.51, from capgen's charge equations), has a mean of
-2.1 mV and a sigma of 13.6 mV over 40 draws of the five OTAs (-35 to +21 mV). That estimate was made outside
CI from the stab bench's offset samples, on the OTA as it was before the output-stage change.

### CPU cost

One ngspice thread a run. The clean-clone CI runs have used machines of 8 cores: up to commit d06c2a3 the
machine of earlier sessions ("first" below; its processor was not recorded, nor whether each run had the
same one), and from commit b23bae8 an AMD EPYC of family 23 at 2.0 GHz under KVM, which runs a lone ngspice
about 1.8 times as slowly. There the tone deck at tt, alone on an otherwise
idle machine, took 5.73 s a clock cycle (1,110 s for 193.6 cycles, 599.5 timepoints and 4.6 iterations a
timepoint, the drawn core extracted; a copy of the deck of CI's run of b23bae8), against 3.02 s on the first
machine with the schematics, where the drawn core costs 5.6 % more a timepoint (doc/runs.md). The control
logic's reset count is 8 clock cycles, which every whole-filter run pays once (READY about 11 cycles in).

Seconds of wall time a simulated clock cycle as the benches print them (`*_s_per_cycle`), with all
whole-filter runs started together on 8 cores beside the block benches, so a lone run is faster:

| bench | logic | clock cycles | runs in CI | first machine, d06c2a3 | 2.0 GHz machine, 1ae4f1e | timepoints a cycle |
|---|---|---|---|---|---|---|
| tone | Icarus | 194 | 3 | tt 8.31, slow 7.38, fast 7.68 | tt 15.6, slow 15.7, fast 14.7 | tt 599.5, slow 1,058, fast 491.7 |
| step | Icarus | 120 | 6 | tt 10.8, slow 13.7, fast 9.69 | tt 20.6, slow 25.7, fast 18.6 | tt 604.6, slow 1,072, fast 495.8 |
| psrr | Icarus | 226 | 1 | 7.50 | 14.1 | 573.7 |
| thd | Icarus | 322 | 1 | 4.72 | 9.47 | 620.6 |
| power | transistors | 32 | 1 | 25.3 | 45.3 | 413.8 |

The step figures are those of the run with the step. Thd and the tone at slow run at normal priority, the
others at nice 5. The timepoints are the same on both machines (ngspice gives the same run for the same deck).

The solver settings differ by corner (benches/wfrun.tcl), each the loosest that ran: with fast transistors
reltol 1e-4 and chgtol 5e-14, with typical ones 3e-5 and chgtol 1e-13, with slow ones 3e-5 and the default
chgtol 1e-14; the power run (logic as transistors) takes reltol 1e-5 and chgtol 1e-13. The looser chgtol moves
the tone and step figures by at most 0.02 dB and 0.01 mV, psrr by 0.36 dB and thd by 0.86 dB (doc/failures.md,
doc/runs.md). The aim of 3 s a cycle at tt on one idle core is missed: 3.02 s with the schematics on the first
machine, 5.73 s with the drawn core on the second.

| commit | machine | wall | CPU (user + system) | verdicts |
|---|---|---|---|---|
| 45526ae | first | 36.4 min | 218 min | cunsc FAIL (doc/failures.md) |
| f937284 | first | 32.6 min | 199.2 min | cunsc OPEN |
| 7a04f4a | first | 28.1 min | 168.1 min | cunsc OPEN |
| d06c2a3 | first | 29.2 min | 196.7 min | cunsc OPEN (drawn core extracted in every bench) |
| b23bae8 | 2.0 GHz | 64.7 min | 458.9 min | cunsc_ota FAIL: its stab run at slow had not ended after 30 minutes; cunsc OPEN |
| 1ae4f1e | 2.0 GHz | 54.6 min | 394.4 min | cunsc_ota PASS, cunsc_bias PASS, cunsc OPEN |
| 847d033 | 2.0 GHz | 61.0 min | 432.2 min | cunsc_ota PASS, cunsc_bias PASS, cunsc OPEN (the decks of 1ae4f1e) |
| 1f047e0 | 2.0 GHz | 59.6 min | 423.7 min | cunsc_ota PASS, cunsc_bias PASS, cunsc OPEN (::wf::cost_lines) |

`.ci/run` on a clean clone (git clone, empty HOME; doc/runs.md says what shared the machine) meets the limit of
40 minutes on 8 cores and the aim of 200 CPU-minutes on the first machine and misses both on the second, by 1.4
to 1.5 and 2.0 to 2.2 times (commits 1ae4f1e and 847d033, the same decks); CI's own limit of 120 minutes holds
there with about an hour to spare, but on a 2-core machine of that speed CI would not end inside it. The run of
b23bae8 took 64.7 minutes and failed on a time-out of cunsc_ota's stab bench, since raised (doc/failures.md).
Psrr and the tone at slow end last. This stays open in signoff/pending (ci_time); doc/runs.md has the runs.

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
