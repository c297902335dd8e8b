* ==============================================================================
* bias.sp   port bias ladder, vbias and vwell from vddh
* ==============================================================================

.subckt spanstep_bias vddh vss vbias vwell
* res_xhigh_po loses resistance at tens of volts, so the operating point
* can settle on a false root near 1e9 V. Start the ladder at its levels.
.nodeset v(vbias)=1.2 v(vwell)=0.6

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------
* 27.5 Mohm in all, 120 nA at 3.3 V. One width throughout, so the taps
* follow vddh by ratio (0.364 and 0.182) at every resistor corner.
Xtop    vddh   vbias  vss  sky130_fd_pr__res_xhigh_po w=0.35 l=2370
Xmid    vbias  vwell  vss  sky130_fd_pr__res_xhigh_po w=0.35 l=678
Xbot    vwell  vss    vss  sky130_fd_pr__res_xhigh_po w=0.35 l=678

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* 62.5 pF, at least 55 pF at cap low: 10 pC from a code change moves
* vbias by under 0.2 V, and the ladder restores it over about 0.4 ms
Xdec1   vbias  vss  sky130_fd_pr__cap_mim_m3_1 w=125 l=125
Xdec2   vbias  vss  sky130_fd_pr__cap_mim_m3_1 w=125 l=125
* 2 pF holds vwell against coupling from the p-well feeds
Xdecw   vwell  vss  sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends spanstep_bias
