cunsc power: whole filter running, both supplies
* The filter runs with IN at VDD/2 and the clock on; power is each supply source's current times its voltage,
* averaged over 16 whole clock cycles starting 16 cycles in (after READY, about 11 cycles in at typical,
* which must come first). Includes the clock generator, level shifters, control logic (VDDD) and bias.
* meas/power.tcl reads power.dat: total_mw, vdd_mw, vddd_mw (schematic).
.include $ROOT/benches/wf_common.inc
Vddt vdd_t 0 0
Vin in_s 0 {vdd/2}
.control
set num_threads=1
save v(READY) i(Vdd) i(Vddd) v(vdd_s) v(vddd_s)
tran 20n 125.25u 0 60n
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata power.dat v(READY) v(vdd_s) i(Vdd) v(vddd_s) i(Vddd)
.endc
.end
