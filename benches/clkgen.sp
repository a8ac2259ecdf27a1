cunsc_clkgen: non-overlap, early lead, duty, edges and power at the switch gates
* CLK: a 256 kHz clock at VDDD levels through 100 Ohm with 2 ns edges into cunsc_ls (the top level's Xlsc),
* whose out drives cunsc_clkgen. Each phase line carries what spice/cunsc.sp hangs on it: the gates of its
* cunsc_tg switches (p1, p2: 11 each; p1e, p2e: 5 each; the complement lines the same switches' pmos), channels
* at AGND = VDD/2, and 150 fF of wire (cparasitic, which follows the corner).
* Supplies ramp from 0 in 1 us (the all-off state is the operating point); the clock starts at 2.1 us.
* Measured over cycles 4 and 5 (from 2.1 us + 3.25 periods, mid phase 1), every crossing at VDD/2:
*   nov12_ns  phase 1 off to phase 2 on: the first turn-on of any phase-2 line (p2, p2e rising, p2b, p2eb
*             falling) after the last turn-off of any phase-1 line; nov21_ns the reverse (smaller cycle)
*   lead_ns   the early lines ahead of their main lines at the end of a phase (p1 - p1e falling, p1b - p1eb
*             rising, and phase 2 likewise), the smallest
*   duty_pct  the shortest high time of p1, p2, p1e, p2e over one period, in % (pe's window is the
*             integrating phase's settling window)
*   edge_ns   the slowest 10-90 % edge of the eight lines
*   power_uw  cunsc_clkgen's own VDD power (the switch gates' charge included), over two whole periods
Vdd vdd 0 PWL(0 0 1u {vdd})
Vddl vddl 0 PWL(0 0 1u {vdd})
Vdda vdda 0 PWL(0 0 1u {vdd})
Vagnd agnd 0 PWL(0 0 1u {vdd/2})
Vddd vddd 0 PWL(0 0 1u {vddd})
Vclk src 0 PULSE(0 {vddd} 2.1u 2n 2n 1.95112u 3.90625u)
Rclk src clkl 100
XLS clkl clk clkb vddd vddl 0 cunsc_ls
XCG clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 cunsc_clkgen
XW1 p1 0 cparasitic c=150f
XW2 p1b 0 cparasitic c=150f
XW3 p1e 0 cparasitic c=150f
XW4 p1eb 0 cparasitic c=150f
XW5 p2 0 cparasitic c=150f
XW6 p2b 0 cparasitic c=150f
XW7 p2e 0 cparasitic c=150f
XW8 p2eb 0 cparasitic c=150f
* p1 and p2: 11 switches each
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
* p1e and p2e: 5 switches each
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
let vh = v(vdd)[length(v(vdd)) - 1]
let vm = vh / 2
let v10 = vh * 0.1
let v90 = vh * 0.9
let tclk = 3.90625e-6
let tw0 = 2.1e-6 + 3.25 * tclk
let tw1 = tw0 + 2 * tclk
let nerr = 0
let nov12 = 1
let nov21 = 1
let lead = 1
let duty = 1
let nmeas = 0
foreach k 1 2
  * end of phase 1 (crossing k after tw0, which lies mid phase 1), start of phase 2
  let a1 = -1
  let a2 = -1
  let a3 = -1
  let a4 = -1
  let b1 = -1
  let b2 = -1
  let b3 = -1
  let b4 = -1
  meas tran a1 when v(p1)=$&vm fall=$k td=$&tw0
  meas tran a2 when v(p1b)=$&vm rise=$k td=$&tw0
  meas tran a3 when v(p1e)=$&vm fall=$k td=$&tw0
  meas tran a4 when v(p1eb)=$&vm rise=$k td=$&tw0
  meas tran b1 when v(p2)=$&vm rise=$k td=$&tw0
  meas tran b2 when v(p2b)=$&vm fall=$k td=$&tw0
  meas tran b3 when v(p2e)=$&vm rise=$k td=$&tw0
  meas tran b4 when v(p2eb)=$&vm fall=$k td=$&tw0
  * end of phase 2, start of phase 1
  let c1 = -1
  let c2 = -1
  let c3 = -1
  let c4 = -1
  let d1 = -1
  let d2 = -1
  let d3 = -1
  let d4 = -1
  meas tran c1 when v(p2)=$&vm fall=$k td=$&tw0
  meas tran c2 when v(p2b)=$&vm rise=$k td=$&tw0
  meas tran c3 when v(p2e)=$&vm fall=$k td=$&tw0
  meas tran c4 when v(p2eb)=$&vm rise=$k td=$&tw0
  meas tran d1 when v(p1)=$&vm rise=$k td=$&tw0
  meas tran d2 when v(p1b)=$&vm fall=$k td=$&tw0
  meas tran d3 when v(p1e)=$&vm rise=$k td=$&tw0
  meas tran d4 when v(p1eb)=$&vm fall=$k td=$&tw0
  * next end of phase 1, for p1's and p1e's high times
  let e1 = -1
  let e3 = -1
  let kn = $k + 1
  meas tran e1 when v(p1)=$&vm fall=$&kn td=$&tw0
  meas tran e3 when v(p1e)=$&vm fall=$&kn td=$&tw0
  if (a1 > 0) & (a2 > 0) & (a3 > 0) & (a4 > 0) & (b1 > 0) & (b2 > 0) & (b3 > 0) & (b4 > 0) & (c1 > 0) & (c2 > 0) & (c3 > 0) & (c4 > 0) & (d1 > 0) & (d2 > 0) & (d3 > 0) & (d4 > 0) & (e1 > 0) & (e3 > 0)
    * last turn-off of phase 1, first turn-on of phase 2 (and the reverse)
    let off1 = a1
    if a2 > off1
      let off1 = a2
    end
    if a3 > off1
      let off1 = a3
    end
    if a4 > off1
      let off1 = a4
    end
    let on2 = b1
    if b2 < on2
      let on2 = b2
    end
    if b3 < on2
      let on2 = b3
    end
    if b4 < on2
      let on2 = b4
    end
    let off2 = c1
    if c2 > off2
      let off2 = c2
    end
    if c3 > off2
      let off2 = c3
    end
    if c4 > off2
      let off2 = c4
    end
    let on1 = d1
    if d2 < on1
      let on1 = d2
    end
    if d3 < on1
      let on1 = d3
    end
    if d4 < on1
      let on1 = d4
    end
    if on2 - off1 < nov12
      let nov12 = on2 - off1
    end
    if on1 - off2 < nov21
      let nov21 = on1 - off2
    end
    * early lead, each main line against its early line
    if a1 - a3 < lead
      let lead = a1 - a3
    end
    if a2 - a4 < lead
      let lead = a2 - a4
    end
    if c1 - c3 < lead
      let lead = c1 - c3
    end
    if c2 - c4 < lead
      let lead = c2 - c4
    end
    * high times: p1, p1e from this start of phase 1 to the next end; p2, p2e within the cycle
    if (e1 - d1) / tclk < duty
      let duty = (e1 - d1) / tclk
    end
    if (e3 - d3) / tclk < duty
      let duty = (e3 - d3) / tclk
    end
    if (c1 - b1) / tclk < duty
      let duty = (c1 - b1) / tclk
    end
    if (c3 - b3) / tclk < duty
      let duty = (c3 - b3) / tclk
    end
    let nmeas = nmeas + 1
    echo "info: cycle $k crossings (s): p1 fall $&a1 p1e fall $&a3 p2 rise $&b1 p2e rise $&b3"
  else
    echo "error: a crossing was not found (cycle $k)"
    let nerr = nerr + 1
  end
end
* the slowest 10-90 % edge, one rise and one fall of each line after tw0
let emax = 0
foreach nd p1 p1b p1e p1eb p2 p2b p2e p2eb
  let er = -1
  let ef = -1
  meas tran er trig v($nd) val=$&v10 rise=1 td=$&tw0 targ v($nd) val=$&v90 rise=1 td=$&tw0
  meas tran ef trig v($nd) val=$&v90 fall=1 td=$&tw0 targ v($nd) val=$&v10 fall=1 td=$&tw0
  if (er > 0) & (ef > 0)
    if er > emax
      let emax = er
    end
    if ef > emax
      let emax = ef
    end
  else
    echo "error: an edge was not found on $nd"
    let nerr = nerr + 1
  end
end
let ivdd = 1
meas tran ivdd avg i(Vdd) from=$&tw0 to=$&tw1
if ivdd >= 0
  echo "error: the supply current was not measured"
  let nerr = nerr + 1
end
if (nerr > 0) | (nmeas < 2)
  echo "error: $&nerr measures failed"
  quit 1
end
let nov12_ns = nov12 * 1e9
let nov21_ns = nov21 * 1e9
let lead_ns = lead * 1e9
let duty_pct = duty * 100
let edge_ns = emax * 1e9
let power_uw = -ivdd * vh * 1e6
echo "nov12_ns = $&nov12_ns"
echo "nov21_ns = $&nov21_ns"
echo "lead_ns = $&lead_ns"
echo "duty_pct = $&duty_pct"
echo "edge_ns = $&edge_ns"
echo "power_uw = $&power_uw"
quit 0
.endc
.end
