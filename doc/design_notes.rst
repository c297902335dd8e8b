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

1.4 Late detection of a missing vdd18
-------------------------------------

A 120 Mohm res_xhigh_po pull-up on the vdd18 detector carries about 0.25 pF,
so the loss of vdd18 was seen tens of microseconds late. The load is now a
PMOS mirror fed from a static 133 Mohm reference branch, which detects the
loss in 0.5 to 0.8 us (clamp_block at every corner).

1.5 Detector trip moving with temperature
-----------------------------------------

A degenerated NMOS with a resistor load let the trip fall about 0.15 V from
cold to hot. With the mirrored current, which rises with temperature, the
trip stays within 0.95 to 1.33 V over all corners and crossings.

1.6 Hold toggling on a slow vdd18 fall
--------------------------------------

At ss_cold the plain inverter after the sense node sat at its threshold on a
slow fall of vdd18, and hold toggled three times within 60 ns. A Schmitt
trigger now drives the valid signal, and clamp_block checks hold over a slow
ramp in both directions.

1.7 Input inverter leakage
--------------------------

Thin-oxide input inverters at L = 0.15 um leaked 38 nA per driver at ff_hot.
At L = 0.5 um they leak under 1.1 nA.

1.8 Trapezoidal ringing in the transient benches
------------------------------------------------

With the trapezoidal rule and long steps the supply current rang by about
8 uA, and at ff_hot the wells and vbias were driven to -19.5 V when hold
asserted. The idle, driver, clamp and sequence benches use Gear integration,
and powerdown caps its step at 0.5 ns.

1.9 Clock breakpoint missed by a rounding error
-----------------------------------------------

seq_logic stopped with "timestep too small" at a clock edge when the step
limit divided the 50 ns clock period. The step limits of the benches with the
sequencer do not divide it (0.97 ns and 1.97 ns).

1.10 A measure that found the wrong crossing
--------------------------------------------

A ``meas ... find ... when ... td=`` on a fast edge returned an earlier
crossing. The clamp bench now finds the crossing time first and reads vdd18
at that time.

1.11 Sequence bench run time
----------------------------

A continuous carrier through the whole 8.5 us of the sequence bench ran at
about 1.9 s of CPU per simulated ns, about 4.5 hours a corner, because the
bench's step limit stayed at 1/40 of a carrier period everywhere and
res_xhigh_po needs about 14 Newton iterations per time point. The carrier is
now a PWL burst pattern (benches/carrier.py) that is continuous only through
the 1 us window after the 15 to 16 request, and the step limit outside the
bursts is 1.97 ns. The same approach, with bursts every 0.5 us, keeps
powerdown near 6.5 minutes a corner.


1.12 Chain samples outside the carrier bursts
---------------------------------------------

The first sequence run read the chain level at the end of each 12-period
burst, where the samples are too sparse for a carrier period, and its post
script failed. Each chain sample now starts 1 ns into its burst.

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

3. Cell sizing
==============

``make sizing`` prints the ideal values of each cell and the values corrected
at the centre (tt, vddh 3.3 V, lbond 1 nH, 2.45 GHz, 27 C) with the port
network, the DC blocks, the vag bank and the switch two-ports of the switch
bench in the cascade. The corrected values are those that design/core.sp
carries, and tests/test_correction.py holds the two equal.

.. list-table::
   :header-rows: 1

   * - Cell (dB)
     - Ideal R1 (ohm)
     - Ideal R4 (ohm)
     - Corrected R1 (ohm)
     - Corrected R4 (ohm)
   * - 0.25
     - 1.460
     - 1712.3
     - 2.389
     - 618.8
   * - 0.5
     - 2.963
     - 843.8
     - 5.667
     - 344.7
   * - 1
     - 6.101
     - 409.8
     - 9.815
     - 269.0
   * - 2
     - 12.95
     - 193.1
     - 17.24
     - 137.1
   * - 4
     - 29.24
     - 85.49
     - 34.77
     - 61.69

The cascade agrees with a plain ngspice run of the core within 0.025 dB over
all 32 codes at tt, ss_hot and ff_cold. The worst error at 2.45 GHz in the
cascade is 0.020 dB at the centre, 0.645 dB at ss_hot and 0.704 dB at ff_cold
(code 31 in both), 0.228 dB with lbond 0.5 nH and 0.465 dB with 2 nH. The
spread over corners uses more than half of the window from code 2 upward, and
the switches alone use 0.49 to 0.73 of it in the 1, 2 and 4 dB cells, so the
series FET of DR4 is needed there. The bond wire alone uses 0.61 of the window
at code 31, because the capacitance between the cells (about 240 fF of charge
dummies, 175 fF of through-switch shunt capacitance and 75 fF of poly and
wiring) is well over the 0.45 pF of the plan.

4. Bench run time
=================

The CPU time of each bench at tt on one thread is given below, from
``signoff sim signoff/spanstep.toml BENCH --corner tt`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a whole sign-off
     - CPU time of one run at tt
   * - sparam
     - 35 (5 corners with 3 bond wires, 20 mismatch samples)
     - 9 s
   * - compression
     - 5
     - 48 s
   * - idle
     - 1
     - 18 s
   * - powerdown
     - 5
     - 393 s
   * - sequence
     - 5
     - about 21 min
   * - clamp_block
     - 10 (5 corners, 5 more with the planted fault)
     - 6 s
   * - switch, driver_block, bias_block, seq_logic
     - not run by the sign-off (no row)
     - 1.3 s, 1.5 s, 1.2 s, 7.4 s

The whole CI run took about 40 minutes on 8 cores, 1500 s of it in the
specification check. The sequence bench dominates. About 70% of the CPU time of the transient
benches goes into the res_xhigh_po model, whose voltage-dependent body needs
about 14 Newton iterations per time point against 3.5 with plain resistors.
The core has no layout yet, so the 1 us slice of powerdown on both netlists
(DR7) has not been timed.

5. Crossing corners
===================

The block benches were run once, outside CI, at typical and at six corners
that cross the ranges of the specification. Slow transistors meet
low-resistance passives and fast transistors meet high-resistance ones at both
temperatures, fast hot transistors meet the low supplies, and slow cold ones
meet the high supplies. The crossing corners are defined in
``benches/crossings.toml`` as listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature (C)
     - vdd18 (V)
     - vddh (V)
     - Passives
   * - ss_cold_rc_low
     - ss
     - -40
     - 1.62
     - 3.0
     - low
   * - ss_hot_rc_low
     - ss
     - 85
     - 1.62
     - 3.0
     - low
   * - ff_cold_rc_high
     - ff
     - -40
     - 1.98
     - 3.6
     - high
   * - ff_hot_rc_high
     - ff
     - 85
     - 1.98
     - 3.6
     - high
   * - ff_hot_supply_low
     - ff
     - 85
     - 1.62
     - 3.0
     - low
   * - ss_cold_supply_high
     - ss
     - -40
     - 1.98
     - 3.6
     - high

``make crossings`` runs ``signoff sim benches/crossings.toml BENCH --corner
CORNER`` once for each bench and corner, on the schematic, and rewrites the
table below. The hold levels are those of the clamp rows of
``signoff/spanstep.toml``, (hold - hold_b)/vddh over the windows in which hold
must be asserted or released.

.. begin make crossings

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Target
     - tt
     - ss_cold_rc_low
     - ss_hot_rc_low
     - ff_cold_rc_high
     - ff_hot_rc_high
     - ff_hot_supply_low
     - ss_cold_supply_high
   * - switch
     - Ron·W, 800 um through switch (kohm·um)
     - none
     - 3.407
     - 3.274
     - 5.037
     - 2.265
     - 3.499
     - 4.288
     - 2.565
   * - driver_block
     - gs, bit inserted (V)
     - vddh
     - 3.3
     - 3
     - 3
     - 3.6
     - 3.6
     - 3
     - 3.6
   * - driver_block
     - gt, bit inserted (V)
     - 0
     - 3.597e-09
     - 2.91e-09
     - 5.066e-09
     - 2.837e-09
     - 1.279e-08
     - 9.314e-09
     - 3.098e-09
   * - driver_block
     - gt far end within 10% (ns)
     - none
     - 121.4
     - 90.49
     - 95.06
     - 153
     - 156.2
     - 93.29
     - 154
   * - driver_block
     - current, vdd18 ramp (nA)
     - none
     - 17.94
     - 19.67
     - 13.67
     - 25.4
     - 16.98
     - 13.04
     - 26.3
   * - clamp_block
     - trip, vdd18 falling (V)
     - 0.9 to 1.4
     - 1.098
     - 1.151
     - 0.9902
     - 1.219
     - 1.056
     - 0.9478
     - 1.26
   * - clamp_block
     - trip, vdd18 rising (V)
     - 0.9 to 1.4
     - 1.165
     - 1.206
     - 1.048
     - 1.294
     - 1.134
     - 1.006
     - 1.334
   * - clamp_block
     - release on the 10 us ramp (V)
     - under 1.62
     - 1.356
     - 1.397
     - 1.243
     - 1.472
     - 1.324
     - 1.194
     - 1.512
   * - clamp_block
     - assertion after vdd18 loss (ns)
     - none
     - 663
     - 632.4
     - 718.6
     - 723.9
     - 723.9
     - 718.5
     - 777.8
   * - clamp_block
     - hold asserted level
     - at least 0.9
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clamp_block
     - hold released level
     - at least 0.9
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clamp_block
     - current, vdd18 on (nA)
     - 60 at tt
     - 36.39
     - 34.18
     - 38.24
     - 34.98
     - 40.93
     - 40.85
     - 33.77
   * - bias_block
     - vbias (V)
     - 1.0 to 1.4
     - 1.201
     - 1.092
     - 1.092
     - 1.31
     - 1.31
     - 1.092
     - 1.31
   * - bias_block
     - vwell (V)
     - 0.45 to 0.75
     - 0.6007
     - 0.5461
     - 0.5461
     - 0.6554
     - 0.6554
     - 0.5461
     - 0.6554
   * - bias_block
     - ladder current (nA)
     - 150 at tt
     - 120.1
     - 128.5
     - 128.5
     - 114
     - 114
     - 128.5
     - 114
   * - seq_logic
     - wrong settled codes
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - seq_logic
     - rise ahead of fall, 15 to 16 (ns)
     - above 0
     - 400.1
     - 400.2
     - 400.1
     - 400.1
     - 400.1
     - 400.1
     - 400.1

.. end make crossings

No block stopped working at the crossings. The lowest detector trip, 0.948 V
on a falling vdd18 at ff_hot_supply_low, is 48 mV above the 0.9 V that the
clamp row takes as the least trip, and the latest release on the 10 us ramp
is at 1.51 V at ss_cold_supply_high. vbias and vwell follow vddh alone,
because the ladder is a ratio of one resistor type and ngspice drops the
temperature coefficient of res_xhigh_po. Ron·W at ff_hot_supply_low lies
between the ss_hot and ff_cold values of section 2. The sparam and other
whole-macro benches were not run at the crossings.

6. Mismatch at the corners
==========================

The mismatch row of the specification is held at typical only.
``make mismatch-corners`` runs the same 20 fixed-seed samples of the sparam
bench at ss_hot and ff_cold (``signoff sim signoff/spanstep.toml sparam
--corner CORNER --samples 20``), on the schematic, and writes the worst error
margin of each corner in the table below.

.. begin make mismatch-corners

``make mismatch-corners`` has not been run for the record yet.

.. end make mismatch-corners
