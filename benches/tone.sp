cunsc tone: whole filter on transistors, 1 kHz and 4.2 kHz together
.include $ROOT/benches/wf_common.inc
Vddt vdd_t 0 0
* two 0.4 V tones
.param t0 = 56.25u tr = 0.2m
Bin in_s 0 V = {vdd/2} + (time < t0 ? 0 : (time < t0 + tr ? 0.5*(1 - cos(pi*(time - t0)/tr)) : 1)) *
+ (0.4*sin(2*pi*1000*(time - t0)) + 0.4*sin(2*pi*4200*(time - t0)))
.control
set num_threads=1
save v(OUT) v(AGND) v(IN) v(xdut.p2e) v(READY)
* The fit takes the last 128 output samples with the ladder's natural modes beside the tones, because the
* slowest mode still rings in so short a window.
tran 20n 0.75625m 0 60n
meas tran t_ready when v(READY)=0.6 rise=1
if t_ready > 54.25u
  echo "READY came too late for the tone window (t_ready = $&t_ready)"
  quit 1
end
let ncycles = 0.75625m/3.90625u
let npts = length(time)
echo "tone_cycles = $&ncycles"
echo "tone_timepoints = $&npts"
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(OUT) v(AGND) v(IN) v(xdut.p2e)
.endc
.end
