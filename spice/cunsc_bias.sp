* cunsc_bias: constant-gm (beta-multiplier) bias reference with self-biased cascodes (hand-written)
.subckt cunsc_bias vdd vss vbn vbp vcn vcp vcno bias_ok bias_ok_lv vddd
* CORE, BRANCH A
* MP1/MPC1: W/L 10 at 3 uA, weak-moderate inversion; L 2 um for low output conductance and matching
XMP1 pa1 vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=2
* cascode of MP1: same size as MP1 so its Vsg tracks the diode's
XMPC1 vcn vcp pa1 vdd sg13_hv_pmos w=20u l=2u ng=2
* R_sbn: self-bias of the nmos cascode, 182 kOhm (700 sq): about 0.5 V at I_ref (0.39 V at slow); vcn
* also biases the OTAs' crossed-device sinks, whose current follows I_ref through this PTAT drop
XRSBN vcn vbn vss rppd w=0.5u l=350u
* MC1: nmos cascode, W/L 10 like M1
XMC1 vbn vcn na1 vss sg13_hv_nmos w=20u l=1u ng=2
* M1: unit device of the beta multiplier, W/L 10, 0.3 uA/sq: weak inversion
XM1 na1 vbn vss vss sg13_hv_nmos w=20u l=1u ng=2
* CORE, BRANCH B
* M2: 8 units (ln 8 sets I*R); ng=8 keeps each finger equal to M1
XM2 nb1 vbn nr vss sg13_hv_nmos w=160u l=1u ng=16
* R: sets I_ref = n*Vt*ln8 / R; 24 kOhm (92 sq of rppd): about 2.7 uA at tt (2.0 at slow, 3.6 at fast)
XR nr vss vss rppd w=0.5u l=46u
* MC2: cascode of M2, same width as M2
XMC2 vcp vcn nb1 vss sg13_hv_nmos w=160u l=1u ng=16
* R_sbp: self-bias of the pmos cascode, about 130 kOhm of rhigh. vcp also biases the OTAs' output cascodes:
* rhigh's -2300 ppm/K against the PTAT I_ref keeps I_ref*R_sbp nearly flat from -40 to 85 C, so the OTAs'
* vdd - p5 stays at 0.24-0.30 V (0.44 V hot with 350 um of rppd, which left no headroom at out = 2.6 V)
XRSBP vbp vcp vss rhigh w=0.5u l=40u
* MPC2/MP2: pmos diode with its cascode, equal to MP1/MPC1
XMPC2 vbp vcp pb1 vdd sg13_hv_pmos w=20u l=2u ng=2
XMP2 pb1 vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=2
* OUTPUT CASCODE BIAS
* vcno biases the OTAs' nmos output cascodes (M10C, M8C). vcn stays for the sinks MS6, whose current needs
* vcn's PTAT self-bias. The replica's source sits at I_ref*R_o (0.19-0.25 V, nearly flat over temperature with
* rhigh), so the OTAs' n10 sits 20-130 mV above M10's Vdsat and out reaches 0.4 V with M10C saturated
XMPO po1 vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XMPCO vcno vcp po1 vdd sg13_hv_pmos w=20u l=2u ng=2
* MNO: one 10u/1u finger of M10C at I_ref (M10C carries about 3.3 I_ref on four fingers)
XMNO vcno vcno no1 vss sg13_hv_nmos w=10u l=1u ng=1
* R_o: about 85 kOhm of rhigh
XRO no1 vss vss rhigh w=0.5u l=26u
* BIAS_OK DETECTOR
* MPD/MPCD: 2x copy of MP1/MPC1 (the weak pull-down below then shifts the threshold by a few % only)
XMPD pd1 vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=4
XMPCD det vcp pd1 vdd sg13_hv_pmos w=40u l=2u ng=4
* MK: like M2 (8 units); in weak inversion its current equals the 2x copy at I = n*Vt*ln4 / (2 RK),
* that is at (ln4/ln8) (R/2RK) I_final = 0.56 I_final for RK = 0.6 R; the weak pull-down below adds
* to it, so the threshold sits near 0.65-0.7 I_final, tracking R and nVt
XMK det vbn nk vss sg13_hv_nmos w=160u l=1u ng=16
* RK: 14.3 kOhm (55 sq), 0.6 R
XRK nk vss vss rppd w=1u l=55u
* MDL1/MDL2: long weak pull-down (two in series, 0.3/100 each), holds det low when no current flows at
* all, so the zero-current state always starts; a few tenths of a uA against the 2x copy
XMDL1 det vdd ndl vss sg13_hv_nmos w=0.3u l=100u ng=1
XMDL2 ndl vdd vss vss sg13_hv_nmos w=0.3u l=100u ng=1
* INV A: det to sun (the start-up injector's gate and one reset input of the timer)
XMIAN sun det vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMIAP sun det vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
* SUPPLY-VALID THRESHOLD
* V_on = V_R (R_H + R_TOP + R_BOT) / R_BOT, V_off = V_R (R_TOP + R_BOT) / R_BOT. Spread of V_on (ramp at
* 0.03 V/ms, schematic): 2.581 V slow, 2.592 tt, 2.612 fast, 2.579-2.612 over -40..85 C at every corner;
* mismatch about 37 mV a sigma (3 sigma 0.11 V), mostly the pair and the I_ref copy. V_off is about 98 mV lower
* MPR/MPCR: half of MP1/MPC1 (one finger), about 1.35 uA into the pnp branch
XMPR pr1 vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
XMPCR vr vcp pr1 vdd sg13_hv_pmos w=10u l=2u ng=1
* RT: 16.7 R (rppd, 1540 sq, about 400 kOhm): I_ref/2 RT = 8.4 n Vt ln8, about 0.53 V PTAT, which cancels
* the pnp's -1.9 mV/K, so V_R = 1.245 V within 2 mV from -40 to 85 C; a ratio to R, so rppd's spread drops out
XRT vr ve vss rppd w=0.5u l=770u
* QR: the kit's vertical pnp, diode-connected, emitter 4 x 2 um; IS spreads +-13 % over the hbt corners (3 mV
* of V_BE). At the default 2 x 0.7 um the dips bench stopped at it ('timestep too small') at slow
XQR vss vss ve pnpMPA a=8p p=12u
* CR/CE: 0.1 pF MIM on vr and on the emitter, a filter against the comparator's kick-back and VDD steps;
* without them the dips bench stopped at the pnp ('timestep too small') as bias_ok returned
XCR vr vss cap_cmim w=8.14u l=8.14u
XCE ve vss cap_cmim w=8.14u l=8.14u
* DIVIDER, all rhigh (7.4 MOhm, 0.45 uA at 3.3 V); a ratio, so rhigh's spread and tempco drop out
* RTOP = RBOT: tap = VDD / 2 with the hysteresis switch on, so V_off = 2 V_R = 2.49 V at tt
XRBOT tap vss vss rhigh w=0.5u l=1160u
XRTOP nh tap vss rhigh w=0.5u l=1160u
* RH: 4 % of RTOP + RBOT, about 100 mV of hysteresis at VDD
XRH vdd nh vss rhigh w=0.5u l=93u
* MH: shorts RH while vdd_ok (okn low); 1u/0.45u is a few kOhm against RH's 240 kOhm
XMH nh okn vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
* COMPARATOR
* MCT: tail, I_ref/16 (about 0.17 uA): a response of about 0.7 us, slow enough that a VDD dip of 100 ns
* never reaches bias_ok
XMCT cs vbn vss vss sg13_hv_nmos w=1.25u l=1u ng=1
* MCA/MCB: nmos pair (inputs at 1.26 V), 40 um^2 each for offset; tap above vr pulls cmpo low
XMCA cmpo tap cs vss sg13_hv_nmos w=20u l=2u ng=2
XMCB cmpd vr cs vss sg13_hv_nmos w=20u l=2u ng=2
* MLA/MLB: pmos mirror load, long for matching
XMLA cmpo cmpd vdd vdd sg13_hv_pmos w=5u l=5u ng=1
XMLB cmpd cmpd vdd vdd sg13_hv_pmos w=5u l=5u ng=1
* MS2P/MS2N: second stage into a sink of about I_ref/40; vok high when VDD is valid
XMS2P vok cmpo vdd vdd sg13_hv_pmos w=2u l=1u ng=1
XMS2N vok vbn vss vss sg13_hv_nmos w=0.5u l=2u ng=1
* INV H: okn, low while VDD is valid: the hysteresis switch and the other reset input of the timer
XMIHN okn vok vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMIHP okn vok vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
* MINIMUM LOW TIME: one reset decision for both domains
* Either cause (okn high, or sun high: the current below about 70 %) empties CT at once; MTC refills it at
* I_ref/16 and the Schmitt trigger releases bias_ok above about 0.6 VDD. Once bias_ok falls it stays low
* for at least CT (V_H - V_L) / I, about 3 us (6 us from empty at tt); a shorter fault leaves CT above V_L,
* so bias_ok never sees it, and no runt reaches the reset gate or INV C
XMTC t vbp vdd vdd sg13_hv_pmos w=1.25u l=2u ng=1
XMTD1 t okn vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMTD2 t sun vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* CT: 0.5 pF MIM, linear over the whole swing
XCT t vss cap_cmim w=18u l=18u
* SCHMITT TRIGGER: t to sto (inverting); thresholds 0.31 and 0.61 VDD at tt (1.04 and 2.01 V)
XSP1 sp t vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XSP2 sto t sp vdd sg13_hv_pmos w=1u l=0.45u ng=1
XSPF sp sto vss vdd sg13_hv_pmos w=1u l=0.45u ng=1
XSN1 sn t vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XSN2 sto t sn vss sg13_hv_nmos w=1u l=0.45u ng=1
XSNF sn sto vdd vss sg13_hv_nmos w=1u l=0.45u ng=1
* INV B: drives bias_ok (the reset gate's input and the VDDD inverters)
XMIBN bias_ok sto vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMIBP bias_ok sto vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
* START-UP
* MS: W/L 1/4 limits the kick to some tens of uA; off (gate at 0 V) once det is high. On the current
* detector alone, so the reference starts at any VDD
XMS vbp sun vss vss sg13_hv_nmos w=1u l=4u ng=1
* BIAS_OK_LV, VDDD INVERTERS
* MPDN: weak pull-down on bias_ok (gate at VDDD): keeps the first VDDD inverter's input at 0 V when
* VDD is missing; long so that its current stays below 0.1 uA against INV B
XMPDN bias_ok vddd vss vss sg13_hv_nmos w=0.3u l=20u ng=1
* INV C: input at 0 or VDD; nmos narrow, pmos wide so the output rises at VDDD = 1.08 V, slow
XMICN okb_lv bias_ok vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMICP okb_lv bias_ok vddd vddd sg13_hv_pmos w=4u l=0.45u ng=1
* INV D: input swings 0 to VDDD: both devices wide enough to switch with hv thresholds at 1.08 V
XMIDN bias_ok_lv okb_lv vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMIDP bias_ok_lv okb_lv vddd vddd sg13_hv_pmos w=4u l=0.45u ng=1
.ends cunsc_bias
