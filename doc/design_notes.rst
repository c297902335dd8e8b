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

1.13 Transition dip from the gate-line edges (DR17)
---------------------------------------------------

*Cause.* Across the 3.75 to 4.00 dB change the sequencer applies 15, 31, 16.
At ff_cold the period in which bit 4 is inserted read 0.116 dB less
attenuation than code 15, against a limit of 0.1 dB. Within about 0.7 ns of
that period the chain (n2, n3) steps up by about 2.7 mV and then runs down
by about 20 mV over the next 20 ns; the output port sees the step through
the 20 pF block as a fast edge, and the per-period demodulation reads its
energy as carrier. The figure depends on where the edge falls in the period:
with the whole run shifted by a quarter and a half period it read 0.062 and
0.010 dB.

*Path.* The feeds of res_xhigh_po make the gates float at RF, so a feed
filters the gate voltage but not its current: at a driver edge the current
V/R of each feed steps at once and flows through the gate's capacitance
(gate to channel, source, drain and well) into the chain nodes, whose
impedance is some 25 ohm. The first edge of bit 4 is gs4 rising (q_b falls
first in the level shifter; gt4 falls about 0.7 ns later), which steps
60 uA into the 4 dB cell's shunt switch (60 kohm feed, into node x and m)
and 60 uA into its charge dummy (60 kohm feed, straight into n3, and into the
dummy's p-well, which jumps by 25 to 50 mV and couples to n3 through its
junctions). The feeds' own capacitance goes to the substrate, and vwell and
vbias moved by under 0.3 mV and vag by about 1 mV in those periods, so the
well feeds and the bias lines do not carry it.

*Attempts.* Each figure below is the dip of a short ff_cold run (the
transition deck cut to 150 periods after the first step, carrier phase of
the bench) unless stated.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Dip at ff_cold (dB)
   * - bare driver (as built); whole run shifted by 1/4 and 1/2 period
     - 0.116; 0.062, 0.010
   * - ideal 10 kohm, 1 pF low-pass on gt only (gs left fast)
     - 0.115
   * - same on gs only
     - 0.004
   * - ideal low-pass on the dummy's gate only (shunt switch left fast)
     - 0.036
   * - ideal low-pass on the shunt switch's gate only (dummy left fast)
     - 0.070
   * - 5 kohm, 1 pF (res_high_po, MIM) on both driver outputs
     - 0.0045
   * - 10 kohm, 1 pF on both; shifted by 1/4 and 1/2 period
     - 0.0027; 0.0034, 0.0032
   * - 10 kohm, 2 pF on both
     - 0.0015
   * - 5 kohm, 2 pF on both (kept); shifted by 1/4 and 1/2 period
     - 0.0024; 0.0026, 0.0027

So the dummy carries about two thirds of the dip and the shunt switch one
third, both through the gs edge. 10 kohm with 1 pF slowed the 4 dB cell's
gates at ss_cold (99% of the final level 160 ns after the edge for the
through switch, 272 ns for the shunt switch, against 73 and 125 ns bare),
because the resistor sits in series with the feeds; 5 kohm with 2 pF gives
the same 10 ns edge with 139 and 234 ns. The charge dummy's own 60 kohm feed
sets the slowest gate either way (99% at 316 ns bare, 341 ns with the
filter), inside the 400 ns settle wait.

*Fix.* Each driver output (gt and gs) now goes through 5 kohm of
res_high_po (w 1, l 15) to the gate line, with 2 pF of cap_mim_m3_1
(31 x 31 um) from the line to vss (design/driver.sp). The feed current then
rises over about 10 ns instead of within one period, and the core is
unchanged. The driver's static current is unchanged (driver_block at most
1.06 nA per driver, at ff_hot; idle 162.3 nA worst at tt against 161.8 nA
before).
The delay from d to the driver outputs grows from 0.8 to 3.9 ns to 9.7 to
19.1 ns, and the far end of driver_block's 17 kohm, 3 pF test line reaches
90% in 131 to 244 ns (88 to 166 ns bare), against the 400 ns wait.

*Figures.* glitch_dip_db of ``signoff sim signoff/spanstep.toml transition
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3``, before at commit a29a47a
(bare driver) and after at commit 206b0bd (filter). The before figures match
the sequence bench's former window (0.116 dB at ff_cold, 0.064 dB at
ff_hot), because the transition bench keeps its carrier phase and period
grid. doc/transition_ff_cold.png (``make transition-plot``) shows both runs
at ff_cold period by period.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (dB)
     - After (dB)
     - 15 to 16 step after (dB)
   * - tt
     - 0.0387
     - 0.0017
     - 0.263
   * - ss_cold
     - 0.0218
     - 0.0009
     - 0.261
   * - ss_hot
     - 0.0361
     - 0.0013
     - 0.411
   * - ff_cold
     - 0.1162
     - 0.0026
     - 0.111
   * - ff_hot
     - 0.0644
     - 0.0022
     - 0.270

1.14 Settled codes after the split of the sequence bench
--------------------------------------------------------

Without its continuous 1 us window, the sequence bench measures codes 16 and
31 in bursts like every other code. With the bare driver (commit a29a47a)
its function margin read 0.207 dB at tt, -0.113 dB at ff_cold and -0.055 dB
at ss_hot. The former deck, rerun at ss_hot on the same netlist, read
-0.082 dB: code 31 at 7.080 dB against 7.108 dB now, code 16 at 3.734
against 3.744 dB. 700 ns after that window the chain still sat 2.3 mV above
its level in the new deck, so the continuous carrier itself moves a slow
node; codes 1 to 15, measured before the window in both decks, still differ
by up to 0.008 dB, because the two decks' time steps part from the first
nanosecond. A settled figure therefore carries about 0.01 dB of run-to-run
spread, and up to 0.03 dB of carrier history at ss_hot. With the edge
filter (commit 206b0bd) the sequence bench reads 0.208 dB at tt, -0.112 dB
at ff_cold and -0.055 dB at ss_hot; chain_shift_mv falls from 7.4 to 5.3 mV
at ff_hot, all of it in the 31 to 0 change.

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
     - 271 s
   * - transition
     - 5
     - 347 s
   * - switch, driver_block, clamp_block, bias_block, seq_logic
     - not run by the sign-off (no row)
     - 1.3 s, 1.5 s, 6 s, 1.2 s, 7.4 s

The sequence and transition benches print ngspice's analysis time (CPU) in
their logs. Their time at each corner, from the runs of section 1.13 (commit
206b0bd), is given below. Before the split the sequence bench took about
21 minutes at tt, 14 of them in its continuous 1 us window.

.. list-table::
   :header-rows: 1

   * - Corner
     - sequence (s)
     - transition (s)
   * - tt
     - 271
     - 347
   * - ss_cold
     - 265
     - 349
   * - ss_hot
     - 277
     - 358
   * - ff_cold
     - 264
     - 331
   * - ff_hot
     - 274
     - 353

Both together take about 52 CPU minutes a sign-off, against about 105 for
the sequence bench before the split. The whole CI run took about 40 minutes
on 8 cores before the split, 1500 s of it in the specification check, and
has not been timed since. About 70% of the CPU time of the transient
benches goes into the res_xhigh_po model, whose voltage-dependent body needs
about 14 Newton iterations per time point against 3.5 with plain resistors.
The core has no layout yet, so the 1 us slice of powerdown on both netlists
(DR7) has not been timed.
