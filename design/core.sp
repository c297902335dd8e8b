* ==============================================================================
* core.sp   bridged-T chain, switches, DC blocks and vag bank
* ==============================================================================

* ------------------------------------------------------------------------------
* RF switch in its own deep n-well
* ------------------------------------------------------------------------------
* Gate, p-well and deep n-well are each fed through res_xhigh_po, so at
* 2.45 GHz all three follow the channel. Finger pitch 1.2 um, S/D stripes
* 0.7 um.
.subckt spanstep_switch d s g vwell vddh vss w=100 nf=10 rgate=20k
Xm     d gate s pwell sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5 nf={nf}
+      ad={w*0.35} pd={nf*0.7} as={(w+2*w/nf)*0.35} ps={nf*0.7+1.4+2*w/nf}
* gate feed, R from rsh 2 kohm/sq on 0.63 um of width
Xrg    g gate vss  sky130_fd_pr__res_xhigh_po w=0.69 l={rgate*0.317e-3+0.06}
* 300 kohm well feeds, far above the junction reactance at 2.4 GHz
Xrw    vwell pwell vss sky130_fd_pr__res_xhigh_po w=0.35 l=44
Xrd    vddh dnwell vss sky130_fd_pr__res_xhigh_po w=0.35 l=44
* Well junctions, p-well (nf*1.2+2.7) x (w/nf+3) um, deep n-well 1.5 um
* beyond. The kit diodes take area and perimeter in m and m2 here, because
* their series resistance of 900p/area gives ngspice a singular matrix with
* areas in um2. Their depletion capacitance is added beside them from the
* kit's cj at 2.6 V (p-well) and 3.3 V (deep n-well) of reverse bias.
Xpw    pwell dnwell sky130_fd_pr__model__parasitic__diode_pw2dn
+      area={(nf*1.2+2.7)*(w/nf+3)*1e-12} perim={2*(nf*1.2+w/nf+5.7)*1e-6}
Xdn    vss dnwell   sky130_fd_pr__model__parasitic__diode_ps2dn
+      area={(nf*1.2+5.7)*(w/nf+6)*1e-12} perim={2*(nf*1.2+w/nf+11.7)*1e-6}
Cpw    pwell dnwell {((nf*1.2+2.7)*(w/nf+3)*0.214+2*(nf*1.2+w/nf+5.7)*0.247)*sw_func_pw_dnw_cj*1e-15}
Cdn    dnwell vss   {((nf*1.2+5.7)*(w/nf+6)*0.0295+2*(nf*1.2+w/nf+11.7)*0.550)*sw_func_dnw_sub_cj*1e-15}
.ends spanstep_switch

* ------------------------------------------------------------------------------
* Charge dummy
* ------------------------------------------------------------------------------
* MOS capacitor on the chain with its gate on the complementary line, so a
* bit change puts back the charge that its switches take from the chain.
.subckt spanstep_dummy n g vwell vddh vss w=100 nf=10
Xd     n n g vwell vddh vss spanstep_switch w={w} nf={nf} rgate=60k
.ends spanstep_dummy

* ------------------------------------------------------------------------------
* Bridged-T cell
* ------------------------------------------------------------------------------
* Arms z0 from a and b to the middle node m, bridge r1 across a-b with the
* through switch, shunt r4 from m to vag through the shunt switch. Poly is
* res_generic_po 10 um wide with l from rsh 48.2 ohm/sq.
.subckt spanstep_cell a b gt gs vag vwell vddh vss
+ z0=50 r1=10 r4=100 wt=100 nft=10 ws=20 nfs=2 rgt=20k rgs=60k
Xra    a m     sky130_fd_pr__res_generic_po w=10 l={z0*10/48.2}
Xrb    m b     sky130_fd_pr__res_generic_po w=10 l={z0*10/48.2}
Xr1    a b     sky130_fd_pr__res_generic_po w=10 l={r1*10/48.2}
Xr4    m x     sky130_fd_pr__res_generic_po w=2  l={r4*2/48.2}
Xthru  a b gt vwell vddh vss spanstep_switch w={wt} nf={nft} rgate={rgt}
Xshunt x vag gs vwell vddh vss spanstep_switch w={ws} nf={nfs} rgate={rgs}
* poly and wiring to substrate, estimated
Cm     m vss 15f
.ends spanstep_cell

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
.subckt spanstep_core rf_in rf_out gt0 gt1 gt2 gt3 gt4 gs0 gs1 gs2 gs3 gs4
+ vbias vwell vddh vss

* DC blocks, 20 pF each, bottom plate on the pad side
Xblk_in  rf_in n0  sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Xblk_out rf_out n5 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* bottom plate to substrate, estimated at 12 aF/um2
Cplate_in  rf_in  vss 120f
Cplate_out rf_out vss 120f

* chain and vag feeds, 10 kohm from vbias. High poly, because a short
* res_xhigh_po loses its resistance at about 30 V and gives the operating
* point a false root there.
Xfeed_c  vbias n0  vss sky130_fd_pr__res_high_po w=1 l=30
Xfeed_v  vbias vag vss sky130_fd_pr__res_high_po w=1 l=30
* vag bank, 40 pF (1.6 ohm at 2.45 GHz against 72 ohm of r4 in the 4 dB cell)
Xvag1    vag vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Xvag2    vag vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* cells, largest step in the middle of the chain
X0 n0 n1 gt0 gs0 vag vwell vddh vss spanstep_cell
+  r1=2.389 r4=618.8 wt=50  nft=4  ws=10  nfs=2 rgt=100k rgs=200k
X2 n1 n2 gt2 gs2 vag vwell vddh vss spanstep_cell
+  r1=9.815 r4=269.0 wt=400 nft=40 ws=50  nfs=4 rgt=30k  rgs=100k
X4 n2 n3 gt4 gs4 vag vwell vddh vss spanstep_cell
+  r1=34.77 r4=61.69 wt=800 nft=80 ws=200 nfs=20 rgt=15k rgs=60k
X3 n3 n4 gt3 gs3 vag vwell vddh vss spanstep_cell
+  r1=17.24 r4=137.1 wt=600 nft=60 ws=100 nfs=10 rgt=20k rgs=100k
X1 n4 n5 gt1 gs1 vag vwell vddh vss spanstep_cell
+  r1=5.667 r4=344.7 wt=100 nft=10 ws=20  nfs=2 rgt=60k  rgs=200k

* charge dummies on the complementary lines
Xdum0 n1 gs0 vwell vddh vss spanstep_dummy w=40  nf=4
Xdum1 n5 gs1 vwell vddh vss spanstep_dummy w=80  nf=8
Xdum2 n2 gs2 vwell vddh vss spanstep_dummy w=360 nf=36
Xdum3 n4 gs3 vwell vddh vss spanstep_dummy w=540 nf=54
Xdum4 n3 gs4 vwell vddh vss spanstep_dummy w=700 nf=70

.ends spanstep_core
