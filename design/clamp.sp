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
* vdd18 is valid once the detector stack sinks more than the mirrored load
* current. The trip is the stack's Vgs at that current plus its source drop,
* about 1.19 V rising at tt. The 0.42/40 stack at 31 nA is in moderate
* inversion, where its falling Vth is partly offset by its falling mobility,
* so the trip drops about 0.7 mV/K and spans 1.05 to 1.29 V over the corners
* and vddh 3.0 to 3.6 V. Every mirror device is long and in strong inversion,
* where a Vth mismatch moves the current ratio by a few percent, not
* exponentially.

* reference branch, 133 Mohm from the PMOS diode, about 15.5 nA at tt
Xref_r   pbias  vss    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=18020
* 0.42/20 twice in series, 0.42/40 in all: Vsg 1.22 V at tt, about 0.25 V
* above Vth
Xref_p1  pbias  pbias  ref_m  vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xref_p2  ref_m  pbias  vddh   vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* two copies of the reference stack, 31 nA: with twice the reference current
* sense swings about twice as fast after a loss of vdd18
Xload_a1 sense  pbias  load_a vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xload_a2 load_a pbias  vddh   vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xload_b1 sense  pbias  load_b vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xload_b2 load_b pbias  vddh   vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.42/20 twice in series: long enough for the trip to hold over temperature,
* short enough that its gate charge does not slow the 10 us ramp; the ss
* corners' lower mirror current offsets their higher Vth
Xdet_n1  sense  vdd18  det_m  vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdet_n2  det_m  vdd18  src    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1.85 Mohm of degeneration lifts the trip by about 50 mV
Xsrc_r   src    hys    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=250
* 0.89 Mohm, shorted once vdd18 is valid: about 50 mV of hysteresis
Xhys_r   hys    vss    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=120
Xhys_n   hys    ok     vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Minimum inverter on sense: its threshold sits about half way down, and its
* small gates keep sense light, so the swing on either edge is short.
Xraw_p   okr    sense  vddh   vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xraw_n   okr    sense  vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Schmitt trigger from okr to nok. The hysteresis through Xhys_n acts through
* the slow sense node, so without a Schmitt trigger here okr sits near the
* next threshold for tens of ns and hold pulses as the PD latch is released.
Xst_p1   st_p   okr    vddh   vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xst_p2   nok    okr    st_p   vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xst_pf   vss    nok    st_p   vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xst_n1   st_n   okr    vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xst_n2   nok    okr    st_n   vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xst_nf   vddh   nok    st_n   vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ok drives the hysteresis switch, both cut devices and the hold gate
Xok_p    ok     nok    vddh   vddh  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xok_n    ok     nok    vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
