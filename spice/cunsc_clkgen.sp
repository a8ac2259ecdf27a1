* cunsc_clkgen: two-phase non-overlapping clock generator on VDD (hand-written)
* clk (VDD logic, from cunsc_ls) high = phase 1. Cross-coupled NORs: each phase starts only once the other
* phase's main line, at the switch gates, has fallen, so the non-overlap holds whatever the drivers' delays.
* Limits (plan): non-overlap 15-80 ns over corners; early phases p1e/p2e fall >= 5 ns before p1/p2 and rise
* with them; edges <= 5 ns into the switch gates and 150 fF of wire a line; <= 30 uW at 256 kHz.
* Per phase k, from the NOR's output n (high = phase k):
*   d = one slow inverter (the only delay stage), s = d squared (n delayed), sb = not s;
*   p = drv(sb), pb = drv(s); pe = drv(NAND(n, s)): pe rises with s (with p), falls with n, one slow
*   stage before p (the early lead); peb = drv(not NAND(n, s)).
*   Non-overlap = NOR + slow stage + three fast stages; early lead = slow stage + one fast stage.
* Device count: 50 MOS and 2 cap_cmim (the first cut had 70 MOS and four long-channel stages a phase); one
* slow node a phase, every other edge fast.
* benches/clkgen.sp (schematic): non-overlap 23.7 ns tt, 24.7 slow, 21.9 fast; early lead 10.2, 10.9, 9.4 ns;
* edges <= 2.0 ns; shortest high time (p1e, p2e) 49.0-49.2 % of the period; 6.0-10.7 uW.
.subckt cunsc_clkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss
* input inverter: clkb for phase 1's NOR
XMCN clkb clk vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1  ; minimum device: drives one NOR input
XMCP clkb clk vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1  ; 2:1 for equal edges
X1 clkb p2 n1 vdd vss cunsc_clkgen_nor
X2 clk p1 n2 vdd vss cunsc_clkgen_nor
X1p n1 p1 p1b p1e p1eb vdd vss cunsc_clkgen_phase
X2p n2 p2 p2b p2e p2eb vdd vss cunsc_clkgen_phase
.ends cunsc_clkgen

* one phase's delay and drivers (n: the NOR's output, high = this phase)
.subckt cunsc_clkgen_phase n p pb pe peb vdd vss
* the delay stage: one long-channel inverter into a MIM load; its pmos (d rising: the phase ends) sets the
* early lead, about 10 ns, its weaker nmos (d falling: the phase starts) most of the non-overlap, about
* 20 ns. Current and load both scale little over the corners (ss cold 3.0 V against ff hot 3.6 V).
XMDN d n vss vss sg13_hv_nmos w=0.3u l=10u ng=1         ; long channel: a few uA into the load
XMDP d n vdd vdd sg13_hv_pmos w=0.9u l=4u ng=1          ; about 1.7x the nmos current: lead about half the gap
XCD d vss cap_cmim w=8u l=8u                            ; 96 fF: the delay's charge, not the devices'
* square d (s = n delayed), then its complement
XMSN s d vss vss sg13_hv_nmos w=1u l=0.45u ng=1         ; drives pb's driver, the NAND and sb
XMSP s d vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1         ; 2:1 for equal edges
XMIN sb s vss vss sg13_hv_nmos w=1u l=0.45u ng=1        ; drives p's driver
XMIP sb s vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1        ; 2:1 for equal edges
XDP sb p vdd vss cunsc_clkgen_drv
XDPB s pb vdd vss cunsc_clkgen_drv
* early phase: w = NAND(n, s) = not pe; rises (pe falls) as soon as n falls
XMEN1 w n we vss sg13_hv_nmos w=2u l=0.45u ng=1         ; series pair: twice the inverter nmos
XMEN2 we s vss vss sg13_hv_nmos w=2u l=0.45u ng=1       ; second of the pair
XMEP1 w n vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1        ; pulls w up: pe falls, the early edge
XMEP2 w s vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1        ; as the other pull-up
XMWN wb w vss vss sg13_hv_nmos w=1u l=0.45u ng=1        ; wb = pe polarity, for peb's driver
XMWP wb w vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1        ; 2:1 for equal edges
XDE w pe vdd vss cunsc_clkgen_drv
XDEB wb peb vdd vss cunsc_clkgen_drv
.ends cunsc_clkgen_phase

* line driver: up to 11 cunsc_tg gates (nmos 1u x 0.45u or pmos 2u x 0.45u, about 70 fF) and 150 fF of
* wire: about 2 ns 10-90 % at slow (limit 5 ns)
.subckt cunsc_clkgen_drv a y vdd vss
XMN y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1          ; with the pmos, the 2 ns edge above
XMP y a vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1          ; 2:1 for equal edges
.ends cunsc_clkgen_drv

* NOR2: series pmos twice the single pmos
.subckt cunsc_clkgen_nor a b y vdd vss
XMNA y a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1       ; fast fall: ends the phase
XMNB y b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1       ; fast fall
XMPA y1 a vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1        ; series pair, 2 x the inverter pmos
XMPB y b y1 vdd sg13_hv_pmos w=2u l=0.45u ng=1          ; second of the pair
.ends cunsc_clkgen_nor
