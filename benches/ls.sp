cunsc_ls: delay, output swing, rest current and the output with VDDD missing
* X1 as the top level's shifters: in from a VDDD-level source through 100 Ohm with 2 ns edges; out drives a
* cunsc_clkgen (Xlsc's load, on its own supply, outside the figures), outb the reset NAND's input pair
* (Xlsr's load in spice/cunsc.sp: one hv nmos and one hv pmos, 1u x 0.45u, the other input held high).
* Supplies ramp from 0 in 1 us (the all-off state is the operating point); in toggles from 3 us, period 2 us.
*   delay_ns   the worst of out and outb, rising and falling: in at VDDD/2 to the output at VDD/2
*   swing_pct  the smaller of out's and outb's swing at rest, high level minus low level, in % of VDD
*   iq_na      X1's VDD plus VDDD current at rest (the input last moved >= 700 ns before), the larger state
* X2 and X3 have their own supplies. VDDD missing, VDD up: the top level's reset copy must read as reset (out = rst_hv high, outb low).
*   X2: VDD ramps up in 1 us with VDDD at 0; X3: running with in low (out low, the state it must leave),
*   VDDD falls to 0 in 1 us at 5 us. At 20 us:
*   vdddoff_out_pct   the lower of out2, out3, in % of VDD (high: reads as reset)
*   vdddoff_outb_pct  the higher of outb2, outb3, in % of VDD (low: reads as reset)
*   det_on_v, det_off_v  the detector node with VDDD missing (X2, X3: the lower) and present (X1: the higher)
Vdd vdd 0 PWL(0 0 1u {vdd})
Vddl vddl 0 PWL(0 0 1u {vdd})
Vddd vddd 0 PWL(0 0 1u {vddd})
Vsrc src 0 PULSE(0 {vddd} 3u 2n 2n 998n 2u)
Rsrc src in 100
X1 in out outb vddd vdd 0 cunsc_ls
XL1 out la1 la2 la3 la4 la5 la6 la7 la8 vddl 0 cunsc_clkgen
XLN1 lb outb ln 0 sg13_hv_nmos w=1u l=0.45u ng=1
XLN2 ln vddl 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XLP1 lb outb vddl vddl sg13_hv_pmos w=1u l=0.45u ng=1
XLP2 lb vddl vddl vddl sg13_hv_pmos w=1u l=0.45u ng=1
* power-up with VDDD missing
Vdd2 vdd2 0 PWL(0 0 1u {vdd})
Rin2 in2 0 100
X2 in2 out2 outb2 0 vdd2 0 cunsc_ls
* VDDD falls while running, in low
Vdd3 vdd3 0 PWL(0 0 1u {vdd})
Vddd3 vddd3 0 PWL(0 0 1u {vddd} 5u {vddd} 6u 0)
Rin3 in3 0 100
X3 in3 out3 outb3 vddd3 vdd3 0 cunsc_ls
.control
set num_threads=1
save v(in) v(out) v(outb) v(out2) v(outb2) v(out3) v(outb3) v(x1.vdoff) v(x2.vdoff) v(x3.vdoff) i(Vdd) i(Vddd) v(vdd) v(vddd)
tran 1n 20u 0 10n
let vh = v(vdd)[length(v(vdd)) - 1]
let vl = v(vddd)[length(v(vddd)) - 1]
let vhm = vh / 2
let vlm = vl / 2
let nerr = 0
* delay: the second cycle's edges (in rises at 5 us, falls at 6 us)
let tin_r = -1
let tin_f = -1
let to_r = -1
let to_f = -1
let tob_f = -1
let tob_r = -1
meas tran tin_r when v(in)=$&vlm rise=1 td=4.5u
meas tran tin_f when v(in)=$&vlm fall=1 td=4.5u
meas tran to_r when v(out)=$&vhm rise=1 td=4.5u
meas tran to_f when v(out)=$&vhm fall=1 td=4.5u
meas tran tob_f when v(outb)=$&vhm fall=1 td=4.5u
meas tran tob_r when v(outb)=$&vhm rise=1 td=4.5u
if (tin_r > 0) & (tin_f > tin_r) & (to_r > tin_r) & (tob_f > tin_r) & (to_f > tin_f) & (tob_r > tin_f) & (to_r < tin_f) & (tob_f < tin_f)
  let dly = to_r - tin_r
  if to_f - tin_f > dly
    let dly = to_f - tin_f
  end
  if tob_f - tin_r > dly
    let dly = tob_f - tin_r
  end
  if tob_r - tin_f > dly
    let dly = tob_r - tin_f
  end
  let delay_ns = dly * 1e9
  echo "info: in rise to out rise, outb fall; in fall to out fall, outb rise (s): $&to_r $&tob_f $&to_f $&tob_r after $&tin_r $&tin_f"
else
  echo "error: a delay crossing was not found or out of order"
  let nerr = nerr + 1
end
* levels and current at rest: in high 5.7-5.9 us, in low 6.7-6.9 us
let ohi = -1
let olo = -1
let obhi = -1
let oblo = -1
let ih = 1
let il = 1
let idh = 1
let idl = 1
meas tran ohi avg v(out) from=5.7u to=5.9u
meas tran oblo avg v(outb) from=5.7u to=5.9u
meas tran olo avg v(out) from=6.7u to=6.9u
meas tran obhi avg v(outb) from=6.7u to=6.9u
meas tran ih avg i(Vdd) from=5.7u to=5.9u
meas tran il avg i(Vdd) from=6.7u to=6.9u
meas tran idh avg i(Vddd) from=5.7u to=5.9u
meas tran idl avg i(Vddd) from=6.7u to=6.9u
if (ohi > 0) & (obhi > 0) & (ih < 1) & (il < 1) & (idh < 1) & (idl < 1)
  let sw = ohi - olo
  if obhi - oblo < sw
    let sw = obhi - oblo
  end
  let swing_pct = 100 * sw / vh
  let iq = abs(ih) + abs(idh)
  if abs(il) + abs(idl) > iq
    let iq = abs(il) + abs(idl)
  end
  let iq_na = iq * 1e9
  echo "info: out $&olo to $&ohi V, outb $&oblo to $&obhi V"
else
  echo "error: a level or current was not measured"
  let nerr = nerr + 1
end
* VDDD missing
let o2 = -1
let o3 = -1
let ob2 = -1
let ob3 = -1
let dn2 = -1
let dn3 = -1
let df1 = -1
meas tran o2 find v(out2) at=20u
meas tran o3 find v(out3) at=20u
meas tran ob2 find v(outb2) at=20u
meas tran ob3 find v(outb3) at=20u
meas tran dn2 find v(x2.vdoff) at=20u
meas tran dn3 find v(x3.vdoff) at=20u
meas tran df1 max v(x1.vdoff) from=2u to=20u
if (o2 > -1) & (o3 > -1) & (ob2 > -1) & (ob3 > -1) & (dn2 > -1) & (dn3 > -1) & (df1 > -1)
  let vo = o2
  if o3 < vo
    let vo = o3
  end
  let vob = ob2
  if ob3 > vob
    let vob = ob3
  end
  let det_on_v = dn2
  if dn3 < det_on_v
    let det_on_v = dn3
  end
  let det_off_v = df1
  let vdddoff_out_pct = 100 * vo / vh
  let vdddoff_outb_pct = 100 * vob / vh
else
  echo "error: a VDDD-missing level was not measured"
  let nerr = nerr + 1
end
if nerr > 0
  echo "error: $&nerr measures failed"
  quit 1
end
echo "delay_ns = $&delay_ns"
echo "swing_pct = $&swing_pct"
echo "iq_na = $&iq_na"
echo "vdddoff_out_pct = $&vdddoff_out_pct"
echo "vdddoff_outb_pct = $&vdddoff_outb_pct"
echo "det_on_v = $&det_on_v"
echo "det_off_v = $&det_off_v"
quit 0
.endc
.end
