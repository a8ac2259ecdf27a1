cunsc_ota loop gain in every integrator and phase, with the layout allowance (loop broken at the OTA output)
* ---- layout allowance ----
* Fixed capacitors at every corner, not the kit's cparasitic, which takes 10 % off at fast. na and nb go to
* ground: the same 25 fF as antiphase coupling would count double in differential mode and not at all in
* common mode.
.param c_side = 25f c_mirror = 20f c_pm = 10f
.include $ROOT/benches/stab_body.inc
