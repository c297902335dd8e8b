pd_static: attenuation of the whole macro with PD high or vdd18 at 0 V
* ==============================================================================
* pd_static.sp   power-down attenuation at 2.45 GHz as operating points
* ==============================================================================
* With PD high, or with vdd18 at 0 V, the clamp asserts hold and every driver
* is preset to the inserted state (code 31) whatever its history, because the
* PD shifter is preset while vdd18 is absent. The operating point is then
* defined, and an .ac at 2.45 GHz gives the power-down attenuation at any bond
* wire. The ramps of vdd18 are left to the transient powerdown bench.

.include ../design/spanstep.sp
.include port.sp
.include bias_start.sp

* ------------------------------------------------------------------------------
* Supplies and control pins
* ------------------------------------------------------------------------------
* The d pins stay at code 0 throughout, so only hold can insert the cells.
Vdd18  vdd18 0 {vdd}
Vddh   vddh  0 {vddh}
Vd     d_src  0 0
Vpd    pd_src 0 0
Rd0    d_src  d0 1k
Rd1    d_src  d1 1k
Rd2    d_src  d2 1k
Rd3    d_src  d3 1k
Rd4    d_src  d4 1k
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
* Run
* ------------------------------------------------------------------------------
* ref      code 0, PD low, vdd18 at the corner's level
* high     PD high at the vdd18 level
* off      vdd18 and PD at 0 V
* Each case gets an op of its own for its gate levels, because the vectors of
* an .ac hold no DC levels. An op that failed and ended metastable is caught
* by these levels in the post-processing.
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
save v(outer_in) v(outer_out) v(vdd18) v(vddh) v(xdut.hold)
+    v(xdut.gt0) v(xdut.gt1) v(xdut.gt2) v(xdut.gt3) v(xdut.gt4)
+    v(xdut.gs0) v(xdut.gs1) v(xdut.gs2) v(xdut.gs3) v(xdut.gs4)
op
let rail = v(vdd18)
set high = "$&rail"
set cases       = ( ref   high  off )
set pd_levels   = ( 0     $high 0   )
set rail_levels = ( $high $high 0   )

foreach position 1 2 3
  set case = $cases[$position]
  alter vpd   dc = $pd_levels[$position]
  alter vdd18 dc = $rail_levels[$position]

  * gate levels
  op
  let supply = v(vddh)
  let hold = v(xdut.hold)
  let gt0 = v(xdut.gt0)
  let gt1 = v(xdut.gt1)
  let gt2 = v(xdut.gt2)
  let gt3 = v(xdut.gt3)
  let gt4 = v(xdut.gt4)
  let gs0 = v(xdut.gs0)
  let gs1 = v(xdut.gs1)
  let gs2 = v(xdut.gs2)
  let gs3 = v(xdut.gs3)
  let gs4 = v(xdut.gs4)
  wrdata levels_{$case}.txt supply hold gt0 gt1 gt2 gt3 gt4 gs0 gs1 gs2 gs3 gs4

  * forward and reverse at the carrier
  alter v1 ac = 1
  alter v2 ac = 0
  ac lin 1 2.45e9 2.45e9
  let s11 = 2*v(outer_in) - 1
  let s21 = 2*v(outer_out)
  set forward = $curplot
  alter v1 ac = 0
  alter v2 ac = 1
  ac lin 1 2.45e9 2.45e9
  let s22 = 2*v(outer_out) - 1
  let s12 = 2*v(outer_in)
  let s11 = {$forward}.s11
  let s21 = {$forward}.s21
  wrdata pd_{$case}.txt s11 s21 s12 s22
  destroy $forward
end
.endc
.end
