idle: static current of the whole macro, every code and power-down
* ==============================================================================
* idle.sp   supply current in every code, PD high and vdd18 off
* ==============================================================================

.include ../design/spanstep.sp
.include port.sp
.include bias_start.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* vdd18 and PD fall together to 0 V from 67.1 to 67.6 us, so hold never drops.
Vdd18   vdd18   0  PWL(0 {vdd} 67.1u {vdd} 67.6u 0)
Vddh    vddh    0  {vddh}

* ------------------------------------------------------------------------------
* Control pins
* ------------------------------------------------------------------------------
* PD is high until 1 us, so every latch starts from the clamp's preset. Codes
* 0 to 31 follow, 2 us each, then PD is high from 65 us with code 31 on
* the pins, and the pins fall at 67 us.
Vd0     d0_src  0  PWL(0u 0 3u 0 3.001u {vdd} 5u {vdd} 5.001u 0 7u 0 7.001u {vdd}
+                      9u {vdd} 9.001u 0 11u 0 11.001u {vdd} 13u {vdd} 13.001u 0 15u 0
+                      15.001u {vdd} 17u {vdd} 17.001u 0 19u 0 19.001u {vdd} 21u {vdd}
+                      21.001u 0 23u 0 23.001u {vdd} 25u {vdd} 25.001u 0 27u 0
+                      27.001u {vdd} 29u {vdd} 29.001u 0 31u 0 31.001u {vdd} 33u {vdd}
+                      33.001u 0 35u 0 35.001u {vdd} 37u {vdd} 37.001u 0 39u 0
+                      39.001u {vdd} 41u {vdd} 41.001u 0 43u 0 43.001u {vdd} 45u {vdd}
+                      45.001u 0 47u 0 47.001u {vdd} 49u {vdd} 49.001u 0 51u 0
+                      51.001u {vdd} 53u {vdd} 53.001u 0 55u 0 55.001u {vdd} 57u {vdd}
+                      57.001u 0 59u 0 59.001u {vdd} 61u {vdd} 61.001u 0 63u 0
+                      63.001u {vdd} 67u {vdd} 67.001u 0)
Vd1     d1_src  0  PWL(0u 0 5u 0 5.001u {vdd} 9u {vdd} 9.001u 0 13u 0 13.001u {vdd}
+                      17u {vdd} 17.001u 0 21u 0 21.001u {vdd} 25u {vdd} 25.001u 0
+                      29u 0 29.001u {vdd} 33u {vdd} 33.001u 0 37u 0 37.001u {vdd}
+                      41u {vdd} 41.001u 0 45u 0 45.001u {vdd} 49u {vdd} 49.001u 0
+                      53u 0 53.001u {vdd} 57u {vdd} 57.001u 0 61u 0 61.001u {vdd}
+                      67u {vdd} 67.001u 0)
Vd2     d2_src  0  PWL(0u 0 9u 0 9.001u {vdd} 17u {vdd} 17.001u 0 25u 0 25.001u {vdd}
+                      33u {vdd} 33.001u 0 41u 0 41.001u {vdd} 49u {vdd} 49.001u 0
+                      57u 0 57.001u {vdd} 67u {vdd} 67.001u 0)
Vd3     d3_src  0  PWL(0u 0 17u 0 17.001u {vdd} 33u {vdd} 33.001u 0 49u 0 49.001u {vdd}
+                      67u {vdd} 67.001u 0)
Vd4     d4_src  0  PWL(0u 0 33u 0 33.001u {vdd} 67u {vdd} 67.001u 0)
Vpd     pd_src  0  PWL(0 {vdd} 1u {vdd} 1.001u 0 65u 0 65.001u {vdd} 67.1u {vdd} 67.6u 0)
Rd0     d0_src  d0  1k
Rd1     d1_src  d1  1k
Rd2     d2_src  d2  1k
Rd3     d3_src  d3  1k
Rd4     d4_src  d4  1k
Rpd     pd_src  pd  1k

* ------------------------------------------------------------------------------
* RF ports, terminated
* ------------------------------------------------------------------------------
Rsrc    outer_in   0  50
Xpin    outer_in   rf_in   0  port_network
Xpout   outer_out  rf_out  0  port_network
Rload   outer_out  0  50

Xdut    rf_in rf_out d0 d1 d2 d3 d4 pd vdd18 vddh 0  spanstep

* ------------------------------------------------------------------------------
* Run and schedule
* ------------------------------------------------------------------------------
* Gear integration, because the trapezoidal rule rings on the supply current
* with the long steps of a static run. Each window is the last 0.5 us of its
* state, after the well and gate feeds have settled (about 0.25 us).
.options method=gear

.control
save vdd18#branch vddh#branch
tran 1n 69.6u 0 20n

set wr_singlescale
set wr_vecnames
let idd = -(vdd18#branch + vddh#branch)
wrdata idle.txt idd

echo code00    2.50e-6 3.00e-6 > segments.txt
echo code01    4.50e-6 5.00e-6 >> segments.txt
echo code02    6.50e-6 7.00e-6 >> segments.txt
echo code03    8.50e-6 9.00e-6 >> segments.txt
echo code04    10.50e-6 11.00e-6 >> segments.txt
echo code05    12.50e-6 13.00e-6 >> segments.txt
echo code06    14.50e-6 15.00e-6 >> segments.txt
echo code07    16.50e-6 17.00e-6 >> segments.txt
echo code08    18.50e-6 19.00e-6 >> segments.txt
echo code09    20.50e-6 21.00e-6 >> segments.txt
echo code10    22.50e-6 23.00e-6 >> segments.txt
echo code11    24.50e-6 25.00e-6 >> segments.txt
echo code12    26.50e-6 27.00e-6 >> segments.txt
echo code13    28.50e-6 29.00e-6 >> segments.txt
echo code14    30.50e-6 31.00e-6 >> segments.txt
echo code15    32.50e-6 33.00e-6 >> segments.txt
echo code16    34.50e-6 35.00e-6 >> segments.txt
echo code17    36.50e-6 37.00e-6 >> segments.txt
echo code18    38.50e-6 39.00e-6 >> segments.txt
echo code19    40.50e-6 41.00e-6 >> segments.txt
echo code20    42.50e-6 43.00e-6 >> segments.txt
echo code21    44.50e-6 45.00e-6 >> segments.txt
echo code22    46.50e-6 47.00e-6 >> segments.txt
echo code23    48.50e-6 49.00e-6 >> segments.txt
echo code24    50.50e-6 51.00e-6 >> segments.txt
echo code25    52.50e-6 53.00e-6 >> segments.txt
echo code26    54.50e-6 55.00e-6 >> segments.txt
echo code27    56.50e-6 57.00e-6 >> segments.txt
echo code28    58.50e-6 59.00e-6 >> segments.txt
echo code29    60.50e-6 61.00e-6 >> segments.txt
echo code30    62.50e-6 63.00e-6 >> segments.txt
echo code31    64.50e-6 65.00e-6 >> segments.txt
echo pd        66.50e-6 67.00e-6 >> segments.txt
echo vdd18_off 69.00e-6 69.50e-6 >> segments.txt
.endc

.end
