cunsc psrr: whole filter on transistors, a 50 mV 1 kHz tone on VDD (CI form)
.include $ROOT/benches/wf_common.inc
* 50 mV tone on VDD
.param t0 = 56.25u tr = 0.2m
Bddt vdd_t 0 V = (time < t0 ? 0 : (time < t0 + tr ? 0.5*(1 - cos(pi*(time - t0)/tr)) : 1)) * 0.05*sin(2*pi*1000*(time - t0))
* IN and AGND from their own sources, so the tone reaches OUT only through the circuit
Vin in_s 0 {vdd/2}
.control
set num_threads=1
save v(OUT) v(AGND) v(xdut.p2e) v(READY)
* The fit takes the last 160 output samples, since 128 left it ill-conditioned.
tran 20n 0.8828125m 0 60n
meas tran t_ready when v(READY)=0.6 rise=1
if t_ready > 54.25u
  echo "READY came too late for the tone (t_ready = $&t_ready)"
  quit 1
end
let npts = length(time)
echo "psrr_timepoints = $&npts"
set wr_singlescale
set wr_vecnames
wrdata psrr.dat v(OUT) v(AGND) v(xdut.p2e)
.endc
.end
