powerdown: attenuation of the whole macro in every power-down state
* ==============================================================================
* powerdown.sp   attenuation at 2.45 GHz through power-down and wake-up
* ==============================================================================
* The carrier comes in bursts at the end of every 0.5 us cycle, so the two
* 10 us ramps are sampled 21 times each, every 81 mV of vdd18, at a fifth
* of the cost of a continuous carrier.

.include ../design/spanstep.sp
.include port.sp
.include bias_start.sp
.include carrier_burst.sp

* ------------------------------------------------------------------------------
* Supplies and control pins
* ------------------------------------------------------------------------------
* 0 to 0.5 us        code 0, PD low, vdd18 nominal (reference)
* 0.5 us             PD high
* 1.0 to 1.1 us      vdd18 and PD fall to 0 V together
* 1.5 to 2.0 us      PD at the vdd18 level with vdd18 at 0 V
* 2.0 to 12.0 us     vdd18 ramps from 0 to 1.62 V, PD following the rail
* 12.5 us            PD low, code 0
* 12.8 to 12.9 us    vdd18 falls to 0 V with PD low and the pins at code 0
* 14.5 to 24.5 us    vdd18 ramps from 0 to 1.62 V, d pins at the rail
Vdd18   vdd18   0  PWL(0 {vdd} 1.0u {vdd} 1.1u 0 2.0u 0 12.0u {1.62 + 0}
+                      12.8u {1.62 + 0} 12.9u 0 14.5u 0 24.5u {1.62 + 0})
Vddh    vddh    0  {vddh}

Vpd     pd_src  0  PWL(0 0 0.5u 0 0.501u {vdd} 1.0u {vdd} 1.1u 0 1.5u 0 1.501u {vdd}
+                      2.0u {vdd} 2.001u 0 12.0u {1.62 + 0} 12.5u {1.62 + 0} 12.501u 0)
Vd      d_src   0  PWL(0 0 14.5u 0 24.5u {1.62 + 0})
Rpd     pd_src  pd  1k
Rd0     d_src   d0  1k
Rd1     d_src   d1  1k
Rd2     d_src   d2  1k
Rd3     d_src   d3  1k
Rd4     d_src   d4  1k

* ------------------------------------------------------------------------------
* RF ports
* ------------------------------------------------------------------------------
Xsrc    src        0  carrier_burst
Rsrc    src        outer_in  50
Xpin    outer_in   rf_in   0  port_network
Xpout   outer_out  rf_out  0  port_network
Rload   outer_out  0  50

Xdut    rf_in rf_out d0 d1 d2 d3 d4 pd vdd18 vddh 0  spanstep

* ------------------------------------------------------------------------------
* Run and schedule
* ------------------------------------------------------------------------------
* Every window is the second half of a burst, 0.44 us after the last change
* of the cycle. The PD release at 12.5 us and the vdd18 drop at 12.8 us get no
* window, and the first window after the drop is 1.5 us later, because the
* detector takes up to 0.6 us to assert hold once vdd18 is gone. The step is
* held to 0.5 ns between bursts: with 2 ns steps the trapezoidal rule rang on
* the gate lines as hold asserted, and the wells and vbias ran away to -19 V.
* ------------------------------------------------------------------------------
* Heads and wiring at the corner's r+c file and temperature
* ------------------------------------------------------------------------------
.control
set spanstep_core = xdut.xcore
.endc
.include ../build/layout/spanstep_core.corners.sp

.control
save v(src) v(outer_out)
tran 25.5p 25.0u 0 0.5n

set wr_singlescale
set wr_vecnames
let vsrc = v(src)
let vout = v(outer_out)
wrdata powerdown.txt vsrc vout

echo ref           4.522448980e-07 4.644897959e-07 > segments.txt
echo pd_high       9.522448980e-07 9.644897959e-07 >> segments.txt
echo vdd18_off     1.452244898e-06 1.464489796e-06 >> segments.txt
echo pd_pin_high   1.952244898e-06 1.964489796e-06 >> segments.txt
echo ramp_pd_01    2.452244898e-06 2.464489796e-06 >> segments.txt
echo ramp_pd_02    2.952244898e-06 2.964489796e-06 >> segments.txt
echo ramp_pd_03    3.452244898e-06 3.464489796e-06 >> segments.txt
echo ramp_pd_04    3.952244898e-06 3.964489796e-06 >> segments.txt
echo ramp_pd_05    4.452244898e-06 4.464489796e-06 >> segments.txt
echo ramp_pd_06    4.952244898e-06 4.964489796e-06 >> segments.txt
echo ramp_pd_07    5.452244898e-06 5.464489796e-06 >> segments.txt
echo ramp_pd_08    5.952244898e-06 5.964489796e-06 >> segments.txt
echo ramp_pd_09    6.452244898e-06 6.464489796e-06 >> segments.txt
echo ramp_pd_10    6.952244898e-06 6.964489796e-06 >> segments.txt
echo ramp_pd_11    7.452244898e-06 7.464489796e-06 >> segments.txt
echo ramp_pd_12    7.952244898e-06 7.964489796e-06 >> segments.txt
echo ramp_pd_13    8.452244898e-06 8.464489796e-06 >> segments.txt
echo ramp_pd_14    8.952244898e-06 8.964489796e-06 >> segments.txt
echo ramp_pd_15    9.452244898e-06 9.464489796e-06 >> segments.txt
echo ramp_pd_16    9.952244898e-06 9.964489796e-06 >> segments.txt
echo ramp_pd_17    1.045224490e-05 1.046448980e-05 >> segments.txt
echo ramp_pd_18    1.095224490e-05 1.096448980e-05 >> segments.txt
echo ramp_pd_19    1.145224490e-05 1.146448980e-05 >> segments.txt
echo ramp_pd_20    1.195224490e-05 1.196448980e-05 >> segments.txt
echo ramp_pd_21    1.245224490e-05 1.246448980e-05 >> segments.txt
echo drop_off      1.445224490e-05 1.446448980e-05 >> segments.txt
echo drop_ramp_01  1.495224490e-05 1.496448980e-05 >> segments.txt
echo drop_ramp_02  1.545224490e-05 1.546448980e-05 >> segments.txt
echo drop_ramp_03  1.595224490e-05 1.596448980e-05 >> segments.txt
echo drop_ramp_04  1.645224490e-05 1.646448980e-05 >> segments.txt
echo drop_ramp_05  1.695224490e-05 1.696448980e-05 >> segments.txt
echo drop_ramp_06  1.745224490e-05 1.746448980e-05 >> segments.txt
echo drop_ramp_07  1.795224490e-05 1.796448980e-05 >> segments.txt
echo drop_ramp_08  1.845224490e-05 1.846448980e-05 >> segments.txt
echo drop_ramp_09  1.895224490e-05 1.896448980e-05 >> segments.txt
echo drop_ramp_10  1.945224490e-05 1.946448980e-05 >> segments.txt
echo drop_ramp_11  1.995224490e-05 1.996448980e-05 >> segments.txt
echo drop_ramp_12  2.045224490e-05 2.046448980e-05 >> segments.txt
echo drop_ramp_13  2.095224490e-05 2.096448980e-05 >> segments.txt
echo drop_ramp_14  2.145224490e-05 2.146448980e-05 >> segments.txt
echo drop_ramp_15  2.195224490e-05 2.196448980e-05 >> segments.txt
echo drop_ramp_16  2.245224490e-05 2.246448980e-05 >> segments.txt
echo drop_ramp_17  2.295224490e-05 2.296448980e-05 >> segments.txt
echo drop_ramp_18  2.345224490e-05 2.346448980e-05 >> segments.txt
echo drop_ramp_19  2.395224490e-05 2.396448980e-05 >> segments.txt
echo drop_ramp_20  2.445224490e-05 2.446448980e-05 >> segments.txt
echo drop_ramp_21  2.495224490e-05 2.496448980e-05 >> segments.txt
.endc

.end
