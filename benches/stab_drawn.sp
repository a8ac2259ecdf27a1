cunsc_ota loop gain in every integrator and phase, on the extracted OTA (loop broken at the OTA output)
* drawn wiring, no allowance
.param c_side = 0 c_mirror = 0 c_pm = 0
.include $ROOT/benches/stab_body.inc
