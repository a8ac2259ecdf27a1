cunsc_bias bias_ok and bias_ok_lv levels with VDD missing and with both supplies up
* copy 1: VDD missing
Vdd1 vdd1 0 0
Vddd1 vddd1 0 PWL(0 0 1u {vddd})
* copy 2: both supplies up
Vdd2 vdd2 0 PWL(0 0 1u {vdd})
Vddd2 vddd2 0 PWL(0 0 1u {vddd})
Xb1 vdd1 0 vbn1 vbp1 vcn1 vcp1 vcno1 ok1 oklv1 vddd1 cunsc_bias
Xb2 vdd2 0 vbn2 vbp2 vcn2 vcp2 vcno2 ok2 oklv2 vddd2 cunsc_bias
.control
set num_threads=1
* levels 20 us after start
tran 10n 20u 0 0.1u
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata biasok.dat v(oklv1) v(oklv2) v(ok2)
.endc
.end
