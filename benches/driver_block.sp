driver block bench
* ==============================================================================
* driver_block.sp   switch driver levels, delay and static current
* ==============================================================================

.include ../design/driver.sp

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
* vdd18 is dropped to 0 V from 16 to 17 us and restored from 20 to 21 us,
* then dropped again and ramped from 26 to 36 us with d at the rail.
Vdd18   vdd18  0      PWL(0 {vdd} 16u {vdd} 17u 0 20u 0 21u {vdd} 25u {vdd} 25.5u 0 26u 0 36u {vdd})
Vddh    vddh   0      {vddh}

Vd      d_src  0      PWL(0 0 4u 0 4.001u {vdd} 7u {vdd} 7.001u 0 13u 0 13.001u {vdd} 16u {vdd} 16.001u 0
+                      26u 0 36u {vdd})
Rd      d_src  d      1k
Vhold   hold_src  0   PWL(0 {vddh} 1u {vddh} 1.001u 0 10u 0 10.001u {vddh} 23u {vddh} 23.001u 0
+                      24.5u 0 24.501u {vddh})
Rhold   hold_src  hold   1k
Vholdb  holdb_src 0   PWL(0 0 1u 0 1.001u {vddh} 10u {vddh} 10.001u 0 23u 0 23.001u {vddh}
+                      24.5u {vddh} 24.501u 0)
Rholdb  holdb_src hold_b 1k

* ------------------------------------------------------------------------------
* Driver and gate line loads
* ------------------------------------------------------------------------------
Xdut    d vdd18 vddh 0 hold hold_b line_t line_s spanstep_driver

* 50 fF of wire, 17 kohm of res_xhigh_po, 3 pF of switch gates
Cwt     line_t     0      50f
Xrlt    line_t     far_t 0 sky130_fd_pr__res_xhigh_po w=0.35 l=2.3
Xlt     far_t 0      sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
Cws     line_s     0      50f
Xrls    line_s     far_s 0 sky130_fd_pr__res_xhigh_po w=0.35 l=2.3
Xls     far_s 0      sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

.tran 1n 37u 0 20n

* Gear integration, because the trapezoidal rule rings on the supply current
* once the steps grow long.
.options method=gear

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.control
run
let rail18 = v(vdd18)[0]
let railh  = v(vddh)[0]
let nrm_d     = v(d)/rail18
let nrm_gt    = v(line_t)/railh
let nrm_gs    = v(line_s)/railh
let nrm_gt_far = v(far_t)/railh
let nrm_gs_far = v(far_s)/railh
let idd  = -(i(vdd18) + i(vddh))

* levels in each state
meas tran gt_ref      find v(line_t) at=3.5u
meas tran gs_ref      find v(line_s) at=3.5u
meas tran gt_ins      find v(line_t) at=6.5u
meas tran gs_ins      find v(line_s) at=6.5u
meas tran gt_hold     find v(line_t) at=12.5u
meas tran gs_hold     find v(line_s) at=12.5u
meas tran gt_off      find v(line_t) at=19.5u
meas tran gs_off      find v(line_s) at=19.5u
meas tran gt_wake     find v(line_t) at=24.4u
meas tran gs_wake     find v(line_s) at=24.4u
meas tran gt_ramp     max  v(line_t) from=26u to=37u

* delay from d to the driver outputs, and settling of the far end
meas tran t_gt_fall   trig nrm_d val=0.5 rise=1 targ nrm_gt val=0.5 fall=1 td=3.9u
meas tran t_gs_rise   trig nrm_d val=0.5 rise=1 targ nrm_gs val=0.5 rise=1 td=3.9u
meas tran t_gt_rise   trig nrm_d val=0.5 fall=1 targ nrm_gt val=0.5 rise=1 td=7u
meas tran t_gs_fall   trig nrm_d val=0.5 fall=1 targ nrm_gs val=0.5 fall=1 td=7u
meas tran s_gt_fall   trig nrm_d val=0.5 rise=1 targ nrm_gt_far val=0.1 fall=1 td=3.9u
meas tran s_gs_rise   trig nrm_d val=0.5 rise=1 targ nrm_gs_far val=0.9 rise=1 td=3.9u
meas tran s_gt_rise   trig nrm_d val=0.5 fall=1 targ nrm_gt_far val=0.9 rise=1 td=7u
meas tran s_gs_fall   trig nrm_d val=0.5 fall=1 targ nrm_gs_far val=0.1 fall=1 td=7u

* static current, hold low then high, then vdd18 at 0 V
meas tran i_ref       avg idd from=3u  to=4u
meas tran i_ins       avg idd from=6u  to=7u
meas tran i_hold_d0   avg idd from=12u to=13u
meas tran i_hold_d1   avg idd from=15u to=16u
meas tran i_off       avg idd from=19u to=20u
meas tran i_ramp      max idd from=26u to=36u

let tpd_gt_fall_ns    = t_gt_fall*1e9
let tpd_gs_rise_ns    = t_gs_rise*1e9
let tpd_gt_rise_ns    = t_gt_rise*1e9
let tpd_gs_fall_ns    = t_gs_fall*1e9
let settle_gt_fall_ns = s_gt_fall*1e9
let settle_gs_rise_ns = s_gs_rise*1e9
let settle_gt_rise_ns = s_gt_rise*1e9
let settle_gs_fall_ns = s_gs_fall*1e9
let idd_ref_na        = i_ref*1e9
let idd_ins_na        = i_ins*1e9
let idd_hold_d0_na    = i_hold_d0*1e9
let idd_hold_d1_na    = i_hold_d1*1e9
let idd_vdd18_off_na  = i_off*1e9
let idd_ramp_max_na   = i_ramp*1e9
print tpd_gt_fall_ns tpd_gs_rise_ns tpd_gt_rise_ns tpd_gs_fall_ns
print settle_gt_fall_ns settle_gs_rise_ns settle_gt_rise_ns settle_gs_fall_ns
print idd_ref_na idd_ins_na idd_hold_d0_na idd_hold_d1_na idd_vdd18_off_na idd_ramp_max_na
.endc

.end
