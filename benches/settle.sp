cunsc_ota settling on the heaviest integrator load (0.8 V output step to 0.1 %)
.include $ROOT/spice/cunsc_caps.sp
.include $ROOT/spice/cunsc_loads.sp
.param vstep = {0.8/load_heavy_gain}
* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vag agsrc 0 {vdd/2}
Rag agsrc agnd 100
Xb vdd 0 vbn vbp vcn vcp vcno bias_ok bias_ok_lv vddd cunsc_bias
* OTA in the heaviest load
Xo agnd vg out vdd 0 vbn vbp vcn vcp vcno cunsc_ota
Xl vg out inj agnd vdd 0 cunsc_load_heavy
* DC level until 0.9 us
Srst out vg rst 0 swrst
Vrst rst 0 PWL(0 1 0.9u 1 0.91u 0)
.model swrst sw vt=0.5 vh=0.1 ron=1k roff=1e15
* 0.8 V output step
Vinj inj 0 PWL(0 {vdd/2-vstep/2} 1u {vdd/2-vstep/2} 1.001u {vdd/2+vstep/2})
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out
tran 1n 3.2u 0 1n
set numdgt=16
wrdata settle.dat v(out)
.endc
.end
