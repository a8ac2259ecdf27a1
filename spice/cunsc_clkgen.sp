* cunsc_clkgen: two-phase non-overlapping clock generator on VDD (hand-written)
.subckt cunsc_clkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss
* INPUT INVERTER
XMCN clkb clk vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1  ; minimum device: drives one NOR input
XMCP clkb clk vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1  ; 2:1 for equal edges
* CROSS-COUPLED NORS AND PHASES
X1 clkb p2 n1 vdd vss cunsc_clkgen_nor
X2 clk p1 n2 vdd vss cunsc_clkgen_nor
X1p n1 p1 p1b p1e p1eb vdd vss cunsc_clkgen_phase
X2p n2 p2 p2b p2e p2eb vdd vss cunsc_clkgen_phase
.ends cunsc_clkgen

* ONE PHASE
* n: the NOR's output, high = this phase
.subckt cunsc_clkgen_phase n p pb pe peb vdd vss
* DELAY STAGE
* one long-channel inverter into a MIM load; its pmos (d rising: the phase ends) sets the
* early lead, about 10 ns, its weaker nmos (d falling: the phase starts) most of the non-overlap, about
* 20 ns. Current and load both scale little over the corners (ss cold 3.0 V against ff hot 3.6 V).
XMDN d n vss vss sg13_hv_nmos w=0.3u l=10u ng=1         ; long channel: a few uA into the load
XMDP d n vdd vdd sg13_hv_pmos w=0.9u l=4u ng=1          ; about 1.7x the nmos current: lead about half the gap
XCD d vss cap_cmim w=8u l=8u                            ; 96 fF: the delay's charge, not the devices'
* SQUARING
XMSN s d vss vss sg13_hv_nmos w=1u l=0.45u ng=1         ; drives pb's driver, the NAND and sb
XMSP s d vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1         ; 2:1 for equal edges
XMIN sb s vss vss sg13_hv_nmos w=1u l=0.45u ng=1        ; drives p's driver
XMIP sb s vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1        ; 2:1 for equal edges
XDP sb p vdd vss cunsc_clkgen_drv
XDPB s pb vdd vss cunsc_clkgen_drv
* EARLY PHASE
* w = NAND(n, s) = not pe; rises (pe falls) as soon as n falls
XMEN1 w n we vss sg13_hv_nmos w=2u l=0.45u ng=1         ; series pair: twice the inverter nmos
XMEN2 we s vss vss sg13_hv_nmos w=2u l=0.45u ng=1       ; second of the pair
XMEP1 w n vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1        ; pulls w up: pe falls, the early edge
XMEP2 w s vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1        ; as the other pull-up
XMWN wb w vss vss sg13_hv_nmos w=1u l=0.45u ng=1        ; wb = pe polarity, for peb's driver
XMWP wb w vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1        ; 2:1 for equal edges
XDE w pe vdd vss cunsc_clkgen_drv
XDEB wb peb vdd vss cunsc_clkgen_drv
.ends cunsc_clkgen_phase

* LINE DRIVER
* up to 11 cunsc_tg gates (nmos 1u x 0.45u or pmos 2u x 0.45u, about 70 fF) and 150 fF of
* wire: about 2 ns 10-90 % at slow (limit 5 ns)
.subckt cunsc_clkgen_drv a y vdd vss
XMN y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1          ; with the pmos, the 2 ns edge above
XMP y a vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1          ; 2:1 for equal edges
.ends cunsc_clkgen_drv

* NOR2
* series pmos twice the single pmos
.subckt cunsc_clkgen_nor a b y vdd vss
XMNA y a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1       ; fast fall: ends the phase
XMNB y b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1       ; fast fall
XMPA y1 a vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1        ; series pair, 2 x the inverter pmos
XMPB y b y1 vdd sg13_hv_pmos w=2u l=0.45u ng=1          ; second of the pair
.ends cunsc_clkgen_nor
