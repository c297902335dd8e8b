* two-cell chain for the netlist reader
.subckt leg a b g vss w=20 nf=2 rgate=10k
Xm   a gate b vss sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5 nf={nf}
+    ad={w*0.35} pd={nf*0.7} as={w*0.35} ps={nf*0.7}
Xrg  g gate vss sky130_fd_pr__res_xhigh_po w=0.69 l={rgate*0.317e-3+0.06}
.ends leg

.subckt cell a b g vss r1=10 wt=40 nft=4
Xr1  a b sky130_fd_pr__res_generic_po w=10 l={r1*10/48.2}
Xsw  a b g vss leg w={wt} nf={nft} rgate=100k
.ends cell

.subckt top in out g0 g1 vss
X0 in mid g0 vss cell
X1 mid out g1 vss cell
+  r1=24 wt=1.5meg nft=8
.ends top
