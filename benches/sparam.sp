S-parameters of every code
* ==============================================================================
* sparam.sp   S-parameters of all 32 codes, 2.4 to 2.5 GHz
* ==============================================================================
* Ports are 50 ohm outside the bond wire and pad. Forward and reverse runs
* give s11, s21 and s12, s22. Each code has its own operating point, so every
* driver latch is set by its pins before the sweep.

.include ../design/spanstep.sp
.include port.sp
.include bias_start.sp

* ------------------------------------------------------------------------------
* Supplies and control pins
* ------------------------------------------------------------------------------
Vdd18  vdd18 0 {vdd}
Vddh   vddh  0 {vddh}
Vd0    d0_src 0 0
Vd1    d1_src 0 0
Vd2    d2_src 0 0
Vd3    d3_src 0 0
Vd4    d4_src 0 0
Vpd    pd_src 0 0
Rd0    d0_src d0 1k
Rd1    d1_src d1 1k
Rd2    d2_src d2 1k
Rd3    d3_src d3 1k
Rd4    d4_src d4 1k
Rpd    pd_src pd 1k

* ------------------------------------------------------------------------------
* RF ports
* ------------------------------------------------------------------------------
V1     src1 0 dc 0 ac 1
Rs1    src1 outer_in 50
Xpin   outer_in rf_in 0 port_network
Xpout  outer_out rf_out 0 port_network
Rs2    outer_out src2 50
V2     src2 0 dc 0 ac 0

Xdut   rf_in rf_out d0 d1 d2 d3 d4 pd vdd18 vddh 0 spanstep

* ------------------------------------------------------------------------------
* Heads and wiring at the corner's r+c file and temperature
* ------------------------------------------------------------------------------
.control
set spanstep_core = xdut.xcore
.endc
.include ../build/layout/spanstep_core.corners.sp

.control
set wr_singlescale
set wr_vecnames
op
let rail = v(vdd18)
set high = "$&rail"
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let value = $code
  let bit0 = value - 2*floor(value/2)
  let bit1 = floor(value/2) - 2*floor(value/4)
  let bit2 = floor(value/4) - 2*floor(value/8)
  let bit3 = floor(value/8) - 2*floor(value/16)
  let bit4 = floor(value/16)
  let level0 = bit0*$high
  let level1 = bit1*$high
  let level2 = bit2*$high
  let level3 = bit3*$high
  let level4 = bit4*$high
  alter vd0 dc = $&level0
  alter vd1 dc = $&level1
  alter vd2 dc = $&level2
  alter vd3 dc = $&level3
  alter vd4 dc = $&level4

  alter v1 ac = 1
  alter v2 ac = 0
  ac lin 21 2.4e9 2.5e9
  let s11 = 2*v(outer_in) - 1
  let s21 = 2*v(outer_out)
  set forward = $curplot
  alter v1 ac = 0
  alter v2 ac = 1
  ac lin 21 2.4e9 2.5e9
  let s22 = 2*v(outer_out) - 1
  let s12 = 2*v(outer_in)
  let s11 = {$forward}.s11
  let s21 = {$forward}.s21
  wrdata sparam_{$code}.txt s11 s21 s12 s22
  destroy $forward
end
.endc
.end
