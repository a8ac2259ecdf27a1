window measures: ngspice's meas on two known sources, and the record it measured
V1 a 0 PWL(0 0 1u 1 2u 0 3u 1 4u 0 5u 0.2)
R1 a 0 1k
V2 b 0 PULSE(0 1 0.3u 0.1u 0.1u 0.5u 1.3u)
R2 b 0 1k
.control
set num_threads=1
tran 10n 5u 0 50n
meas tran when_last when v(a)=0.5 cross=LAST from=0 to=2.6u
meas tran when_rise2 when v(a)=0.5 rise=2
meas tran when_fall2 when v(b)=0.5 fall=2 td=1.2u
meas tran when_all_last when v(a)=0.35 cross=LAST
meas tran avg_b avg v(b) from=0.55u to=2.05u
meas tran max_a max v(a) from=0.55u to=1.55u
meas tran min_b min v(b) from=0.2u to=1.1u
meas tran find_a find v(a) at=0.55u
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata meas_ngspice.dat v(a) v(b)
.endc
.end
