* ==============================================================================
* spanstep.sp   top level of the step attenuator macro
* ==============================================================================
* Wire loads are estimates for the floorplan of the macro (drivers in a row
* beside the core, clamp and bias at the vddh end). Met1 at 0.3 um, about
* 0.1 fF/um with fringe, res_generic_m1 for the series part.

.include core.sp
.include driver.sp
.include clamp.sp
.include bias.sp

* ------------------------------------------------------------------------------
* Estimated wire, pi section
* ------------------------------------------------------------------------------
.subckt spanstep_wire a b vss length=100
Rwire a b sky130_fd_pr__res_generic_m1 w=0.3 l={length}
Ca    a vss {length*0.05f}
Cb    b vss {length*0.05f}
.ends spanstep_wire

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
.subckt spanstep rf_in rf_out d0 d1 d2 d3 d4 pd vdd18 vddh vss

* RF core, first, so that its mismatch draws come before those of the other
* blocks and stay the same samples whatever those blocks hold
Xcore    rf_in rf_out gt0 gt1 gt2 gt3 gt4 gs0 gs1 gs2 gs3 gs4 vbias vwell vddh vss  spanstep_core

* control pins to drivers
Xw_d0    d0    d0_in vss    spanstep_wire length=150
Xw_d1    d1    d1_in vss    spanstep_wire length=150
Xw_d2    d2    d2_in vss    spanstep_wire length=150
Xw_d3    d3    d3_in vss    spanstep_wire length=150
Xw_d4    d4    d4_in vss    spanstep_wire length=150
Xw_pd    pd    pd_in vss    spanstep_wire length=150

* clamp and bias
Xclamp   pd_in vdd18 vddh vss hold_c hold_b_c  spanstep_clamp
Xbias    vddh vss vbias_b vwell_b              spanstep_bias
Xw_hold  hold_c   hold vss   spanstep_wire length=400
Xw_holdb hold_b_c hold_b vss spanstep_wire length=400
Xw_vb    vbias_b  vbias vss  spanstep_wire length=250
Xw_vw    vwell_b  vwell vss  spanstep_wire length=250

* one driver per bit
Xdrv0    d0_in vdd18 vddh vss hold hold_b gt0_d gs0_d  spanstep_driver
Xdrv1    d1_in vdd18 vddh vss hold hold_b gt1_d gs1_d  spanstep_driver
Xdrv2    d2_in vdd18 vddh vss hold hold_b gt2_d gs2_d  spanstep_driver
Xdrv3    d3_in vdd18 vddh vss hold hold_b gt3_d gs3_d  spanstep_driver
Xdrv4    d4_in vdd18 vddh vss hold hold_b gt4_d gs4_d  spanstep_driver

* gate lines to the core
Xw_gt0   gt0_d gt0 vss  spanstep_wire length=120
Xw_gs0   gs0_d gs0 vss  spanstep_wire length=120
Xw_gt1   gt1_d gt1 vss  spanstep_wire length=160
Xw_gs1   gs1_d gs1 vss  spanstep_wire length=160
Xw_gt2   gt2_d gt2 vss  spanstep_wire length=200
Xw_gs2   gs2_d gs2 vss  spanstep_wire length=200
Xw_gt3   gt3_d gt3 vss  spanstep_wire length=240
Xw_gs3   gs3_d gs3 vss  spanstep_wire length=240
Xw_gt4   gt4_d gt4 vss  spanstep_wire length=280
Xw_gs4   gs4_d gs4 vss  spanstep_wire length=280

.ends spanstep
