=====================
spanstep design notes
=====================

1. Design failures
==================

Each failure met while the first whole-macro netlist was brought up is listed
with its cause and fix.

1.1 Deep n-well diodes gave a false p-well level
------------------------------------------------

The p-wells settled near 0 V (and in some runs at -0.8 V or +1.4 V) instead
of vwell, and vwell itself was dragged to 0.08 V. The kit's
``diode_pw2dn`` and ``diode_ps2dn`` models carry a series resistance of
900p/area, which is about 1 pohm with areas in um2. ngspice then solves a
node with a conductance near 1e12 S against one of 3e-6 S, and the result
violated current balance at the p-well by about 2 uA. A plain resistor feed
gave a singular matrix at the diode's inner node.

The diodes now take area in m2 and perimeter in m, which gives their
leakage at the true scale and a sane series resistance. Their depletion
capacitance, which vanishes in those units, is placed beside them as a
capacitor computed from the kit's cj at the operating reverse bias (0.214
fF/um2 and 0.247 fF/um for the p-well at 2.6 V, 0.0295 fF/um2 and 0.55 fF/um
for the deep n-well at 3.3 V) and scaled by the kit's corner factors
``sw_func_pw_dnw_cj`` and ``sw_func_dnw_sub_cj``. The p-wells now sit at vwell
to within 0.1 mV (switch bench at tt).

1.2 res_xhigh_po false operating points
---------------------------------------

Two mismatch samples of the sparam bench at tt gave codes 2, 4 and 16 about
10 dB too high. Their operating points had vbias near 1e9 V or -4 kV. The
res_xhigh_po model scales its body resistance by
1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2) with bp2 negative, so its
resistance reaches zero at a few tens of volts across a short resistor and
at a few kV across a long one. Newton's method can settle on such a root.
The 10 kohm chain and vag feeds (3 um of res_xhigh_po) were the weakest
points. They are now res_high_po, and the bias ladder starts from a
``.nodeset`` at its nominal levels. Without ``rshunt = 1e12`` (1 Tohm from
every node, under 0.2 nA for the whole macro) some codes failed to converge
at all. All 20 mismatch samples at tt then gave sane operating points.

1.3 Parameters inside a subcircuit
----------------------------------

signoff's netlist reader took ``.param`` lines inside ``spanstep_switch`` as
formal parameters and the run failed on a parameter count mismatch. The
geometry expressions are now written inline on each device.

2. Switch figures
=================

The switch bench (``benches/switch.sp``) prints the on-resistance width
product of every switch size at vbias and vwell from the bias block. The
figures below come from ``signoff sim signoff/spanstep.toml switch`` at each
corner, on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - vbias (V)
     - vwell (V)
     - Ron·W, 800 um through switch (kohm·um)
   * - tt
     - 1.201
     - 0.601
     - 3.41
   * - ss_cold
     - 1.092
     - 0.546
     - 3.27
   * - ss_hot
     - 1.092
     - 0.546
     - 5.04
   * - ff_cold
     - 1.311
     - 0.655
     - 2.26
   * - ff_hot
     - 1.311
     - 0.655
     - 3.50

Every size lies within 1.5% of these values. Ron moves by a factor of 2.2
between ss_hot and ff_cold, close to the 2.5 assumed for DR4.
