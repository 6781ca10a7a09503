* tank noise estimate, a held gaussian current across tp-tn
* .noise of the tank at 7 to 9 GHz referred to a current across tp-tn gives 1.1e-11 A/rtHz (coil, pair,
* varactors, buffers); a value held for ts has a one-sided density 2 rms^2 ts, so rms = 1.1e-11/sqrt(2*10p).
.param tank_noise_step=10p
.param tank_noise_rms=2.5u
.param noise_scale=1
