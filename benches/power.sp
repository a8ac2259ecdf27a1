cunsc power: whole filter running, both supplies
* The filter runs with IN at VDD/2 and the clock on; power is each supply source's current times its voltage,
* averaged over 16 whole clock cycles starting 16 cycles in (after READY, about 11 cycles in at typical,
* which must come first). Includes the
* clock generator, level shifters, control logic (VDDD) and bias. Prints total_mw, vdd_mw, vddd_mw (schematic).
.include $ROOT/benches/wf_common.inc
Vddt vdd_t 0 0
Vin in_s 0 {vdd/2}
.control
set num_threads=1
save v(READY) i(Vdd) i(Vddd) v(vdd_s) v(vddd_s)
tran 20n 125.25u 0 60n
meas tran t_ready when v(READY)=0.6 rise=1
let late = t_ready - 16*3.90625u
if late > 0
  echo "READY came after the averaging window"
  quit 1
end
let p_vdd = -v(vdd_s)*i(Vdd)
let p_vddd = -v(vddd_s)*i(Vddd)
meas tran pdd avg p_vdd from=62.5u to=125u
meas tran pddd avg p_vddd from=62.5u to=125u
let vdd_mw = pdd*1000
let vddd_mw = pddd*1000
let total_mw = vdd_mw + vddd_mw
echo "vdd_mw = $&vdd_mw"
echo "vddd_mw = $&vddd_mw"
echo "total_mw = $&total_mw"
.endc
.end
