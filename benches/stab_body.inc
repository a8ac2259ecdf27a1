.include $ROOT/spice/cunsc_caps.sp
.include $ROOT/spice/cunsc_loads.sp

* OTA with the including deck's allowance (c_side, c_mirror, c_pm). The nodesets hold the drawn core's tt state,
* because gmin and source stepping fail from the default start and take most of the bench's time from further off.
.subckt stab_ota inp inm out vdd vss vbn vbp vcn vcp vcno
Xo inp inm out vdd vss vbn vbp vcn vcp vcno cunsc_ota
Cna xo.na vss {c_side}
Cnb xo.nb vss {c_side}
Cxa xo.xa vss {c_mirror}
Cxb xo.xb vss {c_mirror}
Cpm xo.pm vss {c_pm}
.nodeset v(xo.s)={vdd-0.74} v(xo.na)=1.67 v(xo.nb)=1.67 v(xo.xa)=0.72 v(xo.xb)=0.72 v(xo.pm)={vdd-0.73}
.nodeset v(xo.n10)=0.25 v(xo.n8)=0.25 v(xo.p5)={vdd-0.29} v(xo.p9)={vdd-0.29}
.nodeset v(xo.r6a)=0.63 v(xo.r6b)=0.63 v(xo.e6a)=0.3 v(xo.e6b)=0.3 v(out)={vdd/2}
.ends stab_ota

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vag agsrc 0 {vdd/2}
Rag agsrc agnd 100
Xb vdd 0 vbn vbp vcn vcp vcno bias_ok bias_ok_lv vddd cunsc_bias
.nodeset v(vbn)=0.62 v(vbp)={vdd-0.76} v(vcn)=1.11 v(vcp)={vdd-1.12} v(vcno)=0.95 v(bias_ok)={vdd}
.nodeset v(xb.det)={vdd-0.11} v(xb.sun)=0 v(xb.pa1)={vdd-0.24} v(xb.pb1)={vdd-0.24} v(xb.pd1)={vdd-0.1}
.nodeset v(xb.na1)=0.38 v(xb.nb1)=0.45 v(xb.nr)=0.065 v(xb.nk)=0.064

* LOOPS
* Each loop is broken at the OTA output by Vp (OTA side o, load side l) and Ip into the load side. The 1 MH
* inductor across the integrating capacitor sets vg's DC level and is open far below crossover.
Xo_i1p1 agnd vg_i1p1 o_i1p1 vdd 0 vbn vbp vcn vcp vcno stab_ota
Vp_i1p1 l_i1p1 o_i1p1 0 ac 1
Ip_i1p1 0 l_i1p1 0 ac 0
Xl_i1p1 vg_i1p1 l_i1p1 agnd agnd vdd 0 cunsc_load_i1p1
Ldc_i1p1 l_i1p1 vg_i1p1 1e6

Xo_i1p2 agnd vg_i1p2 o_i1p2 vdd 0 vbn vbp vcn vcp vcno stab_ota
Vp_i1p2 l_i1p2 o_i1p2 0 ac 1
Ip_i1p2 0 l_i1p2 0 ac 0
Xl_i1p2 vg_i1p2 l_i1p2 agnd agnd vdd 0 cunsc_load_i1p2
Ldc_i1p2 l_i1p2 vg_i1p2 1e6

Xo_i2p1 agnd vg_i2p1 o_i2p1 vdd 0 vbn vbp vcn vcp vcno stab_ota
Vp_i2p1 l_i2p1 o_i2p1 0 ac 1
Ip_i2p1 0 l_i2p1 0 ac 0
Xl_i2p1 vg_i2p1 l_i2p1 agnd agnd vdd 0 cunsc_load_i2p1
Ldc_i2p1 l_i2p1 vg_i2p1 1e6

Xo_i2p2 agnd vg_i2p2 o_i2p2 vdd 0 vbn vbp vcn vcp vcno stab_ota
Vp_i2p2 l_i2p2 o_i2p2 0 ac 1
Ip_i2p2 0 l_i2p2 0 ac 0
Xl_i2p2 vg_i2p2 l_i2p2 agnd agnd vdd 0 cunsc_load_i2p2
Ldc_i2p2 l_i2p2 vg_i2p2 1e6

Xo_i3p1 agnd vg_i3p1 o_i3p1 vdd 0 vbn vbp vcn vcp vcno stab_ota
Vp_i3p1 l_i3p1 o_i3p1 0 ac 1
Ip_i3p1 0 l_i3p1 0 ac 0
Xl_i3p1 vg_i3p1 l_i3p1 agnd agnd vdd 0 cunsc_load_i3p1
Ldc_i3p1 l_i3p1 vg_i3p1 1e6

Xo_i3p2 agnd vg_i3p2 o_i3p2 vdd 0 vbn vbp vcn vcp vcno stab_ota
Vp_i3p2 l_i3p2 o_i3p2 0 ac 1
Ip_i3p2 0 l_i3p2 0 ac 0
Xl_i3p2 vg_i3p2 l_i3p2 agnd agnd vdd 0 cunsc_load_i3p2
Ldc_i3p2 l_i3p2 vg_i3p2 1e6

Xo_i4p1 agnd vg_i4p1 o_i4p1 vdd 0 vbn vbp vcn vcp vcno stab_ota
Vp_i4p1 l_i4p1 o_i4p1 0 ac 1
Ip_i4p1 0 l_i4p1 0 ac 0
Xl_i4p1 vg_i4p1 l_i4p1 agnd agnd vdd 0 cunsc_load_i4p1
Ldc_i4p1 l_i4p1 vg_i4p1 1e6

Xo_i4p2 agnd vg_i4p2 o_i4p2 vdd 0 vbn vbp vcn vcp vcno stab_ota
Vp_i4p2 l_i4p2 o_i4p2 0 ac 1
Ip_i4p2 0 l_i4p2 0 ac 0
Xl_i4p2 vg_i4p2 l_i4p2 agnd agnd vdd 0 cunsc_load_i4p2
Ldc_i4p2 l_i4p2 vg_i4p2 1e6

Xo_i5p1 agnd vg_i5p1 o_i5p1 vdd 0 vbn vbp vcn vcp vcno stab_ota
Vp_i5p1 l_i5p1 o_i5p1 0 ac 1
Ip_i5p1 0 l_i5p1 0 ac 0
Xl_i5p1 vg_i5p1 l_i5p1 agnd agnd vdd 0 cunsc_load_i5p1
Ldc_i5p1 l_i5p1 vg_i5p1 1e6

Xo_i5p2 agnd vg_i5p2 o_i5p2 vdd 0 vbn vbp vcn vcp vcno stab_ota
Vp_i5p2 l_i5p2 o_i5p2 0 ac 1
Ip_i5p2 0 l_i5p2 0 ac 0
Xl_i5p2 vg_i5p2 l_i5p2 agnd agnd vdd 0 cunsc_load_i5p2
Ldc_i5p2 l_i5p2 vg_i5p2 1e6

* NODE POLES
* inner nodes of five OTAs
Xz_na agnd agnd oz_na vdd 0 vbn vbp vcn vcp vcno stab_ota
Vz_na oz_na agnd 0
Iz_na 0 xz_na.xo.na 0 ac 0
Xz_nb agnd agnd oz_nb vdd 0 vbn vbp vcn vcp vcno stab_ota
Vz_nb oz_nb agnd 0
Iz_nb 0 xz_nb.xo.nb 0 ac 0
Xz_xa agnd agnd oz_xa vdd 0 vbn vbp vcn vcp vcno stab_ota
Vz_xa oz_xa agnd 0
Iz_xa 0 xz_xa.xo.xa 0 ac 0
Xz_xb agnd agnd oz_xb vdd 0 vbn vbp vcn vcp vcno stab_ota
Vz_xb oz_xb agnd 0
Iz_xb 0 xz_xb.xo.xb 0 ac 0
Xz_pm agnd agnd oz_pm vdd 0 vbn vbp vcn vcp vcno stab_ota
Vz_pm oz_pm agnd 0
Iz_pm 0 xz_pm.xo.pm 0 ac 0
* known 159.15 kHz pole
Rcal zcal 0 100k
Ccal zcal 0 10p
Izcal 0 zcal 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set cases = ( i1p1 i1p2 i2p1 i2p2 i3p1 i3p2 i4p1 i4p2 i5p1 i5p2 )
set nodes = ( na nb xa xb pm )

* OPERATING POINT
* Every node must sit in its window, so that a failed start (a dead bias core, an unsettled transient) stops
* the bench. The op_ figures are the i4p1 OTA's. Each loop is a follower at DC, so vos is its input offset.
op
let bad = 0
let lo = 0.45
let hi = 0.85
let x = v(vbn)
if x < lo or x > hi
  echo "stab: vbn at $&x V"
  let bad = 1
end
let lo = 0.5
let hi = 1.1
let x = v(vdd) - v(vbp)
if x < lo or x > hi
  echo "stab: vdd - vbp at $&x V"
  let bad = 1
end
let lo = 0.9
let hi = 1.3
let x = v(vcn)
if x < lo or x > hi
  echo "stab: vcn at $&x V"
  let bad = 1
end
let lo = 0.8
let hi = 1.4
let x = v(vdd) - v(vcp)
if x < lo or x > hi
  echo "stab: vdd - vcp at $&x V"
  let bad = 1
end
let lo = 0.65
let hi = 1.25
let x = v(vcno)
if x < lo or x > hi
  echo "stab: vcno at $&x V"
  let bad = 1
end
foreach c $cases
  let lo = 0.7
  let hi = 1.15
  let x = v(xo_{$c}.xo.s) - v(agnd)
  if x < lo or x > hi
    echo "stab: {$c} s - agnd at $&x V"
    let bad = 1
  end
  let lo = 1.4
  let hi = 2.0
  let x = v(xo_{$c}.xo.na)
  if x < lo or x > hi
    echo "stab: {$c} na at $&x V"
    let bad = 1
  end
  let x = v(xo_{$c}.xo.nb)
  if x < lo or x > hi
    echo "stab: {$c} nb at $&x V"
    let bad = 1
  end
  let lo = 0.55
  let hi = 1.0
  let x = v(xo_{$c}.xo.xa)
  if x < lo or x > hi
    echo "stab: {$c} xa at $&x V"
    let bad = 1
  end
  let x = v(xo_{$c}.xo.xb)
  if x < lo or x > hi
    echo "stab: {$c} xb at $&x V"
    let bad = 1
  end
  let lo = 0.5
  let hi = 1.1
  let x = v(vdd) - v(xo_{$c}.xo.pm)
  if x < lo or x > hi
    echo "stab: {$c} vdd - pm at $&x V"
    let bad = 1
  end
  let x = abs(v(o_{$c}) - v(agnd))
  if x > 0.02
    echo "stab: {$c} out - agnd at $&x V"
    let bad = 1
  end
end
let op_vbn_v = v(vbn)
let op_vbp_v = v(vbp)
let op_vcn_v = v(vcn)
let op_vcp_v = v(vcp)
let op_vcno_v = v(vcno)
let op_s_v = v(xo_i4p1.xo.s)
let op_na_v = v(xo_i4p1.xo.na)
let op_nb_v = v(xo_i4p1.xo.nb)
let op_xa_v = v(xo_i4p1.xo.xa)
let op_xb_v = v(xo_i4p1.xo.xb)
let op_pm_v = v(xo_i4p1.xo.pm)
let op_out_v = v(o_i4p1)
echo "op_vbn_v = $&op_vbn_v"
echo "op_vbp_v = $&op_vbp_v"
echo "op_vcn_v = $&op_vcn_v"
echo "op_vcp_v = $&op_vcp_v"
echo "op_vcno_v = $&op_vcno_v"
echo "op_s_v = $&op_s_v"
echo "op_na_v = $&op_na_v"
echo "op_nb_v = $&op_nb_v"
echo "op_xa_v = $&op_xa_v"
echo "op_xb_v = $&op_xb_v"
echo "op_pm_v = $&op_pm_v"
echo "op_out_v = $&op_out_v"
foreach c $cases
  let x = (v(o_{$c}) - v(agnd)) * 1e3
  echo "vos_{$c}_mv = $&x"
end
if bad > 0
  echo "stab: operating point outside its windows"
  quit 1
end

* MIDDLEBROOK DOUBLE INJECTION, VOLTAGE THEN CURRENT
ac dec 40 10 2g
foreach c $cases
  alter @Vp_{$c}[acmag] = 0
  alter @Ip_{$c}[acmag] = 1
end
ac dec 40 10 2g

* LOOP GAINS
set numdgt=16
foreach c $cases
  let tv = -ac1.v(o_{$c}) / ac1.v(l_{$c})
  let io = -i(Vp_{$c})
  let ti = -io / (io + 1)
  let t_{$c} = (tv * ti - 1) / (tv + ti + 2)
  wrdata stab_{$c}.dat t_{$c}
end

* NODE POLES
foreach c $cases
  alter @Ip_{$c}[acmag] = 0
end
foreach n $nodes
  alter @Iz_{$n}[acmag] = 1
end
alter @Izcal[acmag] = 1
ac dec 40 10 2g
let z = v(zcal)
wrdata stab_pole_cal.dat z
foreach n $nodes
  let z = v(xz_{$n}.xo.{$n})
  wrdata stab_pole_{$n}.dat z
end
.endc
.end
