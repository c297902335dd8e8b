* ==============================================================================
* driver.sp   one bit of switch driver, 1.8 V to 3.3 V
* ==============================================================================

.subckt spanstep_driver d vdd18 vddh vss hold hold_b gt gs

* ------------------------------------------------------------------------------
* Input inverters, vdd18
* ------------------------------------------------------------------------------
Xin_p   d_b   d      vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xin_n   d_b   d      vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbuf_p  d_buf d_b    vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xbuf_n  d_buf d_b    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Level shifter, vddh
* ------------------------------------------------------------------------------
* q is high while the cell is inserted.
* 0.42/1 latch, weak enough for a 1.62 V pull-down gate at ss_cold
Xlat_a  q_b   q      vddh  vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xlat_b  q     q_b    vddh  vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* cut devices open the input path while hold is asserted
Xcut_a  q_b   hold_b set_a vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcut_b  q     hold_b set_b vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8/1 pull-downs, driven from vdd18 levels
Xset_a  set_a d_buf  vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xset_b  set_b d_b    vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Hold preset
* ------------------------------------------------------------------------------
* gate at vddh level, so it wins against the latch at any vdd18
Xhold   q_b   hold   vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Gate line buffers and edge filters
* ------------------------------------------------------------------------------
* about 1 kohm each way, small beside the 17 kohm gate line
Xgt_p   gt_i  q      vddh  vddh  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgt_n   gt_i  q      vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgs_p   gs_i  q_b    vddh  vddh  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgs_n   gs_i  q_b    vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 5 kohm and 2 pF, about 10 ns, on each output (DR17). The feeds float the
* gates at RF, so the current V/R of a feed passes through the gate's
* capacitance into the chain: a bare buffer edge put a step of 60 uA per
* 60 kohm feed (shunt switch and charge dummy on gs) into the chain within
* one carrier period. Behind the filter that current rises over about 10 ns.
* The 5 kohm in series with the 15 to 200 kohm feeds slows the gates' tail
* less than 10 kohm with 1 pF would.
Xgt_r   gt_i  gt     vss   sky130_fd_pr__res_high_po w=1 l=15
Xgt_c   gt    vss    sky130_fd_pr__cap_mim_m3_1 w=31 l=31
Xgs_r   gs_i  gs     vss   sky130_fd_pr__res_high_po w=1 l=15
Xgs_c   gs    vss    sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.ends spanstep_driver
