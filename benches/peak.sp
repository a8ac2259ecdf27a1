cunsc_ota peak output current against the output branch's quiescent current, heaviest load
* The OTA in the generated heaviest load, bias from cunsc_bias, a 0 V source (Viout) in series with its
* output. inj steps by 1.2 V / load_heavy_gain at 1 us and back at 3 us: OUT moves from AGND to AGND + 1.2 V
* and back, the OTA slewing up (sourcing) and then down (sinking) with its input pair fully steered. The
* 10 ns edges and the 20 ns after them that the peaks leave out keep the capacitive feedthrough (the load's
* coupling into OUT, not the OTA's drive) out of the figures.
* The output branch's quiescent current is the drain current of the output sink device (equal to the source
* device's), read at 0.95 us. meas/peak.tcl (post) reads peak.dat: iq_ua, ipk_src_ua, ipk_snk_ua and ratio = the
* worse of the two peaks over iq. A bench switch across the integrating capacitor sets the DC level (opened at
* 0.9 us).
.include $ROOT/spice/cunsc_caps.sp
.include $ROOT/spice/cunsc_loads.sp
.param vstep = {1.2/load_heavy_gain}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vag agsrc 0 {vdd/2}
Rag agsrc agnd 100
Xb vdd 0 vbn vbp vcn vcp vcno bias_ok bias_ok_lv vddd cunsc_bias
Xo agnd vg oo vdd 0 vbn vbp vcn vcp vcno cunsc_ota
Viout oo out 0
Xl vg out inj agnd vdd 0 cunsc_load_heavy
Srst out vg rst 0 swrst
Vrst rst 0 PWL(0 1 0.9u 1 0.91u 0)
.model swrst sw vt=0.5 vh=0.1 ron=1k roff=1e15
Vinj inj 0 PWL(0 {vdd/2-vstep/2} 1u {vdd/2-vstep/2} 1.01u {vdd/2+vstep/2} 3u {vdd/2+vstep/2} 3.01u {vdd/2-vstep/2})
* Quiescent current of the output sink M10, read from a 10x copy of it held at M10's gate and drain voltages
* (the extracted OTA keeps the schematic's net names but not its devices); 10x so that the copy's own
* mismatch is a third of M10's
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
* i(Viout) flows from the OTA's output (oo) through the source into the load: positive when sourcing
let iout = i(Viout)
let irep = i(Vrd)
set numdgt=16
wrdata peak.dat v(out) iout irep
.endc
.end
