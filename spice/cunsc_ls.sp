* cunsc_ls: 1.2 V (VDDD) to VDD level shifter (hand-written)
.subckt cunsc_ls in out outb vddd vdd vss
* INPUT INVERTER
* hv devices on VDDD (the gate sees only VDDD); 2:1 p:n for equal edges, small load
XMI1 inb in vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1   ; minimum-length hv nmos, drives one gate
XMI2 inb in vddd vddd sg13_hv_pmos w=1.2u l=0.45u ng=1 ; twice the nmos width for pmos mobility
* LATCH
* pull-downs: only 0.2-0.4 V of overdrive at VDDD 1.08 V, -40 C: wide, minimum length, to beat the latch
* pmos (8:1 W/L ratio over them)
XM1 x in vss vss sg13_hv_nmos w=4u l=0.45u ng=2        ; in high: x low, out high
XM2 y inb vss vss sg13_hv_nmos w=4u l=0.45u ng=2       ; in low: y low, out low
* latch pmos: weak (long) so the nmos win at low overdrive; strong enough to pull the far node up in ~1 ns
XM3 x y vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1          ; holds x high while y is low
XM4 y x vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1          ; holds y high while x is low
* OUTPUT INVERTERS
* on VDD: square the latch's edges, drive the clock generator's input or the reset gate
XM5 out x vss vss sg13_hv_nmos w=1u l=0.45u ng=1       ; out = not x
XM6 out x vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1       ; 2:1 for equal edges
XM7 outb y vss vss sg13_hv_nmos w=1u l=0.45u ng=1      ; outb = not y
XM8 outb y vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1      ; 2:1 for equal edges
* VDDD-ABSENT DETECTOR
* long, narrow pmos for the least current while VDDD is up
XMD1 d1 d1 vdd vdd sg13_hv_pmos w=0.3u l=20u ng=1      ; diode: one source-gate drop
XMD4 vdoff vddd d1 vdd sg13_hv_pmos w=0.3u l=20u ng=1  ; near or below threshold while VDDD is up
XMD5 vdoff vddd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; VDDD up: holds vdoff near 0, far stronger than the stack
XMF x vdoff vss vss sg13_hv_nmos w=4u l=0.45u ng=1     ; VDDD absent: pulls x low against XM3 (weak, long)
.ends cunsc_ls
