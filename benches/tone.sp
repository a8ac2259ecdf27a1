cunsc tone: whole filter on transistors, 1 kHz and 4.2 kHz together
* Two 0.4 V tones on IN around VDD/2 (0.8 V peak together), faded in with a raised-cosine envelope over 0.2 ms from
* 56.25 us (READY comes about 11 clock cycles in, 43 us). The last 128 output samples (0.5 ms, ending at 0.75625 ms: 194
* clock cycles in all) are fitted by meas/tone.tcl with DC, both tones and the ladder's natural modes
* (model/cunsc_modes.txt, from capgen), for OUT and for IN, so the slowest mode (153 cycles), still ringing in the
* window, is not read as tone. The window is short to fit CI's time (the plan had 1,000 cycles); what it costs, on
* the ideal ladder with this schedule (design/tone_window.tcl --t0 56.25e-6 --fade 0.2e-3 --stop 0.75625e-3 --n 128):
* nothing when the transistor ladder's modes equal the ideal ones; for modes off by 0.1 %, 0.003 dB on gain_1k_db
* and 0.05 dB on atten_4k2_db; off by 1 %, 0.03 dB and 1.1 dB. Without the modes in the fit the same window would
* read 3.5 dB and 27 dB off. Prints gain_1k_db and atten_4k2_db (schematic) through the bench's post script.
.include $ROOT/benches/wf_common.inc
Vddt vdd_t 0 0
.param t0 = 56.25u tr = 0.2m
Bin in_s 0 V = {vdd/2} + (time < t0 ? 0 : (time < t0 + tr ? 0.5*(1 - cos(pi*(time - t0)/tr)) : 1)) *
+ (0.4*sin(2*pi*1000*(time - t0)) + 0.4*sin(2*pi*4200*(time - t0)))
.control
set num_threads=1
save v(OUT) v(AGND) v(IN) v(xdut.p2e) v(READY)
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
