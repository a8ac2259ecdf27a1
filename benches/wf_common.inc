* wf_common.inc: the whole-filter bench harness, included by every whole-filter deck (hand-written).
* Supplies, AGND, clock and enable reach cunsc through the plan's source impedances with real edges; OUT drives the
* next stage.
*   VDD through 1 Ohm and VDDD through 5 Ohm, each with 1 nF of decoupling at the pin; VDD's source sits on node
*   vdd_t, which each deck ties to ground (Vddt vdd_t 0 0) or drives with a supply tone (psrr); AGND from its own
*   DC source at VDD/2 through 100 Ohm (never the VDD source, so a tone on VDD does not reach it); CLK
*   (256 kHz) and EN from 1.2 V drivers through 100 Ohm with 2 ns edges; IN through 1 kOhm from the deck's source node in_s.
* The control logic and the simulator options come with the logic's form, which benches/wfrun.tcl writes ahead
* of this file: gates (the power bench: cunsc_ctrl as the kit cells' transistors) or cosim (every other
* whole-filter bench: its gate netlist in Icarus, benches/ctrl_cosim.inc).
* Start: gates from the operating point with both supplies up and EN low (wf_ramp = 0); cosim with every supply
*   ramped from 0 in 1 us and uic (wf_ramp = 1). EN rises at 5 us in both. rshunt (1e12 Ohm from every node to
*   ground, 1.7 pA at AGND) lets the operating point solve the nodes that only capacitors and open switches
*   reach. Power-up itself, both orders and slow ramps, is the recorded power-up run.
.include $ROOT/spice/cunsc.sp
.include $ROOT/spice/cunsc_caps.sp
.param tclk = 3.90625u
Vdd vdd_s vdd_t PWL(0 {vdd*(1 - wf_ramp)} 1u {vdd})
Rdd vdd_s VDD 1
Cdd VDD 0 1n
Vddd vddd_s 0 PWL(0 {vddd*(1 - wf_ramp)} 1u {vddd})
Rddd vddd_s VDDD 5
Cddd VDDD 0 1n
Vag ag_s 0 PWL(0 {vdd/2*(1 - wf_ramp)} 1u {vdd/2})
Rag ag_s AGND 100
Rin in_s IN 1k
Vclk clk_s 0 PULSE(0 {vddd} 0 2n 2n {tclk/2 - 2n} {tclk})
Rclk clk_s CLK 100
Ven en_s 0 PWL(0 0 5u 0 5.002u {vddd})
Ren en_s EN 100
Xdut VDD 0 VDDD AGND IN OUT CLK EN READY cunsc
* next stage: sampling switch on from 30 ns after CLK falls until CLK rises; reset switch on from 30 ns after CLK
* rises until CLK falls
Vns ns_on 0 PULSE(0 {vdd} {tclk/2 + 30n} 2n 2n {tclk/2 - 32n} {tclk})
Vnsb ns_onb 0 PULSE({vdd} 0 {tclk/2 + 30n} 2n 2n {tclk/2 - 32n} {tclk})
Vnr nr_on 0 PULSE(0 {vdd} 30n 2n 2n {tclk/2 - 32n} {tclk})
Vnrb nr_onb 0 PULSE({vdd} 0 30n 2n 2n {tclk/2 - 32n} {tclk})
Rns ns_on ns_on_d 100
Rnsb ns_onb ns_onb_d 100
Rnr nr_on nr_on_d 100
Rnrb nr_onb nr_onb_d 100
Xns OUT nsc ns_on_d ns_onb_d VDD 0 cunsc_tg
Xnr nsc AGND nr_on_d nr_onb_d VDD 0 cunsc_tg
Xnsc nsc AGND cap_cmim w=36.45u l=36.45u
Xnsw OUT 0 cparasitic c=0.5p
