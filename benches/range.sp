cunsc_ota DC gain against output level, heaviest integrator load, inputs at AGND
.include $ROOT/spice/cunsc_caps.sp
.include $ROOT/spice/cunsc_loads.sp
* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vag agsrc 0 {vdd/2}
Rag agsrc agnd 100
Xb vdd 0 vbn vbp vcn vcp vcno bias_ok bias_ok_lv vddd cunsc_bias
* Vsh in the DC feedback path sets the output level with the inputs at AGND. At AC the 1e12 H inductor is open
* and 1 F holds vg at AGND, so v(out)/v(inp) at 10 mHz is the open-loop gain into the load.
Vin inp agnd 0 ac 1
Xo inp vg out vdd 0 vbn vbp vcn vcp vcno cunsc_ota
Xl vg out agnd agnd vdd 0 cunsc_load_heavy
Vsh out sh 0
Lfb sh vg 1e12
Cac vg agnd 1

* 60 dB stand-in
Vincal inpcal agnd 0 ac 1
Ecal outcal agnd inpcal vgcal 1000
Vshcal outcal shcal 0
Lfbcal shcal vgcal 1e12
Caccal vgcal agnd 1

* start near the tt state
.nodeset v(vbn)=0.62 v(vbp)={vdd-0.76} v(vcn)=1.11 v(vcp)={vdd-1.15} v(vcno)=0.95 v(bias_ok)={vdd}
.nodeset v(xb.det)={vdd-0.11} v(xb.sun)=0 v(xb.pa1)={vdd-0.33} v(xb.pb1)={vdd-0.33} v(xb.pd1)={vdd-0.1}
.nodeset v(xb.na1)=0.38 v(xb.nb1)=0.45 v(xb.nr)=0.065 v(xb.nk)=0.064
.nodeset v(xo.s)={vdd-0.74} v(xo.na)=1.71 v(xo.nb)=1.71 v(xo.xa)=0.75 v(xo.xb)=0.75 v(xo.pm)={vdd-0.8}

.control
set num_threads=1
* LEVELS FROM -1.3 TO +1.3 V
let levels = vector(53) * 0.05 - 1.3
let gains = levels * 0
let cals = levels * 0
let outs = levels * 0
let i = 0
while i < length(levels)
  let level = levels[i]
  alter @Vsh[dc] = level
  alter @Vshcal[dc] = level
  op
  let outs[i] = v(out) - v(agnd)
  destroy
  ac lin 1 10m 10m
  let gains[i] = db(v(out) / v(inp))
  let cals[i] = db(v(outcal) / v(inpcal))
  destroy
  let i = i + 1
end

let i = 0
while i < length(levels)
  let x = levels[i]
  let y = gains[i]
  echo "level $&x V: $&y dB"
  let i = i + 1
end

* TABLE
setplot new
let level = const.levels
let gain = const.gains
let cal = const.cals
let out = const.outs
setscale level
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata range.dat gain cal out
.endc
.end
