cunsc_ota peak output current against the output branch's quiescent current, heaviest load
.include $ROOT/spice/cunsc_caps.sp
.include $ROOT/spice/cunsc_loads.sp
.param vstep = {1.2/load_heavy_gain}
* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vag agsrc 0 {vdd/2}
Rag agsrc agnd 100
Xb vdd 0 vbn vbp vcn vcp vcno bias_ok bias_ok_lv vddd cunsc_bias
* OTA in the heaviest load
Xo agnd vg oo vdd 0 vbn vbp vcn vcp vcno cunsc_ota
Viout oo out 0
Xl vg out inj agnd vdd 0 cunsc_load_heavy
* DC level until 0.9 us
Srst out vg rst 0 swrst
Vrst rst 0 PWL(0 1 0.9u 1 0.91u 0)
.model swrst sw vt=0.5 vh=0.1 ron=1k roff=1e15
* output step up and back
Vinj inj 0 PWL(0 {vdd/2-vstep/2} 1u {vdd/2-vstep/2} 1.01u {vdd/2+vstep/2} 3u {vdd/2+vstep/2} 3.01u {vdd/2-vstep/2})
* M10's quiescent current is read from a 10x copy held at its gate and drain nets, because extraction keeps the
* net names but not the devices. At 10x the copy's own mismatch is a third of M10's.
Erg rg 0 xo.xa 0 1
Erd rd_s 0 xo.n10 0 1
Vrd rd_s rd 0
XMR rd rg 0 0 sg13_hv_nmos w=144u l=1.5u ng=80
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out viout#branch vrd#branch
tran 1n 5u 0 1n
* iout positive when sourcing
let iout = i(Viout)
let irep = i(Vrd)
set numdgt=16
wrdata peak.dat v(out) iout irep
.endc
.end
