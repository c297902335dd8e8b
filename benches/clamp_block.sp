clamp block bench
* ==============================================================================
* clamp_block.sp   vdd18 trip, hold behaviour and clamp current
* ==============================================================================

.include ../design/clamp.sp

.param ramp = {10u*vdd/1.62}

* The slow ramps pass 0.9 V, the least trip of the detector, and 1.62 V, the
* least valid vdd18, at these times.
.csparam slow_fall_low   = {52u + 1000u*(1 - 0.9/vdd)}
.csparam slow_rise_low   = {1052u + 1000u*0.9/vdd}
.csparam slow_fall_valid = {52u + 1000u*(1 - 1.62/vdd)}
.csparam slow_rise_valid = {1052u + 1000u*1.62/vdd}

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
* Each crossing time starts at -1 and is used only once found, because a
* measure that finds no crossing keeps the value that the vector had before.
* The hold figures are extremes over fixed windows and always have a value.
* compose reads "1 -1" as a subtraction, so each value is in parentheses.
.control
run
let railh  = v(vddh)[0]
let half   = railh/2
let idd    = -(i(vdd18) + i(vddh))

* hold and hold_b as one level, 1 when asserted and -1 when released
let state = (v(hold) - v(hold_b))/railh

* asserted: vdd18 under 0.9 V, PD high, vdd18 lost with PD following it
meas tran asserted_off  min state from=0     to=10.5u
meas tran asserted_pd   min state from=25.1u to=30u
meas tran asserted_lost min state from=34u   to=50u
meas tran asserted_slow min state from=$&slow_fall_low to=$&slow_rise_low
compose asserted values ($&asserted_off) ($&asserted_pd) ($&asserted_lost) ($&asserted_slow)
let hold_asserted_least = vecmin(asserted)

* released: vdd18 at 1.62 V or above, PD low
meas tran released_ramp max state from=18u   to=25u
meas tran released_pd   max state from=30.5u to=32u
meas tran released_fall max state from=50.5u to=$&slow_fall_valid
meas tran released_rise max state from=$&slow_rise_valid to=2055u
compose released values ($&released_ramp) ($&released_pd) ($&released_fall) ($&released_rise)
let hold_released_least = -vecmax(released)

* trip of the detector on the slow ramps, PD low
let trip_fall_v = -1
let trip_rise_v = -1
meas tran trip_fall_v find v(vdd18) when v(xdut.ok)=$&half fall=1 td=52u
meas tran trip_rise_v find v(vdd18) when v(xdut.ok)=$&half rise=1 td=1052u
if trip_fall_v > 0 and trip_rise_v > 0
  let hysteresis_mv = (trip_rise_v - trip_fall_v)*1e3
  print hysteresis_mv
end

* hold must switch once on each ramp. A pulse near the trip shows as a second
* crossing: a rise before PD goes high at 25 us after the 10 us ramp, a fall
* before the slow rise, or a second rise after the slow fall.
let t_ramp_rise1 = -1
let t_slow_fall1 = -1
let t_slow_rise2 = -1
meas tran t_ramp_rise1 when v(hold)=$&half rise=1 td=5u
meas tran t_slow_fall1 when v(hold)=$&half fall=1 td=52u
meas tran t_slow_rise2 when v(hold)=$&half rise=2 td=52u
let hold_pulses = 0
if t_ramp_rise1 > 0 and t_ramp_rise1 < 25u
  let hold_pulses = hold_pulses + 1
end
if t_slow_fall1 > 0 and t_slow_fall1 < 1052u
  let hold_pulses = hold_pulses + 1
end
if t_slow_rise2 > 0
  let hold_pulses = hold_pulses + 1
end
print hold_pulses

* hold must stay where it switched on a slow ramp
let t_assert_slow = -1
let t_release_slow = -1
meas tran t_assert_slow  when v(hold)=$&half rise=1 td=52u
meas tran t_release_slow when v(hold)=$&half fall=1 td=1052u
if t_assert_slow > 0
  let after_assert = t_assert_slow + 1u
  meas tran hold_min_slow_v min v(hold) from=$&after_assert to=1052u
end
if t_release_slow > 0
  let after_release = t_release_slow + 1u
  meas tran release_slow_v  find v(vdd18) at=$&t_release_slow
  meas tran hold_max_slow_v max v(hold) from=$&after_release to=2055u
end

* release on the 10 us ramp, PD low
let t_release_ramp = -1
meas tran t_release_ramp when v(hold)=$&half fall=1 td=5u
if t_release_ramp > 0
  meas tran release_ramp_v find v(vdd18) at=$&t_release_ramp
end

* assertion delay when vdd18 is lost
let t_loss = -1
meas tran t_loss trig v(vdd18) val=0.9 fall=1 td=32u targ v(hold) val=$&half rise=1 td=32u
if t_loss > 0
  let detect_delay_ns = t_loss*1e9
  print detect_delay_ns
end

* static current, vdd18 on, PD high, vdd18 at 0 V
meas tran i_on  avg idd from=22u to=25u
meas tran i_pd  avg idd from=28u to=30u
meas tran i_off avg idd from=3u  to=5u
let idd_vdd18_on_na  = i_on*1e9
let idd_pd_high_na   = i_pd*1e9
let idd_vdd18_off_na = i_off*1e9

print hold_asserted_least hold_released_least
print idd_vdd18_on_na idd_pd_high_na idd_vdd18_off_na
.endc

.end
