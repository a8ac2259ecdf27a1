# Circuit notes

These notes describe how each block of cunsc works. The netlists in spice/ keep the reasons for each device's
size beside the device; the figures quoted here come from the block benches on the schematic.

## Top level (cunsc)

The filter is a fifth-order elliptic low-pass ladder of five switched-capacitor integrators, one cunsc_ota
each. The C2/C4 couplings make the transmission zeros. Around the ladder sit the input branch, the reset
switches, the bias, the clock generator and the control logic. The capacitors are the generated subcircuits of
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

| Port | Function |
|---|---|
| VDD, VSS | analog supply |
| VDDD | logic supply (1.2 V) |
| AGND | analog ground, VDD/2 |
| IN, OUT | filter input and output |
| CLK | 256 kHz clock at VDDD levels |
| EN | enable, VDDD levels |
| READY | high once the reset sequence is done |

The top level needs cunsc_ota, cunsc_bias, cunsc_tg, cunsc_ls, cunsc_clkgen, cunsc_ctrl
(spice/cunsc_ctrl_gates.sp, kit cells) and the cunsc_cap_* subcircuits.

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

## OTA (cunsc_ota)

The OTA is the current-mirror OTA of the reference design, ported to sg13_hv at 3.0-3.6 V. It is single-ended
and load-compensated: there is no Miller capacitor, so the load capacitance sets the dominant pole. out rises
when inp > inm. The bias inputs are gates only, and vbn is not used.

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

The quiescent supply current is about 59 uA at tt: 41 uA in the tail, 9 uA in the output branch and 9 uA in the
M8 branch.

## Bias (cunsc_bias)

The bias is a constant-gm (beta-multiplier) reference. M1 (1x) and M2 (8x, with the source resistor R) work in
weak inversion, so I_ref R = n Vt ln 8, about 3 uA at tt.

Every diode of the core is a self-biased cascode. The cascode gate sits I_ref R_sb (about 0.25 V) beyond the
mirror gate, so the mirror devices see equal drains in both branches and the current moves little with VDD.
Four bias nets are the core's own gates: vbn and vcn (nmos source and cascode), vbp and vcp (pmos source and
cascode). vcno, for the OTAs' nmos output cascodes, comes from a replica of M10C fed by a pmos copy of I_ref.
The OTAs load every bias net with gates only.

bias_ok comes from a pmos copy of I_ref against a degenerated nmos (8x, source resistor R/0.7) whose current
equals the copy at 0.7 of the final current. The detector node swings rail to rail, so once the reference
passes 70 % of its final value the start-up device, gated by the inverse, is off and draws nothing. Until then
the start-up device pulls the pmos gate line vbp down while det is low (sun high).

bias_ok_lv is bias_ok passed through two hv inverters on VDDD, with a weak pull-down on bias_ok, so that it
reads 0 when VDD is missing and when VDDD is missing.

## Transmission gate (cunsc_tg)

The switch is an hv nmos and pmos pair. Two limits apply: R_on must stay at or below 20 kOhm over AGND +- 0.9 V
at slow, and the switch RC must take at most 5 % of the 1.85 us settling window. The second one sizes the
device. Seven time constants in about 90 ns give R_on C <= 13 ns, so R_on <= 6.5 kOhm on the 2 pF branches.
The 20 kOhm limit alone would allow half this width.

| Corner | ron_max_kohm (benches/tg.sp) |
|---|---|
| slow | 5.65 |
| tt | 4.22 |
| fast | 3.36 |

## Level shifter (cunsc_ls)

The shifter takes the logic's 1.2 V (VDDD) levels to VDD. It is a cross-coupled pmos latch (DCVS) with hv
nmos pull-downs driven from VDDD levels, so no static path remains once it has switched. out follows in
(out = VDD when in = VDDD), and outb is its complement, both from VDD inverters. It is sized for a delay of at
most 20 ns at VDDD 1.08 V at slow (ss, VDD 3.0 V, -40 C).

With VDDD missing (0 V) and VDD up, out must read VDD and outb 0, so that the reset copy (rst_hvb = outb) reads
as reset. A VDDD-absent detector does this:

- node vdoff is pulled down by an nmos gated by VDDD, and pulled up by a diode-connected pmos in series with a
  pmos gated by VDDD, both long;
- with VDDD up, the gated pmos sees about VDD - VDDD less one diode drop, near or below its threshold, so the
  stack passes nanoamperes and the nmos holds vdoff near 0;
- with VDDD at 0 the stack lifts vdoff to VDD less one diode drop (2.3 V at slow), and XMF pulls x low against
  the weak latch pmos, so out = VDD and outb = 0.

A first cut with two diodes in the stack left vdoff at 0.4-0.9 V at slow, too little to flip the latch
(doc/failures.md).

| Figure (benches/ls.sp) | tt | slow | fast |
|---|---|---|---|
| delay | 2.0 ns | 3.0 ns | 1.6 ns |
| rest current | 14 nA | | 34 nA |

The rest current is mostly the detector's.

## Clock generator (cunsc_clkgen)

The clock generator runs on VDD and makes the two non-overlapping phases and their early copies from clk (VDD
logic, from cunsc_ls), where clk high is phase 1. Two cross-coupled NORs start each phase only once the other
phase's main line has fallen at the switch gates, so the non-overlap holds whatever the drivers' delays.

It is sized for:

- a non-overlap of 15-80 ns over the corners;
- early phases p1e and p2e that fall at least 5 ns before p1 and p2 and rise with them;
- edges of at most 5 ns into the switch gates and 150 fF of wire a line;
- at most 30 uW at 256 kHz.

Each phase k is built from its NOR's output n (high = phase k):

- d is one slow inverter, the only delay stage; s = d squared (n delayed) and sb = not s;
- p = drv(sb) and pb = drv(s);
- pe = drv(NAND(n, s)), so pe rises with s (with p) and falls with n, one slow stage before p (the early
  lead); peb = drv(not NAND(n, s)).

The non-overlap is the NOR, the slow stage and three fast stages; the early lead is the slow stage and one fast
stage. The cell has 50 MOS and 2 cap_cmim, with one slow node a phase and every other edge fast. The first cut
had 70 MOS and four long-channel stages a phase.

| Figure (benches/clkgen.sp) | tt | slow | fast |
|---|---|---|---|
| non-overlap | 23.7 ns | 24.7 ns | 21.9 ns |
| early lead | 10.2 ns | 10.9 ns | 9.4 ns |

Over the corners the edges stay at or below 2.0 ns, the shortest high time (p1e, p2e) is 49.0-49.2 % of the
period and the power is 6.0-10.7 uW.
