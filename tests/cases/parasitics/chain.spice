* Written for test_parasitics.py: a two-cell chain after Magic's manner,
* nets named by position, arms 4 x 4.15 in both cells.
.subckt spanstep_core rf_in rf_out gt0 gs0 vbias vwell vddh vss
X0 a_10# rf_in sky130_fd_pr__cap_mim_m3_1 l=100 w=100
X1 a_90# rf_out sky130_fd_pr__cap_mim_m3_1 l=100 w=100
X2 a_10# a_20# sky130_fd_pr__res_generic_po w=4 l=4.15
X3 a_20# a_50# sky130_fd_pr__res_generic_po w=4 l=4.15
X4 a_50# a_60# sky130_fd_pr__res_generic_po w=4 l=4.15
X5 a_60# a_90# sky130_fd_pr__res_generic_po w=4 l=4.15
X6 a_10# a_50# sky130_fd_pr__res_generic_po w=10 l=1.2
X7 a_20# a_30# sky130_fd_pr__res_generic_po w=2 l=5.6
C0 a_10# vss 30f
C1 a_50# vss 0.04p
C2 a_50# gt0 2f
C3 a_10# a_50# 5f
C4 a_50# a_10# 1f
C5 a_20# vss 6.5f **FLOATING
C6 a_30# vss 9f
C7 rf_in vss 140f
C8 a_90# vwell
+ 20f
.ends
