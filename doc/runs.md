# Recorded runs kept outside CI

The whole-filter runs that CI does not carry (architecture, section 6: power-up, full-range step), with what
was run, when, at which corner, what it printed, and what failed. Every figure here is from the schematic
(no block is drawn yet) and names the run that made it.

How they run: `make powerup` and `make fullstep` call `signoff sim signoff/dev_h3.toml BENCH --corner C`
(the configuration lists the same cells as signoff/cunsc.toml and includes the locked limits; gear with
reltol 1e-4). `make powerup` runs every power-up case at tt unless told otherwise (`CORNER=...`,
`POWERUP_CASES="..."` for a subset, `POWERUP_JOBS=1` for one ngspice at a time, `POWERUP_TMAX=20n` for the
maximum step); `make fullstep` runs at slow. One thread each; ngspice 45. Wall times below were taken on a
machine shared with other whole-filter runs (load 8 to 10 on 8 cores), so they are longer than the CPU
alone would give; ngspice's own analysis time is given beside them.

## Power-up (benches/powerup.tcl, plan R4)

The bench writes one deck a case. Its harness is benches/wf_common.inc's, written out in the deck because
that file starts from the operating point with both supplies up: the same source impedances (VDD through
1 Ohm, VDDD through 5 Ohm, 1 nF at each pin; AGND from its own source through 100 Ohm; IN through 1 kOhm;
CLK and EN through 100 Ohm with 2 ns edges) and the same next-stage load. What differs: the supply sources
follow the case's schedule from 0 V, and the sources that the chip draws from a supply follow that supply
(AGND and IN at half the VDD source, the next stage's switch drives at the VDD source, CLK and EN at the
VDDD source). Bias is the reference current, read as the voltage across the core's source resistor
(xdut.xbias.nr); "bias within 2 %" is the last time it is more than 2 % from the run's final value.

| case | VDD | VDDD | EN |
|---|---|---|---|
| ddfirst_1us_en1 | 0 V for 1 ms, then up in 1 us | up from the start | high |
| ddfirst_1ms_en1 | 0 V for 50 us, then up in 1 ms | up from the start | high |
| ddfirst_1us_en0 | 0 V for 1 ms, then up in 1 us | up from the start | low |
| vddfirst_1us_en1 | up in 1 us from 5 us | up in 1 us from 200 us | high (with VDDD) |
| vddfirst_1us_en0 | up in 1 us from 5 us | up in 1 us from 200 us | low |
| ddfirst_1ms_en0, vddfirst_1ms_en1, vddfirst_1ms_en0 | as above with 1 ms ramps (VDDD from 1.1 ms) | | |

Each run ends 40 clock periods after the later supply is up.

@POWERUP@

## Full-range step (benches/fullstep.sp, plan R5)

The whole-filter harness as is (benches/wf_common.inc: from the operating point with both supplies up, EN
high at 5 us). IN stands at AGND - 0.8 V from the start and steps to AGND + 0.8 V at 60.25 clock periods
(235.35 us), about 25 periods after READY; the run ends at 630.08 us, 101 periods after the step. A settled
start at -0.8 V would need hundreds of periods (the slowest mode rings for about 150 periods a time
constant); on the ideal ladder (model/cunsc_step_ideal.txt, superposition of the -0.8 V step at READY and
the +1.6 V step 24 periods later) this schedule peaks at AGND + 1.11 V, against AGND + 1.09 V from a
settled -0.8 V, so it is at least as hard on the OTAs' range as the plan's case. OUT and the four inner
integrator outputs are judged against the OTA's range, 0.4 V to VDD - 0.4 V (2.6 V at slow).

@FULLSTEP@

## Not run

@NOTRUN@
