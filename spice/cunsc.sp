* cunsc: fifth-order elliptic switched-capacitor low-pass ladder, the top level (hand-written).
* RESET GATE
* minimum hv devices: five reset switches (10 gates, about 30 fF)
.subckt cunsc_rstgate rst_hvb bias_ok reset resetb VDD VSS
XMRN1 reset rst_hvb nr VSS sg13_hv_nmos w=1u l=0.45u ng=1   ; NAND pull-down, series pair: 2x the inverter nmos
XMRN2 nr bias_ok VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1     ; second of the series pair
XMRP1 reset rst_hvb VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1  ; NAND pull-ups in parallel: one is enough
XMRP2 reset bias_ok VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1  ; second pull-up
XMRI1 resetb reset VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1   ; inverter, drives the reset switches' pmos
XMRI2 resetb reset VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1   ; 2:1 for equal edges
.ends cunsc_rstgate

.subckt cunsc VDD VSS VDDD AGND IN OUT CLK EN READY

* CONTROL LOGIC, LEVEL SHIFTERS, BIAS, CLOCK PHASES
Xctrl CLK EN bias_ok_lv clk_run rst READY VDDD VSS cunsc_ctrl
Xlsc clk_run clk_hv clk_hvb VDDD VDD VSS cunsc_ls
Xlsr rst rst_hv rst_hvb VDDD VDD VSS cunsc_ls
Xbias VDD VSS vbn vbp vcn vcp vcno bias_ok bias_ok_lv VDDD cunsc_bias
Xclk clk_hv p1 p1b p1e p1eb p2 p2b p2e p2eb VDD VSS cunsc_clkgen

* reset in the VDD domain: rst_hv or bias missing
Xrg rst_hvb bias_ok reset resetb VDD VSS cunsc_rstgate

* OTAS
Xota1 AGND vg1 v1 VDD VSS vbn vbp vcn vcp vcno cunsc_ota
Xota2 AGND vg2 v2 VDD VSS vbn vbp vcn vcp vcno cunsc_ota
Xota3 AGND vg3 v3 VDD VSS vbn vbp vcn vcp vcno cunsc_ota
Xota4 AGND vg4 v4 VDD VSS vbn vbp vcn vcp vcno cunsc_ota
Xota5 AGND vg5 OUT VDD VSS vbn vbp vcn vcp vcno cunsc_ota

* INTEGRATOR 1, PHASE 1
XCI1 vg1 v1 VSS cunsc_cap_ci1
XRS1 v1 vg1 reset resetb VDD VSS cunsc_tg
XR1a r1 vg1 p1e p1eb VDD VSS cunsc_tg
XR1b r1 AGND p2e p2eb VDD VSS cunsc_tg
Xc1in r1 l_c1in VSS cunsc_cap_c1in
XL1a l_c1in IN p2 p2b VDD VSS cunsc_tg
XL1b l_c1in AGND p1 p1b VDD VSS cunsc_tg
Xc1d r1 l_c1d VSS cunsc_cap_c1d
XL1c l_c1d v1 p1 p1b VDD VSS cunsc_tg
XL1d l_c1d AGND p2 p2b VDD VSS cunsc_tg
Xc1v2 r1 l_c1v2 VSS cunsc_cap_c1v2
XL1e l_c1v2 v2 p1 p1b VDD VSS cunsc_tg
XL1f l_c1v2 AGND p2 p2b VDD VSS cunsc_tg
Xc1u3 vg1 v3 VSS cunsc_cap_c1u3

* INTEGRATOR 2, PHASE 2
XCI2 vg2 v2 VSS cunsc_cap_ci2
XRS2 v2 vg2 reset resetb VDD VSS cunsc_tg
XR2a r2 vg2 p2e p2eb VDD VSS cunsc_tg
XR2b r2 AGND p1e p1eb VDD VSS cunsc_tg
Xc2v1 r2 l_c2v1 VSS cunsc_cap_c2v1
XL2a l_c2v1 v1 p1 p1b VDD VSS cunsc_tg
XL2b l_c2v1 AGND p2 p2b VDD VSS cunsc_tg
Xc2v3 r2 l_c2v3 VSS cunsc_cap_c2v3
XL2c l_c2v3 v3 p1 p1b VDD VSS cunsc_tg
XL2d l_c2v3 AGND p2 p2b VDD VSS cunsc_tg
* floor load: keeps integrator 2's crossover within the OTA's reach when it holds (R3)
Xfl2 AGND v2 VSS cunsc_cap_floor2

* INTEGRATOR 3, PHASE 1
XCI3 vg3 v3 VSS cunsc_cap_ci3
XRS3 v3 vg3 reset resetb VDD VSS cunsc_tg
XR3a r3 vg3 p1e p1eb VDD VSS cunsc_tg
XR3b r3 AGND p2e p2eb VDD VSS cunsc_tg
Xc3v2 r3 l_c3v2 VSS cunsc_cap_c3v2
XL3a l_c3v2 v2 p1 p1b VDD VSS cunsc_tg
XL3b l_c3v2 AGND p2 p2b VDD VSS cunsc_tg
Xc3v4 r3 l_c3v4 VSS cunsc_cap_c3v4
XL3c l_c3v4 v4 p2 p2b VDD VSS cunsc_tg
XL3d l_c3v4 AGND p1 p1b VDD VSS cunsc_tg
Xc3u1 vg3 v1 VSS cunsc_cap_c3u1
Xc3u5 vg3 OUT VSS cunsc_cap_c3u5

* INTEGRATOR 4, PHASE 2
XCI4 vg4 v4 VSS cunsc_cap_ci4
XRS4 v4 vg4 reset resetb VDD VSS cunsc_tg
XR4a r4 vg4 p2e p2eb VDD VSS cunsc_tg
XR4b r4 AGND p1e p1eb VDD VSS cunsc_tg
Xc4v3 r4 l_c4v3 VSS cunsc_cap_c4v3
XL4a l_c4v3 v3 p2 p2b VDD VSS cunsc_tg
XL4b l_c4v3 AGND p1 p1b VDD VSS cunsc_tg
Xc4v5 r4 l_c4v5 VSS cunsc_cap_c4v5
XL4c l_c4v5 OUT p2 p2b VDD VSS cunsc_tg
XL4d l_c4v5 AGND p1 p1b VDD VSS cunsc_tg
Xfl4 AGND v4 VSS cunsc_cap_floor4

* INTEGRATOR 5, PHASE 1, OUT
XCI5 vg5 OUT VSS cunsc_cap_ci5
XRS5 OUT vg5 reset resetb VDD VSS cunsc_tg
XR5a r5 vg5 p1e p1eb VDD VSS cunsc_tg
XR5b r5 AGND p2e p2eb VDD VSS cunsc_tg
Xc5v4 r5 l_c5v4 VSS cunsc_cap_c5v4
XL5a l_c5v4 v4 p2 p2b VDD VSS cunsc_tg
XL5b l_c5v4 AGND p1 p1b VDD VSS cunsc_tg
Xc5u3 vg5 v3 VSS cunsc_cap_c5u3
Xc5d r5 l_c5d VSS cunsc_cap_c5d
XL5c l_c5d OUT p1 p1b VDD VSS cunsc_tg
XL5d l_c5d AGND p2 p2b VDD VSS cunsc_tg

* WIRE LOAD ESTIMATES
XW1 vg1 VSS cparasitic c=30f
XW2 vg2 VSS cparasitic c=30f
XW3 vg3 VSS cparasitic c=30f
XW4 vg4 VSS cparasitic c=30f
XW5 vg5 VSS cparasitic c=30f
XW6 v1 VSS cparasitic c=60f
XW7 v2 VSS cparasitic c=60f
XW8 v3 VSS cparasitic c=60f
XW9 v4 VSS cparasitic c=60f
XW10 OUT VSS cparasitic c=60f
XW11 p1 VSS cparasitic c=150f
XW12 p1b VSS cparasitic c=150f
XW13 p2 VSS cparasitic c=150f
XW14 p2b VSS cparasitic c=150f
XW15 p1e VSS cparasitic c=150f
XW16 p1eb VSS cparasitic c=150f
XW17 p2e VSS cparasitic c=150f
XW18 p2eb VSS cparasitic c=150f
XW19 AGND VSS cparasitic c=200f
XW20 IN VSS cparasitic c=50f
XW21 vbn VSS cparasitic c=40f
XW22 vbp VSS cparasitic c=40f
XW23 vcn VSS cparasitic c=40f
XW24 vcp VSS cparasitic c=40f
XW25 vcno VSS cparasitic c=40f
.ends cunsc
