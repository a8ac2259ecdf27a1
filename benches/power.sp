cunsc power: whole filter running, both supplies
.include $ROOT/benches/wf_common.inc
Vddt vdd_t 0 0
* IN at mid-supply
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
