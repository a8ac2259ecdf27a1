cunsc_ota input-referred offset: a unity-gain follower at AGND, biased by cunsc_bias
* vos_uv = v(out) - v(agnd) at the operating point: the level at which the OTA holds its inverting input (the
* integrator's virtual ground) against AGND. Every sample draws its own bias cell here, although the filter's
* five OTAs share one.
* A bias that has not started still gives a plausible number, so the run stops with an error unless bias_ok is
* high.
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vag agsrc 0 {vdd/2}
Rag agsrc agnd 100
Xb vdd 0 vbn vbp vcn vcp vcno bias_ok bias_ok_lv vddd cunsc_bias
Xo agnd out out vdd 0 vbn vbp vcn vcp vcno cunsc_ota

* start near the tt state (see benches/stab.sp)
.nodeset v(vbn)=0.62 v(vbp)={vdd-0.76} v(vcn)=1.11 v(vcp)={vdd-1.15} v(vcno)=0.95 v(bias_ok)={vdd}
.nodeset v(xb.det)={vdd-0.11} v(xb.sun)=0 v(xb.pa1)={vdd-0.33} v(xb.pb1)={vdd-0.33} v(xb.pd1)={vdd-0.1}
.nodeset v(xb.na1)=0.38 v(xb.nb1)=0.45 v(xb.nr)=0.065 v(xb.nk)=0.064
.nodeset v(xo.s)={vdd-0.74} v(xo.na)=1.71 v(xo.nb)=1.71 v(xo.xa)=0.75 v(xo.xb)=0.75 v(xo.pm)={vdd-0.8}

.control
set num_threads=1
op
let ok = v(bias_ok) / v(vdd)
if ok < 0.9
  echo "Error: bias_ok is low, so the bias has not started"
end
let vos_uv = (v(out) - v(agnd)) * 1e6
print vos_uv
.endc
.end
