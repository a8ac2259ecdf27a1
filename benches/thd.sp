cunsc thd: whole filter on transistors, 0.8 V peak at 1 kHz (CI form)
.include $ROOT/benches/wf_common.inc
Vddt vdd_t 0 0
* 1 kHz, 0.8 V peak
.param t0 = 56.25u tr = 0.2m
Bin in_s 0 V = {vdd/2} + (time < t0 ? 0 : (time < t0 + tr ? 0.5*(1 - cos(pi*(time - t0)/tr)) : 1)) * 0.8*sin(2*pi*1000*(time - t0))
.control
set num_threads=1
save v(OUT) v(AGND) v(xdut.p2e) v(READY)
* The fit takes the last 256 output samples: a shorter window leaves the harmonics and the modes too alike.
tran 20n 1.25625m 0 60n
meas tran t_ready when v(READY)=0.6 rise=1
if t_ready > 54.25u
  echo "READY came too late for the tone (t_ready = $&t_ready)"
  quit 1
end
let npts = length(time)
echo "thd_timepoints = $&npts"
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(OUT) v(AGND) v(xdut.p2e)
.endc
.end
