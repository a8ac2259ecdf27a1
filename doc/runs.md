# Recorded runs kept outside CI

The runs that CI does not carry (architecture, section 6: power-up, full-range step, the crossings, the whole
filter with the drawn core), with what was run, when, at which corner, what it printed, and what failed. Every
figure here names the run that made it and is from the schematic unless its run says "extracted". Runs dated 2026-12-24 had the logic's reset count of 32 cycles; the count is 8 from 2026-12-25.

How they run: `make powerup` and `make fullstep` call `signoff sim benches/recorded.toml BENCH --corner C`
(the configuration lists the same cells as signoff/cunsc.toml and includes the locked limits; its [spice]
line gives gear and reltol 1e-4, which both benches now tighten to 1e-5 in their decks: see the runs).
Corners: tt is tt, VDD 3.3 V, 27 C, VDDD 1.2 V; slow is ss, 3.0 V, -40 C, res/cap wcs, VDDD 1.08 V.
`make powerup` runs every power-up case at tt unless told otherwise (`CORNER=...`,
`POWERUP_CASES="..."` for a subset, `POWERUP_JOBS=1` for one ngspice at a time, `POWERUP_TMAX=20n` for the
maximum step); `make fullstep` runs at slow. One thread each; ngspice 45. Wall times below were taken on a
machine shared with other whole-filter runs (load 8 to 10 on 8 cores), so they are longer than the CPU
alone would give; ngspice's own analysis time is given beside them.

## At a glance (schematic; the runs below give each figure's run)

- Power-up with the count of 8 (2026-12-25), VDDD up first, EN high, VDD at 0 V for 1 ms then up in 1 us
  (ddfirst_1us_en1): READY rises 38.16 us after VDD passes 90 % at tt, slow and fast; the bias is within 2 %
  33.9 to 36.9 us before READY, and READY stays below 7.5 uV until both supplies and the bias are up. With EN
  low READY stays low at every corner (ddfirst_1us_en0; vddfirst_1us_en0 at fast). Once the bias is within
  2 %, OUT stays within 1.6 mV of AGND in every run that ended.
- VDD first, VDDD up 7 us later (vddfirst_1us_en1, _en0): READY rises 37.9 us after both supplies and the
  bias are up at tt and fast (10 and 20 ns maximum step), the bias within 2 % 41 to 44 us before it; at slow
  both stopped in VDDD's ramp. Every 1 ms ramp stopped with VDD in its ramp; no figure.
- Full-range step at slow: OUT peaks at AGND + 1.1245 V (2.6245 V), 25 mV above the OTA's range (2.5998 V):
  out_in_range = 0. The four inner integrators stay inside (0.69 V to 2.23 V).

## The control logic's two forms compared (tone, tt)

Every whole-filter bench but power runs cunsc_ctrl's gate netlist in Icarus (benches/ctrl_cosim.inc), so the
tone bench was run once at tt with the logic as the kit cells' transistors as the reference:
`signoff sim benches/recorded.toml tone_gates --corner tt` (the tone deck with `--logic gates`), and the Icarus
form on the same netlist (spice/ as committed before the integrator 4 floor load went from 1.5 to 3.0 pF) with
`signoff sim signoff/cunsc.toml tone --corner tt`. Both ran on 2026-12-24 beside five to eight other
simulations on 8 cores, schematic, one attempt each.

| form | gain_1k_db | atten_4k2_db | READY | timepoints | s a clock cycle (wall) |
|---|---|---|---|---|---|
| gates (kit-cell transistors, reltol 1e-5, trtol 50, from the operating point) | -0.08161 | 45.908 | 136.72 us | 170,280 | 13.20 |
| cosim (Icarus, reltol 1e-4, xtrtol 7, supplies ramped, uic) | -0.08355 | 45.895 | 136.72 us | 156,288 | about 5.3 |
| difference | 0.0019 dB (limit 0.02) | 0.013 dB (limit 0.2) | | | |

The Icarus form reproduces the reference within the plan's tolerance. With the 3.0 pF floor load on
integrator 4 the Icarus form gave -0.08388 dB and 45.901 dB at tt, -0.08335 dB and 45.895 dB at slow, and
-0.08425 dB and 45.860 dB at fast (`signoff sim signoff/cunsc.toml tone`, all three corners at once, 19.6 min
wall, 55 CPU-min), each in one attempt. At slow the run passed 85.94 us, where every run with the transistor
logic had stopped at one review.

Trials that chose the Icarus form's settings (tone deck copies, tt; doc/failures.md has the causes): from the
operating point with `gmin=1e-15` at reltol 1e-3 a 64-cycle run took 1.72 s a cycle and 209 timepoints a cycle,
at 3e-4 2.85 s and 347, but with the tones running, 9 of 11 runs at 3e-4 and 1e-3 stopped within 450 us; at
1e-4 the operating point failed. With supplies ramped, reltol 1e-4 and xtrtol 7, 64 cycles took 5.02 s a cycle
(679 timepoints a cycle).

## Clock chain (benches/chain.sp)

`signoff sim signoff/cunsc.toml chain` on 2026-12-24 (schematic, rshunt 1e10): at tt it ran to the end:
32 clk_run edges with rst high, 31 rising edges of p1 while the integrators' reset was high, READY 33.7 clock
periods after EN, non-overlap 23.7 ns both ways and an early lead of 10.2 ns over eight running cycles. At
slow and fast it stopped with 'timestep too small' (trouble with node vdd) at 39.06 us and 115.2 us. Attempts
at slow, each stopping the same way: itl4 100 (39.06 us), itl4 1000 with itl3 20 (39.06 us), rshunt 1e9
(17.58 us), the trapezoidal rule (19.53 us). At tt the deck with rshunt 1e12 stopped at 39.06 us with reltol
1e-5 or 1e-6, maxord 1, VDD through 1 mOhm, a load on the supplies or 1 pF on each switch channel; rshunt 1e9
and 1e10 ran.

## Full-range step at slow with the logic in Icarus

`make fullstep` (`signoff sim benches/recorded.toml fullstep --corner slow`, now through benches/wfbench.tcl with
the logic in Icarus), 2026-12-24, schematic, attempt 2 (attempt 1 stopped in the supply ramp at 0.67 us),
161 clock cycles at 8.7 s a cycle beside other runs. OUT peaked at AGND + 1.1243 V (2.6244 V; the run with the
logic as transistors gave 1.1245 V); the lowest OUT was 1.170 V; the inner integrators stayed within 0.688 V to
2.228 V. The deck's out_in_range and ints_in_range read 0 in this run because it took VDD and VDDD at t = 0,
which the Icarus form ramps from 0 (range_hi_v printed -0.4 V); the deck now reads them at the end of the run.
Against the deck's fixed window (0.4 V from each rail, 2.6 V at slow) OUT is 24 mV over; against the OTA's
measured range at slow (range rows: 60 dB of DC gain out to AGND + 1.189 V, 2.689 V) the peak is 65 mV inside.

## Power-up (benches/powerup.tcl, plan R4)

The bench writes one deck a case. Its harness is benches/wf_common.inc's, written out in the deck because
that file starts from the operating point with both supplies up: the same source impedances (VDD through
1 Ohm, VDDD through 5 Ohm, 1 nF at each pin; AGND from its own source through 100 Ohm; IN through 1 kOhm;
CLK and EN through 100 Ohm with 2 ns edges) and the same next-stage load. What differs: the supply sources
follow the case's schedule from 0 V, and the sources that the chip draws from a supply follow that supply
(AGND and IN at half the VDD source, the next stage's switch drives at the VDD source, CLK and EN at the
VDDD source). Bias is the reference current, read as the voltage across the core's source resistor
(xdut.xbias.nr); "bias within 2 %" is the last time it is more than 2 % from the run's final value. The
deck's options were `rshunt=1e12 klu` (reltol 1e-4 from signoff) until 07:45 UTC, and are now the harness's
`rshunt=1e12 klu reltol=1e-5 trtol=50`; each run below says which.

| case | VDD | VDDD | EN |
|---|---|---|---|
| ddfirst_1us_en1 | 0 V for 1 ms, then up in 1 us | up from the start | high |
| ddfirst_1ms_en1 | 0 V for 50 us, then up in 1 ms | up from the start | high |
| ddfirst_1us_en0 | 0 V for 1 ms, then up in 1 us | up from the start | low |
| vddfirst_1us_en1 | up in 1 us from 5 us | up in 1 us from 12 us (first from 200 us: stopped) | high (with VDDD) |
| vddfirst_1us_en0 | up in 1 us from 5 us | up in 1 us from 12 us (first from 200 us: stopped) | low |
| ddfirst_1ms_en0, vddfirst_1ms_en1, vddfirst_1ms_en0 | as above with 1 ms ramps (VDDD from 1.1 ms) | | |

Each run ends 40 clock periods after the later supply is up (16 with the count of 8).

### 2026-12-24, tt: ddfirst_1us_en1 (VDDD first, VDD after 1 ms in 1 us, EN high), ran to the end

`POWERUP_CASES=ddfirst_1us_en1 POWERUP_JOBS=1 make powerup` (that is `signoff sim benches/recorded.toml powerup
--corner tt`), maximum step 60 ns; started 06:28 UTC, 947 s wall, ngspice analysis 943.6 s, 69,141
timepoints, 274,393 iterations. Printed (schematic):

    ddfirst_1us_en1_t_vdd90_us = 1000.9
    ddfirst_1us_en1_t_vddd90_us = 0
    ddfirst_1us_en1_t_bias2_us = 1002.1
    ddfirst_1us_en1_t_up_us = 1002.1
    ddfirst_1us_en1_ready_max_vdd_off_v = 1.34e-07
    ddfirst_1us_en1_ready_max_before_up_v = 2.6911e-06
    ddfirst_1us_en1_ready_waits = 1
    ddfirst_1us_en1_t_ready_us = 1132.8
    ddfirst_1us_en1_t_ready_after_vdd90_us = 131.91
    ddfirst_1us_en1_t_ready_after_up_us = 130.67
    ddfirst_1us_en1_bias2_after_ready_us = -130.67
    ddfirst_1us_en1_out_agnd_max_before_ready_v = 0.42615
    ddfirst_1us_en1_timepoints = 69141

Reading (schematic, this run): READY stays at 0.13 uV for the whole millisecond with VDD at 0 V while CLK
runs and EN is high (the plan's R4 case: the reset no longer counts from EN alone); it rises 131.9 us
(33.8 clock periods) after VDD passes 90 %, and the bias is within 2 % of its final value 130.7 us before
READY (the plan's row wants that figure <= 0). The largest |OUT - AGND| before READY, 0.43 V, falls in
VDD's ramp (at 1000.10 us, VDD at its value, the OTAs not yet biased: the reference reaches 2 % 1 us
later); read from the run's data file (ddfirst_1us_en1.dat), from bias within 2 % until READY OUT stays
within 1.2 mV of AGND.

### 2026-12-24, tt: ddfirst_1us_en0 (as above, EN low throughout), ran to the end

`POWERUP_CASES="ddfirst_1us_en0 vddfirst_1us_en1 vddfirst_1us_en0" POWERUP_JOBS=1 make powerup`, maximum
step 60 ns; started 06:59 UTC, 584 s wall, ngspice analysis 580.9 s, 50,073 timepoints, 175,197
iterations. Printed (schematic):

    ddfirst_1us_en0_t_vdd90_us = 1000.9
    ddfirst_1us_en0_t_vddd90_us = 0
    ddfirst_1us_en0_t_bias2_us = 1002.1
    ddfirst_1us_en0_t_up_us = 1002.1
    ddfirst_1us_en0_ready_max_vdd_off_v = 1.34004E-07
    ddfirst_1us_en0_ready_max_before_up_v = 1.34004E-07
    ddfirst_1us_en0_ready_waits = 1
    ddfirst_1us_en0_ready_max_v = 1.34004E-07
    ddfirst_1us_en0_ready_max_all_v = 1.37172E-07
    ddfirst_1us_en0_out_agnd_max_v=0.42613
    ddfirst_1us_en0_timepoints = 50073

Reading (schematic, this run): with EN low READY stays below 0.14 uV throughout. The largest |OUT - AGND|
while EN is low, 0.43 V, is again in VDD's ramp before the bias is up; read from the run's data file, from
bias within 2 % to the end (155 us) it is 0.21 mV.

### 2026-12-24, tt: ddfirst_1ms_en1 (VDD up in 1 ms), stopped twice

- Maximum step 60 ns (`POWERUP_CASES=ddfirst_1ms_en1 POWERUP_JOBS=1 make powerup`, 06:46 UTC, 180 s wall):
  `doAnalyses: TRAN:  Timestep too small; time = 0.00029072, timestep = 7.5e-20: trouble with node "vdd"`,
  with VDD at 0.79 V in its ramp, the reference barely on (6.7 uV across its resistor: about 0.3 nA),
  bias_ok low and the clock phases stopped.
- Maximum step 20 ns (the same with `POWERUP_TMAX=20n`, 06:52 UTC, 344 s wall):
  `doAnalyses: TRAN:  Timestep too small; time = 0.000341958, timestep = 2.5e-20: trouble with node "vdd"`,
  with VDD at 0.96 V, the reference at about 1.4 nA.
No figure. This is the plan's own R4 case (reset release against a slow VDD); it stays open.

### 2026-12-24, tt: vddfirst_1us_en1 (VDD up in 1 us from 5 us, VDDD in 1 us from 12 us, EN high), ran to the end

`POWERUP_CASES="vddfirst_1us_en1 vddfirst_1us_en0" POWERUP_JOBS=1 make powerup`, maximum step 60 ns;
started 07:18 UTC, 431 s wall, ngspice analysis 428.9 s, 27,917 timepoints, 131,982 iterations. Printed
(schematic):

    vddfirst_1us_en1_t_vdd90_us = 5.90115
    vddfirst_1us_en1_t_vddd90_us = 12.905
    vddfirst_1us_en1_t_bias2_us = 7.14925
    vddfirst_1us_en1_t_up_us = 12.905
    vddfirst_1us_en1_ready_max_vdd_off_v = 7.02225E-17
    vddfirst_1us_en1_ready_max_before_up_v = 0.0706072
    vddfirst_1us_en1_ready_waits = 1
    vddfirst_1us_en1_t_ready_us = 144.533
    vddfirst_1us_en1_t_ready_after_vdd90_us = 138.632
    vddfirst_1us_en1_t_ready_after_up_us = 131.628
    vddfirst_1us_en1_bias2_after_ready_us = -137.384
    vddfirst_1us_en1_out_agnd_max_before_ready_v=0.3222
    vddfirst_1us_en1_timepoints = 27917

Reading (schematic, this run): READY reaches at most 71 mV (below VDDD/2) while VDDD ramps, and rises
131.6 us (33.7 clock periods) after both supplies and the bias are up; the bias is within 2 % 137.4 us before
READY. The largest |OUT - AGND| before READY, 0.32 V, is in VDD's ramp (5.26 us, VDD at 0.85 V); from the
bias within 2 % until READY it is 1.2 mV (read from the run's data file). VDDD was first put up from 200 us
(the bias long settled); that run stopped in VDDD's ramp, see below.

### 2026-12-24, tt: vddfirst cases that stopped

- vddfirst_1us_en1 and vddfirst_1us_en0 with VDDD up from 200 us, maximum step 60 ns
  (`POWERUP_CASES="ddfirst_1us_en0 vddfirst_1us_en1 vddfirst_1us_en0" POWERUP_JOBS=1 make powerup`,
  07:09 and 07:10 UTC, 76 s and 72 s wall): both
  `doAnalyses: TRAN:  Timestep too small; time = 0.000200327, timestep = 7.5e-20: trouble with node "vdd"`
  (en0: time = 0.000200315), with VDDD at 0.39 V in its ramp.
- The same two with maximum step 20 ns (`POWERUP_TMAX=20n`, 07:13 UTC, 120 s and 128 s wall): both
  `doAnalyses: TRAN:  Timestep too small; time = 0.000200325, timestep = 2.5e-20: trouble with node "vdd"`.
- vddfirst_1us_en0 with VDDD up from 12 us, maximum step 60 ns (07:25 UTC, 22 s wall):
  `doAnalyses: TRAN:  Timestep too small; time = 1.23139e-05, timestep = 7.5e-20: trouble with node "vdd"`,
  VDDD in its ramp.
- vddfirst_1us_en0 with VDDD up from 12 us, maximum step 20 ns (`POWERUP_TMAX=20n`, 07:28 UTC, 20 s wall):
  `doAnalyses: TRAN:  Timestep too small; time = 1.23249e-05, timestep = 2.5e-20: trouble with node "vdd"`,
  VDDD at 0.38 V. Every VDDD ramp that stopped stopped with VDDD at 0.38-0.39 V (READY at 57-58 mV).

### 2026-12-24, tt: ddfirst_1ms_en0 (VDD up in 1 ms, EN low), stopped

`POWERUP_CASES="ddfirst_1ms_en0" POWERUP_JOBS=1 make powerup`, maximum step 60 ns, 07:29 UTC, 312 s wall:
`doAnalyses: TRAN:  Timestep too small; time = 0.000505387, timestep = 7.5e-20: trouble with node "vdd"`,
with VDD at 1.50 V in its ramp, the reference at 98 % of the value that ddfirst_1us_en0 ends with. No figure;
up to there READY stayed below 0.16 uV, and OUT stood 0.26 V above AGND (the OTAs, held in reset, without
headroom at 1.5 V).

### 2026-12-24: the power-up decks' options

The runs above used `.option rshunt=1e12 klu` with signoff's gear and reltol 1e-4. Since then the harness
(benches/wf_common.inc) runs at reltol 1e-5 with trtol 50, and the power-up decks copy that line. With it:
- vddfirst_1us_en0 at tt, maximum step 60 ns (`POWERUP_CASES=vddfirst_1us_en0 POWERUP_JOBS=1 signoff sim
  benches/recorded.toml powerup --corner tt --out build/signoff/dev_h3.sim.powerup_b`, 07:45 UTC, 10 s wall):
  `doAnalyses: TRAN:  Timestep too small; time = 5.36693e-06, timestep = 7.5e-20: trouble with node "vdd"`,
  in VDD's ramp (VDD at 1.21 V).

- vddfirst_1us_en0 at tt, maximum step 20 ns (the same with `POWERUP_TMAX=20n`, 07:46 UTC, 164 s wall,
  analysis 161.1 s, 14,964 timepoints, 47,424 iterations): ran to the end. Printed (schematic):

      vddfirst_1us_en0_t_vdd90_us = 5.90115
      vddfirst_1us_en0_t_vddd90_us = 12.905
      vddfirst_1us_en0_t_bias2_us = 7.17629
      vddfirst_1us_en0_t_up_us = 12.905
      vddfirst_1us_en0_ready_max_vdd_off_v = 3.0374E-17
      vddfirst_1us_en0_ready_max_before_up_v = 0.072664
      vddfirst_1us_en0_ready_waits = 1
      vddfirst_1us_en0_ready_max_v = 0.072664
      vddfirst_1us_en0_ready_max_all_v = 0.072664
      vddfirst_1us_en0_out_agnd_max_v=0.322249
      vddfirst_1us_en0_timepoints = 14964

  Reading (schematic, this run): with EN low READY reaches at most 73 mV, in VDDD's ramp, and stays low. The
  largest |OUT - AGND| while EN is low, 0.32 V, is in VDD's ramp (5.26 us, VDD at 0.85 V); from the bias within
  2 % to the end it is 1.1 mV (read from the run's data file).

- ddfirst_1ms_en0 at tt, maximum step 20 ns (`POWERUP_CASES=ddfirst_1ms_en0 POWERUP_JOBS=1 POWERUP_TMAX=20n
  signoff sim benches/recorded.toml powerup --corner tt --out build/signoff/dev_h3.sim.powerup_b`, 07:53 UTC,
  382 s wall, analysis 380.4 s):
  `doAnalyses: TRAN:  Timestep too small; time = 0.000511068, timestep = 2.5e-20: trouble with node "vdd"`,
  with VDD at 1.52 V, where the run at reltol 1e-4 had stopped too (1.50 V).

### 2026-12-24, slow: ddfirst_1us_en1, stopped after VDD came up (reltol 1e-4)

`POWERUP_CASES=ddfirst_1us_en1 POWERUP_JOBS=1 make powerup CORNER=slow`, maximum step 60 ns, reltol 1e-4;
07:38 UTC, 511 s wall, analysis 508.5 s:
`doAnalyses: TRAN:  Timestep too small; time = 0.00101172, timestep = 7.5e-20: trouble with node "vdd"`,
on the rising CLK edge 10.7 us after VDD came up, in the reset count. No printed figure; read from the
run's data file up to the stop (schematic): READY at most 49 nV while VDD was at 0 V (1 ms, CLK running, EN
high) and at most 1.6 uV to the stop.

### 2026-12-24, slow: ddfirst_1us_en1 again at reltol 1e-5, stopped after VDD came up

`POWERUP_CASES=ddfirst_1us_en1 POWERUP_JOBS=1 make powerup CORNER=slow`, options `rshunt=1e12 klu
reltol=1e-5 trtol=50`, maximum step 60 ns; 07:48 UTC, 625 s wall, analysis 622.0 s:
`doAnalyses: TRAN:  Timestep too small; time = 0.00104688, timestep = 7.5e-20: trouble with node "vdd"`,
on the rising CLK edge 45.9 us after VDD came up, in the reset count. No printed figure; read from the
run's data file up to the stop (schematic): READY at most 49 nV while VDD was at 0 V and at most 8.1 mV to
the stop.

## Full-range step (benches/fullstep.sp, plan R5)

The whole-filter harness as is (benches/wf_common.inc: from the operating point with both supplies up, EN
high at 5 us). IN stands at AGND - 0.8 V from the start and steps to AGND + 0.8 V at 60.25 clock periods
(235.35 us), about 25 periods after READY; the run ends at 630.08 us, 101 periods after the step. A settled
start at -0.8 V would need hundreds of periods (the slowest mode rings for about 150 periods a time
constant); on the ideal ladder (model/cunsc_step_ideal.txt, superposition of the -0.8 V step, first taken at
clock edge 35 just after READY, and the +1.6 V step first taken at edge 61, 26 periods later) this schedule
peaks at AGND + 1.12 V, against AGND + 1.09 V from a settled -0.8 V, so it is at least as hard on the OTAs'
range as the plan's case. OUT and the four inner
integrator outputs are judged against the OTA's range, 0.4 V to VDD - 0.4 V (2.6 V at slow).

### 2026-12-24, slow (ss, 3.0 V, -40 C, res/cap wcs, VDDD 1.08 V): ran to the end at reltol 1e-5

`make fullstep` (that is `signoff sim benches/recorded.toml fullstep --corner slow`), the deck with
`.option reltol=1e-5` after the harness (whose options line then read `rshunt=1e12 klu trtol=15`), gear,
maximum step 60 ns; started 06:52 UTC, 49 min 14 s wall, ngspice analysis 2,951.7 s for 161 clock periods
(18.3 s a period on the loaded machine), 202,458 timepoints, 917,875 iterations. Printed (schematic):

    t_ready_us = 136.72
    out_peak_v = 1.1245
    out_max_v = 2.6245
    out_min_v = 1.17
    range_lo_v = 0.4
    range_hi_v = 2.5998
    out_in_range = 0
    v1_max_v = 2.2124
    v1_min_v = 0.95815
    v2_max_v = 2.0124
    v2_min_v = 1.1932
    v3_max_v = 1.8953
    v3_min_v = 0.68859
    v4_max_v = 2.2264
    v4_min_v = 1.252
    ints_in_range = 1
    fullstep_timepoints = 2.0246e+05

Reading (schematic, this run): OUT peaks at AGND + 1.1245 V (2.6245 V), 82 periods after the step, and
leaves the OTA's range (VDD - 0.4 V = 2.5998 V at the pin) by 25 mV, for 36.5 us in all between clock
periods 137.5 and 148.0 (read from the run's data file). The four inner integrators stay inside the range
(lowest 0.69 V on v3, highest 2.23 V on v4). OUT sampled just before each rising CLK edge (IN's sampling
edge) peaks at AGND + 1.1219 V, against 1.1225 V for the ideal ladder on the same schedule (the -0.8 V step
first taken at clock edge 35, the +1.6 V step at edge 61: 26 periods apart), so the OTAs follow the ideal
ladder to 0.6 mV at the top of the swing and show no clipping there. The plan's case (a settled -0.8 V start)
gives AGND + 1.090 V on the ideal ladder, 2.590 V at slow, 10 mV inside the range; it was not simulated (it
needs hundreds of periods of settling). What this run shows: the schedule used is 32 mV harder than the
plan's case and takes OUT 25 mV over the top of the OTA's range at slow; R5's margin is about 10 mV.

### 2026-12-24, slow: stopped at reltol 1e-4

All three with the deck's `tran` and gear at signoff's reltol 1e-4, KLU unless said, the harness's options
as they then stood (`rshunt=1e12 klu` at 06:26); each stopped inside the reset count, 40 ns after a CLK
edge or on one, with IN at AGND - 0.8 V:
- maximum step 60 ns (06:26 UTC, 6 min 31 s wall, analysis 388.7 s):
  `doAnalyses: TRAN:  Timestep too small; time = 0.00012699, timestep = 7.5e-20: trouble with node "vdd"`
- maximum step 20 ns (06:39 UTC, 1 min 55 s wall, analysis 112.4 s):
  `doAnalyses: TRAN:  Timestep too small; time = 4.496e-05, timestep = 2.5e-20: trouble with node "vdd"`
- maximum step 60 ns, `.option sparse` (Sparse 1.3 in place of KLU; 06:47 UTC, 4 min 17 s wall, analysis
  254.2 s): `doAnalyses: TRAN:  Timestep too small; time = 9.76571e-05, timestep = 7.5e-20: trouble with node "vdd"`

## Crossings (block benches, 2026-12-24, schematic)

`signoff sim benches/crossings.toml BENCH --corner C` for each block bench (benches/crossings.toml adds five
corners to signoff/cunsc.toml), one bench over the five corners at a time, three benches side by side, from
22:30 UTC; the rows' mismatch samples ran with them where a row has `samples` (settle, peak, stab), except
startup, run with `--samples 0` (its 20-sample row belongs to tt). Corners:

| corner | process | VDD | temp | passives (res, cap) | VDDD |
|---|---|---|---|---|---|
| ff_hot_3v0 | ff | 3.0 V | 85 C | typical | 1.08 V |
| ss_hot_3v0 | ss | 3.0 V | 85 C | typical | 1.08 V |
| ff_cold_3v6 | ff | 3.6 V | -40 C | typical | 1.32 V |
| ss_passive_bcs | ss | 3.0 V | -40 C | bcs | 1.08 V |
| ff_passive_wcs | ff | 3.6 V | 85 C | wcs | 1.32 V |

Worst figure of each row (the noise row carries its own 85 C at every corner):

| row (limit) | ff_hot_3v0 | ss_hot_3v0 | ff_cold_3v6 | ss_passive_bcs | ff_passive_wcs |
|---|---|---|---|---|---|
| tg_ron (<= 20 kOhm) | 4.37 | 6.63 | 2.68 | 5.65 | 3.36 |
| ls_delay (<= 20 ns), other ls rows | 2.16, met | 3.04, met | 1.44, met | 2.99, met | 1.65, met |
| clkgen nonoverlap_12 / _21 (15-80 ns) | 28.6 / 28.6 | 34.4 / 34.4 | 15.2 / 15.2 | 21.2 / 21.2 | 25.5 / 25.5 |
| clkgen early_lead (>= 5 ns), phase_edge, phase_duty | 12.4, met | 14.6, met | 7.1, met | 9.4, met | 10.9, met |
| biasok rows | met | met | met | met | met |
| settle (<= 1.0 us); 20 samples, largest | 0.677; 0.722 | 0.822; 0.851 | 0.630; 0.738 | 0.598; 0.673 | 0.716; 0.782 |
| peak_ratio (>= 3); 20 samples, smallest | 4.83; 4.56 | 4.04; 3.83 | 6.61; 5.97 | 5.45; 5.01 | 5.90; 5.49 |
| stability (>= 60 deg); 20 samples, smallest | 70.5; 69.4 | 71.6; 70.8 | 70.6; 69.3 | 69.7; 68.5 | 72.1; 71.0 |
| pole_ratio (>= 4); 20 samples, smallest | 5.48; 5.18 | 5.58; 5.29 | 5.83; 5.39 | 5.43; 5.06 | 6.03; 5.70 |
| range_gain_low / _high (>= 60 dB) | **44.7 / 54.6** | **43.9 / 53.5** | 82.6 / 70.8 | 67.6 / 71.8 | 81.7 / 71.8 |
| range_gain_inner (>= 66 dB) | 75.0 | 73.8 | 75.3 | 80.7 | 77.0 |
| startup (<= 50 us), line_sensitivity (<= 3 %/V) | 5.23, 0.10 | 3.82, 0.10 | 3.40, 0.21 | 4.16, 0.19 | 5.40, 0.11 |
| noise (<= 220 uV rms, 85 C) | 189.5 | 204.2 | 189.6 | 209.4 | 185.5 |
| ctrl rows (logic as kit-cell transistors) | **stopped** | met (32) | **stopped** | **stopped** | met (32) |

What missed:
- The OTA's range at VDD 3.0 V hot: the DC gain at AGND - 1.1 V and + 1.1 V (0.4 V and 2.6 V) falls to
  44.7 and 54.6 dB at ff_hot_3v0 (60 dB reached out to -0.99 V and +1.04 V about AGND) and 43.9 and 53.5 dB at
  ss_hot_3v0 (-0.99, +1.03 V); over +-0.9 V it keeps 74 dB or more. The plan budgets the range at slow, cold
  (architecture, section 5); hot, the cascodes' self-bias (I_ref R_sb, proportional to absolute temperature in
  the weak-inversion core) grows while the cascodes' Vgs falls, so the output cascode's source (n10) rises and
  the nmos end loses headroom; the pmos end likewise. Two attempts on the bias schematic (copies, outside the
  project): both self-bias resistors from 350 um to 300 um and to 260 um of rppd. Neither gave a figure at the
  hot crossings (the range bench stops there because OUT no longer reaches AGND - 1.3 V within 5 mV), and both
  cost gain at the cold corners that pass now: at slow 71.4 / 71.8 dB (300 um) and 67.6 / 68.2 dB (260 um)
  at the ends, at ff_cold_3v6 over +-0.9 V 70.7 dB and 67.1 dB against 75.3 dB. The mend belongs to the
  output stage; the third attempt, below (2026-12-25), mended it with the output cascodes on a bias of their
  own and wider output mirrors, and the OTA and bias were redrawn.
- The control logic's bench (benches/ctrl.sp, the logic as kit-cell transistors, ideal supplies) stopped with
  'timestep too small' (trouble with node clk) at ff_hot_3v0 (171.9 us, a falling CLK edge), ff_cold_3v6
  (222.7 us) and ss_passive_bcs (283.35 us, bias_ok_lv's fall); it ran at the other two (32 reset edges, READY
  low while bias_ok_lv is low). Attempts at ff_hot_3v0 on copies of the deck: `.option rshunt=1e10` stopped
  at 187.5 us, the trapezoidal rule at 179.7 us. The cause is the one doc/failures.md gives for the
  whole-filter stops (the lv cells' gate-tunnelling current in the kit's model); the logic's function at
  these corners is what its gate netlist gives in Icarus, which every whole-filter bench but power runs.
  Listed (signoff/pending, crossing_ctrl).
- clkgen's non-overlap at ff_cold_3v6 is 15.2 ns against the 15 ns floor: met with 0.2 ns to spare.

### The OTA's range at the crossings after the output-stage change (2026-12-25, schematic)

The output cascodes moved to their own bias net vcno (a replica branch in cunsc_bias, with R_sbp and R_o in
rhigh) and the output mirrors were widened (doc/failures.md, Crossings). `signoff sim benches/crossings.toml
range --corner C` and `signoff sim signoff/cunsc.toml BENCH --corner C --schematic` on that design, one ngspice
each, two at a time:

| range rows (dB): low / high / inner | ff_hot_3v0 | ss_hot_3v0 | ff_cold_3v6 | ss_passive_bcs | ff_passive_wcs | tt | slow | fast |
|---|---|---|---|---|---|---|---|---|
| after (limits 60 / 60 / 66) | 65.3 / 64.5 / 76.1 | 63.4 / 63.4 / 74.8 | 81.4 / 68.7 / 73.1 | 73.9 / 72.4 / 76.7 | 79.8 / 67.3 / 71.9 | 78.0 / 70.2 / 74.8 | 76.1 / 74.6 / 80.5 | 71.7 / 63.4 / 67.3 |
| before | 44.7 / 54.6 / 75.0 | 43.9 / 53.5 / 73.8 | 82.6 / 70.8 / 75.3 | 67.6 / 71.8 / 80.7 | 81.7 / 71.8 / 77.0 | | | |

On the same design: settle 0.721 us (ff_hot_3v0) and 0.841 us (ss_hot_3v0), peak ratio 4.39 and 3.82 there;
at the corners stab 68.3 deg and pole ratio 5.29 at fast (20 samples: 66.8 deg, 4.93), settle 0.842 us at
slow (20 samples: 0.909 us), peak ratio 5.48 / 6.39 / 4.11 at tt / slow / fast (20 samples at fast: 3.93),
noise 187.5 / 189.9 / 186.0 uV, startup 2.68 / 4.85 / 3.09 us. The thinnest margins are range_gain_inner at
fast (1.3 dB; rhigh's sheet resistance spreads about 25 % over the corners against rppd's 10 %) and the peak
ratio at ss_hot_3v0. The range rows have no mismatch samples, and stab and noise were not run at the
crossings. The whole filter's tone at tt on this design (logic in Icarus): gain_1k_db -0.0848, atten_4k2_db
45.911.

## Clock chain at slow and fast, 2026-12-24 (schematic)

Copies of benches/chain.sp with other options, through a configuration beside signoff/cunsc.toml
(`signoff sim ... chainX --corner C`), 22:32 to 22:46 UTC:
- slow, without KLU (Sparse): stopped at 15.63 us (trouble with node vdd).
- slow, vntol 1e-5 and abstol 1e-10: stopped at 35.16 us.
- slow, gmin 1e-10: stopped at 39.06 us.
- slow, reltol 1e-4 (signoff's) and trtol 7 in place of 1e-5 and 50: stopped at 39.06 us.
- fast, the same reltol 1e-4 deck: ran to the end: 32 clk_run edges with rst high, 31 rising edges of p1
  with the integrators' reset high, READY 33.72 clock periods after EN, non-overlap 21.9 ns both ways,
  early lead 9.40 ns.
- tt, the same reltol 1e-4 deck: stopped at 48.83 us.
The committed deck (reltol 1e-5) runs at tt; at fast the reltol 1e-4 copy runs; at slow nothing tried runs
past 39.06 us. The chain rows stay open (signoff/pending).

## Power-up, third attempts (2026-12-24, rshunt 1e10)

benches/powerup.tcl now writes rshunt 1e10 (the clock chain's mend at tt) with reltol 1e-5 and trtol 50;
maximum step 20 ns, one case a run (`POWERUP_CASES=... POWERUP_JOBS=1 POWERUP_TMAX=20n signoff sim
benches/recorded.toml powerup --corner C --out ...`), from 22:37 UTC:
- tt, ddfirst_1ms_en1: stopped at 321.2 us (trouble with node vdd), VDD in its 1 ms ramp; 351 s wall.
- tt, ddfirst_1ms_en0: stopped at 518.2 us (trouble with node vdd), VDD in its ramp near 1.5 V; 421 s wall.
- slow, ddfirst_1us_en1 (VDDD up, CLK running, EN high, VDD at 0 V for 1 ms then up in 1 us): ran to the end
  (1209 s wall beside other runs, 118,585 timepoints), the first power-up run at slow to do so. Printed
  (schematic): READY at most 49 nV while VDD was at 0 V; bias within 2 % at 1005.2 us; READY at 1132.8 us,
  131.9 us after VDD passed 90 % and 127.6 us after the bias was within 2 % (bias2_after_ready -127.6 us,
  the plan's figure wants <= 0); the largest |OUT - AGND| before READY, 1.17 V, at 1001.3 us in VDD's ramp
  before the OTAs are biased; from the bias within 2 % until READY at most 0.85 mV (read from the run's data
  file).
- fast, ddfirst_1us_en1: ran to the end (1293 s wall, 115,530 timepoints). Printed (schematic): READY at most
  4.8 uV while VDD was at 0 V; bias within 2 % at 1004.7 us; READY 131.9 us after VDD passed 90 %, 128.1 us
  after the bias; the largest |OUT - AGND| before READY 0.60 V at 1001.0 us in VDD's ramp, at most 1.6 mV
  from the bias within 2 % until READY.

## The whole filter with the drawn core (tone, tt, 2026-12-24)

`signoff sim benches/core.toml tone --corner tt` (the configuration `make core-tone` ran then; both are gone,
signoff/cunsc.toml now holds the drawn core), started 22:41 UTC
beside the same bench on the schematics (`signoff sim signoff/cunsc.toml tone --corner tt`) and other runs.
cunsc_ota (all five) and cunsc_bias are their Magic extractions (`signoff extract`, wiring capacitance,
parallel fingers merged by layout/merge_fingers.py, now layout/reduce_extracted.py); the switches, level shifters and clock generator are
schematics; the logic runs in Icarus.

Iterations a point here and in the tables below are whole parts (the bench then truncated them,
doc/failures.md).

| | gain_1k_db | atten_4k2_db | s a cycle | timepoints a cycle | iterations a point |
|---|---|---|---|---|---|
| drawn core, extracted | -0.0837 | 45.891 | 4.74 | 718 | 4 |
| schematics | -0.0839 | 45.901 | 4.13 | 719 | 4 |

The drawn core moves the tone figures by 0.0002 dB and 0.010 dB; a cycle costs 14.7 % more at the same
timepoints and iterations, so the cost is in each iteration (two more devices an OTA for the input pair's
end dummies, the bias's resistor segments, about 125 wiring capacitances an OTA). On the stab bench at fast
the merged netlist gave a phase margin of 62.10 deg and a pole ratio of 4.284 against Magic's full
extraction's 61.66 deg and 4.247.

## Reducing the drawn core's extraction for the whole filter (tone, tt, 2026-12-25)

`signoff sim CONFIG tone --corner tt --out DIR`, each form of the drawn OTA and bias as `extracted` in a copy
of the configuration that benches/core.toml was (not committed), the reduced netlists written by hand-run
steps of what became layout/reduce_extracted.py; the logic in Icarus; the OTA and layout of commit 45526ae.
Each group's runs were started together (four in groups 1 and 2, two in groups 3 and 4, from 08:41 UTC), so
compare within a group. Milliseconds of analysis time a
timepoint (the bench's cpu_s_per_cycle, now analysis_s_per_cycle, over points_per_cycle; ngspice counts that
time in seconds of wall time, so runs started together share the cores alike), and the change against the
schematic run of its group.

| group | netlist of the OTA and bias | ms a point | against the schematics | gain_1k_db | atten_4k2_db |
|---|---|---|---|---|---|
| 1 | schematics | 5.427 | | -0.0851 | 45.931 |
| 1 | Magic's extraction, fingers merged (the form of 2026-12-24) | 6.155 | +13.4 % | -0.0848 | 45.915 |
| 1 | as above, couplings under 0.3 fF left out (99 % and 98 % of the capacitance kept; the first attempt stopped, figures of the second, 53 ns maximum step) | 5.888 | +8.5 % | -0.0852 | 45.930 |
| 1 | as above, couplings under 1 fF left out (94 % kept) | 5.853 | +7.9 % | -0.0856 | 45.939 |
| 2 | schematics | 5.335 | | -0.0851 | 45.931 |
| 2 | couplings under 1 fF left out, the input pair's end dummies left out too | 5.493 | +3.0 % | -0.0849 | 45.916 |
| 2 | OTA with couplings under 1 fF left out, bias schematic | 5.566 | +4.3 % | -0.0850 | 45.923 |
| 3 | schematics | 5.276 | | -0.0851 | 45.931 |
| 3 | fingers merged, couplings under 1 fF moved to vss at both ends, loose resistor-body pieces left out | 5.690 | +7.8 % | -0.0853 | 45.935 |
| 4 | schematics (`--schematic`) | 5.222 | | -0.0851 | 45.931 |
| 4 | as group 3, and the bias's resistor chains joined (layout/reduce_extracted.py, `make reduced`) | 5.515 | +5.6 % | -0.0855 | 45.939 |

The cost lay in the number of elements and nodes, not in the timepoints (598 to 607 a cycle in every run): the
small couplings (Magic writes 122 capacitances for the OTA and 460 for the bias), the two end dummies of the
input pair in each OTA (about 4 %), and the bias's 22 resistor segments of the r3_cmc model (each with its
own nodes). The dummies stay, as drawn devices on na and nb; couplings under 1 fF go to vss at both ends, so
each net keeps its capacitance. The last form is what signoff/cunsc.toml simulates: it moves the tone figures
by 0.0004 dB and 0.008 dB from the schematics. Joining the chains is exact at 27 C: the bias's operating point
at 85 C with the joined chains against Magic's full extraction differed by at most 9 uV (vbn, vbp, vcn, vcp,
vcno) and 0.02 % in supply current (a hand-run `op`, 2026-12-25).

## The drawn core in every bench of signoff/cunsc.toml: first run (2026-12-25)

`/usr/bin/time -v signoff run signoff/cunsc.toml -j 16` on the working tree (the drawn OTA and bias as
build/reduced/, the tone at slow and thd at normal priority, the other whole-filter runs at nice 5), from
09:24 UTC, nothing else on the machine for its first 20 minutes, then two `signoff sim` runs of three ngspice
each beside it (below): 25.9 minutes, 158 CPU-minutes. Every whole-filter deck at tt and slow ran in its
first attempt, with the same solver settings as on the schematics. At fast the tone and both step runs
stopped in all three attempts at 0.299 us, in the supply ramp (chgtol 1e-13). startup_mismatch ran all 20
samples. The clock-chain bench at slow stopped at 17.58 us (trouble with node vdd), the logic's bench at
slow at 70.36 us, as before (signoff/pending). The planted no_startup fault could not run: its patch took
the start-up device out of the schematic only, so the drawn bias no longer matched it (the patch now takes it
out of the layout script too).

Solver settings at fast with the drawn core: the tone deck cut to its first 3 us (`ngspice -b` by hand in a
copy of the run folder), then the whole tone and step benches (`signoff sim signoff/cunsc.toml tone step
--corner fast` in copies of the tree with the setting changed, two at a time, from 09:59 UTC).

| setting (reltol 1e-4 unless named) | first 3 us | tone and step at fast | timepoints a cycle | figures |
|---|---|---|---|---|
| chgtol 1e-13 | stopped at 0.299 us | | | |
| chgtol 1e-13, reltol 3e-5 | stopped at 0.394 us | | | |
| chgtol 1e-13, rshunt 1e10 | stopped at 0.299 us | | | |
| chgtol 1e-13, gmin 1e-11 | stopped at 0.299 us | | | |
| chgtol 1e-13 without klu | stopped at 0.299 us | | | |
| default chgtol (1e-14); the same at reltol 3e-5 | ran | | | |
| chgtol 3e-14 | ran | | | |
| chgtol 5e-14 | ran | ran | 492 (tone), 496 (step) | -0.0885 / 45.931 dB; 1.063 mV |
| chgtol 2e-13 | ran | ran | 363, 366 (5 iterations a point) | -0.0870 / 45.870 dB; 1.060 mV |

Adopted: chgtol 5e-14 at fast (benches/wfrun.tcl). 2e-13 costs fewer points, but it moved atten_4k2 by 0.06
dB from the figure that every tighter setting gives (45.93 dB).

## Power-up with the reset count of 8 (2026-12-25, commit 65f4ad0)

The control logic now releases reset after 8 clock cycles, so these runs take the place of the power-up figures
above, which were made with the count of 32. Each case ran on its own, two runs at a time, from 04:00 UTC:

    POWERUP_CASES="CASE" POWERUP_JOBS=1 nice -n 5 signoff sim benches/recorded.toml powerup --corner C \
        --out DIR

The decks are the bench's as committed (`rshunt=1e10 klu reltol=1e-5 trtol=50`, one thread) with the default
maximum step of 60 ns, since POWERUP_TMAX was not set. Other ngspice runs shared the machine
(load 3 to 10 on 8 cores). Every figure is from the schematic. Wall is the `signoff sim` call, analysis is
ngspice's own time.

| case | corner | start (UTC) | wall (s) | analysis (s) | timepoints | result |
|---|---|---|---|---|---|---|
| ddfirst_1us_en1 | tt | 04:00:09 | 526 | 522.3 | 55,780 | ran to the end |
| ddfirst_1us_en0 | tt | 04:00:11 | 429 | 427.7 | 47,912 | ran to the end |
| vddfirst_1us_en1 | tt | 04:07:24 | 13 | 10.6 | 940 | stopped at 12.32 us |
| vddfirst_1us_en0 | tt | 04:07:41 | 15 | 12.9 | 940 | stopped at 12.32 us |
| ddfirst_1us_en1 | slow | 04:07:58 | 598 | 595.5 | 60,461 | ran to the end |
| ddfirst_1us_en1 | fast | 04:08:56 | 649 | 646.7 | 57,956 | ran to the end |
| ddfirst_1us_en0 | slow | 04:17:59 | 529 | 527.6 | 52,621 | ran to the end |
| ddfirst_1us_en0 | fast | 04:19:46 | 590 | 588.1 | 50,588 | ran to the end |
| vddfirst_1us_en1 | slow | 04:26:48 | 17 | 14.5 | 771 | stopped at 6.96 us |
| vddfirst_1us_en1 | fast | 04:27:05 | 19 | 16.2 | 996 | stopped at 12.52 us |
| vddfirst_1us_en0 | slow | 04:27:28 | 16 | 13.6 | 771 | stopped at 6.96 us |
| vddfirst_1us_en0 | fast | 04:27:45 | 73 | 69.8 | 4,770 | ran to the end |
| vddfirst_1ms_en1 | tt | 04:29:02 | 139 | 135.9 | 15,379 | stopped at 482.3 us |
| vddfirst_1ms_en0 | tt | 04:29:39 | 125 | 122.5 | 15,379 | stopped at 482.3 us |

### Figures of the runs that ended

Printed by the bench, except the last column, which was read from each run's data file (largest |OUT - AGND|
from the bias within 2 % until READY rises, or until the end with EN low).

| case | corner | t_ready_after_vdd90_us | t_ready_after_up_us | bias2_after_ready_us | ready_max_vdd_off_v | ready_max_before_up_v | ready_waits | out_agnd_max (V) | after bias (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ddfirst_1us_en1 | tt | 38.163 | 36.894 | -36.894 | 1.358e-7 | 2.995e-6 | 1 | 0.414 (before READY) | 1.12 |
| ddfirst_1us_en1 | slow | 38.164 | 33.870 | -33.870 | 4.878e-8 | 2.482e-6 | 1 | 1.173 (before READY) | 0.85 |
| ddfirst_1us_en1 | fast | 38.163 | 34.337 | -34.337 | 4.837e-6 | 7.497e-6 | 1 | 0.596 (before READY) | 1.58 |
| ddfirst_1us_en0 | tt | | | | 1.358e-7 | 1.358e-7 | 1 | 0.414 | 0.20 |
| ddfirst_1us_en0 | slow | | | | 4.878e-8 | 4.878e-8 | 1 | 1.174 | 0.11 |
| ddfirst_1us_en0 | fast | | | | 4.837e-6 | 4.837e-6 | 1 | 0.596 | 0.33 |
| vddfirst_1us_en0 | fast | | | | 2.25e-17 | 0.0467 | 1 | 0.319 | 1.57 |

With VDDD up first, READY rises at 1039.06 us at every corner, 38.16 us (9.8 clock periods) after VDD passes
90 %. That is 93.75 us (24 periods) earlier than with the count of 32 (131.91 us), as the change intends. The
bias is within 2 % of its final value 33.9 to 36.9 us before READY, and READY stays below 7.5 uV until both
supplies and the bias are up. R4's row (READY only after both supplies and the bias, bias2_after_ready_us
<= 0) is therefore met by ddfirst_1us_en1 at tt, slow and fast.

With EN low READY stays below 4.9 uV through the whole run at every corner (vddfirst_1us_en0 at fast: 47 mV
at most, at 12.17 us with VDDD at 0.22 V in its ramp). The largest |OUT - AGND| falls in VDD's ramp or within
0.3 us after it (1001.0 to 1001.3 us, and 5.89 us for vddfirst at fast), before the OTAs are biased. Once the
bias is within 2 %, OUT stays within 1.6 mV of AGND in every run that ended.

### Where the runs stopped

Every stop is `doAnalyses: TRAN:  Timestep too small; ... timestep = 7.5e-20: trouble with node "vdd"`. The
values at the stop are the last point of the run's data file. Bias is the voltage across xdut.xbias.nr, given
against its final value in ddfirst_1us_en1 at the same corner (0.0645 V at tt, 0.0512 V at slow, 0.0770 V at
fast).

| case | corner | stop (us) | VDD (V) | VDDD (V) | READY (V) | bias at the stop | supply in motion |
|---|---|---|---|---|---|---|---|
| vddfirst_1us_en1, _en0 | tt | 12.3223 | 3.300 | 0.381 | 0.056 | 100 % | VDDD ramp (12 to 13 us) |
| vddfirst_1us_en1, _en0 | slow | 6.96057 | 3.000 | 0.000 | 0.00016 | 145 % | none (VDD up at 6.0 us, VDDD not yet ramping) |
| vddfirst_1us_en1 | fast | 12.5204 | 3.600 | 0.680 | 3.0e-5 | 100 % | VDDD ramp |
| vddfirst_1ms_en1, _en0 | tt | 482.335 | 1.575 | 0.000 | 1.5e-5 | 98.8 % | VDD ramp (5 us to 1.005 ms) |

- At tt the 1 us VDDD ramp stopped at 0.38 V, where every earlier VDDD ramp stopped at 60 ns (0.38 to 0.39 V).
  At fast it stopped later in the ramp (0.68 V), and the EN-low case at fast ran through.
- At slow both cases stopped before VDDD's ramp, 0.96 us after VDD reached 3.0 V, with the reference still
  settling from its start-up (45 % above its final value). No earlier run stopped there. The two decks are the
  same until 12 us, so they stop at the same point.
- The 1 ms VDD ramp stopped at 1.575 V with VDDD still at 0 V. That is the region where ddfirst_1ms_en0 stopped
  (1.50 and 1.52 V). Up to the stop READY stayed below 15 uV, and OUT stood 0.29 V above AGND (the OTAs held
  in reset without headroom, as in ddfirst_1ms_en0). vddfirst_1ms_en1 and _en0 are the same deck until VDDD
  starts at 1.1 ms, so they also stop at the same point.
- Note that after such a stop ngspice can still run the deck's measurements on the truncated data, taking the
  stop as the final point. vddfirst_1us_en0 at tt printed figures that way, so they are not results. The
  bench marks the case as failed from the log's message.

No run gives a figure for vddfirst_1us_en1 at any corner, for vddfirst_1us_en0 at tt or slow, or for any
1 ms ramp. The maximum step of 20 ns, with which vddfirst_1us_en0 ran at tt on 2026-12-24 (rshunt 1e12), was
not tried here.

### VDD first with a smaller maximum step (2026-12-25, count of 8)

The VDD-first cases that stopped above ran again with `POWERUP_TMAX=20n`, and those that stopped then with
`POWERUP_TMAX=10n` (same command, one case a run, 04:36 to 04:52 UTC, schematic):

| case | corner | 60 ns (above) | 20 ns | 10 ns |
|---|---|---|---|---|
| vddfirst_1us_en1 | tt | stopped, 12.32 us | stopped, 12.33 us | ran (18,101 timepoints, 224 s) |
| vddfirst_1us_en1 | slow | stopped, 6.96 us | stopped, 12.49 us | stopped, 12.50 us |
| vddfirst_1us_en1 | fast | stopped, 12.52 us | ran (14,421 timepoints, 184 s) | |
| vddfirst_1us_en0 | tt | stopped, 12.32 us | ran (7,003 timepoints, 82 s) | |
| vddfirst_1us_en0 | slow | stopped, 6.96 us | stopped, 12.48 us | stopped, 12.73 us |

Each stop is 'timestep too small' (trouble with node vdd); at 20 and 10 ns every one falls in VDDD's ramp
(12 to 13 us). Figures of the runs that ended:

| case | corner | t_ready_after_up_us | bias2_after_ready_us | ready_max_vdd_off_v | ready_max_before_up_v | ready_waits | out_agnd_max_before_ready_v |
|---|---|---|---|---|---|---|---|
| vddfirst_1us_en1 | tt (10 ns) | 37.878 | -43.59 | 1.2e-17 | 0.0686 | 1 | 0.322 |
| vddfirst_1us_en1 | fast (20 ns) | 37.878 | -41.04 | 1.1e-17 | 0.0461 | 1 | 0.319 |
| vddfirst_1us_en0 | tt (20 ns) | | | 1.9e-17 | 0.0681 | 1 | (whole run) 0.322 |

With VDD first, READY rises 37.9 us after both supplies and the bias are up and the bias is within 2 % 41 to
44 us before it (R4's row met at tt and fast); READY's largest level before that, 46 to 69 mV, falls in
VDDD's ramp. At slow both VDD-first cases stopped in three attempts.

The 1 ms VDD-first ramps (vddfirst_1ms_en1, _en0, the same deck until VDDD starts at 1.1 ms) stopped at
482.3 us with 60 ns, 486.7 us with 20 ns and 477.1 us with 10 ns, each with VDD near 1.5 to 1.6 V in its ramp
and VDDD at 0 V ('timestep too small', trouble with node vdd).

## Reset count of 8 clock cycles (2026-12-25, commit 65f4ad0)

The logic's reset count fell from 32 to 8 cycles (doc/failures.md), and every whole-filter schedule moved 24
cycles (93.75 us) earlier. Every run above dated 2026-12-24 was made with the count of 32. These runs are
`signoff sim CONFIG BENCH --corner C` with one ngspice each, beside four to eight other runs (load 5 to 10 on
8 cores), schematic unless the line says extracted.

| run | figures |
|---|---|
| tone, tt, logic in Icarus | gain_1k_db -0.0835, atten_4k2_db 45.889 (before: -0.0839, 45.901); READY at 42.97 us; 193.6 cycles, 720.8 timepoints and 4 iterations a point, 3.54 s a cycle |
| tone, tt, drawn core extracted (benches/core.toml) | gain_1k_db -0.0836, atten_4k2_db 45.891; 720 timepoints a cycle; 5.20 s a cycle at a load of about 10 |
| ctrl, tt | 8 clk_run edges with rst high, READY 9.83 periods after bias_ok_lv, READY falls 0.7 ns after bias_ok_lv, 11 mV while it is low |
| chain, tt | 8 edges, non-overlap 23.71 / 23.71 ns, lead 10.16 ns |
| chain, fast | 8 edges, non-overlap 21.91 / 21.91 ns, lead 9.40 ns, READY 9.72 periods after EN (with the count of 32 this run stopped at 115.2 us) |
| chain, slow | stopped at 25.39 us, 'timestep too small', trouble with node vdd |
| ctrl, crossings | ff_cold_3v6 ran (8 edges, 0.4 ns, 14 mV), where the count of 32 stopped; ff_hot_3v0 stopped at 66.45 us (node en), ss_passive_bcs at 52.78 us (node clk) |

The two logic forms still agree at tt: the Icarus form's -0.0835 / 45.889 dB against the transistor form's
-0.0816 / 45.908 dB recorded above (count of 32) differ by 0.0019 dB and 0.019 dB.

## Solver settings of the whole-filter runs (2026-12-25, schematic, new output stage)

`signoff sim signoff/cunsc.toml BENCH --corner C` on copies with the settings changed in benches/wfrun.tcl, one
ngspice each, four to eight runs at a time, 05:37 to 07:11 UTC. "Default" is reltol 1e-4 and chgtol 1e-14 (the
figures of the clean-clone CI run of f937284 unless marked).

| bench, corner | setting | result | timepoints a cycle | figures (default in brackets) |
|---|---|---|---|---|
| tone, fast | chgtol 1e-13 | ran | 424 (722) | -0.0887 / 45.929 dB (-0.0886 / 45.923) |
| step, fast | chgtol 1e-13 | ran | 425 | 1.109 mV (1.099) |
| power, tt | chgtol 1e-13 (reltol 1e-5) | ran | 414 (707) | 1.0307 mW (1.0307) |
| tone, tt | chgtol 1e-13 | stopped at 54.7 us in three attempts | | |
| tone, slow | chgtol 1e-13; 3e-14 | stopped in the supply ramp in three attempts each | | |
| step, slow | reltol 3e-5, chgtol 1e-13 | stopped at 15.7 us, then at 250 us (twice) | | |
| tone, slow | reltol 3e-5 | ran | 1,086 | -0.0758 / 45.765 dB |
| step, slow | reltol 3e-5 (set by the harness) | ran | 1,119 | 0.689 mV (0.689 with the step bench's own setting) |
| tone, slow | reltol 3e-5, chgtol 1e-13 | stopped at 15.7 us and 84 us | | |
| tone, tt | reltol 3e-5, chgtol 1e-13 | ran, 3.47 s a cycle | 598 (722) | -0.0851 / 45.931 dB (-0.0848 / 45.911) |
| step, tt | reltol 3e-5, chgtol 1e-13 | ran | 602 (728) | 0.730 mV (0.730) |
| psrr, tt | reltol 3e-5, chgtol 1e-13 | ran | 574 (690) | 57.63 dB (57.99) |
| thd, tt | reltol 3e-5, chgtol 1e-13 | ran | 619 (752) | -65.95 dB (-66.81) |

The same tone deck at tt (reltol 3e-5, chgtol 1e-13) ran once more at 07:42 UTC with nothing else on the
machine: 3.02 s a cycle, 597.8 timepoints a cycle, -0.0851 / 45.931 dB, identical figures.

ngspice gives the same run the same result (the step at slow gave 0.689047677 mV alone and in CI), so a deck
that ran here runs in CI. Adopted in benches/wfrun.tcl: fast 1e-4 with chgtol 1e-13, typical 3e-5 with 1e-13,
slow 3e-5 with the default, power with 1e-13.

## Clean-clone CI runs (2026-12-25)

`git clone` of the project with ../shared beside it, `env -i` with PATH, PDK_ROOT, PDK, FLOW_HOME, PYTHON_EXE
and an empty HOME, `/usr/bin/time -v bash .ci/run` on 8 cores. Nothing else ran beside the second run; in
the last 10 minutes of the first, up to five test runs of the solver settings shared the machine; beside the
fourth, between its 5th and 17th minutes, one or two ngspice runs of the startup bench at a time (1 to 3
minutes each). The processor of the machines of the first four was not recorded; the runs of b23bae8 and
1ae4f1e ran on another, an AMD EPYC of family 23 at 2.0 GHz (8 cores under KVM), with nothing else beside them
but, in the second, a scan for repeated code of a few seconds.
Two runs between them (of a50bc88, and an earlier one of b23bae8) were cut off by restarts of the machine and
gave no figures.

| commit | wall | CPU (user + system) | verdicts | what failed |
|---|---|---|---|---|
| 45526ae | 36.4 min | 218 min | cunsc_ota PASS, cunsc_bias PASS, cunsc FAIL | tone at slow stopped in all three attempts (reltol 1e-4); the logic's bench at slow stopped |
| f937284 | 32.6 min | 199.2 min | cunsc_ota PASS, cunsc_bias PASS, cunsc OPEN | only rows in signoff/pending |
| 7a04f4a | 28.1 min | 168.1 min | cunsc_ota PASS, cunsc_bias PASS, cunsc OPEN | only rows in signoff/pending |
| d06c2a3 | 29.2 min | 196.7 min | cunsc_ota PASS, cunsc_bias PASS, cunsc OPEN | only rows in signoff/pending |
| b23bae8 | 64.7 min | 458.9 min | cunsc_ota FAIL, cunsc_bias PASS, cunsc OPEN | cunsc_ota's stab run at slow had not ended after its 30 minutes |
| 1ae4f1e | 54.6 min | 394.4 min | cunsc_ota PASS, cunsc_bias PASS, cunsc OPEN | only rows in signoff/pending |
| 847d033 | 61.0 min | 432.2 min | cunsc_ota PASS, cunsc_bias PASS, cunsc OPEN | only rows in signoff/pending |
| 1f047e0 | 59.6 min | 423.7 min | cunsc_ota PASS, cunsc_bias PASS, cunsc OPEN | only rows in signoff/pending; the same table.md as 847d033 |

The third run differs from the second only in the settings at tt (reltol 3e-5 with chgtol 1e-13): tone at tt
-0.0851 / 45.931 dB, step 0.730 mV, psrr 57.6 dB, thd -66.0 dB; every other figure as in the second run.
Nothing else ran beside it.

Figures of the second run (schematic unless marked): tone gain_1k_db -0.0848 / -0.0758 / -0.0887 and
atten_4k2_db 45.911 / 45.765 / 45.929 at tt / slow / fast; step err_max_mv 0.730 / 0.689 / 1.109; psrr 58.0
dB; thd -66.8 dB; power 1.031 mW; extracted: stability 62.05 deg and pole ratio 4.47 at fast, settle 0.848 us
at slow, peak ratio 4.14 at fast, noise 188.8 uV, bias start-up 4.91 us at slow; cunsc_ota 7,044 um^2,
cunsc_bias 7,337 um^2. The tone run at slow (reltol 3e-5, 1,086 timepoints a cycle) ended last.

The fourth run (d06c2a3, nothing else beside it) is the first with the drawn OTA and bias extracted in every
bench of signoff/cunsc.toml: tone gain_1k_db -0.0855 / -0.0807 / -0.0885 and atten_4k2_db 45.939 / 45.685 /
45.931 at tt / slow / fast; step err_max_mv 0.720 / 0.681 / 1.063; psrr 57.76 dB; thd -66.29 dB; power
1.017 mW; stability 62.45 deg, pole ratio 4.456, peak ratio 4.143 (fast), settle 0.838 us (slow), noise
188.9 uV, start-up 4.73 us (slow), line sensitivity 0.207 %/V; mismatch (20 samples each) stability 61.04
deg, pole ratio 4.235, peak ratio 3.961, settle 0.924 us, start-up 3.17 us. Timepoints a cycle: tone 599.5 /
1,058 / 491.7, step 604.6 / 1,072 / 495.8, psrr 573.7, thd 620.6, power 413.8. The tone at slow ran at normal
priority beside thd and still ended last. In the startup bench, 16 of the 20 mismatch samples reached the
line-sensitivity sweep's operating point only by ngspice's transient fallback; the nodesets of commit 761a107
were meant to mend that, and the next run shows that they did not (below).

The run of b23bae8 (2.0 GHz machine) gave every figure given above for d06c2a3 unchanged, with the same timepoints a
cycle, at 2.2 to 2.4 times the wall time a cycle of d06c2a3. cunsc_ota's stab run at slow, on Magic's
full extraction at nice 5 beside the whole filter's 16 jobs, had not ended when its 30 minutes ran out; alone
on the idle machine a copy of the same deck took 4 min 22 s (pm_min_deg 65.09, pole_ratio_min 5.103). With
`klu` added to the copy's options it took 5 min 17 s, and the poles' operating point then came only by the
transient fallback (pole_ratio_min 4.975), so the block benches keep the sparse solver. A copy of the startup
deck of mismatch sample 2 took 1 min 41 s alone and 1 min 21 s with `klu`, the same fallback in both; not
adopted. The time-outs went up in commit 0017552 (signoff/cunsc_ota.toml, signoff/cunsc.toml,
signoff/cunsc_bias.toml). In the startup bench, 14 of the 20 mismatch samples still reached the
line-sensitivity sweep's first point only by ngspice's transient fallback, and their line figures spread from
-0.027 to 1.64 %/V (nominal tt, slow and fast: 0.193, 0.205 and 0.207 %/V, by source stepping). No row judges
the samples' line figures (line_sensitivity is a nominal row); the start-up figures come from the transient
before the sweep and are not touched. Open (signoff/pending, startup_line_samples; doc/failures.md).

The tone deck at tt of that run, copied and run alone on the idle 2.0 GHz machine: 1,109.8 s of analysis and
1,103.7 s of CPU (user + system) for 193.6 clock cycles, 5.73 s a cycle, 116,062 accepted timepoints (as in
CI) and 538,377 iterations. In CI the same run took 18.2 s a cycle at nice 5 beside about 20 other runs, and
its CPU time, read with ps 41 minutes in (13 min 26 s for 88.5 cycles, 9.1 s a cycle), was 1.6 times the lone
figure a cycle: under that load a cycle costs more CPU as well as more wall time. The whole run's CPU, 458.9
minutes, is 2.3 times that of d06c2a3 on the first machine.

The run of 1ae4f1e (the time-outs raised, the per-cycle figure renamed; decks unchanged) gave the same
table.md as b23bae8 in every figure and the same timepoints. It took 54.6 minutes and 394.4 CPU-minutes
against 64.7 and 458.9 for b23bae8, with nothing else beside either; the cause of the difference was not
found (the same decks, the same timepoints). Seconds a cycle: tone 15.6 / 15.7 / 14.7 at tt / slow / fast,
step 20.6 / 25.7 / 18.6, psrr 14.1, thd 9.47, power 45.3, 1.8 to 2.0 times those of d06c2a3. cunsc_ota's
spec checks took 2,044 s, its stab run at slow 27.5 minutes (the time-out had been 30, now 90). The
startup bench's mismatch samples fell back as in b23bae8 (14 of 20, the same line figures).

The run of 847d033 (docs, pending and a comment on top of 1ae4f1e) gave the same table.md again and took 61.0
minutes and 432.2 CPU-minutes; for its first 45 minutes one ngspice run at nice 19 shared the machine (the
startup trial below, about 2 CPU-minutes). So the same decks vary by about 12 % in time on this machine.

Startup deck of mismatch sample 2, run alone with the line sweep reversed (`dc Vdd1 3.65 2.65 -0.05`, from
the top, nearer the nodesets' state at VDD = 3.3 V): its first point converged by dynamic gmin stepping, with
no transient fallback, and read 0.1733 %/V (0.1777 with the fallback and the sweep upwards). One sample only;
not in the bench yet (signoff/pending, startup_line_samples).

## The timed model and the step bench against it (2026-12-25, extracted)

`signoff sim signoff/cunsc.toml model` (every corner and the 30 ripple samples, 21:38 UTC, 1.5 minutes wall,
7.9 CPU-minutes with up to eight runs at once beside two whole-filter runs):

| corner | gain_1k_db | atten_4k2_db | stop_min_db (at) | ripple_db | tau1..tau5 (ns) | peak currents (uA) |
|---|---|---|---|---|---|---|
| tt | -0.0790 | 45.935 | 35.879 (10.93 kHz) | 0.1782 | 70.3, 38.6, 91.6, 30.7, 34.5 | 48.3 / 70.1 |
| slow | -0.0792 | 45.966 | 35.879 | 0.1782 | 82.7, 36.9, 96.5, 38.1, 40.6 | 39.6 / 84.5 |
| fast | -0.0824 | 45.927 | 35.878 | 0.1792 | 58.4, 33.5, 77.1, 24.8, 28.4 | 50.1 / 54.2 |
| tt, 30 samples | -0.0996 to -0.0598 | 45.385 to 46.608 | 35.857 to 35.898 | 0.1774 to 0.1865 | | |

Each run takes about 23 s of CPU: 14 s for the settling and peak-current run of five OTAs, 4.6 s for the gain
run at nine levels, 3 s for the model in Icarus and 1 s for the figures. With a 10 ns maximum step in the settling run (adopted
after the CI run of a537bab) that run takes 4 s and a model run about 13 s; the figures at tt, slow and fast are unchanged to
their printed digits.

The planted fault tests/faults/bias_replica_source.patch, applied to a copy with the bias redrawn and
extracted (`make -B build/reduced/cunsc_bias.spice`), gave gain_1k_db -0.3229, -0.3481 and -0.3818 dB at slow,
tt and fast (the OTA's mid-range gain about 46 dB, peak currents 6 to 22 uA, ripple 0.65 to 0.77 dB). Two
slips tried before it moved too little: R_o of 8 um (a third) gave -0.1046 dB at slow (schematic), and R_o of
2.6 um gave -0.2075, -0.2488 and -0.3017 dB at slow, tt and fast (schematic).

The step bench at fast against the timed model (`signoff sim signoff/cunsc.toml step --corner fast`, 21:15
UTC, 7.8 minutes wall, 14.9 CPU-minutes, two whole-filter runs beside other work): err_max_mv 0.5528 at sample
95, against 1.063 mV for the same transistor runs against capgen's ideal ladder (CI, d06c2a3); 495.8
timepoints and 3.65 s a cycle.

## Solver settings at slow and tt, drawn core (2026-12-25)

`signoff sim signoff/cunsc.toml BENCH --corner C` on clones with benches/wfrun.tcl's settings changed, five to
eight ngspice runs at a time, 21:24 to 22:05 UTC. The settings before were reltol 3e-5 with the default chgtol
(1e-14) at slow, and reltol 3e-5 with chgtol 1e-13 at tt; the figures in brackets are CI's (d06c2a3).

| bench, corner | setting | result | timepoints a cycle | figures |
|---|---|---|---|---|
| tone, slow | chgtol 5e-14, reltol 3e-5 | ran, 5.00 s a cycle | 708 (1,058) | -0.0809 / 45.987 dB (-0.0807 / 45.69) |
| step, slow | chgtol 5e-14, reltol 3e-5 | the run without the step ran; the run with it stopped at 418.0 us and again early, ran at the third maximum step | | |
| tone, slow | chgtol 3e-14, reltol 3e-5 | ran, 5.40 s a cycle | 800 | -0.0769 / 45.508 dB |
| step, slow | chgtol 3e-14, reltol 3e-5 | both runs ran, 5.09 s a cycle | 808 (1,072) | 0.400 mV against the timed model |
| tone, slow | reltol 1e-5, default chgtol (a reference) | ran, 9.09 s a cycle | 1,488 | -0.0749 / 45.682 dB |
| tone, tt | chgtol 5e-14, reltol 1e-4 | ran, 3.38 s a cycle | 495 (600) | -0.0845 / 45.898 dB (-0.0855 / 45.94) |
| step, tt | chgtol 5e-14, reltol 1e-4 | the run with the step stopped at the first maximum step | | |

ngspice gives the same deck the same run, so a setting under which a CI deck ran runs in CI. Adopted in
benches/wfrun.tcl: chgtol 3e-14 with reltol 3e-5 at slow. tt keeps its setting. Against the reference run at
reltol 1e-5 the adopted setting reads atten_4k2 0.17 dB low at slow (45.508 against 45.682 dB) and gain_1k
0.002 dB low; the setting before read 45.69 dB and chgtol 5e-14 0.31 dB high. At 4.2 kHz the response lies
50 Hz below a transmission zero, where the solver's error weighs most; the row's margin is 11.5 dB.

## Clean-clone CI run of ed851cb (2026-12-25)

`git clone` of ed851cb into /tmp, `HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run`, 22:06 to 22:35 UTC
on 8 cores of an AMD EPYC (family 23, model 49, 2.25 GHz) under KVM: exit 0, 28.7 minutes, 11,539 s user and
56 s system (193.2 CPU-minutes). Beside it for its first five minutes ran the slow-corner reference tone run
of the section above (one ngspice); the full-length thd run was stopped (SIGSTOP) for the whole of it.

- cunsc_ota: SIGNOFF PASS (spec 827 s); cunsc_bias: SIGNOFF PASS (spec 452 s); cunsc: SIGNOFF OPEN, spec 42 of
  49 items (the seven rows of the clock chain and the logic as transistors stop at slow, as listed), faults 3
  of 3 caught in 34 s.
- Every block figure equals that of d06c2a3 (the decks did not change, and ngspice repeats a run). The model,
  logic and flow rows are new; tone and step at slow moved with the slow corner's chgtol (tr_gain_1k -0.0769
  dB, tr_atten_4k2 45.508 dB; step_match 0.400 mV against the timed model).
- Every whole-filter run ended in its first attempt.

## Clean-clone CI run of a537bab (2026-12-25)

As the run of ed851cb, 23:06 to 23:38 UTC, with nothing else on the machine: exit 0, 31.7 minutes, 12,763 s
user and 62 s system (213.8 CPU-minutes). cunsc_ota and cunsc_bias SIGNOFF PASS, cunsc SIGNOFF OPEN (42 of 49
spec items, the same seven pending rows), faults 3 of 3 in 42 s. values.csv equals that of ed851cb in every
figure. Every whole-filter run ended in its first attempt and took about 10 % longer a cycle (tone at tt 8.80
against 7.95 s, step at slow 12.7 against 11.5, thd 5.11 against 4.72); the commits between change a
measurement reader and the model's input checks, not a deck. The same decks thus vary by about 10 % in time
on this machine, as they did by 12 % on the 2.0 GHz one.

## Clean-clone CI run of 6c9a789 (2026-12-25)

As the run of a537bab, 23:42 to 00:14 UTC, alone on the machine: exit 0, 31.5 minutes, 12,628 s user and 59 s
system (211.4 CPU-minutes); the same verdicts, values.csv equal to a537bab's in every figure, faults 3 of 3
in 39 s. The model bench's settling run at a 10 ns maximum step saved about 10 CPU-s a model run (36 runs),
less than the machine's run-to-run spread. Seconds a cycle: tone 8.68 / 6.71 at tt / slow, step at slow
12.6, thd 5.15 (27.6 minutes of the run's 31.5).

## The tone at tt alone (2026-12-25, extracted)

`signoff sim signoff/cunsc.toml tone --corner tt` at 22:53 UTC with nothing else on the machine (8 cores of an
AMD EPYC, family 23, model 49, 2.25 GHz): 11.9 minutes wall, 11.8 CPU-minutes; 3.67 s a cycle, 599.5
timepoints a cycle, 4.64 iterations a point, one attempt; gain_1k_db -0.085472 and atten_4k2_db 45.939, as in
CI to every digit.

## Full-length thd and psrr (make thd-full, make psrr-full; 2026-12-25, schematic, tt)

The CI decks run to 1,000 clock cycles and fitted over the last 512 samples (benches/recorded.toml).

- thd-full (`make thd-full`, 21:14 to 22:52 UTC, stopped with SIGSTOP for the 29 minutes of the CI run above,
  one or two other ngspice runs beside it): thd_db -79.64 dB, one attempt, 628 timepoints and 5.80 s a cycle.
  The CI form (322 cycles, a 256-sample window right after the fade) reads -66.29 dB on the extracted core, so
  it reads the distortion about 13 dB high: what is left of the fade's transient in its short window is fitted
  partly as harmonics. Both meet the stretch limit of -60 dB.
- psrr-full: stopped with 'timestep too small' in all three attempts, at 1.811 ms (maximum step 60 ns),
  0.356 ms (53 ns) and 0.889 ms (47 ns); started 21:14 UTC. The CI form (226 cycles) runs in one attempt and
  reads 57.76 dB.

## The tone bench's window on the ideal ladder

`tclsh design/tone_window.tcl --t0 56.25e-6 --fade 0.2e-3 --stop 0.75625e-3 --n 128`, the tone bench's schedule
(194 clock cycles, the last 128 samples fitted) on capgen's ideal ladder: no error when the fit's modes equal
the ladder's. With the modes detuned by 0.1 % the fit is 0.003 dB off on gain_1k_db and 0.05 dB on
atten_4k2_db, by 1 % 0.03 dB and 1.1 dB. Without the modes in the fit the same window reads 3.5 dB and 27 dB
off.

## CI time and CPU by run (2026-12-25)

One ngspice thread a run; CPU is user plus system time of all of `.ci/run`'s processes on a clean clone with an
empty HOME.

- ed851cb, on 8 cores of an AMD EPYC of family 23, model 49, at 2.25 GHz under KVM: 28.7 minutes and 193.2
  CPU-minutes. For its first five minutes one more ngspice run (the slow-corner reference above) shared the
  machine.
- a537bab and 6c9a789, alone on the same machine: the same figures in 31.7 and 31.5 minutes and 213.8 and
  211.4 CPU-minutes, every whole-filter run about 10 % slower a cycle. That is over the aims of 30 minutes and
  200 CPU-minutes and inside the limit of 40 minutes. The wall time sits at the floor that the CPU sets (211
  CPU-minutes over 8 cores is 26 minutes), and the longest run, thd, takes 27 minutes of it.

Seconds of wall time a simulated clock cycle as the benches printed them in the run of ed851cb, all
whole-filter runs started together beside the block benches:

| bench | logic | clock cycles | runs | tt | slow | fast | timepoints a cycle (tt, slow, fast) |
|---|---|---|---|---|---|---|---|
| tone | Icarus | 194 | 3 | 7.95 | 6.28 | 7.35 | 599.5, 800.2, 491.7 |
| step | Icarus | 120 | 6 | 10.6 | 11.5 | 9.84 | 604.6, 808.0, 495.8 |
| psrr | Icarus | 226 | 1 | 7.27 | | | 573.7 |
| thd | Icarus | 322 | 1 | 4.72 | | | 620.6 |
| power | transistors | 32 | 1 | 25.7 | | | 413.8 |

The solver settings of those runs differ by corner (benches/wfrun.tcl), each the loosest that ran: with fast
transistors reltol 1e-4 and chgtol 5e-14, with typical ones 3e-5 and 1e-13, with slow ones 3e-5 and 3e-14
(since ed851cb; 1,070 timepoints a cycle before, at the default chgtol). The power run takes reltol 1e-5 and
chgtol 1e-13.

| commit | machine | wall | CPU (user + system) | verdicts |
|---|---|---|---|---|
| d06c2a3 | first | 29.2 min | 196.7 min | cunsc OPEN |
| 1f047e0 | 2.0 GHz | 59.6 min | 423.7 min | cunsc_ota PASS, cunsc_bias PASS, cunsc OPEN |
| ed851cb | 2.25 GHz | 28.7 min | 193.2 min | cunsc_ota PASS, cunsc_bias PASS, cunsc OPEN (model, logic and flow benches added) |
| a537bab | 2.25 GHz | 31.7 min | 213.8 min | the same verdicts and figures (a measurement reader shared, model input checks, docs) |
| 6c9a789 | 2.25 GHz | 31.5 min | 211.4 min | the same verdicts and figures (the model's settling run at a 10 ns maximum step, plot tests) |

The tone at tt alone on the 2.25 GHz machine took 3.67 s a cycle (599.5 timepoints, 11.9 minutes), so the aim
of 3 s a cycle on one idle core is missed (signoff/pending, ci_time). The per-cycle figures of ed851cb match
those of the first machine (tone at tt 7.95 against 8.31 s a cycle) and not the 2.0 GHz machine's (15.6). On a
machine of that speed CI would take about 55 minutes, an estimate from 28.7 minutes times the ratio of the
per-cycle figures (about 1.9).

`make` (capacitors, then tone and power at tt side by side) took about 12 minutes on the first machine. On the
2.0 GHz machine it was not timed; the tone run alone took 18.5 minutes there.

## Output offset and its drift, an estimate (make offset; 2026-12-26, extracted OTA and bias, tt)

This estimate takes OUT's offset from the OTAs' input offsets alone. We took 120 fixed-seed mismatch samples
of one OTA as a unity-gain follower at AGND (benches/offset.sp), biased by cunsc_bias, both as the reduced
extraction that signoff/cunsc.toml runs (build/reduced/ of 2026-12-25 20:44, not rebuilt). Each sample ran
at -40, 27 and 85 C (tt, VDD 3.3 V):
`signoff sim benches/offset.toml offset --corner tt --samples 120 -j 2 --out build/offset/signoff`, on b7e11a3
with the files of this estimate added. The row in benches/offset.toml sets the three temperatures, which
signoff gives the deck as `.temp`, and seeds 1 to 120 at each. A seed draws the same devices at every
temperature. For seeds 1, 2, 7 and 120 the mismatch parameters (delvto, factuo, w, l) of the input pair, the
nmos mirrors and a bias device printed the same at all three temperatures, and the offsets equal the runs'.

meas/offset.tcl refers each OTA's offset to OUT through capgen's DC gains (design/capgen_report.txt). Filter
sample j takes OTA sample (j + 23 k) mod 120 for OTA k = 0 to 4, so each filter sample has five different OTA
samples and no two have the same five.

| OTA | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| DC gain from its input offset to OUT | +3.841 | +1.743 | -2.933 | +1.333 | +1.511 |

| Figure | -40 C | 27 C | 85 C |
|---|---|---|---|
| OTA input offset, mean | 179 uV | 206 uV | 249 uV |
| OTA input offset, sigma | 2.05 mV | 2.15 mV | 2.22 mV |
| OUT offset, mean (estimate) | 0.98 mV | 1.13 mV | 1.37 mV |
| OUT offset, sigma (estimate) | 11.2 mV | 11.7 mV | 12.1 mV |

The drift of OUT's offset is taken per filter sample from -40 to 85 C (125 K). Its mean is +3.08 uV/K, its
sigma 12.2 uV/K, and the largest is -30.1 uV/K (filter sample 15). The steepest slope over either interval
(-40 to 27 C, 27 to 85 C) is -32.9 uV/K, in the same filter sample. The OTA's own drift has a sigma of
2.25 uV/K and reaches 5.38 uV/K.

- The sigma agrees with sqrt(sum G^2) = 5.52 times the OTA's sigma (11.9 mV at 27 C). The mean is sum G = 5.50
  times the OTA's mean, whose own standard error is about 0.2 mV (1.1 mV at OUT). Without mismatch the OTA
  reads 66, 85 and 122 uV at -40, 27 and 85 C (0.36, 0.47 and 0.67 mV at OUT).
- Left out: switch charge injection and clock feedthrough, the OTAs' finite gain, and the bias cell's share.
  Each OTA sample draws its own bias cell here, while in the filter one bias cell feeds all five.
- The earlier estimate in README.md (schematic, before the output-stage change) gave the same gain magnitudes
  with the opposite signs (-3.84, -1.74, +2.93, -1.33, -1.51). With the offset taken as out - inp of the
  follower, a positive offset raises virtual ground 5, and with v4 held its damped integrator settles at
  (1 + c5v4/c5d) times the offset, the same sign. tests/capgen.test checks the gains against a hand-derived
  case and a period-by-period run of the plate charges.
- 360 operating points took 1 min 25.5 s wall and 159 s CPU (154.5 user, 4.7 system), two at a time.

## Startup bench, line sweep from the top (2026-12-26, extracted OTA and bias)

benches/startup.sp sweeps VDD for the line sensitivity from 3.65 V down to 2.65 V, with itl2 = 100 for the
sweep and no nodesets. We ran it against the committed extraction (build/reduced/ of b7e11a3, the same files
as the 2026-12-25 20:44 build) and, for comparison, the deck before the change:
`signoff sim signoff/cunsc.toml startup --corner tt --samples 20 -j 2`, then the same with `--corner slow,fast`.
The bias was being redrawn in the working copy at the time, so the runs after the change ran in an export of
b7e11a3 with the new deck and meas/startup.tcl, whose rebuilt extraction matched the committed one byte for byte.

| sample | tt before | tt after | slow after | fast before | fast after | settle_us after, tt / slow / fast |
|---|---|---|---|---|---|---|
| nominal | 0.193 | 0.193 | 0.205 | 0.207 | 0.206 | 2.981 / 4.732 / 3.392 |
| 1 | 0.191 | 0.190 | 0.201 | 0.206 (fallback) | 0.206 | 2.885 / 5.043 / 3.467 |
| 2 | 0.178 (fallback) | 0.173 | 0.180 | 0.194 | 0.191 | 2.813 / 4.296 / 3.282 |
| 3 | 0.207 | 0.205 | 0.220 | 0.069 (fallback) | 0.222 | 2.906 / 5.223 / 3.369 |
| 4 | 0.171 (fallback) | 0.201 | 0.217 | 0.221 | 0.217 | 3.174 / 5.127 / 3.316 |
| 5 | 0.194 | 0.194 | 0.207 | 0.210 | 0.210 | 2.959 / 4.993 / 3.516 |
| 6 | 0.195 (fallback) | 0.195 | 0.209 | 0.211 | 0.211 | 3.128 / 5.397 / 3.369 |
| 7 | 0.185 | 0.183 | 0.194 | 0.200 | 0.200 | 2.826 / 4.791 / 3.498 |
| 8 | 0.249 (fallback) | 0.190 | 0.202 | 0.024 (fallback) | 0.207 | 3.069 / 4.947 / 3.300 |
| 9 | 0.101 (fallback) | 0.205 | 0.219 | 0.222 | 0.222 | 3.140 / 5.033 / 3.318 |
| 10 | 0.181 | 0.181 | 0.190 | stopped (0.203) | 0.199 | 2.671 / 4.380 / 3.485 |
| 11 | 1.261 (fallback) | 0.183 | 0.193 | 0.204 | 0.200 | 2.865 / 4.600 / 3.451 |
| 12 | 1.644 (fallback) | 0.199 | 0.212 | 0.513 (fallback) | stopped (0.216) | 3.039 / 5.291 / stopped |
| 13 | 0.442 (fallback) | 0.181 | 0.190 | 0.201 | 0.198 | 2.817 / 4.202 / 3.464 |
| 14 | 0.194 (fallback) | 0.189 | 0.201 | 0.205 | 0.205 | 3.115 / 4.786 / 3.233 |
| 15 | 0.067 (fallback) | 0.197 | 0.209 | 0.214 | 0.214 | 3.042 / 4.814 / 3.388 |
| 16 | -0.027 (fallback) | 0.181 | 0.190 | -0.017 (fallback) | 0.199 | 3.043 / 5.120 / 3.267 |
| 17 | 0.186 | 0.184 | 0.196 | 0.204 | 0.200 | 2.913 / 5.491 / 3.548 |
| 18 | 0.190 (fallback) | 0.179 | 0.188 | 0.200 | 0.196 | 2.774 / 4.768 / 3.461 |
| 19 | 0.190 (fallback) | 0.190 | 0.202 | 0.210 | 0.206 | 3.121 / 4.836 / 3.346 |
| 20 | 0.169 (fallback) | 0.188 | 0.199 | 0.204 | 0.204 | 2.956 / 4.903 / 3.405 |

line_pct_per_v in %/V. "fallback" marks a run whose log holds ngspice's transient fallback, and "stopped" a
run that stopped in the transient, which signoff gives no figure. ngspice went on to the sweep in such a run,
and the figure in parentheses is meas/startup.tcl's on its line.dat (neither fell back).

- Before the change 14 of 20 samples fell back at tt, none at slow and 5 of 19 at fast. After it no log holds
  the fallback, and the sweep's first point converged by dynamic gmin stepping in every run.
- After the change the samples read 0.173 to 0.205 %/V at tt (sigma 0.009), 0.180 to 0.220 at slow and 0.191
  to 0.222 at fast, around the nominal 0.193, 0.205 and 0.206. At slow, where nothing fell back before, the
  figures are unchanged to six digits.
- The nominal line figure at fast moved from 0.2070 to 0.2064 %/V. The two sweeps end in states whose
  currents differ by up to 6 ppm from 3.05 to 3.6 V, and the difference over 0.9 V magnifies that.
- settle_us at tt, slow and fast (2.981, 4.732 and 3.392 us) is unchanged to eight digits, and the rows
  startup and line_sensitivity are met. Without the nodesets the operating point at t = 0 converges without
  gmin stepping, which moves the samples' transients slightly (settle_us by at most 23 ps).
- Fast sample 12 stopped with 'timestep too small' at 0.489 ms of the 1 ms ramp (node vcn2). Before the
  change sample 10 stopped the same way at 0.481 ms and sample 12 ran, so the stop moved with the transient's
  start. The startup_mismatch row runs at tt only.
- Wall and CPU time (user + system): tt 8.5 and 16.2 minutes (12.1 and 23.0 before, when each fallback cost
  about 20 s), slow and fast 25.2 and 50.2 minutes (25.5 and 50.5 before), two runs at a time.

## Supply-valid threshold: por and dips benches (2026-12-26)

The threshold was sized on the schematic cell with quasi-static ramps (0.03 V/ms, bias cell alone, nominal):

| | -40 C | 27 C | 85 C |
|---|---|---|---|
| V_on, tt | 2.5955 V | 2.5917 V | 2.5947 V |
| V_on, slow (ss, wcs) | 2.5805 V | | 2.5793 V |
| V_on, fast (ff, bcs) | 2.6108 V | | 2.6119 V |

V_off sits 97 to 99 mV lower in each. Ten tt mismatch samples spread V_on from 2.540 to 2.659 V (about 37 mV a
sigma). The supply-valid parts add 2.24 uA at tt, 3.0 uA at fast and 1.6 uA at slow to the bias cell's supply
current (operating point at the corner's VDD, schematic).

`signoff sim signoff/cunsc.toml por --corner C --samples 0 -j 1` on commit 5bf96e8 with the extracted cells
(make layout reduced), CPU of all processes (a child-subreaper wrapper, as /usr/bin/time misses the ngspice
runs that the command starts in the background):

| corner | V_on | V_off | hyst | edges up, down | work_v | V_on margin | V_off margin | follower runs | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.5917 V | 2.4933 V | 98.4 mV | 1, 1 | 1.875 V | 0.717 V | 0.618 V | 10 | 36 s |
| slow | 2.5802 V | 2.4820 V | 98.2 mV | 1, 1 | 2.000 V | 0.580 V | 0.482 V | 9 | 31 s |
| fast | 2.6123 V | 2.5143 V | 98.1 mV | 1, 1 | 1.825 V | 0.787 V | 0.689 V | 14 | 35 s |

With 20 us follower runs (the bench's first form, schematic) work_v read the same at tt and 1.800 V at fast, so
the 6 us runs read 25 mV high at fast at most, which only lowers the margins. 20 samples each at slow and fast
(extracted, before the ramp decks had their retries): every row met in 19 of 20, and slow sample 11 and fast
sample 16 stopped at the pnp ('timestep too small'). Slow sample 11 then ran in its second attempt: V_on 2.5562
V, V_off 2.4592 V, work_v 1.975 V.

The planted fault tests/faults/bias_hyst_gate.patch (the hysteresis switch's gate on vdd), on a patched clone
with its bias cell redrawn and extracted: V_on = V_off = 2.5917 V, hyst 0.07 mV, so the hyst row fails at tt.
The edges rows still read 1 and 1, because the timer filters the ripple.

The dips bench (`signoff sim ... dips --corner C --schematic`, the cell as committed in 104a964):

| corner | logic | misses | recounts | dips with a recount | CPU |
|---|---|---|---|---|---|
| tt | gate netlist in Icarus (the transistor run stopped at 186.7 us, at the pnp) | 0 | 3 | 2.0 V for 1 us and 10 us, 1.2 V for 1 us | 103 s |
| slow | gate netlist in Icarus (the transistor run stopped at 17.58 us, node vdd) | 0 | 3 | the same | about 60 s |
| fast | kit-cell transistors | 0 | 3 | the same | 180 s |

The 10 ns and 100 ns dips leave bias_ok high (the comparator takes about 0.7 us), and after a 1 us or 10 us
dip bias_ok stays low for 6 to 15 us and READY returns after a full count of 8.

## Clean-clone CI runs of 2026-12-26

Three clean-clone runs of `.ci/run` were made on the 2.25 GHz machine (8 cores), under a child-subreaper
wrapper that counts the CPU of every process CI starts. The earlier CPU figures of this file came from
/usr/bin/time, which misses the ngspice runs that the command benches start in the background, so they
undercount.

- 0201f2e: stopped by hand after 28 minutes. The tone at tt had stopped at the bias cell's pnp in all three
  attempts (257.8 us, 4.92 us, 4.91 us), so the run could not be green. Its cunsc_bias configuration was not
  stopped with it and ran on beside the next run for about 35 minutes.
- 7863744 (vntol 1e-7 in every configuration): no whole-filter run needed more than its second attempt (step at
  tt), the por bench retried one ramp (fast sample 3) and the dips bench ran the logic in Icarus at slow and
  fast. cunsc_ota SIGNOFF PASS. cunsc failed on stability_mismatch alone (59.89 deg at fast sample 12), the
  other failures standing in pending. The cunsc_bias configuration started only after cunsc_ota's, and its
  slow start-up run on the full extraction was still running at 43 minutes, when the run was stopped. The
  figures of the README and the datasheet are this run's cunsc figures, which 55a249a repeats.
- 55a249a (pending stability_mismatch; cunsc_bias.toml beside cunsc.toml from the start): 41.4 minutes and 282.3 CPU-minutes. Green: cunsc_ota and cunsc_bias SIGNOFF PASS, cunsc SIGNOFF OPEN with only pending rows failing, 5 planted faults caught, the cunsc figures equal to 7863744's (531 values). The por and dips benches and the por samples ran beside every whole-filter run, so the machine held 20 or more runnable simulations for most of the run, and the cunsc_bias configuration's slow start-up run (about 24 minutes) ran beside them. This is over the aims of 30 minutes and 200 CPU-minutes, and over the limit of 40 minutes.

## Not run

- Power-up with the count of 8: both VDD-first cases at slow stopped (three maximum steps each), as did every
  1 ms ramp (three recorded attempts each: ddfirst_1ms_en1 and _en0 with the count of 32, vddfirst_1ms_en1
  and _en0 with the count of 8). So the plan's figure "time
  from READY to bias within 2 %" on a slow VDD ramp has no run, and neither has READY's level in a 1 ms ramp
  (doc/failures.md: bias_ok rises near VDD = 1.0 V there).
- `make powerup` as one call over all eight cases: not run; the cases ran one or two at a time through
  POWERUP_CASES.
- The full-range step at tt and fast, and from a settled -0.8 V start (the ideal ladder's figure only).


## The whole filter through V_on (make von-ramp; 2026-12-26, schematic)

Review row R18 asks for the whole filter taken through the supply-valid threshold at every corner. The bench
(benches/von_ramp.tcl, with the harness of benches/powerup.tcl) starts at VDD = 2.1 V, just above work_v, with
VDDD, EN and CLK up and IN at AGND + 0.3 V. Each integrating capacitor starts at 0.9 V, with the sign
alternating from stage to stage (`.ic` on xdut.v1..v4 and OUT against xdut.vg1..vg5). After 10 us VDD ramps at
3 V/ms to the corner's value, with AGND (VDD/2) and IN following. A second run has VDD at the corner's value from
t = 0 and EN up at 5 us, with the same input. meas/von_ramp.tcl reads bias_ok and READY, the five integrators at
READY's rise, and OUT - AGND of both runs at the end of each output phase (20 ns before p2e falls), aligned on
READY. The window is the first 16 output phases after VDD is final.

    make von-ramp CORNER=C OUT=build/recorded/von_C

The spice/ files are those of commit 104a964 (the runs used the working tree just before that commit, and
the same files). Each run used one ngspice thread, two runs at a time beside up to four other ngspice runs
(load 5 to 7 on 8 cores).

| figure | tt | fast | slow |
|---|---|---|---|
| V_on (por bench), V | 2.59 | 2.61 | 2.58 |
| VDD at bias_ok's rise, V | 2.619 | 2.632 | stopped |
| VDD at READY's rise, V | 2.726 | 2.749 | |
| READY's rises, all above V_on | 1, yes | 1, yes | |
| largest \|output - AGND\| at READY (stage) | 0.044 mV (1) | 0.188 mV (5) | |
| largest capacitor voltage at READY (stage) | 0.024 mV (3) | 0.023 mV (3) | |
| window after VDD is final | 410.1 to 468.7 us | 511.7 to 570.3 us | |
| largest OUT difference in the window | 2.43 mV | 7.44 mV | |
| largest OUT difference from READY until VDD is final | 3.76 mV | 7.82 mV | |
| OUT - AGND of the clean run at the window's end | 379 mV | 419 mV | |

- The reset clears the 0.9 V on every capacitor within a few microseconds of the start (at 1 us the largest
  reads 3.9 mV at tt and 0.25 mV at fast), and every integrator is within 0.19 mV of AGND at READY. READY rises once, 0.13 to 0.14 V
  above V_on.
- OUT does not meet the 1 mV against the clean start at tt or fast. The difference is 0.04 to 0.23 mV at
  READY. It then grows while VDD is still ramping and the filter runs (to -3.7 mV at tt and -7.8 mV at fast,
  always negative), and only starts to decay after VDD is final (at fast -7.5 mV at 508 us, -3.8 mV at
  578 us). It is therefore built up while AGND and VDD move under the running filter, not left by the reset.
  Which path carries it (the parasitics of the virtual grounds to VSS against the AGND ramp, or the OTAs'
  offset against VDD) was not separated by these runs.
- At slow no run reached bias_ok's release. A clean run at slow ran to the end (639.6 s analysis, 51,635
  timepoints) but has nothing to compare with.

Attempts (each stop is ngspice's 'timestep too small'; the stop is the last point of the run's record):

| corner | run | attempt | result |
|---|---|---|---|
| tt | ramp | transistor logic, 60 ns | ran, 768.2 s analysis, 67,700 timepoints |
| tt | clean | transistor logic, 60 ns | ran, 814.2 s, 71,207 timepoints |
| fast | ramp | transistor logic, 60 ns | stopped at 208.99 us, VDD 2.697 V, bias_ok up, READY low (trouble with the pnp xdut.xbias.xqr), 133 s wall |
| fast | ramp | transistor logic, 20 ns | ran, 1150.9 s, 103,780 timepoints |
| fast | clean | transistor logic, 60 ns | ran, 982.2 s, 88,476 timepoints |
| slow | ramp | transistor logic, 60 ns | stopped at 182.74 us, VDD 2.618 V (the pnp xdut.xbias.xqr), 83 s wall |
| slow | ramp | transistor logic, 20 ns | stopped at 182.75 us, VDD 2.618 V (node vdd), 121 s wall |
| slow | ramp | logic in Icarus, 60 ns | stopped at 1.56 us, VDD 2.100 V at the end of the supplies' 1 us ramp from 0 V (the pnp xdut.xbias.xqr), 10 s wall |

The first run at fast stopped 65 mV above bias_ok's rise (2.632 V in the run that ended), before READY. Both
transistor runs at slow stopped 38 mV above slow's V_on, about where bias_ok is due. The stops fall in the
threshold's pnp branch or on VDD, as in the 1 ms power-up cases below.
`signoff sim` took 13 min 48 s wall and 1,585 CPU-s at tt, 35 min 56 s and 2,287 CPU-s at fast (the second
attempt waited for the clean run), and 12 min 57 s and 850 CPU-s at slow.

## The 1 ms power-up cases with the supply-valid threshold (2026-12-26, tt, schematic)

The four 1 ms cases of benches/powerup.tcl ran again with the new bias cell (spice/ as in 104a964), one at a
time:

    POWERUP_CASES="CASE ..." POWERUP_JOBS=1 [POWERUP_TMAX=20n] signoff sim benches/recorded.toml powerup \
        --corner tt --out build/recorded/DIR

| case | maximum step | stop (us) | VDD at the stop (V) | VDDD (V) | largest READY (V) | wall (s) |
|---|---|---|---|---|---|---|
| ddfirst_1ms_en1 | 60 ns | 525.79 | 1.570 | 1.20 | 1.4e-7 | 242 |
| ddfirst_1ms_en1 | 20 ns | 526.35 | 1.572 | 1.20 | | 328 |
| ddfirst_1ms_en0 | 60 ns | 513.52 | 1.530 | 1.20 | 1.4e-7 | 224 |
| vddfirst_1ms_en1 | 60 ns | 477.12 | 1.558 | 0 | 1.4e-5 | 98 |
| vddfirst_1ms_en1 | 20 ns | 481.37 | 1.572 | 0 | | 186 |
| vddfirst_1ms_en0 | 60 ns | 477.12 | 1.558 | 0 | 1.4e-5 | 110 |

Every case still stops with 'timestep too small' near VDD = 1.55 V, which is the region of the earlier
records (1.50 to 1.58 V). Now the trouble is at the threshold's pnp (xdut.xbias.xqr), where it used to be at
node vdd. So no 1 ms ramp reaches V_on, and READY against VDD on a 1 ms ramp has no figure. What the runs do
show: with VDDD up and EN high (ddfirst_1ms_en1), READY stays below 0.2 uV up to 1.57 V. Before the
threshold, bias_ok rose near 1.0 V and READY followed near 1.1 V (R18). The reference is within 0.5 % of
its final value at the stop (0.0643 V across xdut.xbias.nr), and OUT stands 0.25 to 0.30 V above AGND there,
as in the earlier records. The whole filter from 2.1 V through V_on is the section above.

## Power over the corners (2026-12-26, schematic)

The power bench of signoff/cunsc.toml (benches/power.sp with meas/power.tcl, 62.5 to 125 us averaged, IN at
AGND) as recorded runs, spice/ as in 104a964:

    make power-corner CORNER=C OUT=build/recorded/power_C [LOGIC=icarus]

| corner | logic | VDD (mW) | VDDD (uW) | total (mW) | I(VDD) (mA) | I(VDDD) (uA) | wall |
|---|---|---|---|---|---|---|---|
| tt (3.3 V, 1.2 V) | transistors | 1.0378 | 0.048 | 1.0379 | 0.314 | 0.040 | 2 min 58 s |
| fast (3.6 V, 1.32 V) | transistors | 1.5129 | 0.360 | 1.5133 | 0.420 | 0.273 | 3 min 4 s |
| slow (3.0 V, 1.08 V) | Icarus | 0.6780 | | 0.678 | 0.226 | (fast's 0.273 at most) | 3 min 18 s |

- At slow the transistor logic stopped in all three attempts (19.53 us at 60 ns and 53 ns, 7.81 us at 47 ns;
  node vdd or the pnp xdut.xbias.xqr), so the logic ran in Icarus (`power_icarus` in benches/recorded.toml).
  There VDDD feeds only the bridges, so its 3.2 nW is not the chip's. We count VDDD at slow as at most the
  fast run's figure, since leakage is highest at ff and 85 C.
- The tt figure is 7 uW above the earlier 1.031 mW (chgtol run of 2026-12-25, old bias cell), which is about
  what the threshold's divider, pnp branch and comparator draw.
- At fast the total of 1.513 mW is over the 1.5 mW of the power row. The row is checked at tt only.

Supply current for the datasheet (filter running at 256 kHz, schematic): I(VDD) 0.23 mA (slow, 3.0 V),
0.31 mA (tt, 3.3 V), 0.42 mA (fast, 3.6 V); I(VDDD) 0.04 uA at tt, at most 0.27 uA (fast).
