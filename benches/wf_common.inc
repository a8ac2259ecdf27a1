.include $ROOT/spice/cunsc.sp
.include $ROOT/spice/cunsc_caps.sp
.param tclk = 3.90625u

* SUPPLIES
* vdd_t is tied to ground by the deck or carries the psrr tone. AGND has its own source, which keeps the tone
* off it. wf_ramp comes with the logic's form (benches/wfrun.tcl): 1 ramps every source from 0 in 1 us.
Vdd vdd_s vdd_t PWL(0 {vdd*(1 - wf_ramp)} 1u {vdd})
Rdd vdd_s VDD 1
Cdd VDD 0 1n
Vddd vddd_s 0 PWL(0 {vddd*(1 - wf_ramp)} 1u {vddd})
Rddd vddd_s VDDD 5
Cddd VDDD 0 1n
Vag ag_s 0 PWL(0 {vdd/2*(1 - wf_ramp)} 1u {vdd/2})
Rag ag_s AGND 100
Rin in_s IN 1k

* CLOCK AND ENABLE
Vclk clk_s 0 PULSE(0 {vddd} 0 2n 2n {tclk/2 - 2n} {tclk})
Rclk clk_s CLK 100
Ven en_s 0 PWL(0 0 5u 0 5.002u {vddd})
Ren en_s EN 100

Xdut VDD 0 VDDD AGND IN OUT CLK EN READY cunsc

* NEXT STAGE
* sampled 2 pF load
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
