* cunsc_ota: slew-boosted current-mirror OTA, single-ended, load-compensated (hand-written)
.subckt cunsc_ota inp inm out vdd vss vbn vbp vcn vcp vcno
* INPUT STAGE
* MT: tail, 15x the bias core's pmos MP1 (30 fingers of its 10u/2u; about 41 uA at tt, 30 uA at slow)
XMT s vbp vdd vdd sg13_hv_pmos w=300u l=2u ng=30
* M1/M2: W/L 20 at 20 uA: gm/I about 6.9 /V (moderate inversion), which sets the peak current per G_m;
* 80 um^2 each for 1/f noise; L 2 um (not longer) keeps drain and overlap capacitance off na/nb;
* bulk on the common source s: no body effect, so the tail keeps headroom at slow (VDD 3.0, AGND 1.5 V)
XM1 na inp s s sg13_hv_pmos w=40u l=2u ng=4
XM2 nb inm s s sg13_hv_pmos w=40u l=2u ng=4
* SIDE NODES, STACKED DIODES
* M3T: upper diode, W/L 4: about 0.95 V, so the side node sits near 1.7 V (M1 keeps 0.85 V of Vsd)
XM3TA na na xa vss sg13_hv_nmos w=4u l=1u ng=1
XM3TB nb nb xb vss sg13_hv_nmos w=4u l=1u ng=1
* M3: mirror input, W/L 6 at 6 uA; 13.5 um^2: the balance of the mirror's 1/f noise against the xa/xb pole;
* its 1.8 um fingers set M10's (see M10)
XM3A xa xa vss vss sg13_hv_nmos w=9u l=1.5u ng=5
XM3B xb xb vss vss sg13_hv_nmos w=9u l=1.5u ng=5
* CROSSED DEVICES
* M6: follower, W/L 4: small gate load on the other side node
XM6A na nb r6a vss sg13_hv_nmos w=4u l=1u ng=1
XM6B nb na r6b vss sg13_hv_nmos w=4u l=1u ng=1
* MS6 + R6: sink of about 15 uA (0.7 I1) from vcn; R6 (20 kOhm, 80 sq) drops about 0.3 V, which
* degenerates MS6 (gm R about 3.7) so that its noise current stays small; the source of M6 keeps about
* 0.3 V of Vds for MS6
XMS6A r6a vcn e6a vss sg13_hv_nmos w=20u l=1u ng=2
XR6A e6a vss vss rppd w=0.5u l=40u
XMS6B r6b vcn e6b vss sg13_hv_nmos w=20u l=1u ng=2
XR6B e6b vss vss rppd w=0.5u l=40u
* OUTPUT SINK, SIDE A 1:1.6
* M10: 8 fingers of M3's (5 fingers): 9 uA at tt, 6 uA at slow. Fingers of 1.8 um (W/L 9.6) keep its Vdsat
* near 0.19 V at 85 C: with M10C's 0.14 V, the pair fits under out = 0.4 V at VDD 3.0 V hot
XM10 n10 xa vss vss sg13_hv_nmos w=14.4u l=1.5u ng=8
* M10C: cascode on vcno, which the bias cell sets from a replica of M10C (n10 at 0.20-0.26 V over the
* corners); wide (weak inversion) so that its Vgs grows little at 5x current and M10 keeps its headroom
* while slewing
XM10C out vcno n10 vss sg13_hv_nmos w=40u l=1u ng=4
* OUTPUT SOURCE, SIDE B 1:1.6 THEN PMOS 1:1
* M8: equal to M10, into the pmos diode M9
XM8 n8 xb vss vss sg13_hv_nmos w=14.4u l=1.5u ng=8
* M8C: cascode on vcno, so that M8 sees the drain voltage of M10 (offset)
XM8C pm vcno n8 vss sg13_hv_nmos w=40u l=1u ng=4
* M9/M5: pmos mirror 1:1, W/L 40 at 9 uA (Vdsat 0.16 V at 85 C) for the headroom at out = 2.6 V hot; a 1:1
* mirror keeps the pm pole above the xa/xb poles
XM9 p9 pm vdd vdd sg13_hv_pmos w=40u l=1u ng=4
XM5 p5 pm vdd vdd sg13_hv_pmos w=40u l=1u ng=4
* M9C/M5C: cascodes on vcp, wide so that their Vsg grows little at 5x current (M5 keeps headroom
* while sourcing); M9C makes M9 see the drain voltage of M5
XM9C pm vcp p9 vdd sg13_hv_pmos w=60u l=1u ng=6
XM5C out vcp p5 vdd sg13_hv_pmos w=60u l=1u ng=6
.ends cunsc_ota
