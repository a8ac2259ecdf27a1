# cunsc datasheet

cunsc is a fifth-order elliptic switched-capacitor low-pass filter on IHP SG13G2, clocked at 256 kHz. It
passes 0 to 3.2 kHz within 0.3 dB and attenuates at least 34 dB from 4.2 to 128 kHz. It is the anti-alias and
smoothing stage behind the bridge amplifier of a strain-gauge load-cell sensor chip. The analog blocks use
sg13_hv devices on one 3.0-3.6 V supply, and the control logic uses the kit's 1.2 V standard cells.

The ladder has five integrators, each on a slew-boosted current-mirror OTA. Crossed devices in the OTA lift its
peak output current to several times its output branch's quiescent current, a cascoded output gives the DC
gain, and the load capacitance compensates it, so there is no Miller capacitor. The design ports "Design of a
Switched-Capacitor Filter Using a High-Performance OP-AMP" (title translated from Korean; Kim Young-Hwan and
Park Song-Bae, KAIST), a 3 um p-well design on a split 5 V supply.

Every figure below names its source:

- model: the timed SystemVerilog model of the ladder (model/cunsc_ladder.sv), with the OTA and capacitor
  figures that the model bench's own block runs measure at the same corner;
- extracted: the whole circuit or block on transistors, with the drawn OTA and bias as extracted (Magic's
  extraction reduced by layout/reduce_extracted.py in signoff/cunsc.toml, Magic's full extraction in
  signoff/cunsc_ota.toml and signoff/cunsc_bias.toml) and the switches, level shifters and clock generator as
  schematics;
- schematic: every block as its schematic.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | analog supply, 3.0 to 3.6 V |
| VDDD | supply | logic supply, 1.08 to 1.32 V |
| VSS | supply | ground, one for both domains |
| AGND | input | analog ground, VDD/2 from its own source |
| IN | input | filter input, single-ended about AGND |
| OUT | output | filter output, valid in phase 2 (CLK low), when the next stage samples it |
| CLK | input | 256 kHz clock at VDDD levels |
| EN | input | enable at VDDD levels; low holds the integrators in reset |
| READY | output | high once the reset sequence is done and OUT is valid |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| clock | | 256 | | kHz |
| input swing about AGND (sum of all tones) | | | 0.8 | V peak |
| next-stage load on OUT | | 2 pF sampled + 0.5 pF wire | | |

IN is sampled at 256 kHz, so input content within 3.2 kHz of a multiple of 256 kHz passes like the passband,
and the source must be band-limited ahead of IN.

The corners of sign-off are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V,
85 C, passives bcs). There is no trim, so every gain figure is untrimmed.

| Supply current, filter running at 256 kHz | slow (3.0 V) | tt (3.3 V) | fast (3.6 V) | Unit |
|---|---|---|---|---|
| I(VDD) | 0.23 | 0.31 | 0.42 | mA |
| I(VDDD) | at most 0.27 | 0.04 | 0.27 | uA |
| power, both supplies | 0.68 | 1.04 | 1.51 | mW |

These are recorded runs of the power bench on the schematic (make power-corner, doc/runs.md). At slow the
logic's transistors stopped the run, so it ran with the logic in Icarus, and its VDDD figure is bounded by the
fast run's. The power row (at most 1.5 mW) is judged at tt only, and the fast corner reads 1.513 mW.

The filter is held in reset until VDD passes V_on (2.58 to 2.61 V over the corners) and released again below
V_off (about 98 mV lower), so it runs only where every OTA works (work_v 1.83 to 2.0 V, por bench).

## Performance

Margins are to the limit at the worst corner. Runs:

- CI: `signoff run` on each configuration in `.ci/run`'s clean-clone run of 2026-12-26 on commit 55a249a
  (build/signoff/NAME/spec/table.md and values.csv of that run);
- R: a recorded run outside CI (doc/runs.md).

| Row | Limit | Figure (worst corner) | Margin | Other corners | Source | Run |
|---|---|---|---|---|---|---|
| gain_1k | -0.3 to 0.3 dB | -0.0824 dB (fast) | 0.218 dB | tt -0.0790, slow -0.0792 | model | CI |
| atten_4k2 | >= 34 dB | 45.927 dB (fast) | 11.9 dB | tt 45.935, slow 45.966 | model | CI |
| stopband (4.2 to 128 kHz) | >= 34 dB | 35.878 dB (fast), at 10.93 kHz | 1.88 dB | tt 35.879, slow 35.879 | model | CI |
| ripple (0 to 3.2 kHz, 30 mismatch samples) | <= 0.3 dB | 0.1865 dB (sample 17) | 0.114 dB | nominal 0.1782 | model | CI |
| step_match (against the timed model) | <= 5 mV | 0.554 mV (fast) | 4.45 mV | tt 0.455, slow 0.390 | extracted | CI |
| tr_gain_1k | -0.3 to 0.3 dB | -0.0935 dB (slow) | 0.207 dB | tt -0.0850, fast -0.0881 | extracted | CI |
| tr_atten_4k2 | >= 34 dB | 45.92 dB (fast) | 11.9 dB | tt 45.92, slow 46.10 | extracted | CI |
| power (tt) | <= 1.5 mW | 1.024 mW | 0.48 mW | slow 0.68, fast 1.51 (schematic, R) | extracted, logic as transistors | CI |
| noise (85 C, estimate) | <= 220 uV rms | 188.8 uV rms (slow) | 31.2 uV | | full extraction | CI |
| settle (slow, heaviest load) | <= 1.0 us | 0.848 us | 0.152 us | | full extraction | CI |
| peak_ratio (peak output current over the output branch's quiescent current) | >= 3 | 4.14 (fast) | 1.14 | | full extraction | CI |
| stability | >= 60 deg | 62.0 deg (fast) | 2.0 deg | | full extraction | CI |
| startup | <= 50 us | 4.81 us (slow) | 45.2 us | tt 2.85, fast 3.42 | extracted | CI |
| V_on - work_v, V_off - work_v (every corner, 20 samples at slow and fast) | >= 0.2 V, >= 0.1 V | 0.564 V, 0.466 V (slow sample 15) | 0.364 V, 0.366 V | nominal 0.581 / 0.717 / 0.787 V and 0.482 / 0.619 / 0.689 V (slow / tt / fast) | extracted | CI |
| V_on, V_off (the same runs) | <= 2.8 V, <= 2.75 V | 2.687 V, 2.586 V (fast sample 16) | 0.113 V, 0.164 V | nominal V_on 2.581 / 2.592 / 2.612 V | extracted | CI |
| hysteresis; bias_ok edges on 1 ms ramps with ripple | >= 50 mV; 1 each way | 96.3 mV (fast sample 11); 1 and 1 | 46.3 mV | nominal 97.9 to 98.6 mV | extracted | CI |
| dips (misses) | 0 | 0 at every corner | | | extracted, logic as transistors or in Icarus | CI |
| stability_mismatch (fast, 20 samples) | >= 60 deg | 59.89 deg (sample 12), pending | -0.11 deg | 61.1 to 63.6 deg in the others; met on the full extraction | extracted | CI |
| whole filter through V_on (3 V/ms from 2.1 V) | READY above V_on; integrators within 1 mV; OUT within 1 mV of a clean start | READY at 2.726 V (tt), 2.749 V (fast); 0.19 mV; OUT 2.43 mV (tt), 7.44 mV (fast), pending | | slow stopped in three attempts | schematic | R |
| logic_bench | 0 failures | 0 (302 checks each on the RTL and the gate netlist) | | | Icarus | CI |
| setup_slack (slow and fast Liberty, 5 % derate) | >= 0 ns | 3123.4 ns | | | ORFS flow | CI |
| hold_slack | >= 0 ns | 0.108 ns (fast) | | | ORFS flow | CI |
| route_violations | 0 | 0 | | | ORFS flow | CI |
| psrr (stretch, tt; the full-length run stopped in three attempts) | >= 45 dB | 56.6 dB | 11.6 dB | | extracted | CI |
| thd (stretch, tt, 0.8 V peak) | <= -60 dB | -66.4 dB | 6.4 dB | | extracted | CI |
| thd, full length (1,000 cycles, 512-sample fit) | <= -60 dB | -79.6 dB | 19.6 dB | | schematic | R |
| output offset at OUT, an estimate (tt, 120 OTA mismatch samples, make offset) | | mean 1.13 mV, sigma 11.7 mV (27 C); drift -40 to 85 C: sigma 12.2 uV/K, largest -30.1 uV/K | | -40 C: 0.98, 11.2 mV; 85 C: 1.37, 12.1 mV | extracted OTA and bias through capgen's DC gains | R |

The project's own block rows (OTA range and node poles, bias line sensitivity, switch, level shifter, clock
generator, clock chain, logic as transistors) and the mismatch rows are listed with their figures in README.md
and build/signoff/cunsc/spec/table.md of each CI run. The output offset is an estimate from the OTAs' input
offsets alone (120 samples of the extracted OTA at each temperature, make offset), referred to OUT through the
ladder's DC gains from each OTA (+3.841, +1.743, -2.933, +1.333, +1.511; design/capgen_report.txt). Switch charge
injection and finite gain are left out (doc/runs.md).

## Frequency response

![Frequency response](response.png)

The curves are the model's response at each corner, from the impulse response of the model bench's runs in
CI. The points are the transistor tone bench's gain at 1 kHz and its gain at 4.2 kHz (extracted, CI). The
model and the transistors agree within 0.007 dB on gain_1k at every corner (model -0.0790, -0.0792, -0.0824 dB
against -0.0855, -0.0769, -0.0885 dB at tt, slow and fast). On atten_4k2 they agree within 0.005 dB at tt and
fast (45.935 and 45.927 dB against 45.939 and 45.931 dB) and differ by 0.46 dB at slow (45.966 against 45.508
dB). About 0.17 dB of that is the slow runs' solver setting: a reference run at reltol 1e-5 reads 45.682 dB
(doc/runs.md). At 4.2 kHz the response is 50 Hz below the first transmission zero and falls quickly, so the
attenuation there moves most with any error. The smallest stopband attenuation, 35.88 dB, lies near 10.9 kHz.

## Step response

![Step response](step.png)

The step bench (CI, fast, extracted) runs the whole filter twice, with and without a 0.5 V input step
launched after READY, and compares the difference with the timed model's response to the same step at the same
corner. The largest difference over 100 samples is 0.553 mV at fast (step_match; 0.459 mV at tt, 0.400 mV at
slow). Against capgen's ideal ladder the same transistor response read 1.063 mV at fast (clean-clone CI run of
d06c2a3), so the model's finite gain and settling account for about half of the difference.

## Power and noise

| Power at tt | Plan | Figure | Source |
|---|---|---|---|
| five OTAs | 5 x 60 uA | about 59 uA each (tail 41, output branch 9, M8 branch 9) | schematic |
| bias | 25 uA | 15.7 uA (11.6 at slow, 20.6 at fast), 2.2 uA of it the supply-valid threshold | schematic, operating point |
| clock generator | <= 10 uA | 6.0 to 10.7 uW over the corners | schematic (clkgen bench) |
| logic at 1.2 V | <= 10 uW | | |
| total, both supplies | <= 1.15 mW | 1.017 mW | extracted, logic as transistors (CI) |

| Noise at 85 C, 20 Hz to 3.2 kHz | Plan | Figure (slow) | Source |
|---|---|---|---|
| folded kT/C of every switched capacitor | <= 150 uV | 76.3 uV | capacitor values (design/capgen_report.txt) |
| OTAs (.noise times each noise gain) | <= 100 uV | 172.7 uV (the rss remainder of the total) | full extraction (CI) |
| total (rss), an estimate | <= 180 uV | 188.8 uV | |

The OTAs' share is over its plan, and the total stays within the 220 uV limit. ngspice has no periodic noise
analysis and its devices are silent in transient, so the figure is an estimate from .noise of each OTA in its
integrator and the sampled kT/C, not a simulation of the clocked circuit.

## Layout

The OTA, its bias cell and the switch are drawn in Magic from short Tcl scripts (layout/) and pass DRC and LVS.
The OTA's input pair is common-centroid in two rows (ABBA over BAAB), the pmos mirror M9/M5 is interleaved, and
the nmos mirror row's side b is side a mirrored about the row centre, with a grounded track between the xa and
xb gate buses. The bias cell is 106.3 x 109.3 um (11,611 um^2). Its comparator pair is drawn A B B A in one
orientation with a dummy at each end, and the divider and the PTAT resistor are series bars under the three MIM
capacitors.

![OTA](cunsc_ota_layout.png)

![Bias](cunsc_bias_layout.png)

![Switch](cunsc_tg_layout.png)

The control logic goes through the stock OpenROAD flow (flow/, `make flow`): 35 cells (6 flops, the clock
gate, 14 clock-tree and 7 repair buffers) on a die of 96 x 96 um (9,216 um^2) with a core of 60.48 x 56.70 um
(3,429 um^2). The die is larger than the logic needs because the platform's top-metal power straps need a core
about 54 um wide.

## Changes from the 3 um reference design

| Item | Reference | cunsc | Reason |
|---|---|---|---|
| supply | split +-5 V | one 3.0-3.6 V supply, AGND at VDD/2 from its own source | the sensor chip has one analog supply; AGND from its own source keeps supply ripple off it (psrr) |
| devices | 3 um p-well CMOS, level-2 models | sg13_hv MOS (PSP models), 0.45 um minimum length | the hv devices take 3.6 V; the kit's lv devices do not |
| switches | nmos only | transmission gates (hv nmos and pmos), R_on <= 6.5 kOhm | on one 3.3 V supply an nmos alone does not pass AGND +- 0.9 V |
| capacitors | poly over diffusion, 0.7 fF/um^2, 25 um unit | cap_cmim (MIM), 1.5 fF/um^2, 0.5 pF unit, 81.1 pF in all | MIM is linear and has no diffusion plate; the unit and total follow the noise budget |
| prototype and mapping | C05-20-51, stop frequency 4.0 kHz | the same prototype with its stopband edge at 4.12 kHz, passband centred (+0.09 dB) | leaves +-0.2 dB of gain for errors; all capacitors come from one script (design/capgen.tcl) |
| OTA input stage | nmos pair M1, M2, 50/3 | pmos pair on a 41 uA tail, 40/2, bulk on the common source | the inputs sit at AGND = 1.5-1.8 V on a 3 V supply |
| OTA slew boost | crossed M6, M7 with B = 1/2 | crossed followers on degenerated sinks (I6 = 0.7 I1), stacked diodes on the side nodes | gives a peak ratio of about 5.5 with no positive feedback or latch; the side nodes need the headroom |
| OTA output | cascodes on a bias chain, about 70 dB | cascodes on vcp and on vcno, a replica of the output cascode; at least 63.7 dB at AGND +- 1.1 V (range rows, CI) | keeps the output linear over AGND +- 1.1 V at 3.0 V and 85 C |
| OTA sizing | for its own 70 dB and 15 MHz | for settling on the heaviest integrator load at slow (G_m >= 200 uS) and 60 deg on the lightest at fast | the integrator loads set both ends (18.5 pF/beta to 3.0 pF/beta) |
| bias | resistor chain M14-M21 | constant-gm (beta-multiplier) reference with self-biased cascodes, start-up device, bias_ok detector and a supply-valid threshold with hysteresis | tracks the OTAs' G_m over the corners, starts from the zero-current state, and holds the filter in reset until the OTAs work |
| clocking | two phases from outside | transistor-level non-overlapping generator with early phases (bottom-plate sampling), level shifters from the 1.2 V logic, reset count of 8 cycles | the chip has one 1.2 V clock; early phases keep charge injection signal-independent |

## Circuit description

### Top level (cunsc)

The filter is a fifth-order elliptic low-pass ladder of five switched-capacitor integrators, one cunsc_ota each.
The C2/C4 couplings make the transmission zeros. Around the ladder sit the input branch, the reset switches,
the bias, the clock generator and the control logic. The capacitors are the generated subcircuits of
spice/cunsc_caps.sp (design/capgen.tcl, which also explains each branch kind), and the switch arrangement is
the one that capgen's charge equations and spice/cunsc_loads.sp assume.

Every switched branch is a capacitor from a left node l_* to its integrator's right node r<k>:

- the left node goes to its source or to AGND on the main phases (p1, p2);
- the right node goes to the virtual ground in the integrating phase and to AGND in the other, on the early
  phases (p1e, p2e), which open first, so we sample on the bottom plate.

Odd integrators integrate in phase 1 and even ones in phase 2. IN is sampled at the falling edge of p2e
(c1in). OUT (v5) settles in phase 1 and is valid in phase 2.

| Integrator | Phase | Inputs |
|---|---|---|
| 1 | 1 | IN (c1in, sampled in phase 2), damping c1d (the source termination), v2 (c1v2), v3 unswitched (c1u3) |
| 2 | 2 | v1 (c2v1) and v3 (c2v3), both sampled in phase 1; a floor load on v2 |
| 3 | 1 | v2 (c3v2), v4 (c3v4, sampled in phase 2), v1 and v5 unswitched |
| 4 | 2 | v3 (c4v3) and v5 (c4v5), both connected in phase 2; a floor load on v4 |
| 5 (OUT) | 1 | v4 (c5v4, sampled in phase 2), v3 unswitched, damping c5d (the load termination) |

The reset is forced in the VDD domain: reset = rst_hv OR NOT bias_ok, built as NAND(rst_hvb, bias_ok), with
resetb its complement. Minimum hv devices are enough, because the gate only drives the five reset switches and
the logic times it.

Wire loads are estimates, drawn with cparasitic so that they follow the corner's cap_cpara:

| Net | Load |
|---|---|
| each virtual ground | 30 fF |
| each OTA output | 60 fF |
| each clock phase line | 150 fF |
| AGND | 200 fF |
| IN | 50 fF |
| each bias line | 40 fF |

### OTA (cunsc_ota)

The OTA is single-ended and load-compensated: there is no Miller capacitor, so the load capacitance sets the
dominant pole. out rises when inp > inm. The bias inputs are gates only, and vbn is not used.

- A pmos input pair (M1, M2) sits on one tail without degeneration. G_m = M gm1 with M = 1.6 (M10 : M3), about
  200 uS at slow, 213 at tt and 233 at fast. The heavy load settles and the lightest load keeps 60 deg.
- Each side node (na, nb) loads into a stacked nmos diode pair, M3T over M3. M3 is the mirror input, and M3T
  lifts the side node to about 1.7 V so that the crossed device below has headroom.
- The crossed devices M6a and M6b (each gate on the other side) are followers on a degenerated sink (MS6 and
  R6, from vcn). At rest each steals I6 of about 15 uA from its side, so M3 carries only I3 = I1 - I6, about
  6 uA. The sink is a high impedance, so the crossed device adds no small-signal conductance, no positive
  feedback and no latch.
- While slewing, the other side collapses, its gate falls and the crossed device turns off, so M3 takes the
  whole tail. The output branch then goes from M I3 to M 2 I1, about 5.5 times its quiescent current each way.
- Side a is mirrored 1:1.6 to the output sink M10. Side b is mirrored 1:1.6 (M8) into the pmos diode M9 and 1:1
  to the output source M5. Both output devices are cascoded (M10C on vcno, M5C on vcp) for the DC gain.

Noise was a sizing input. The input pair's gm/I (about 6.9 /V) and the small I3 keep gm3/gm1 near 0.4, so the
mirror's 1/f noise referred to the input stays small. The sink's degeneration (gm R6 about 3) keeps MS6 out of
the noise, and the stacked M3T is fed by current sources at both ends, so it adds no noise current.

### Bias (cunsc_bias)

The bias is a constant-gm (beta-multiplier) reference. M1 (1x) and M2 (8x, with the source resistor R) work in
weak inversion, so I_ref R = n Vt ln 8, about 3 uA at tt.

Every diode of the core is a self-biased cascode. The cascode gate sits I_ref R_sb (about 0.25 V) beyond the
mirror gate, so the mirror devices see equal drains in both branches and the current moves little with VDD.
Four bias nets are the core's own gates: vbn and vcn (nmos source and cascode), vbp and vcp (pmos source and
cascode). vcno, for the OTAs' nmos output cascodes, comes from a replica of M10C fed by a pmos copy of I_ref.
The OTAs load every bias net with gates only.

A current detector compares a pmos copy of I_ref against a degenerated nmos (8x, source resistor R/0.7) whose
current equals the copy at 0.7 of the final current. The detector node swings rail to rail, so once the
reference passes 70 % of its final value the start-up device, gated by the inverse (sun), is off and draws
nothing. Until then the start-up device pulls the pmos gate line vbp down. It stays on the current detector
alone, so the reference starts at any VDD.

bias_ok also needs VDD above a supply-valid threshold with hysteresis. A comparator (nmos pair at I_ref/16)
compares an rhigh divider on VDD against V_R, a pnp V_BE (the kit's pnpMPA, emitter 4 x 2 um) plus half of
I_ref through an rppd resistor of 16.7 R. The PTAT drop (about 0.53 V) cancels V_BE's slope, and its ratio to R
cancels rppd's spread, so V_R = 1.245 V moves by about 2 mV from -40 to 85 C. A pmos switch shorts 4 % of the
divider while VDD is valid, which gives about 100 mV of hysteresis. Both divider legs are rhigh, so the ratio
holds over the resistor corners.

| Threshold (schematic, 0.03 V/ms ramp) | slow | tt | fast |
|---|---|---|---|
| V_on (bias_ok rising) | 2.581 V | 2.592 V | 2.612 V |
| V_off (bias_ok falling) | 2.482 V | 2.493 V | 2.514 V |

Mismatch adds about 37 mV a sigma. The por bench reads the thresholds, the edges on 1 ms ramps with ripple,
and work_v (the lowest VDD at which an OTA in reset holds AGND) at every corner and on 20 samples at slow and
fast.

Either missing condition (the current below 70 % or VDD below the threshold) empties a 0.5 pF capacitor at
once. A copy of I_ref/16 refills it, and a Schmitt trigger (thresholds 0.31 and 0.61 VDD) releases bias_ok. Once
bias_ok falls it stays low for at least about 3 us, and a shorter fault never reaches bias_ok, so the reset gate
in the VDD domain and the logic on VDDD always see the same reset (the dips bench). After power-up bias_ok rises
about 6 us after the conditions hold. The threshold adds about 2.2 uA at tt (3.0 uA at fast) to the bias.

bias_ok_lv is bias_ok passed through two hv inverters on VDDD, with a weak pull-down on bias_ok, so that it
reads 0 when VDD is missing and when VDDD is missing.

### Transmission gate (cunsc_tg)

The switch is an hv nmos and pmos pair. Two limits apply: R_on must stay at or below 20 kOhm over AGND +- 0.9 V
at slow, and the switch RC must take at most 5 % of the 1.85 us settling window. The second one sizes the
device. Seven time constants in about 90 ns give R_on C <= 13 ns, so R_on <= 6.5 kOhm on the 2 pF branches.
The 20 kOhm limit alone would allow half this width. The largest R_on over AGND +- 0.9 V is 5.65 kOhm at slow,
4.22 at tt and 3.36 at fast (benches/tg.sp, schematic).

### Level shifter (cunsc_ls)

The shifter takes the logic's 1.2 V (VDDD) levels to VDD. It is a cross-coupled pmos latch (DCVS) with hv
nmos pull-downs driven from VDDD levels, so no static path remains once it has switched. out follows in
(out = VDD when in = VDDD), and outb is its complement, both from VDD inverters. It is sized for a delay of at
most 20 ns at VDDD 1.08 V at slow (3.0 ns there, 2.0 at tt, 1.6 at fast; benches/ls.sp, schematic).

With VDDD missing (0 V) and VDD up, out must read VDD and outb 0, so that the reset copy (rst_hvb = outb) reads
as reset. A VDDD-absent detector does this:

- node vdoff is pulled down by an nmos gated by VDDD, and pulled up by a diode-connected pmos in series with a
  pmos gated by VDDD, both long;
- with VDDD up, the gated pmos sees about VDD - VDDD less one diode drop, near or below its threshold, so the
  stack passes nanoamperes and the nmos holds vdoff near 0;
- with VDDD at 0 the stack lifts vdoff to VDD less one diode drop (2.3 V at slow), and XMF pulls x low against
  the weak latch pmos, so out = VDD and outb = 0.

The rest current, mostly the detector's, is 14 nA at tt and 34 nA at fast.

### Clock generator (cunsc_clkgen)

The clock generator runs on VDD and makes the two non-overlapping phases and their early copies from clk (VDD
logic, from cunsc_ls), where clk high is phase 1. Two cross-coupled NORs start each phase only once the other
phase's main line has fallen at the switch gates, so the non-overlap holds whatever the drivers' delays.

Each phase k is built from its NOR's output n (high = phase k):

- d is one slow inverter, the only delay stage; s = d squared (n delayed) and sb = not s;
- p = drv(sb) and pb = drv(s);
- pe = drv(NAND(n, s)), so pe rises with s (with p) and falls with n, one slow stage before p (the early
  lead); peb = drv(not NAND(n, s)).

The non-overlap is the NOR, the slow stage and three fast stages; the early lead is the slow stage and one fast
stage. The cell has 50 MOS and 2 cap_cmim, with one slow node a phase and every other edge fast.

| Figure (benches/clkgen.sp, schematic) | tt | slow | fast |
|---|---|---|---|
| non-overlap | 23.7 ns | 24.7 ns | 21.9 ns |
| early lead | 10.2 ns | 10.9 ns | 9.4 ns |
| shortest high time (p1e, p2e) | 49.09 % | 49.02 % | 49.16 % |

Over the corners the edges stay at or below 2.0 ns and the power is 6.0-10.7 uW.

### Control logic (cunsc_ctrl)

EN and bias_ok_lv together form an asynchronous reset. Either low clears every flop at once, raises rst and
drops READY without a clock edge. The release passes a two-flop synchroniser on CLK, and the kit's clock gate
(sg13g2_lgcp_1) then passes clk_run. rst stays high for exactly 8 rising edges of clk_run, then READY sets. The
count is a 3-bit de Bruijn register whose clock stops once READY is set.

### The timed model (model/cunsc_ladder.sv)

The model runs the ladder's charge equations at each clock edge. Each OTA holds its virtual ground at -vo/A,
with A read from the measured gain against output level. The charge on each virtual ground is kept through a
phase, and the switched branches bring their plates' charge when they join. Each OTA then moves from where it
was towards the settled value for the time the phase leaves (its high time less the early lead, from the clkgen
bench at the corner). It slews at its measured peak current into the integrator's C_L until the error is within
its linear range, and then settles with the time constant measured on its own integrating load. A settling
error at a corner therefore shows as a response error. With ideal parameters the model reproduces capgen's step
response within 2 uV and its figures within 0.001 dB (tests/model.test).

The model bench (benches/model.tcl) measures at each corner and sample:

- the OTA's DC gain at nine output levels over AGND +- 1.2 V on the heaviest load;
- each OTA's 1 % settling time on its own integrating load (from which the time constant follows) and the
  peak currents on the heaviest load;
- every capacitor through the kit's cap_cmim model, with the kit's mismatch when the row is sampled.

It then runs the model with two 0.4 V tones (gain_1k_db, atten_4k2_db) and with a 10 mV impulse (stop_min_db,
ripple_db). A model run takes about 13 s of CPU.
