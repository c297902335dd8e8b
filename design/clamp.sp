* ==============================================================================
* clamp.sp   power-down clamp, PD shifter and vdd18 detector
* ==============================================================================

.subckt spanstep_clamp pd vdd18 vddh vss hold hold_b

* ------------------------------------------------------------------------------
* PD input inverters, vdd18
* ------------------------------------------------------------------------------
Xin_p    pd_b   pd     vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xin_n    pd_b   pd     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbuf_p   pd_buf pd_b   vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xbuf_n   pd_buf pd_b   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* vdd18 detector, vddh
* ------------------------------------------------------------------------------
* The load is a mirrored current, not a resistor, because a 100 Mohm poly
* pull-up carries about 0.25 pF and would delay detection by tens of us.
* 133 Mohm, about 17 nA at tt
Xref_r   pbias  vss    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=18020
Xref_p   pbias  pbias  vddh  vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xload_p  sense  pbias  vddh  vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdet_n   sense  vdd18  src   vss   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 18 Mohm of degeneration lifts the trip to about 1.16 V. The mirrored
* current rises with temperature and offsets the falling Vgs.
Xsrc_r   src    hys    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=2400
Xhys_r   hys    vss    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=100
* shorts 0.75 Mohm once vdd18 is valid, 60 to 70 mV of hysteresis together
* with the Schmitt trigger
Xhys_n   hys    ok     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Schmitt trigger from sense to ok. A plain inverter sits near its threshold
* while vdd18 creeps through the trip, and hold then chatters.
Xok_p1   ok_p   sense  vddh  vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xok_p2   ok     sense  ok_p  vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xok_pf   vss    ok     ok_p  vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xok_n1   ok_n   sense  vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xok_n2   ok     sense  ok_n  vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xok_nf   vddh   ok     ok_n  vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xnok_p   nok    ok     vddh  vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xnok_n   nok    ok     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* PD level shifter with preset
* ------------------------------------------------------------------------------
* p is high while power-down is requested.
* 0.42/1 latch, weak enough for a 1.62 V pull-down gate at ss_cold
Xlat_a   p_b    p      vddh  vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xlat_b   p      p_b    vddh  vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the input path conducts only while vdd18 is valid
Xcut_a   p_b    ok     set_a vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcut_b   p      ok     set_b vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xset_a   set_a  pd_buf vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xset_b   set_b  pd_b   vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* preset to the power-down state while vdd18 is below the trip
Xpreset  p_b    nok    vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Hold, asserted by PD or by a missing vdd18
* ------------------------------------------------------------------------------
Xreq_pa  req    p_b    vddh  vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xreq_pb  req    ok     vddh  vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xreq_na  req    p_b    req_s vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xreq_nb  req_s  ok     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output buffers drive five drivers and 400 um of wire
Xhb_p    hold_b req    vddh  vddh  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhb_n    hold_b req    vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh_p     hold   hold_b vddh  vddh  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xh_n     hold   hold_b vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends spanstep_clamp
