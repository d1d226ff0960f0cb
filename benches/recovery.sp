* laibex recovery: output held by settle and released, after an electrode step and at power-up
.include ../circuits/laibex_channel.spice
.include fixture.spice

* Two channels share the run: the first takes an electrode step and then a
* settle pulse, the second powers up with settle held.

* STEP CASE
Vdd vdd 0 {vdd}
Vvcm vcm_source 0 0.65
Vbody body 0 0.65
* The step comes after the operating point, so C1 must take it through the
* settle switches.
Vsignal_p sig_p body dc 0 pwl(0 0 1m 0 1.01m 0.3)
Vsignal_n sig_n body dc 0
* 1 ms pulse from 2 ms, 100 ns edges
Vsettle settle_source 0 dc 0 pwl(0 0 2m 0 2.0001m {vdd} 3m {vdd} 3.0001m 0)

xfixture sig_p sig_n inp inn vcm_source vcm settle_source settle out 0 laibex_fixture
xdut inp inn out vcm settle vdd 0 laibex_channel

* POWER-UP CASE
* Supply and settle ramp together in 10 us, and settle falls at 1 ms. The
* supply is off at the operating point, where two channels on the ill-conditioned
* strings would not converge at 0 C.
Vdd_ramp vdd_ramp 0 dc 0 pwl(0 0 10u {vdd})
Vvcm_ramp vcm_source_ramp 0 0.65
Vbody_ramp body_ramp 0 0.65
Vsignal_p_ramp sig_p_ramp body_ramp 0
Vsignal_n_ramp sig_n_ramp body_ramp 0
Vsettle_ramp settle_source_ramp 0 dc 0 pwl(0 0 10u {vdd} 1m {vdd} 1.0001m 0)

xfixture_ramp sig_p_ramp sig_n_ramp inp_ramp inn_ramp vcm_source_ramp vcm_ramp settle_source_ramp settle_ramp
+ out_ramp 0 laibex_fixture
xdut_ramp inp_ramp inn_ramp out_ramp vcm_ramp settle_ramp vdd_ramp 0 laibex_channel

.control
op
let idd_ua = -i(vdd)*1e6
let sum_offset_mv = (v(xdut.sum_p) - v(vcm))*1e3
let out_offset_mv = (v(out) - v(vcm))*1e3
echo "idd_ua = $&idd_ua"
echo "sum_offset_mv = $&sum_offset_mv"
echo "out_offset_mv = $&out_offset_mv"

* The transient solves its own operating point, where the power-up channel's
* supply is still at zero.
save out vcm settle out_ramp vcm_ramp xdut.sum_p xdut.sum_n
tran 10u 40m 0 10u
let error_mv = abs(v(out) - v(vcm))*1e3
let error_ramp_mv = abs(v(out_ramp) - v(vcm_ramp))*1e3

* HELD, FROM 100 US INTO THE PULSE
meas tran step_held_mv max error_mv from=2.1m to=3m
meas tran powerup_held_mv max error_ramp_mv from=0.1m to=1m

* RELEASED, FROM 1 MS AFTER THE FALLING EDGE TO THE END
meas tran step_release_mv max error_mv from=4m to=40m
meas tran powerup_release_mv max error_ramp_mv from=2m to=40m

* summing nodes at the end of the pulse, after C1 took the step
let step_sum_p_mv = (v(xdut.sum_p) - v(vcm))*1e3
let step_sum_n_mv = (v(xdut.sum_n) - v(vcm))*1e3
meas tran step_sum_p_held_mv find step_sum_p_mv at=3m
meas tran step_sum_n_held_mv find step_sum_n_mv at=3m

* signed output at 1 ms after release and at the end
let step_out_mv = (v(out) - v(vcm))*1e3
let powerup_out_mv = (v(out_ramp) - v(vcm_ramp))*1e3
meas tran step_out_1ms_mv find step_out_mv at=4m
meas tran step_out_end_mv find step_out_mv at=40m
meas tran powerup_out_1ms_mv find powerup_out_mv at=2m
meas tran powerup_out_end_mv find powerup_out_mv at=40m

* for the datasheet plots
wrdata recovery_wave.txt step_out_mv v(settle)
.endc
.end
