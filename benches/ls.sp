cunsc_ls: delay, output swing, rest current and the output with VDDD missing
* Supplies ramp from 0 in 1 us: with them up the latch has no unique DC state.
Vdd vdd 0 PWL(0 0 1u {vdd})
Vddl vddl 0 PWL(0 0 1u {vdd})
Vddd vddd 0 PWL(0 0 1u {vddd})
* input toggling from 3 us
Vsrc src 0 PULSE(0 {vddd} 3u 2n 2n 998n 2u)
Rsrc src in 100
* X1 as the top level's shifters
X1 in out outb vddd vdd 0 cunsc_ls
* top-level loads
XL1 out la1 la2 la3 la4 la5 la6 la7 la8 vddl 0 cunsc_clkgen
XLN1 lb outb ln 0 sg13_hv_nmos w=1u l=0.45u ng=1
XLN2 ln vddl 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XLP1 lb outb vddl vddl sg13_hv_pmos w=1u l=0.45u ng=1
XLP2 lb vddl vddl vddl sg13_hv_pmos w=1u l=0.45u ng=1
* Each copy has its own supplies, which keeps its current out of X1's figures.
* X2: power-up with VDDD missing
Vdd2 vdd2 0 PWL(0 0 1u {vdd})
Rin2 in2 0 100
X2 in2 out2 outb2 0 vdd2 0 cunsc_ls
* X3: VDDD falls, in low
Vdd3 vdd3 0 PWL(0 0 1u {vdd})
Vddd3 vddd3 0 PWL(0 0 1u {vddd} 5u {vddd} 6u 0)
Rin3 in3 0 100
X3 in3 out3 outb3 vddd3 vdd3 0 cunsc_ls
.control
set num_threads=1
save v(in) v(out) v(outb) v(out2) v(outb2) v(out3) v(outb3) v(x1.vdoff) v(x2.vdoff) v(x3.vdoff) i(Vdd) i(Vddd) v(vdd) v(vddd)
tran 1n 20u 0 10n
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata ls.dat v(in) v(out) v(outb) v(out2) v(outb2) v(out3) v(outb3) v(x1.vdoff) v(x2.vdoff) v(x3.vdoff) i(Vdd) i(Vddd) v(vdd) v(vddd)
.endc
.end
