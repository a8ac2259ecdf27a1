cunsc_ota loop gain in every integrator and phase, with the layout allowance (loop broken at the OTA output)
* LAYOUT ALLOWANCE
* Fixed capacitors, because the kit's cparasitic takes 10 % off at fast. na and nb go to ground, since 25 fF of
* antiphase coupling would count double in differential mode and not at all in common mode.
.param c_side = 25f c_mirror = 20f c_pm = 10f
.include $ROOT/benches/stab_body.inc
