* three fingers of one switch, one finger of another, a two-finger dummy
.subckt cell b a g vss
X0 a g b w1 sky130_fd_pr__nfet_g5v0d10v5 ad=3.5 pd=10.7 as=7 ps=21.4 w=10 l=0.5
X1 b g a w1 sky130_fd_pr__nfet_g5v0d10v5 ad=3.5 pd=10.7 as=3.5 ps=10.7 w=10 l=0.5
X2 a g b w1 sky130_fd_pr__nfet_g5v0d10v5 ad=3.5 pd=10.7 as=0 ps=0 w=10 l=0.5
X3 a h b w1 sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=1 ps=2 w=10 l=0.5
X4 vss k vss w2 sky130_fd_pr__nfet_g5v0d10v5 ad=1.2k pd=3k as=0 ps=0 w=5 l=0.5
X5 vss k vss w2 sky130_fd_pr__nfet_g5v0d10v5 ad=0 pd=0 as=0 ps=0 w=5 l=0.5
X6 a b sky130_fd_pr__res_generic_po w=10 l=2
C0 a vss 1.5f
.ends
