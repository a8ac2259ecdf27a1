cunsc fullstep: full-range input step, -0.8 V to +0.8 V about AGND (plan R5), meant for the slow corner
.include $ROOT/benches/wf_common.inc
Vddt vdd_t 0 0
* step in mid phase 1
.param tstep = {36.25*tclk}
* IN stands at AGND - 0.8 V through the reset, so READY gives the first step. The second comes only 25 periods
* later because a whole-filter run cannot wait for the slowest mode. On the ideal ladder this schedule peaks at
* AGND + 1.12 V against 1.09 V from a settled start, so it is the harder case.
Vin in_s 0 PWL(0 0 1u {vdd/2 - 0.8} {tstep} {vdd/2 - 0.8} {tstep + 2n} {vdd/2 + 0.8})
.control
set num_threads=1
save v(OUT) v(AGND) v(IN) v(READY) v(xdut.v1) v(xdut.v2) v(xdut.v3) v(xdut.v4) v(VDD) v(VDDD)
tran 20n 536.328u 0 60n
set wr_singlescale
set wr_vecnames
wrdata fullstep.dat v(OUT) v(AGND) v(IN) v(READY) v(xdut.v1) v(xdut.v2) v(xdut.v3) v(xdut.v4) v(VDD) v(VDDD)

* FIGURES FROM READY ON
let tclk = 3.90625e-6
let tstep = 36.25*tclk
let vm = v(VDDD)[length(v(VDDD)) - 1] / 2
let vddv = v(VDD)[length(v(VDD)) - 1]
let t_ready = -1
meas tran t_ready when v(READY)=$&vm rise=1
if (t_ready < 0) | (t_ready > tstep - 20*tclk)
  echo "error: READY did not rise at least 20 clock periods before the step (t_ready = $&t_ready)"
  quit 1
end
let dout = v(OUT) - v(AGND)
meas tran out_peak max dout from=$&tstep to=536.328u
meas tran out_max max v(OUT) from=$&t_ready to=536.328u
meas tran out_min min v(OUT) from=$&t_ready to=536.328u
meas tran v1_max max v(xdut.v1) from=$&t_ready to=536.328u
meas tran v1_min min v(xdut.v1) from=$&t_ready to=536.328u
meas tran v2_max max v(xdut.v2) from=$&t_ready to=536.328u
meas tran v2_min min v(xdut.v2) from=$&t_ready to=536.328u
meas tran v3_max max v(xdut.v3) from=$&t_ready to=536.328u
meas tran v3_min min v(xdut.v3) from=$&t_ready to=536.328u
meas tran v4_max max v(xdut.v4) from=$&t_ready to=536.328u
meas tran v4_min min v(xdut.v4) from=$&t_ready to=536.328u
* the OTA's range
let lo = 0.4
let hi = vddv - 0.4
let out_in_range = 0
if (out_max <= hi) & (out_min >= lo)
  let out_in_range = 1
end
let ints_in_range = 0
let nout = 0
if (v1_max > hi) | (v2_max > hi) | (v3_max > hi) | (v4_max > hi)
  let nout = nout + 1
end
if (v1_min < lo) | (v2_min < lo) | (v3_min < lo) | (v4_min < lo)
  let nout = nout + 1
end
if nout = 0
  let ints_in_range = 1
end
let t_ready_us = t_ready*1e6
let npts = length(time)
echo "t_ready_us = $&t_ready_us"
echo "out_peak_v = $&out_peak"
echo "out_max_v = $&out_max"
echo "out_min_v = $&out_min"
echo "range_lo_v = $&lo"
echo "range_hi_v = $&hi"
echo "out_in_range = $&out_in_range"
echo "v1_max_v = $&v1_max"
echo "v1_min_v = $&v1_min"
echo "v2_max_v = $&v2_max"
echo "v2_min_v = $&v2_min"
echo "v3_max_v = $&v3_max"
echo "v3_min_v = $&v3_min"
echo "v4_max_v = $&v4_max"
echo "v4_min_v = $&v4_min"
echo "ints_in_range = $&ints_in_range"
echo "fullstep_timepoints = $&npts"
.endc
.end
