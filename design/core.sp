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
Xwell  pwell vwell vddh vss spanstep_wells
.ends spanstep_switch

* ------------------------------------------------------------------------------
* Through switch with its Ron-tracking device
* ------------------------------------------------------------------------------
* The tracking device is always on, in series with the bridge resistor from
* k to b, with the through switch's finger width and orientation in the same
* p-well. Its Ron moves with the through switch's over corners, so the
* inserted loss follows Ron as the reference loss does.
.subckt spanstep_tracked a b k g vwell vddh vss w=100 nf=10 nfk=4 rgate=20k
Xm     a gate b pwell sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5 nf={nf}
+      ad={w*0.35} pd={nf*0.7} as={(w+2*w/nf)*0.35} ps={nf*0.7+1.4+2*w/nf}
Xk     k gatek b pwell sky130_fd_pr__nfet_g5v0d10v5 w={nfk*w/nf} l=0.5 nf={nfk}
+      ad={nfk*w/nf*0.35} pd={nfk*0.7} as={(nfk+2)*w/nf*0.35} ps={nfk*0.7+1.4+2*w/nf}
Xrg    g gate vss     sky130_fd_pr__res_xhigh_po w=0.69 l={rgate*0.317e-3+0.06}
* gate held at vddh through the same feed, so it floats at RF like the switch
Xrk    vddh gatek vss sky130_fd_pr__res_xhigh_po w=0.69 l={rgate*0.317e-3+0.06}
Xwell  pwell vwell vddh vss spanstep_wells
.ends spanstep_tracked

* ------------------------------------------------------------------------------
* Isolated p-well in its deep n-well
* ------------------------------------------------------------------------------
* Magic extracts no junction diode for either well, so the wells' capacitance
* comes from the drawn layout (0.12 fF/um2 of area to each side) and the
* switch bench adds it from the same drawn areas.
.subckt spanstep_wells pwell vwell vddh vss
* 30 kohm well feeds, far above the well reactance at 2.4 GHz. High poly,
* because Magic extracts no diode for either well, so the feed is the wells'
* only DC path, and res_xhigh_po there let the operating point settle with
* p-wells near -2e8 V.
Xrw    vwell pwell  vss sky130_fd_pr__res_high_po w=0.35 l=33
Xrd    vddh  dnwell vss sky130_fd_pr__res_high_po w=0.35 l=33
.ends spanstep_wells

* ------------------------------------------------------------------------------
* Charge dummy
* ------------------------------------------------------------------------------
* MOS capacitor on vag with its gate on the line of its cell's smaller
* switch. A bit change then puts into the vag feed the charge that its
* switches move through the chain feed, and vbias stays put. On vag it loads
* no RF node.
.subckt spanstep_dummy n g vwell vddh vss w=100 nf=10
Xd     n n g vwell vddh vss spanstep_switch w={w} nf={nf} rgate=60k
.ends spanstep_dummy

* ------------------------------------------------------------------------------
* Bridged-T cells
* ------------------------------------------------------------------------------
* Arms z0 from a and b to the middle node m, bridge r1 across a-b with the
* through switch, shunt r4 from m to vag through the shunt switch. Poly is
* res_generic_po with l from rsh 48.2 ohm/sq.

* Cell with a MIM of side cs um in series with r4. A bridge of a
* few ohms cannot be switched by a light switch, so these cells act as
* switched shunts. With the MIM's reactance near r4 plus Ron, the shunt's
* conductance sits at its peak in resistance and the step no longer follows
* the poly corner and Ron to first order. 20 kohm of high poly across the MIM
* holds p at the chain's level, about 40 times its reactance.
.subckt spanstep_cell_capped a b gt gs vag vwell vddh vss
+ z0=50 r1=10 r4=100 cs=10 wt=100 nft=10 ws=20 nfs=2 rgt=20k rgs=60k wa=10 w1=10 w4=2
Xra    a m     sky130_fd_pr__res_generic_po w={wa} l={z0*wa/48.2}
Xrb    m b     sky130_fd_pr__res_generic_po w={wa} l={z0*wa/48.2}
Xr1    a b     sky130_fd_pr__res_generic_po w={w1} l={r1*w1/48.2}
Xcs    p m     sky130_fd_pr__cap_mim_m3_1 w={cs} l={cs}
Xrf    m p vss sky130_fd_pr__res_high_po w=0.35 l=19
Xr4    p x     sky130_fd_pr__res_generic_po w={w4} l={r4*w4/48.2}
Xthru  a b gt vwell vddh vss spanstep_switch w={wt} nf={nft} rgate={rgt}
Xshunt x vag gs vwell vddh vss spanstep_switch w={ws} nf={nfs} rgate={rgs}
.ends spanstep_cell_capped

* Cell whose bridge runs through the tracking device of nfk fingers. Its arms
* are 4 um wide, because wider ones loaded the chain with their poly.
.subckt spanstep_cell_tracked a b gt gs vag vwell vddh vss
+ z0=50 r1=10 r4=100 wt=100 nft=10 nfk=4 ws=20 nfs=2 rgt=20k rgs=60k wa=4 w1=10 w4=2
Xra    a m     sky130_fd_pr__res_generic_po w={wa} l={z0*wa/48.2}
Xrb    m b     sky130_fd_pr__res_generic_po w={wa} l={z0*wa/48.2}
Xr1    a k     sky130_fd_pr__res_generic_po w={w1} l={r1*w1/48.2}
Xr4    m x     sky130_fd_pr__res_generic_po w={w4} l={r4*w4/48.2}
Xthru  a b k gt vwell vddh vss spanstep_tracked w={wt} nf={nft} nfk={nfk} rgate={rgt}
Xshunt x vag gs vwell vddh vss spanstep_switch w={ws} nf={nfs} rgate={rgs}
.ends spanstep_cell_tracked

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
.subckt spanstep_core rf_in rf_out gt0 gt1 gt2 gt3 gt4 gs0 gs1 gs2 gs3 gs4
+ vbias vwell vddh vss

* DC blocks, 20 pF each, top plate first and bottom plate on the pad side
Xblk_in  n0 rf_in  sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Xblk_out n5 rf_out sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* chain and vag feeds, 3.3 kohm from vbias. The switches' charge returns
* through the chain feed and the dummies' through the vag feed, so both must
* settle well inside 1 us (130 ns on the 40 pF of each node); 3.3 kohm costs
* about 0.07 dB of loss in every state. High poly, because a short
* res_xhigh_po loses its resistance at about 30 V and gives the operating
* point a false root there.
Xfeed_c  vbias n0  vss sky130_fd_pr__res_high_po w=1 l=10
Xfeed_v  vbias vag vss sky130_fd_pr__res_high_po w=1 l=10
* vag bank, 40 pF (1.6 ohm at 2.45 GHz against 72 ohm of r4 in the 4 dB cell)
Xvag1    vag vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Xvag2    vag vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* cells, largest step in the middle of the chain
X0 n0 n1 gt0 gs0 vag vwell vddh vss spanstep_cell_capped
+  r1=1.539 r4=283.4 cs=6.878 wt=10 nft=2 ws=16 nfs=2  rgt=200k  rgs=200k  wa=10 w1=13 w4=3
X2 n1 n2 gt2 gs2 vag vwell vddh vss spanstep_cell_tracked
+  r1=1.516 r4=391.2 wt=500 nft=20 nfk=16 ws=30 nfs=3  rgt=30k   rgs=100k  wa=8 w1=20 w4=2
X4 n2 n3 gt4 gs4 vag vwell vddh vss spanstep_cell_tracked
+  r1=18.96 r4=59.06 wt=600 nft=24 nfk=6  ws=90 nfs=9  rgt=20k   rgs=60k  wa=8 w1=10 w4=6
X3 n3 n4 gt3 gs3 vag vwell vddh vss spanstep_cell_tracked
+  r1=9.240 r4=176.5 wt=600 nft=24 nfk=12 ws=60 nfs=6  rgt=20k   rgs=100k  wa=8 w1=20 w4=3
X1 n4 n5 gt1 gs1 vag vwell vddh vss spanstep_cell_capped
+  r1=1.539 r4=211.7 cs=9.902 wt=20 nft=2 ws=32 nfs=4  rgt=200k  rgs=200k  wa=10 w1=13 w4=3

* charge dummies on vag, each the width of its through switch less that of
* its shunt switch, gate on the line of the smaller one
Xdum0 vag gt0 vwell vddh vss spanstep_dummy w=6   nf=1
Xdum1 vag gt1 vwell vddh vss spanstep_dummy w=12  nf=1
Xdum2 vag gs2 vwell vddh vss spanstep_dummy w=470 nf=20
Xdum3 vag gs3 vwell vddh vss spanstep_dummy w=540 nf=20
Xdum4 vag gs4 vwell vddh vss spanstep_dummy w=510 nf=20

.ends spanstep_core
