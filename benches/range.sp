cunsc_ota DC gain against output level, heaviest integrator load, inputs at AGND
* The inputs stay at AGND, as in the integrator, while the output is set to AGND + level: a source in the DC
* feedback path (Vsh, out to the inductor) shifts the loop's balance by the level. At AC the 1e12 H inductor is
* open and 1 F holds the inverting input at AGND, so v(out)/v(inp) at 10 mHz is the open-loop DC gain with the
* load on the output. Levels from -1.3 to +1.3 V in 50 mV steps.
* meas/range.tcl (post) reads range.dat: a0_lo_db and a0_hi_db (at -1.1 and +1.1 V), a0_09_db (smallest over
* +-0.9 V), a0_mid_db (at AGND), range_lo_v and range_hi_v: how far the output goes below and above AGND with the
* gain still at 60 dB, interpolated between levels (1.3 V where it never falls that low). Every level must be
* reached to 5 mV.
* A stand-in amplifier of exactly 60 dB (Ecal, bench only) sits in the same arrangement and is read the same
* way at every level; the bench stops when it reads off by more than 0.05 dB.
.include $ROOT/spice/cunsc_caps.sp
.include $ROOT/spice/cunsc_loads.sp
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vag agsrc 0 {vdd/2}
Rag agsrc agnd 100
Xb vdd 0 vbn vbp vcn vcp vcno bias_ok bias_ok_lv vddd cunsc_bias
Vin inp agnd 0 ac 1
Xo inp vg out vdd 0 vbn vbp vcn vcp vcno cunsc_ota
Xl vg out agnd agnd vdd 0 cunsc_load_heavy
Vsh out sh 0
Lfb sh vg 1e12
Cac vg agnd 1

Vincal inpcal agnd 0 ac 1
Ecal outcal agnd inpcal vgcal 1000
Vshcal outcal shcal 0
Lfbcal shcal vgcal 1e12
Caccal vgcal agnd 1

* start near the tt state (see benches/stab.sp)
.nodeset v(vbn)=0.62 v(vbp)={vdd-0.76} v(vcn)=1.11 v(vcp)={vdd-1.15} v(vcno)=0.95 v(bias_ok)={vdd}
.nodeset v(xb.det)={vdd-0.11} v(xb.sun)=0 v(xb.pa1)={vdd-0.33} v(xb.pb1)={vdd-0.33} v(xb.pd1)={vdd-0.1}
.nodeset v(xb.na1)=0.38 v(xb.nb1)=0.45 v(xb.nr)=0.065 v(xb.nk)=0.064
.nodeset v(xo.s)={vdd-0.74} v(xo.na)=1.71 v(xo.nb)=1.71 v(xo.xa)=0.75 v(xo.xb)=0.75 v(xo.pm)={vdd-0.8}

.control
set num_threads=1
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
