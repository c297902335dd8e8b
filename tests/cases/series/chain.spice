* Written for test_series.py: the two-cell core of test_parasitics.py, the
* tracked cell 4 then the capped cell 1, fingers merged, no series resistors.
.subckt spanstep_core rf_in rf_out gt1 gt4 gs1 gs4 vbias vwell vddh vss
X0 a_10# rf_in sky130_fd_pr__cap_mim_m3_1 l=100 w=100
X1 a_90# rf_out sky130_fd_pr__cap_mim_m3_1 l=100 w=100
X2 a_10# a_20# sky130_fd_pr__res_generic_po w=4 l=4.15
X3 a_20# a_50# sky130_fd_pr__res_generic_po w=4 l=4.15
X4 a_50# a_60# sky130_fd_pr__res_generic_po w=4 l=4.15
X5 a_60# a_90# sky130_fd_pr__res_generic_po w=4 l=4.15
X6 a_10# a_15# sky130_fd_pr__res_generic_po w=10 l=2.9
X7 a_20# a_30# sky130_fd_pr__res_generic_po w=2 l=2.1
X8 a_50# a_90# sky130_fd_pr__res_generic_po w=10 l=0.415
X9 a_65# a_60# sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X10 a_60# a_65# vss sky130_fd_pr__res_high_po w=1 l=60
X11 a_65# a_70# sky130_fd_pr__res_generic_po w=2 l=10.3
X12 a_80# vss sky130_fd_pr__cap_mim_m3_1 l=100 w=100
X13 a_80# vss sky130_fd_pr__cap_mim_m3_1 l=100 w=100
X14 vbias a_80# vss sky130_fd_pr__res_high_po w=1 l=10
X15 vbias a_10# vss sky130_fd_pr__res_high_po w=1 l=10
Xm1 a_50# a_101# a_10# w_100# sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=60 mult=60
Xm2 a_50# a_102# a_15# w_100# sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=15 mult=15
Xm3 a_30# a_103# a_80# w_110# sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=9 mult=9
Xm4 a_90# a_104# a_50# w_120# sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=2 mult=2
Xm5 a_70# a_105# a_80# w_130# sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 m=4 mult=4
Xm6 a_80# a_106# a_80# w_140# sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=51 mult=51
Xm7 a_80# a_107# a_80# w_150# sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5
X20 gt4 a_101# vss sky130_fd_pr__res_xhigh_po_0p69 l=6.4
X21 vddh a_102# vss sky130_fd_pr__res_xhigh_po_0p69 l=6.4
X22 gs4 a_103# vss sky130_fd_pr__res_xhigh_po_0p69 l=19.08
X23 a_104# gt1 vss sky130_fd_pr__res_xhigh_po_0p69 l=63.46
X24 gs1 a_105# vss sky130_fd_pr__res_xhigh_po_0p69 l=63.46
X25 a_106# gs4 vss sky130_fd_pr__res_xhigh_po_0p69 l=19.08
X26 gt1 a_107# vss sky130_fd_pr__res_xhigh_po_0p69 l=19.08
X30 vwell w_100# vss sky130_fd_pr__res_high_po_0p35 l=33
X31 vddh dw_100# vss sky130_fd_pr__res_high_po_0p35 l=33
X32 dw_140# vddh vss sky130_fd_pr__res_high_po_0p35 l=33
C0 a_10# vss 30f
C1 a_50# vss 0.04p
C2 a_50# gt4 2f
C3 a_10# a_50# 5f
C4 a_50# a_10# 1f
C5 a_20# vss 6.5f **FLOATING
C6 a_30# vss 9f
C7 rf_in vss 140f
C8 a_90# vwell
+ 20f
C9 a_15# a_50# 30f
C10 a_60# a_65# 13f
C11 a_10# a_101# 20f
C12 a_101# w_100# 17f
C13 w_100# dw_100# 200f
C14 dw_100# vss 250f
C15 a_50# dw_100# 11f
C16 a_102# a_15# 15f
C17 a_101# a_60# 0.5f
C18 a_106# a_80# 35f
C19 w_140# dw_140# 100f
C20 a_101# a_104# 0.4f
C21 a_999# a_10# 3f
.ends
