cunsc_clkgen: non-overlap, early lead, duty, edges and power at the switch gates
* Supplies ramp from 0 in 1 us: with them up the latch has no unique DC state.
Vdd vdd 0 PWL(0 0 1u {vdd})
Vddl vddl 0 PWL(0 0 1u {vdd})
Vdda vdda 0 PWL(0 0 1u {vdd})
Vagnd agnd 0 PWL(0 0 1u {vdd/2})
Vddd vddd 0 PWL(0 0 1u {vddd})
* clock through the shifter
Vclk src 0 PULSE(0 {vddd} 2.1u 2n 2n 1.95112u 3.90625u)
Rclk src clkl 100
XLS clkl clk clkb vddd vddl 0 cunsc_ls
* DUT
XCG clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 cunsc_clkgen
* LOADS
* wire estimates
XW1 p1 0 cparasitic c=150f
XW2 p1b 0 cparasitic c=150f
XW3 p1e 0 cparasitic c=150f
XW4 p1eb 0 cparasitic c=150f
XW5 p2 0 cparasitic c=150f
XW6 p2b 0 cparasitic c=150f
XW7 p2e 0 cparasitic c=150f
XW8 p2eb 0 cparasitic c=150f
* p1 and p2 switches
XT1_1 agnd agnd p1 p1b vdda 0 cunsc_tg
XT1_2 agnd agnd p1 p1b vdda 0 cunsc_tg
XT1_3 agnd agnd p1 p1b vdda 0 cunsc_tg
XT1_4 agnd agnd p1 p1b vdda 0 cunsc_tg
XT1_5 agnd agnd p1 p1b vdda 0 cunsc_tg
XT1_6 agnd agnd p1 p1b vdda 0 cunsc_tg
XT1_7 agnd agnd p1 p1b vdda 0 cunsc_tg
XT1_8 agnd agnd p1 p1b vdda 0 cunsc_tg
XT1_9 agnd agnd p1 p1b vdda 0 cunsc_tg
XT1_10 agnd agnd p1 p1b vdda 0 cunsc_tg
XT1_11 agnd agnd p1 p1b vdda 0 cunsc_tg
XT2_1 agnd agnd p2 p2b vdda 0 cunsc_tg
XT2_2 agnd agnd p2 p2b vdda 0 cunsc_tg
XT2_3 agnd agnd p2 p2b vdda 0 cunsc_tg
XT2_4 agnd agnd p2 p2b vdda 0 cunsc_tg
XT2_5 agnd agnd p2 p2b vdda 0 cunsc_tg
XT2_6 agnd agnd p2 p2b vdda 0 cunsc_tg
XT2_7 agnd agnd p2 p2b vdda 0 cunsc_tg
XT2_8 agnd agnd p2 p2b vdda 0 cunsc_tg
XT2_9 agnd agnd p2 p2b vdda 0 cunsc_tg
XT2_10 agnd agnd p2 p2b vdda 0 cunsc_tg
XT2_11 agnd agnd p2 p2b vdda 0 cunsc_tg
* p1e and p2e switches
XT1e_1 agnd agnd p1e p1eb vdda 0 cunsc_tg
XT1e_2 agnd agnd p1e p1eb vdda 0 cunsc_tg
XT1e_3 agnd agnd p1e p1eb vdda 0 cunsc_tg
XT1e_4 agnd agnd p1e p1eb vdda 0 cunsc_tg
XT1e_5 agnd agnd p1e p1eb vdda 0 cunsc_tg
XT2e_1 agnd agnd p2e p2eb vdda 0 cunsc_tg
XT2e_2 agnd agnd p2e p2eb vdda 0 cunsc_tg
XT2e_3 agnd agnd p2e p2eb vdda 0 cunsc_tg
XT2e_4 agnd agnd p2e p2eb vdda 0 cunsc_tg
XT2e_5 agnd agnd p2e p2eb vdda 0 cunsc_tg
.control
set num_threads=1
save v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) i(Vdd) v(vdd)
tran 1n 25u 0 10n
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata clkgen.dat v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) i(Vdd) v(vdd)
.endc
.end
