# cunsc

cunsc is a fifth-order elliptic switched-capacitor low-pass filter on IHP SG13G2 (sg13_hv devices, one 3.3 V
supply, 1.2 V logic supply, 256 kHz clock): the anti-alias and smoothing stage behind the bridge amplifier of a
strain-gauge load-cell sensor chip. It passes 0 to 3.2 kHz within 0.3 dB and is to attenuate at least 34 dB from
4.2 kHz. It ports a published 3 um p-well design ("Design of a Switched-Capacitor Filter Using a High-Performance
OP-AMP", Kim Young-Hwan and Park Song-Bae, KAIST) from a split 5 V supply to one 3.3 V supply. Its amplifier is
a slew-boosted current-mirror OTA: crossed devices lift the peak output current to several times the quiescent
current, a cascoded output gives the gain, and the load capacitance compensates it (no Miller capacitor).

State: every block exists as a first-cut schematic (no layout yet); the whole circuit, with the control logic's
gate netlist simulated as the kit cells' transistors, is simulated at typical. See "Results" for what is met.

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

@RESULTS@

## Set-up and use

The project needs, on the machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), tclsh 8.6
with tcllib (tcltest), Icarus Verilog and Yosys, and the sign-off command **`signoff`**, which judges every row of
the specification. Its verdict is its last line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all
that failed stands in `signoff/pending`.

    make        # the main job: capacitors from the prototype, then the whole filter at typical (tone, power)
    make test   # what CI runs (.ci/run): the project's own tests, then `signoff run signoff/cunsc.toml`

`make help` lists the other targets, among them the recorded runs kept outside CI (`make powerup`,
`make fullstep`).

## Layout of the repository

| path | what |
|---|---|
| design/ | `protogen.tcl` (the C05 prototype table), `capgen.tcl` (the table's check, the bilinear mapping, scaling, the SC ladder's own response, the generated capacitors and loads), `tone_window.tcl` (what the tone bench's window costs) |
| spice/ | one block a file, hand-written: cunsc (top), cunsc_ota, cunsc_bias, cunsc_tg, cunsc_ls, cunsc_clkgen; generated: cunsc_caps, cunsc_loads (capgen), cunsc_ctrl_gates (syn/) |
| rtl/, syn/ | the control logic in SystemVerilog, its Yosys script and gate netlist |
| benches/ | ngspice decks and command benches; `wf_common.inc` is the whole-filter harness |
| meas/ | the benches' own measurement scripts (Tcl), tested by tests/meas.test |
| model/ | generated: capacitor values, the ideal ladder's step response and natural modes |
| signoff/ | the locked limits (copy), the configuration, the pending list |
| doc/ | design_review.rst (the review's table), failures.md (design failures, cause and fix) |
