cunsc psrr: whole filter on transistors, a 50 mV 1 kHz tone on VDD (CI form)
* IN rests at VDD/2 from its own source; AGND comes from its own DC source (never from VDD), so the tone reaches
* OUT - AGND only through the circuit. The tone on VDD fades in with a raised cosine over 0.2 ms from 56.25 us
* (after READY); the last 160 output samples (0.625 ms from the end of the fade, ending at 0.883 ms: 226 clock
* cycles) are fitted by meas/fit.tcl with DC, 1 and 2 kHz and the ladder's natural modes
* (model/cunsc_modes.txt). A 0.5 ms window (128 samples) left the fit ill-conditioned (condition number
* 2.4e4) in CI; on a 192-sample CI run's data the 160-sample window reads 63.81 dB against 63.53 dB.
* Prints rej_db: the 1 kHz level of OUT - AGND in dB below 50 mV (schematic). A full-length form is not
* built yet (signoff/pending).
.include $ROOT/benches/wf_common.inc
.param t0 = 56.25u tr = 0.2m
Bddt vdd_t 0 V = (time < t0 ? 0 : (time < t0 + tr ? 0.5*(1 - cos(pi*(time - t0)/tr)) : 1)) * 0.05*sin(2*pi*1000*(time - t0))
Vin in_s 0 {vdd/2}
.control
set num_threads=1
save v(OUT) v(AGND) v(xdut.p2e) v(READY)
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
