cunsc_ota loop gain in every integrator and phase (loop broken at the OTA output)
* Each of the ten generated loads (spice/cunsc_loads.sp, cunsc_tg switches in place) hangs on its own
* cunsc_ota, all biased from one cunsc_bias. The loop is broken at the OTA output by a probe that keeps the
* real load on it: a 0 V series source (Vp_<case>, OTA side o_<case>, load side l_<case>) and a current
* source into the load side (Ip_<case>). Middlebrook's double injection (as in Tian's method): run 1 injects
* voltage, T_v = -v(o)/v(l); run 2 injects current, T_i = -i_o/(i_o + 1) with i_o the OTA's output current
* (from o to l, that is -i(Vp));
* T = (T_v T_i - 1)/(T_v + T_i + 2). inj is tied to agnd. A bench inductor (1 MH) across each
* integrating capacitor gives vg its DC level and is open from a few hundred Hz on, far below crossover.
* Prints pm_<case>_deg, fc_<case>_mhz (the last fall of |T| through 1) for each case and pm_min_deg.
.include $ROOT/spice/cunsc_caps.sp
.include $ROOT/spice/cunsc_loads.sp
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vag agsrc 0 {vdd/2}
Rag agsrc agnd 100
Xb vdd 0 vbn vbp vcn vcp bias_ok bias_ok_lv vddd cunsc_bias

Xo_i1p1 agnd vg_i1p1 o_i1p1 vdd 0 vbn vbp vcn vcp cunsc_ota
Vp_i1p1 l_i1p1 o_i1p1 0 ac 1
Ip_i1p1 0 l_i1p1 0 ac 0
Xl_i1p1 vg_i1p1 l_i1p1 agnd agnd vdd 0 cunsc_load_i1p1
Ldc_i1p1 l_i1p1 vg_i1p1 1e6
Xo_i1p2 agnd vg_i1p2 o_i1p2 vdd 0 vbn vbp vcn vcp cunsc_ota
Vp_i1p2 l_i1p2 o_i1p2 0 ac 1
Ip_i1p2 0 l_i1p2 0 ac 0
Xl_i1p2 vg_i1p2 l_i1p2 agnd agnd vdd 0 cunsc_load_i1p2
Ldc_i1p2 l_i1p2 vg_i1p2 1e6
Xo_i2p1 agnd vg_i2p1 o_i2p1 vdd 0 vbn vbp vcn vcp cunsc_ota
Vp_i2p1 l_i2p1 o_i2p1 0 ac 1
Ip_i2p1 0 l_i2p1 0 ac 0
Xl_i2p1 vg_i2p1 l_i2p1 agnd agnd vdd 0 cunsc_load_i2p1
Ldc_i2p1 l_i2p1 vg_i2p1 1e6
Xo_i2p2 agnd vg_i2p2 o_i2p2 vdd 0 vbn vbp vcn vcp cunsc_ota
Vp_i2p2 l_i2p2 o_i2p2 0 ac 1
Ip_i2p2 0 l_i2p2 0 ac 0
Xl_i2p2 vg_i2p2 l_i2p2 agnd agnd vdd 0 cunsc_load_i2p2
Ldc_i2p2 l_i2p2 vg_i2p2 1e6
Xo_i3p1 agnd vg_i3p1 o_i3p1 vdd 0 vbn vbp vcn vcp cunsc_ota
Vp_i3p1 l_i3p1 o_i3p1 0 ac 1
Ip_i3p1 0 l_i3p1 0 ac 0
Xl_i3p1 vg_i3p1 l_i3p1 agnd agnd vdd 0 cunsc_load_i3p1
Ldc_i3p1 l_i3p1 vg_i3p1 1e6
Xo_i3p2 agnd vg_i3p2 o_i3p2 vdd 0 vbn vbp vcn vcp cunsc_ota
Vp_i3p2 l_i3p2 o_i3p2 0 ac 1
Ip_i3p2 0 l_i3p2 0 ac 0
Xl_i3p2 vg_i3p2 l_i3p2 agnd agnd vdd 0 cunsc_load_i3p2
Ldc_i3p2 l_i3p2 vg_i3p2 1e6
Xo_i4p1 agnd vg_i4p1 o_i4p1 vdd 0 vbn vbp vcn vcp cunsc_ota
Vp_i4p1 l_i4p1 o_i4p1 0 ac 1
Ip_i4p1 0 l_i4p1 0 ac 0
Xl_i4p1 vg_i4p1 l_i4p1 agnd agnd vdd 0 cunsc_load_i4p1
Ldc_i4p1 l_i4p1 vg_i4p1 1e6
Xo_i4p2 agnd vg_i4p2 o_i4p2 vdd 0 vbn vbp vcn vcp cunsc_ota
Vp_i4p2 l_i4p2 o_i4p2 0 ac 1
Ip_i4p2 0 l_i4p2 0 ac 0
Xl_i4p2 vg_i4p2 l_i4p2 agnd agnd vdd 0 cunsc_load_i4p2
Ldc_i4p2 l_i4p2 vg_i4p2 1e6
Xo_i5p1 agnd vg_i5p1 o_i5p1 vdd 0 vbn vbp vcn vcp cunsc_ota
Vp_i5p1 l_i5p1 o_i5p1 0 ac 1
Ip_i5p1 0 l_i5p1 0 ac 0
Xl_i5p1 vg_i5p1 l_i5p1 agnd agnd vdd 0 cunsc_load_i5p1
Ldc_i5p1 l_i5p1 vg_i5p1 1e6
Xo_i5p2 agnd vg_i5p2 o_i5p2 vdd 0 vbn vbp vcn vcp cunsc_ota
Vp_i5p2 l_i5p2 o_i5p2 0 ac 1
Ip_i5p2 0 l_i5p2 0 ac 0
Xl_i5p2 vg_i5p2 l_i5p2 agnd agnd vdd 0 cunsc_load_i5p2
Ldc_i5p2 l_i5p2 vg_i5p2 1e6
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10 2g
alter @Vp_i1p1[acmag] = 0
alter @Ip_i1p1[acmag] = 1
alter @Vp_i1p2[acmag] = 0
alter @Ip_i1p2[acmag] = 1
alter @Vp_i2p1[acmag] = 0
alter @Ip_i2p1[acmag] = 1
alter @Vp_i2p2[acmag] = 0
alter @Ip_i2p2[acmag] = 1
alter @Vp_i3p1[acmag] = 0
alter @Ip_i3p1[acmag] = 1
alter @Vp_i3p2[acmag] = 0
alter @Ip_i3p2[acmag] = 1
alter @Vp_i4p1[acmag] = 0
alter @Ip_i4p1[acmag] = 1
alter @Vp_i4p2[acmag] = 0
alter @Ip_i4p2[acmag] = 1
alter @Vp_i5p1[acmag] = 0
alter @Ip_i5p1[acmag] = 1
alter @Vp_i5p2[acmag] = 0
alter @Ip_i5p2[acmag] = 1
ac dec 40 10 2g
let pm_min_deg = 1000
let tv = -ac1.v(o_i1p1) / ac1.v(l_i1p1)
let io = -i(Vp_i1p1)
let ti = -io / (io + 1)
let t_i1p1 = (tv * ti - 1) / (tv + ti + 2)
let tm_i1p1 = mag(t_i1p1)
let tp_i1p1 = cph(t_i1p1) * 180 / pi
meas ac fc_i1p1 when tm_i1p1=1 fall=LAST
meas ac ph_i1p1 find tp_i1p1 at=fc_i1p1
let pm_i1p1_deg = 180 + ph_i1p1
while pm_i1p1_deg > 180
  let pm_i1p1_deg = pm_i1p1_deg - 360
end
while pm_i1p1_deg < -180
  let pm_i1p1_deg = pm_i1p1_deg + 360
end
let fc_i1p1_mhz = fc_i1p1 / 1e6
echo "pm_i1p1_deg = $&pm_i1p1_deg"
echo "fc_i1p1_mhz = $&fc_i1p1_mhz"
if pm_i1p1_deg < pm_min_deg
  let pm_min_deg = pm_i1p1_deg
end
wrdata stab_i1p1.dat t_i1p1
let tv = -ac1.v(o_i1p2) / ac1.v(l_i1p2)
let io = -i(Vp_i1p2)
let ti = -io / (io + 1)
let t_i1p2 = (tv * ti - 1) / (tv + ti + 2)
let tm_i1p2 = mag(t_i1p2)
let tp_i1p2 = cph(t_i1p2) * 180 / pi
meas ac fc_i1p2 when tm_i1p2=1 fall=LAST
meas ac ph_i1p2 find tp_i1p2 at=fc_i1p2
let pm_i1p2_deg = 180 + ph_i1p2
while pm_i1p2_deg > 180
  let pm_i1p2_deg = pm_i1p2_deg - 360
end
while pm_i1p2_deg < -180
  let pm_i1p2_deg = pm_i1p2_deg + 360
end
let fc_i1p2_mhz = fc_i1p2 / 1e6
echo "pm_i1p2_deg = $&pm_i1p2_deg"
echo "fc_i1p2_mhz = $&fc_i1p2_mhz"
if pm_i1p2_deg < pm_min_deg
  let pm_min_deg = pm_i1p2_deg
end
wrdata stab_i1p2.dat t_i1p2
let tv = -ac1.v(o_i2p1) / ac1.v(l_i2p1)
let io = -i(Vp_i2p1)
let ti = -io / (io + 1)
let t_i2p1 = (tv * ti - 1) / (tv + ti + 2)
let tm_i2p1 = mag(t_i2p1)
let tp_i2p1 = cph(t_i2p1) * 180 / pi
meas ac fc_i2p1 when tm_i2p1=1 fall=LAST
meas ac ph_i2p1 find tp_i2p1 at=fc_i2p1
let pm_i2p1_deg = 180 + ph_i2p1
while pm_i2p1_deg > 180
  let pm_i2p1_deg = pm_i2p1_deg - 360
end
while pm_i2p1_deg < -180
  let pm_i2p1_deg = pm_i2p1_deg + 360
end
let fc_i2p1_mhz = fc_i2p1 / 1e6
echo "pm_i2p1_deg = $&pm_i2p1_deg"
echo "fc_i2p1_mhz = $&fc_i2p1_mhz"
if pm_i2p1_deg < pm_min_deg
  let pm_min_deg = pm_i2p1_deg
end
wrdata stab_i2p1.dat t_i2p1
let tv = -ac1.v(o_i2p2) / ac1.v(l_i2p2)
let io = -i(Vp_i2p2)
let ti = -io / (io + 1)
let t_i2p2 = (tv * ti - 1) / (tv + ti + 2)
let tm_i2p2 = mag(t_i2p2)
let tp_i2p2 = cph(t_i2p2) * 180 / pi
meas ac fc_i2p2 when tm_i2p2=1 fall=LAST
meas ac ph_i2p2 find tp_i2p2 at=fc_i2p2
let pm_i2p2_deg = 180 + ph_i2p2
while pm_i2p2_deg > 180
  let pm_i2p2_deg = pm_i2p2_deg - 360
end
while pm_i2p2_deg < -180
  let pm_i2p2_deg = pm_i2p2_deg + 360
end
let fc_i2p2_mhz = fc_i2p2 / 1e6
echo "pm_i2p2_deg = $&pm_i2p2_deg"
echo "fc_i2p2_mhz = $&fc_i2p2_mhz"
if pm_i2p2_deg < pm_min_deg
  let pm_min_deg = pm_i2p2_deg
end
wrdata stab_i2p2.dat t_i2p2
let tv = -ac1.v(o_i3p1) / ac1.v(l_i3p1)
let io = -i(Vp_i3p1)
let ti = -io / (io + 1)
let t_i3p1 = (tv * ti - 1) / (tv + ti + 2)
let tm_i3p1 = mag(t_i3p1)
let tp_i3p1 = cph(t_i3p1) * 180 / pi
meas ac fc_i3p1 when tm_i3p1=1 fall=LAST
meas ac ph_i3p1 find tp_i3p1 at=fc_i3p1
let pm_i3p1_deg = 180 + ph_i3p1
while pm_i3p1_deg > 180
  let pm_i3p1_deg = pm_i3p1_deg - 360
end
while pm_i3p1_deg < -180
  let pm_i3p1_deg = pm_i3p1_deg + 360
end
let fc_i3p1_mhz = fc_i3p1 / 1e6
echo "pm_i3p1_deg = $&pm_i3p1_deg"
echo "fc_i3p1_mhz = $&fc_i3p1_mhz"
if pm_i3p1_deg < pm_min_deg
  let pm_min_deg = pm_i3p1_deg
end
wrdata stab_i3p1.dat t_i3p1
let tv = -ac1.v(o_i3p2) / ac1.v(l_i3p2)
let io = -i(Vp_i3p2)
let ti = -io / (io + 1)
let t_i3p2 = (tv * ti - 1) / (tv + ti + 2)
let tm_i3p2 = mag(t_i3p2)
let tp_i3p2 = cph(t_i3p2) * 180 / pi
meas ac fc_i3p2 when tm_i3p2=1 fall=LAST
meas ac ph_i3p2 find tp_i3p2 at=fc_i3p2
let pm_i3p2_deg = 180 + ph_i3p2
while pm_i3p2_deg > 180
  let pm_i3p2_deg = pm_i3p2_deg - 360
end
while pm_i3p2_deg < -180
  let pm_i3p2_deg = pm_i3p2_deg + 360
end
let fc_i3p2_mhz = fc_i3p2 / 1e6
echo "pm_i3p2_deg = $&pm_i3p2_deg"
echo "fc_i3p2_mhz = $&fc_i3p2_mhz"
if pm_i3p2_deg < pm_min_deg
  let pm_min_deg = pm_i3p2_deg
end
wrdata stab_i3p2.dat t_i3p2
let tv = -ac1.v(o_i4p1) / ac1.v(l_i4p1)
let io = -i(Vp_i4p1)
let ti = -io / (io + 1)
let t_i4p1 = (tv * ti - 1) / (tv + ti + 2)
let tm_i4p1 = mag(t_i4p1)
let tp_i4p1 = cph(t_i4p1) * 180 / pi
meas ac fc_i4p1 when tm_i4p1=1 fall=LAST
meas ac ph_i4p1 find tp_i4p1 at=fc_i4p1
let pm_i4p1_deg = 180 + ph_i4p1
while pm_i4p1_deg > 180
  let pm_i4p1_deg = pm_i4p1_deg - 360
end
while pm_i4p1_deg < -180
  let pm_i4p1_deg = pm_i4p1_deg + 360
end
let fc_i4p1_mhz = fc_i4p1 / 1e6
echo "pm_i4p1_deg = $&pm_i4p1_deg"
echo "fc_i4p1_mhz = $&fc_i4p1_mhz"
if pm_i4p1_deg < pm_min_deg
  let pm_min_deg = pm_i4p1_deg
end
wrdata stab_i4p1.dat t_i4p1
let tv = -ac1.v(o_i4p2) / ac1.v(l_i4p2)
let io = -i(Vp_i4p2)
let ti = -io / (io + 1)
let t_i4p2 = (tv * ti - 1) / (tv + ti + 2)
let tm_i4p2 = mag(t_i4p2)
let tp_i4p2 = cph(t_i4p2) * 180 / pi
meas ac fc_i4p2 when tm_i4p2=1 fall=LAST
meas ac ph_i4p2 find tp_i4p2 at=fc_i4p2
let pm_i4p2_deg = 180 + ph_i4p2
while pm_i4p2_deg > 180
  let pm_i4p2_deg = pm_i4p2_deg - 360
end
while pm_i4p2_deg < -180
  let pm_i4p2_deg = pm_i4p2_deg + 360
end
let fc_i4p2_mhz = fc_i4p2 / 1e6
echo "pm_i4p2_deg = $&pm_i4p2_deg"
echo "fc_i4p2_mhz = $&fc_i4p2_mhz"
if pm_i4p2_deg < pm_min_deg
  let pm_min_deg = pm_i4p2_deg
end
wrdata stab_i4p2.dat t_i4p2
let tv = -ac1.v(o_i5p1) / ac1.v(l_i5p1)
let io = -i(Vp_i5p1)
let ti = -io / (io + 1)
let t_i5p1 = (tv * ti - 1) / (tv + ti + 2)
let tm_i5p1 = mag(t_i5p1)
let tp_i5p1 = cph(t_i5p1) * 180 / pi
meas ac fc_i5p1 when tm_i5p1=1 fall=LAST
meas ac ph_i5p1 find tp_i5p1 at=fc_i5p1
let pm_i5p1_deg = 180 + ph_i5p1
while pm_i5p1_deg > 180
  let pm_i5p1_deg = pm_i5p1_deg - 360
end
while pm_i5p1_deg < -180
  let pm_i5p1_deg = pm_i5p1_deg + 360
end
let fc_i5p1_mhz = fc_i5p1 / 1e6
echo "pm_i5p1_deg = $&pm_i5p1_deg"
echo "fc_i5p1_mhz = $&fc_i5p1_mhz"
if pm_i5p1_deg < pm_min_deg
  let pm_min_deg = pm_i5p1_deg
end
wrdata stab_i5p1.dat t_i5p1
let tv = -ac1.v(o_i5p2) / ac1.v(l_i5p2)
let io = -i(Vp_i5p2)
let ti = -io / (io + 1)
let t_i5p2 = (tv * ti - 1) / (tv + ti + 2)
let tm_i5p2 = mag(t_i5p2)
let tp_i5p2 = cph(t_i5p2) * 180 / pi
meas ac fc_i5p2 when tm_i5p2=1 fall=LAST
meas ac ph_i5p2 find tp_i5p2 at=fc_i5p2
let pm_i5p2_deg = 180 + ph_i5p2
while pm_i5p2_deg > 180
  let pm_i5p2_deg = pm_i5p2_deg - 360
end
while pm_i5p2_deg < -180
  let pm_i5p2_deg = pm_i5p2_deg + 360
end
let fc_i5p2_mhz = fc_i5p2 / 1e6
echo "pm_i5p2_deg = $&pm_i5p2_deg"
echo "fc_i5p2_mhz = $&fc_i5p2_mhz"
if pm_i5p2_deg < pm_min_deg
  let pm_min_deg = pm_i5p2_deg
end
wrdata stab_i5p2.dat t_i5p2
echo "pm_min_deg = $&pm_min_deg"
.endc
.end
