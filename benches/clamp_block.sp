clamp block bench
* ==============================================================================
* clamp_block.sp   vdd18 trip, hold behaviour and clamp current
* ==============================================================================

.include ../design/clamp.sp

.param ramp = {10u*vdd/1.62}

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
* 0 to 5 us       vdd18 at 0 V
* 5 us            vdd18 ramps at 1.62 V per 10 us, PD low
* 25 to 30 us     PD high
* 32 us           vdd18 drops to 0 V in 1 us
* 35 us           vdd18 ramps at 1.62 V per 10 us, PD following the rail
* 50 us           PD low
* 52 to 1052 us   slow fall of vdd18, then slow rise to 2052 us
Vdd18  vdd18  0  PWL(0 0 5u 0 {5u+ramp} {vdd} 32u {vdd} 33u 0 35u 0 {35u+ramp} {vdd}
+                    52u {vdd} 1052u 0 2052u {vdd})
Vddh   vddh   0  {vddh}

Vpd    pd_src 0  PWL(0 0 25u 0 25.001u {vdd} 30u {vdd} 30.001u 0 35u 0 {35u+ramp} {vdd}
+                    50u {vdd} 50.001u 0)
Rpd    pd_src pd 1k

* ------------------------------------------------------------------------------
* Clamp and its load
* ------------------------------------------------------------------------------
Xdut   pd vdd18 vddh 0 hold hold_b spanstep_clamp

* five drivers' gates and 400 um of wire on each output
Chold  hold   0  70f
Choldb hold_b 0  90f

.tran 10n 2055u 0 100n

* Gear integration, because the trapezoidal rule rings on the supply current
* during the slow ramps.
.options method=gear

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.control
run
let railh  = v(vddh)[0]
let half   = railh/2
let idd    = -(i(vdd18) + i(vddh))

* trip of the detector on the slow ramps, PD low
meas tran trip_fall_v     find v(vdd18) when v(xdut.ok)=$&half fall=1 td=52u
meas tran trip_rise_v     find v(vdd18) when v(xdut.ok)=$&half rise=1 td=1052u
meas tran t_release_slow when v(hold)=$&half fall=1 td=1052u
meas tran release_slow_v  find v(vdd18) at=$&t_release_slow
let hysteresis_mv = (trip_rise_v - trip_fall_v)*1e3

* hold must not chatter once it has switched on a slow ramp
meas tran t_assert_slow when v(hold)=$&half rise=1 td=52u
let after_assert  = t_assert_slow + 1u
let after_release = t_release_slow + 1u
meas tran hold_min_slow_v  min v(hold) from=$&after_assert to=1052u
meas tran hold_max_slow_v max v(hold) from=$&after_release to=2055u

* hold through the 10 us ramps, PD low, then PD following the rail
meas tran t_release_ramp when v(hold)=$&half fall=1 td=5u
meas tran release_ramp_v  find v(vdd18) at=$&t_release_ramp
meas tran hold_min_ramp_pd_v min v(hold) from=35u to=50u
meas tran hold_pd_high_v  find v(hold) at=29u
meas tran hold_pd_low_v   find v(hold) at=24u
meas tran hold_b_pd_low_v find v(hold_b) at=24u
meas tran hold_off_v      find v(hold) at=4u
meas tran hold_b_off_v    find v(hold_b) at=4u

* assertion delay when vdd18 is lost
meas tran t_loss          trig v(vdd18) val=0.9 fall=1 td=32u targ v(hold) val=$&half rise=1 td=32u
let detect_delay_ns = t_loss*1e9

* static current, vdd18 on, PD high, vdd18 at 0 V
meas tran i_on  avg idd from=22u to=25u
meas tran i_pd  avg idd from=28u to=30u
meas tran i_off avg idd from=3u  to=5u
let idd_vdd18_on_na  = i_on*1e9
let idd_pd_high_na   = i_pd*1e9
let idd_vdd18_off_na = i_off*1e9

print hysteresis_mv detect_delay_ns idd_vdd18_on_na idd_pd_high_na idd_vdd18_off_na
.endc

.end
