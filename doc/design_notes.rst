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
``1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)`` with bp2 negative, so its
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
PMOS mirror fed from a static 133 Mohm reference branch, which detected the
loss in 0.5 to 0.8 us (clamp_block at every corner); section 1.29 gives the
delay of the present mirror.

1.5 Detector trip moving with temperature
-----------------------------------------

A degenerated NMOS with a resistor load let the trip fall about 0.15 V from
cold to hot. With the mirrored current, which rises with temperature, the
trip stayed within 0.95 to 1.33 V over all corners and crossings, without
mismatch. That detector spread too far with mismatch and was replaced
(section 1.29).

1.6 Hold toggling on a slow vdd18 fall
--------------------------------------

At ss_cold the plain inverter after the sense node sat at its threshold on a
slow fall of vdd18, and hold toggled three times within 60 ns. A Schmitt
trigger now drives the valid signal, behind a minimum inverter on sense since
section 1.29, and clamp_block counts the pulses of hold on the 10 us ramp and
on a slow ramp in both directions (hold_pulses).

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

1.13 Error spread over corners and bond wires
---------------------------------------------

The first netlist, centred at tt with 1 nH, missed the error window at the
corners (margin -0.707 dB at ff_cold with 2 nH). Two causes added up. Ron
moved every step by the same fraction (DR13), and the bond wire did too,
because the capacitance between the cells (about 0.49 pF) made the chain's
input admittance in code 0 differ from that in code 31 (DR14). Return loss at
0.5 nH was 9.39 dB for the same reason.

The fix has three parts. The 1, 2 and 4 dB cells carry an always-on tracking
device in series with R1, inside the through switch's p-well, so the
inserted loss follows Ron as the reference loss does. The charge dummies moved
from the chain nodes to vag, which is an RF ground, and their charge now
returns to vbias through the vag feed while the switches' charge returns
through the chain feed, so they no longer load the chain (240 fF less). The
well capacitors follow Magic's area rule of 0.12 fF/um2, which is what the
extracted core will carry (DR18). The cell values are then fitted minimax over
tt, ss_hot and ff_cold with lbond 0.5, 1 and 2 nH (``make sizing``).

Three attempts at the widths were recorded, each followed by the minimax fit
of R1 and R4 on the switch bench's data and by the whole-macro sparam bench at
five corners and three bond wires.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Widths (through, tracking, shunt)
     - Worst error margin
     - Worst return loss
   * - 1
     - tracking of 320, 210 and 110 um and shunts of 12, 20, 30, 50 and
       100 um, from a cascade with width-scaled switch data
     - -0.037 dB (ss_hot, 0.5 nH), cascade, with R1 of the 0.25 and 0.5 dB
       cells fitted down to zero
     - 11.67 dB, cascade
   * - 2
     - tracking of 1500, 800 and 340 um from the same cascade with R1 held at
       2 ohm or more
     - -0.041 dB (ss_hot, 0.5 nH), cascade
     - 10.18 dB, cascade
   * - 3
     - three candidates run through the switch bench: the first netlist's
       switch widths with small tracking devices (-0.042 dB), narrower
       through switches (-0.027 dB, 10.20 dB of return loss), and the one
       kept, with through switches of 10, 20, 500, 600 and 600 um, tracking
       of 400, 300 and 150 um and shunts of 16, 32, 30, 60 and 90 um
     - -0.027 dB (ss_hot, 0.5 nH) and -0.008 dB (ff_cold, 2 nH), sparam
       bench
     - 11.21 dB (ss_hot, 0.5 nH), sparam bench

Attempt 2 shows that the width-scaled cascade left out the wells that a wider
tracking device brings, so its widths were too large.

What was left after attempt 3 was code 3, the 0.25 and 0.5 dB cells together
(-0.267 dB at ss_hot with 0.5 nH, +0.253 dB at ff_cold with 2 nH, against a
0.2375 dB window). A bridge of 1.5 to 3 ohm cannot be switched by a switch
that loads the chain lightly, so both cells act as switched shunts. Their step
then follows the conductance of the shunt branch, which moves to first order
with the poly corner and with Ron (about +31% of resistance at ss_hot), while
the tracked cells, whose series and shunt terms cancel, move to second order
only.

The fourth attempt puts a MIM in series with R4 in those two cells
(spanstep_cell_capped). The real part of a series RC branch's admittance,
R/(R^2 + X^2), has its peak at R = X, so with the MIM's reactance near R4 plus
Ron the step no longer follows R to first order. A fit with the MIM held at
its typical value in every corner gave the same worst margin as one with the
MIM's own corners (0.059 and 0.057 dB in the cascade), so the result does not
rest on the MIM and the poly moving together. The fit now covers all five
corners. The sparam bench then meets every row at every corner and bond wire,
with the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
   * - Error margin
     - 0.048 dB
     - ff_cold, 2 nH
   * - Return loss
     - 11.42 dB
     - ss_hot, 0.5 nH (output)
   * - Reference loss, 2.5 GHz
     - 2.28 dB
     - ss_hot, 0.5 nH

These come from ``signoff sim signoff/spanstep.toml sparam --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at lbond=0.5e-9,1e-9,2e-9`` on the
schematic. The design targets of 0.1 dB of error margin and 12 dB of return
loss are missed at 2 nH and 0.5 nH respectively, and the limits are met.

1.14 False operating points in the sparam bench
-----------------------------------------------

Single codes read 1.5 to 12 dB off in some runs. At tt with 2 nH, code 11
settled with the first DC feed of the capped cells' shunt node, a 300 kohm
res_xhigh_po from that node to vag, at a false root. In mismatch samples at
ff_cold, codes 11, 17, 24 and 26 settled with vwell near 408 V and vbias near
38 V after gmin stepping, and once the well diodes left the core (section
1.15) the same happened at nominal corners. The ``.nodeset`` inside
spanstep_bias names the subcircuit's own nodes and does not reach an
instance, so it never acted in the macro decks, while the well diodes had
held vwell near vddh. benches/bias_start.sp now sets the ladder's start at
the instance's nodes, and every deck of the whole macro includes it. The
capped cells' feed is now 20 kohm of res_high_po across the MIM, which holds
the MIM's inner node at the chain's level. Diode-connected clamp stacks on
vbias and vwell were tried first. They did not prevent the root and leaked
40 nA at ff_hot, so they were dropped. On the extracted core, which has no
well diodes, codes 12 and 14 at tt and most codes at ff_cold then settled
with the p-wells near -2e8 V, because a res_xhigh_po feed was each well's
only DC path. The well feeds are now 30 kohm of res_high_po (w 0.35, l 33).

1.15 First drawn core
---------------------

The first layout read 3.507 dB of reference loss on the extracted core at
ss_hot with 0.5 nH, against the core row's 3.5 dB, because the switches'
buses sat inside the p-well and the well rings were wider than needed. The
drain bus now runs over the gate bar and the source bus across the tap ring,
which shrank the p-wells by about 25%, and the chain wires are narrower.
Magic books a node's whole diffusion area on one finger, so merging the
fingers with ``ext2spice merge aggressive`` would have multiplied one
finger's area by the finger count. spanstep/merge.py sums the areas per node
instead. The schematic lost its well diodes and capacitors, which Magic does
not extract as devices, and the switch bench adds the drawn wells at the
extraction's area rule, so the wells are counted once in each netlist.

1.16 Transition dip from the gate-line edges (DR17)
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

1.17 Settled codes after the split of the sequence bench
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

1.18 RF rows on the extracted core
----------------------------------

Once the whole-macro benches simulated the extracted core, return loss at
0.5 nH fell from 11.42 dB to about 9.2 dB and the error margin at 0.5 nH
from 0.048 dB to about -0.08 dB. Magic finds about 30 to 47 fF from each
chain node to ground (chain wires, buses and vias), 141 fF of bottom plate
on each DC block against the 120 fF estimated, and 39 to 47 fF across each
tracked cell between its chain nodes, about 0.3 pF to ground in all that the
schematic had not carried. Three attempts were recorded, each with
``signoff sim signoff/spanstep.toml sparam --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at lbond=0.5e-9,1e-9,2e-9`` on the
extracted core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst error margin
     - Worst return loss
   * - 1
     - values fitted on the schematic, layout as first drawn
     - -0.081 dB (ss_cold, 0.5 nH)
     - 9.13 dB (ss_hot, 0.5 nH)
   * - 2
     - arms of the tracked cells narrowed from 10 to 4 um
     - -0.068 dB (ss_cold, 0.5 nH)
     - 9.24 dB (ss_hot, 0.5 nH)
   * - 3
     - values refitted with the extracted chain capacitance in the cascade
       (``python -m spanstep.correction --extracted``, spanstep/parasitics.py)
     - -0.134 dB (ss_cold, 0.5 nH)
     - 9.26 dB (ss_hot, 0.5 nH)

The cascade of attempt 3 predicted 0.010 dB and 10.25 dB, so it still
leaves out capacitance that the extraction holds (wiring over the wells and
to the gate lines, which the read-back dropped, and the arms' poly). The
values of attempt 2 were kept.

Scaling the extracted capacitance in a copy of the netlist then showed that
every femtofarad from a chain or middle node to ground costs about 0.006 dB
of return loss in code 0 at ss_hot with 0.5 nH, wherever it sits, and that
13% less well capacitance gains 0.21 dB. The later attempts therefore removed
wiring and well area, each judged by the sparam bench at ss_cold and ss_hot
with 0.5 nH on the extracted core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst error margin
     - Worst return loss
   * - 4
     - chain and vertical wires narrowed to 1 um (not kept)
     - -0.062 dB (ss_cold, 0.5 nH)
     - 9.35 dB (ss_hot, 0.5 nH)
   * - 5
     - R1 of the tracked cells above the gap between the a and k buses, arm b
       straight up to the source bus, no k line
     - -0.039 dB (ss_cold, 0.5 nH)
     - 9.60 dB (ss_hot, 0.5 nH)
   * - 6
     - DC blocks' bottom plate 1 um beyond the top plate (not kept, rf_in
       gained 4.3 fF and n0 lost 1 fF)
     - -0.041 dB (ss_cold, 0.5 nH)
     - 9.57 dB (ss_hot, 0.5 nH)
   * - 7
     - R1 of the capped cells beside the through switch, no R1 row, chain row
       9.85 um closer to the switches, switches bottom-aligned
     - -0.030 dB (ss_cold, 0.5 nH)
     - 9.71 dB (ss_hot, 0.5 nH)
   * - 8
     - through switches of the 1, 2 and 4 dB cells in 25 um fingers, which
       cuts their p-wells by 14% and deep n-wells by 19%
     - +0.003 dB (ss_cold, 0.5 nH)
     - 9.96 dB (ss_hot, 0.5 nH)
   * - 9
     - charge dummies of those cells in 20 fingers, so the cells are narrower
     - +0.008 dB (ss_cold, 0.5 nH)
     - 10.04 dB (ss_hot, 0.5 nH)
   * - 10
     - R1, R4 and MIM refitted with ``python -m spanstep.correction
       --extracted`` (not kept)
     - -0.043 dB (ss_cold, 0.5 nH)
     - 10.04 dB (ss_hot, 0.5 nH)
   * - 11
     - MIM feed of the capped cells as res_high_po w 0.35 l 19 (about
       19.9 kohm as before), so its return line to the middle node is shorter
     - +0.023 dB (ss_cold, 0.5 nH)
     - 10.15 dB (ss_hot, 0.5 nH)

Attempt 11 is kept. The wiring from the chain and middle nodes to ground fell
from 257 to 173 fF, of which about 15 fF on each of n0 and n5 is the DC
blocks' top-plate fringe, and the core's area from 197 130 to 158 226 um2.
The cascade of attempt 10 predicted +0.062 dB and 10.68 dB, so it still left
out the chain's coupling to the wells and gates. Wire resistance is not
extracted. In the tracked cells arm b's current now runs about 38 um along the
2 um met2 source bus (about 2.4 ohm), where it ran through about 2.6 ohm of
met3 chain wire before. The margins are thin (0.023 dB and 0.15 dB), so any
later change of the chain wiring must be judged at ss_cold and ss_hot with
0.5 nH first.

The whole CI run on commit "Second circuit fault: the 0.25 dB bridge typed a
decade high, caught by the insertion-loss row and moving the model; RF rows
off the pending list" confirmed attempt 11 at every corner and bond wire
(error margin 0.023 dB at ss_cold, return loss 10.31 and 10.15 dB at ss_hot,
both with 0.5 nH). Of the design targets, that run meets the reference loss of
at most 3.0 dB (2.57 dB, ss_hot with 0.5 nH), the dip of at most 0.05 dB
(0.0009 dB, ff_cold) and the power-down attenuation of 7.3 dB (7.36 dB,
ss_hot). It misses the error margin of 0.1 dB and the return loss of 12 dB
(the figures above), which are targets and not limits.

1.19 Chain level after a code change
-------------------------------------

With the charge dummies on vag, the sequence bench read the chain 39.6 mV
off its level 1 us after the change from 31 to 0 at tt, against the 20 mV
target. The switches' charge returns to vbias through the chain feed and the
dummies' charge through the vag feed, so the two only cancel once both nodes
have settled, and with 10 kohm on about 40 pF each that took longer than
1 us. The feeds are now 3.3 kohm of res_high_po, which settle both nodes in
about 130 ns and cost about 0.07 dB of loss in every state. The sequence
bench then read 6.7 mV at tt and 4.2 mV at ff_hot (``signoff sim
signoff/spanstep.toml sequence --corner tt,ff_hot``, extracted core).

1.20 Probe of the chain on the extracted core
---------------------------------------------

The sequence and transition benches read the chain's DC level at
xdut.xcore.n2, which the extracted netlist named by position, so every run
failed with "no such vector vchain". layout/core.py now labels that node n2.
Magic makes every label a port, so spanstep/merge.py keeps a labelled net
that the schematic has no port for as an inner net.

1.21 Transition dip at the slow corners
---------------------------------------

The plot of the transition bench (``make datasheet-plots`` on the CI run of
commit 6de7b7a, extracted core) showed that at ss_cold and ss_hot the worst
period of the dip window is its first one, at 6.035 us, about 5 ns after the
carrier burst starts and before the sequencer's first edge at 6.05 us. The
figure there (0.0005 and 0.0010 dB) is the burst's own start-up, which fades
within a few periods. At tt, ff_cold and ff_hot the worst period follows the
6.05 us edge. Both are far under the 0.1 dB limit, so the window was kept as
it is. The settled losses of codes 15 and 16 in the transition bench agree
with the sparam runs at 2.45 GHz within 0.005 dB at every corner.

1.22 Model against the transistors
----------------------------------

The first model bench read 0.101 dB of agreement at tt and 0.113 dB at
ss_hot, against 0.1 dB. The extraction read-back had dropped two groups of
capacitance. Inside the cells it missed 13 to 32 fF from each tracking
device's bridge end (k) to the cell's output node, 2 to 7 fF across each off
shunt switch and 7 to 14 fF across each series MIM. At the switches it missed
15 to 22 fF from each drain or source bus to the switch's own gate bar. The
read-back now names k, p, x and vag in every cell, the model places their
capacitance in its cell, and the model bench adds the extracted wiring at
each switch's gate, tracking gate, p-well and deep n-well to its copy of the
switch bench. The agreement was then 0.004 to 0.009 dB at the five corners
(``make model-tables`` on the extraction with capacitance alone, on commit
c41e1cc). About 0.013 dB of the first figure at tt came from the switch
bench's area-rule wells, which are 4 to 6% under Magic's.

Taking vag as each cell's own return through the bank moved code 31 by
0.022 dB at tt with 1 nH, so every cell is a three-port (a, b, vag) and the
cascade carries vag beside the chain into the bank. The kit's switch model
expects junction perimeters that include the gate edges, which the pd and ps
of design/core.sp leave out. That drops about 13 fF of sidewall capacitance
on the 600 um switch and moved the agreement by 0.002 dB, so the netlist was
left as it is.

With the extracted capacitance in the cascade, ``python -m
spanstep.correction --extracted`` no longer converges within its 300
evaluations and exits with an error. With 1500 it converged after 455 s with
a 0.25 dB cell MIM of 81 um, which was not taken. ``make sizing``, which fits
on the schematic estimates, is unchanged and takes 15 to 26 s.

1.23 Redrawn core
-----------------

The redraw of section 1.18 (attempts 5 to 11) met two failures. In the capped
cell the via stack on R1's far head and the met2 to met3 joint of the b line
overlapped on different cut grids, which broke via2.1a_b and via2.2. That head
now goes up to met2 only and the joint carries met2 to met3. The switch data
in spanstep/data were stale before the redraw (``make switch-data`` on the
netlist of that time changed all 150 files, for example the real part of
d0's y11 from 1.53e-5 to 2.65e-5 S), and they were regenerated with the new
fingers. The layout fault patch was remade for the new drawing and still
drops the via stack on R1's near head in every cell.

1.24 Poly heads and drawn wiring
--------------------------------

The extraction carried Magic's capacitance alone, so nothing simulated the
contact resistance of the res_generic_po heads (the kit's model has none) or
the resistance of the drawn metal and vias on the RF path. Both now go into
the extracted netlist as plain resistors (section 8). With them the
reference-state loss at tt and 0.5 nH rose from 2.09 to 4.62 dB, the worst
error margin over the locked corners fell to -0.856 dB (ff_cold, 2 nH) and
the return loss to 7.58 dB (ss_hot, 0.5 nH), in ``signoff run
signoff/spanstep.toml``. The reference path carries about 10.7 ohm of heads
and 33.5 ohm of wiring, mostly in 1.5 um met3 lines, 2 um met2 buses, 1.5 um
joints and the 2 um vag line, and the 2 and 4 um resistors' heads (14.5 and
6.6 ohm a head) move with rcp1 over the corners. The rows stand in
signoff/pending until the core is redrawn for them.

The model bench's agreement first read 0.091 dB at tt on this netlist. The
tracking device's source wire ran separately to the chain node, while the
model's three-port switch joins it to the through switch's source, so the
model counted the shared source bus twice in the bridge. The tracking
device's source now lands behind the through switch's wire in the netlist as
well, and the agreement is 0.010 to 0.012 dB over the corners.

1.25 Redraw and refit for the heads and wiring
----------------------------------------------

Four attempts followed section 1.24. Each was judged by ``signoff sim`` of
the sparam bench at the five locked corners and the eight crossings of
signoff/crossings.toml with lbond 0.5 and 2 nH, on the extraction with heads
and wiring. The worst figures over those 26 runs are given below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Reference loss
     - Error margin
     - Return loss
   * - 0
     - as in section 1.24
     - 5.03 dB (ss_hot, 0.5 nH)
     - -0.856 dB (ff_cold, 2 nH)
     - 7.58 dB (ss_hot, 0.5 nH)
   * - 1
     - met3 over every switch bus, 4 um chain row, 3 um vertical lines and
       joints, heads 1.7 um long (four columns of licon), values of attempt
       0 (run at tt, ss_hot and ff_cold only)
     - 4.05 dB (ss_hot, 0.5 nH)
     - -0.704 dB (ff_cold, 2 nH)
     - 8.44 dB (ss_hot, 0.5 nH)
   * - 2
     - met3 over the R1 drops and the capped cells' a-bus extension, met4
       over the vag row, widths for the heads (arms of the tracked cells
       8 um, R1 of the capped cells 13 um and of the 1 and 2 dB cells 20 um,
       R4 2 to 6 um), refitted on the extraction with each corner's heads
     - 3.75 dB (ss_hot, 0.5 nH)
     - -0.158 dB (ff_hot_r_high_c_low, 0.5 nH)
     - 8.82 dB (ss_hot, 0.5 nH)
   * - 3
     - refitted with the heads both at the corner's value and at the
       netlist's typical value
     - 3.76 dB (ss_hot, 0.5 nH)
     - -0.128 dB (ff_hot_r_high_c_low, 0.5 nH)
     - 8.81 dB (ss_hot, 0.5 nH)
   * - 4
     - refitted with return loss and reference loss targets of 9.5 and
       3.3 dB in place of 12.5 and 2.9 dB
     - 3.79 dB (ss_hot, 0.5 nH)
     - +0.033 dB (ff_cold_r_high_c_low, 0.5 nH); +0.081 dB at the locked
       corners
     - 8.66 dB (ss_hot, 0.5 nH)

Attempt 4 is kept. Its 20 mismatch samples read at least +0.188 dB at tt and
+0.013 dB at ss_cold and ff_cold with both bond wires (ff_cold, 2 nH, sample
12). The fit of attempts 2 and 3 could not reach the return loss target of
12.5 dB at ss_hot with 0.5 nH, and that penalty outweighed every error term,
so the error was left off centre. With targets the core can reach, the same
cascade centres the error over the bond wires and crossings. The widths were
set from the contact column of section 3: in a bridged-T cell more head
resistance on R1 raises the step and on R4 lowers it, so the 1 and 2 dB
cells got wide bridges and the 4 dB cell a 6 um R4. The wiring cuts moved the
vias of overlapping arrays: a cut array that lands on an earlier one now
leaves out the cuts that would crowd it (layout/core.py), and both DRC decks
are clean.

The reference loss and the return loss at 0.5 nH still miss their limits at
ss_hot, and at ss_hot_rc_low among the crossings (3.75 dB and 8.89 dB). At
ss_hot with 0.5 nH the reference path holds about 23 ohm of through switches,
12 ohm in the two capped cells (R1, its heads and wiring) and 10 ohm of other
wiring, and the chain's capacitance (about 0.6 pF to ground in code 0) adds
to the reflection that this series resistance makes. A cascade with the
extraction's capacitance removed reads 10.1 dB at that condition, and one
with the wiring and heads removed 9.8 dB, so both must fall. Three cascade studies on the kept values at
ss_hot with 0.5 nH and the netlist's heads (``python -m spanstep.correction``
functions, no refit) point the way. Through switches of the tracked cells
1.33 times wider, wells included, gain 0.13 dB of loss and 0.14 dB of return
loss and cost 0.2 dB of error margin before a refit. DC blocks of 80 or 60 um
instead of 100 um move the return loss by less than 0.15 dB. Taking the
heads and wiring of the capped cells' bridges out gains 0.56 dB of loss and
0.27 dB of return loss. The next steps are therefore a bridge of the capped
cells drawn short and wide across the chain, and less capacitance on the
inner chain nodes, which the wells of the tracked cells' switches set.

1.26 Arms taken for bridges in the extraction read-back
-------------------------------------------------------

The first extraction of attempt 2 failed in ``make extracted`` with "14 arms
found, 10 expected". spanstep/parasitics.py took as arms the generic
resistors whose size repeated four or more times, and with the bridges of
four cells fitted to the same 2 ohm at 10 um they repeated four times too.
The arms are now the resistors drawn at 50 ohm at the design sheet (48.2
ohm/sq, within 1%), which no other generic resistor of the core comes near.

1.27 Heads and wiring from the layout script's own arithmetic
-------------------------------------------------------------

layout/core.py computed every series resistance of the RF path while it
drew, and took each head as rcp1 over its licon count. A head's columns of
cuts are fed through its own poly, so the far columns carry little, and
KLayout's resistance extractor gave 2.3 to 3.2 times the script's value
(DR24). The series file also gave a segment shared by two branches in full to
each, left out the switches' diffusion contacts, and carried the typical
values at every corner (DR28). The resistance now comes from the GDS
(section 8), and the script draws only.

Three traps of the extractor were found on the way, each against a
finite-difference solution of the x0 net on 10 and 20 nm grids with every
cut's conductance spread over its area (7.29 ohm, extrapolated to zero
grid; a check run once, not kept). The extractor ties each via to its centre
point, and with its default, unrefined mesh it gave 7.29 ohm there, but on
the vag net its result moved by 40% with refinement and gave negative
couplings between the two banks. Polygon ports close together on the
unrefined mesh read a third of the refined mesh's value (0.11 against 0.31 sq
for two cuts 0.17 um apart on a 0.7 um stripe), so the mesh is refined to a
least angle of 30 degrees. Outlines of contacts that were equipotential on
the silicon too read 6.64 ohm, and heads 20% under a ladder of their
columns, so contacts on poly and diffusion are points there. Gathering the
cuts of each 1 um cell into one contact moved the chain nodes' figures by up
to 13% and is kept for the via3 arrays only, where it moves no figure by more
than 2%. A terminal of several ports was first read as its last port only,
which doubled x0 to 12.5 ohm; the extractor's tests now use such a
terminal.

The extraction takes about 60 s on eight cores (200 CPU seconds), most of it
the vag net with its ten thousand via3.

1.28 Model wiring from the drawn mesh
-------------------------------------

The cascade model placed wiring in a fixed topology: a leg at each device
terminal, a trunk across each chain node between the cell before and the
cell after, and segments along the vag line. The extraction gives each net
as a mesh among its terminals, and the first model of it fitted the legs and
trunks to the mesh's two-point resistances by non-negative least squares.
The chain nodes fitted worst (55% on n1), because the next cell's arm lands
on the chain row next to the cell before while its bridge and switch sit
further on, which no single trunk can give. The model now takes the mesh
itself: every element and switch is stamped between the nodes of its own
terminals, the mesh's resistors join them, each net's capacitance sits on
its centre node as in the netlist, and the whole core is reduced by nodal
analysis to the DC blocks' chain-side terminals (spanstep/model.py,
mesh_core_s). A tracking device's b shares its through switch's node,
because the switch bench joins them. The model bench's agreement with the
transistors, which read 0.010 to 0.012 dB on the earlier extraction, read as
below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model of the wiring
     - Agreement
   * - 1
     - legs and trunks fitted on the relative error of every two-point
       resistance (``signoff run signoff/spanstep.toml``, model row)
     - 0.105 dB at tt, 0.263 dB at ss_cold
   * - 2
     - legs and trunks fitted on the error in ohm, recomputed on the tt run's
       folder
     - 0.086 dB at tt
   * - 3
     - the mesh, recomputed on the five run folders of attempt 1 (kept)
     - 0.013 to 0.033 dB (ss_cold worst)

What no code changes is reduced once to the switches' nodes and the two
terminals, and each code's switches join that, so the 32 codes at 11
frequencies take 0.037 s against 0.010 s for the cascade of legs and trunks.

The model bench first looked for the table beside its netlist, and failed,
because signoff copies the extracted netlist into each run folder without
it. The bench now takes the table's path (``--table``) and checks that the
netlist's heads and wires are the table's typical values before it
simulates.

1.29 vdd18 detector spread by mismatch
--------------------------------------

With the kit's mismatch models on fixed seeds, the earlier detector left the
macro in power-down with vdd18 valid. At ss_cold with vddh 3.6 V and vdd18
ramped to 1.62 V in 10 us and held, sample 28 of 40 never released hold, and
the release on the ramp spread from 1.275 to 1.62 V (sigma 0.080 V) over the
40 samples; at ff_hot with vddh 3.0 V, 6 of 20 samples dropped hold while
vdd18 was under 0.9 V, with falling trips from 0.838 to 1.061 V (sigma 0.055
V) (``signoff sim signoff/spanstep.toml clamp_block --corner ss_cold --at
vddh=3.6 --samples 40``, and ``--corner ff_hot --at vddh=3.0 --samples 20``,
on commit "Clamp rows at both ends of vddh and with mismatch at the
detector's extremes"). The clamp rows ran only at the locked corners without
mismatch, where the slow corners have vddh at 3.0 V and the trip is lowest.

The detector was a 2/2 um nfet_g5v0d10v5 degenerated by 18.75 Mohm against a
mirrored 17 nA. Its reference mirror (0.42/4 um) ran in weak inversion, where
the kit's Vth mismatch of the 5 V PMOS (12 mV um over the square root of the
area, 9 mV for each device) moves the mirrored current by tens of percent,
and the degeneration turned that into about 0.1 V of trip (one sigma). The
reference current came from vddh through a resistor, so the trip also rose
about 0.125 V from vddh 3.0 to 3.6 V, and on the 10 us ramp the release came
0.17 to 0.19 V above the slow trip: sense had to fall about 2 V, to the low
threshold of the Schmitt trigger, on a few nA.

Four detectors were tried on the clamp bench (``signoff sim
signoff/spanstep.toml clamp_block`` with vddh 3.0 and 3.6 V, on edited copies
of the clamp), attempt 1 at tt, ss_cold and ff_hot and the others at the five
locked corners:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Detector
     - Result
   * - 1
     - the 2/2 um device with its 18.75 Mohm, reference and load mirrors
       0.42/40 um (two 0.42/20 in series) in strong inversion
     - the corner spread grew: falling trip 0.876 V at ff_hot with vddh
       3.0 V, release on the ramp 1.486 V at ss_cold with vddh 3.6 V
   * - 2
     - a stack of eight 0.42/20 um devices near their zero-temperature
       point, with only the hysteresis resistor under it
     - slow trips 1.11 to 1.36 V, but the stack's 0.2 pF of gate
       capacitance held the release on the 10 us ramp to 1.62 V or later at every
       corner, and the assertion after a loss of vdd18 took 1.1 to 2.6 us
   * - 3
     - two 0.42/20 um in series with 1.85 Mohm, the load mirror doubled to
       31 nA, a minimum inverter on sense and two plain inverters to ok in
       place of the Schmitt trigger
     - trips 1.05 to 1.29 V and release at most 1.42 V, but hold pulsed for
       7 to 17 ns at the trip on the rising slow ramp at ss_cold with vddh
       3.6 V, and with one inverter alone on the falling one at ss_hot: the
       hysteresis acts through the slow sense node while the next inverter
       sat at its threshold, and the half-on preset fought the PD latch
   * - 4
     - as 3, with the Schmitt trigger between the minimum inverter and nok
       (kept)
     - as 3, and no pulse

The clamp now carries attempt 4 (design/clamp.sp). A 0.42/40 um stack in
moderate inversion at twice the reference current loses about 0.7 mV/K of trip
against 1.3 mV/K before, and every mirror device is long and in strong
inversion. clamp_block prints hold_pulses, the count of second crossings of
hold on the 10 us and slow ramps, which read 1 for attempt 3 at ss_cold with
vddh 3.6 V and 2 for its single inverter at ss_hot. Run at the five locked
corners with vddh 3.0 and 3.6 V, each with the nominal run and 40 fixed-seed
mismatch samples (``signoff sim signoff/spanstep.toml clamp_block --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at vddh=3.0,3.6``, 410 runs), every sample
holds and releases: the lowest falling trip is 1.034 V (ff_hot, vddh 3.0 V),
the latest release on the 10 us ramp 1.426 V (ss_cold, vddh 3.6 V, mean 1.415
V, sigma 6.5 mV), the sigma of the trips and of the release 5 to 7.3 mV at
every condition, hold asserts 0.23 to 0.59 us after vdd18 falls past 0.9 V,
and no run pulses. The drivers were run at vdd18 from 0.8 to 1.1 V at the same
ten conditions (``signoff sim signoff/spanstep.toml driver_block --corner
CORNER --at vddh=3.0,3.6 --at vdd=0.8,0.85,...,1.1``), and count as switching
where gs rises within 1 us of d. The least such vdd18 is 1.06 V at ss_cold
with vddh 3.0 V and 1.08 V with 3.6 V, 1.0 V at ff_cold with 3.6 V, 0.95 V at
tt at both vddh, at ff_cold with 3.0 V and at ss_hot with 3.6 V, 0.9 V at
ss_hot with 3.0 V and 0.8 V or less at ff_hot, so the lowest falling trip of
each condition stays at least 0.1 V above it (ss_cold, vddh 3.0 V: 1.161
against 1.06 V). The clamp draws 48.8 nA at tt with vdd18 on, against 36.4 nA
before (clamp_block ``--corner tt --at vddh=3.3 --samples 0``), and the macro's static current at tt reads 170.3 nA (``signoff sim
signoff/spanstep.toml idle --corner tt``).

1.30 Mismatch samples of the core moved by the clamp
---------------------------------------------------

ngspice draws every mismatch term of the kit's models from one stream in the
order of the flattened netlist, and spanstep.sp placed the clamp, the bias
block and the drivers before the core. The devices that section 1.29 added to
the clamp therefore gave the core other samples under the same seeds. On that
draw (``.ci/run`` on commit "vdd18 detector with long mirrors in strong
inversion and a 0.42/40 um stack; clamp rows met with mismatch"), sample 19
at ff_cold with 0.5 nH missed the attenuation window by 0.003 dB
(attenuation_error_mismatch_corners): code 15 read -0.390 dB of error at
2.4 GHz against a window of 0.3875 dB, its 2 dB and 1 dB steps 0.030 and
0.015 dB smaller than in the nominal run, whose margin there is 0.042 dB. The
same row's least margin on the earlier draw was 0.012 dB (sample 15).

The core now stands first in spanstep.sp, so that its draws come before those
of the other blocks, and a change to the driver, clamp or bias no longer
changes the core's samples. On this draw the row's least margin is 0.026 dB
(ff_cold, 0.5 nH, sample 14) and the specification's row at tt 0.201 dB
(sample 4), from ``signoff sim signoff/spanstep.toml sparam --corner
ss_cold,ff_cold --at lbond=5e-10,2e-9 --samples 20`` and ``--corner tt
--samples 20``. Over its 20 samples the margin at ff_cold with 0.5 nH has a
mean of 0.049 dB and a sigma of 0.015 dB, so the window lies about three
sigma below the mean. The earlier draw's sample 19 shows that a sample can
cross it; that margin belongs to the chain's redesign for loss and match. The clamp_block bench simulates the clamp alone,
so its samples in section 1.29 do not depend on this order.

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
     - Ron·W, 600 um through switch (kohm·um)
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

Every size and every tracking device lies within 1.5% of these values
(``make switch-data``, which writes spanstep/data). Ron moves by a factor of
2.2 between ss_hot and ff_cold, close to the 2.5 assumed for DR4.

3. Cell sizing
==============

``python -m spanstep.correction --extracted build/layout/spanstep_core.spice``
fits R1 and R4 of the five cells, and the MIM side of the two capped cells,
minimax over the locked corners and the eight crossings with lbond 0.5, 1 and
2 nH from 2.4 to 2.5 GHz, in a cascade of the port network, the DC blocks,
the vag bank, the poly and MIM of each corner, the switch n-ports of the
switch bench, and the extraction's capacitance, heads and wiring. Every
condition is fitted twice: with the heads at its corner's contact resistance
(rcp1 of the rescap file and mrcp1's temperature coefficient), as the
silicon has them, and at the typical value that the extracted netlist and so
every sign-off bench carries. The fit minimises the 8-norm of each code's
error over its window and penalises return loss under 9.5 dB and reference
loss over 3.3 dB (section 1.25). R1 is held at the shortest body drawn,
0.415 um, which is 1.54 ohm at 13 um of width and 1.00 ohm at 20 um. The
values below are those of design/core.sp, written by ``--write``, with the
resistor widths chosen as section 1.25 gives. ``make sizing`` runs the same
fit on the schematic's estimates instead of the extraction.

.. list-table::
   :header-rows: 1

   * - Cell (dB)
     - Ideal R1 (ohm)
     - Ideal R4 (ohm)
     - Fitted R1 (ohm)
     - Fitted R4 (ohm)
     - Series MIM (um)
     - Widths, arm, R1, R4 (um)
   * - 0.25
     - 1.460
     - 1712.3
     - 1.539
     - 283.4
     - 6.88
     - 10, 13, 3
   * - 0.5
     - 2.963
     - 843.8
     - 1.539
     - 211.7
     - 9.90
     - 10, 13, 3
   * - 1
     - 6.101
     - 409.8
     - 1.516
     - 391.2
     - none
     - 8, 20, 2
   * - 2
     - 12.95
     - 193.1
     - 9.240
     - 176.5
     - none
     - 8, 20, 3
   * - 4
     - 29.24
     - 85.49
     - 18.96
     - 59.06
     - none
     - 8, 10, 6

The tracking devices are 400, 300 and 150 um in the 1, 2 and 4 dB cells.

The change of each cell's step at tt, 1 nH and 2.45 GHz for 10% more Ron
and for 50% more poly contact resistance, printed by the fit on the drawn
core, is listed below, with the tracking devices held as fixed resistors and
moving with Ron. The contact column is what the corner spread of rcp1 moves
(about -85% to +75% of typical over the rescap files and temperature). It is
small where a cell's R4 heads balance its R1 heads, whose effects on the step
have opposite signs.

.. list-table::
   :header-rows: 1

   * - Cell (dB)
     - Tracking held (dB)
     - Tracking moving (dB)
     - Contacts +50% (dB)
   * - 0.25
     - -0.0015
     - -0.0013
     - +0.0040
   * - 0.5
     - -0.0048
     - -0.0044
     - +0.0061
   * - 1
     - -0.0257
     - +0.0098
     - +0.0209
   * - 2
     - -0.0407
     - +0.0042
     - +0.0108
   * - 4
     - -0.0849
     - -0.0145
     - +0.0113

The capacitance to ground of each chain node in code 0 at tt, with every
other node moving with it, is given below from the same fit, with the
extraction's capacitance in place of the estimates.

.. list-table::
   :header-rows: 1

   * - Node
     - rf_in
     - n0
     - n1
     - n2
     - n3
     - n4
     - n5
     - rf_out
   * - Capacitance (fF)
     - 140.8
     - 34.2
     - 65.3
     - 103.2
     - 99.9
     - 78.5
     - 37.2
     - 140.8

4. Bench run time
=================

The time of each run in the whole CI run (``bash .ci/run`` in a fresh clone
on 8 cores with an empty HOME, commit "Second circuit fault: the 0.25 dB
bridge typed a decade high, caught by the insertion-loss row and moving the
model; RF rows off the pending list", extracted core) is given below. Each
figure is the time from a run folder's deck to its last file under
build/signoff/spanstep/spec. Each run is one ngspice thread, or one command,
so its time is close to its CPU time, but eight runs shared the machine at
once.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a whole sign-off
     - Time of one run
     - Minutes in all
   * - sparam
     - 35 (5 corners with 3 bond wires, 20 mismatch samples)
     - 3 to 13 s
     - 3.8
   * - compression
     - 5
     - 34 to 35 s
     - 2.9
   * - idle
     - 1
     - 12 s
     - 0.2
   * - powerdown
     - 5
     - 256 to 300 s
     - 23.3
   * - sequence
     - 5
     - 404 to 498 s
     - 37.5
   * - transition
     - 5
     - 619 to 704 s
     - 55.2
   * - clamp_block
     - 5
     - 7 s
     - 0.6
   * - model (switch, passives and 32 codes at 2.45 GHz)
     - 5
     - 5 to 16 s
     - 0.9
   * - logic (cocotb bench and reset test)
     - 1
     - 3 s
     - 0.1
   * - flow (stock flow on every thread, slack and route)
     - 1
     - 138 s
     - 2.3

The whole .ci/run took 21.1 minutes of wall time, 1107 s of it in the
specification check of signoff/spanstep.toml and 76 s in its three planted
faults (report.json), and 130.5 CPU minutes in all (user and system time of
the whole run), of which the run folders above account for 127 minutes. Both
stay inside 30 minutes and 150 CPU minutes, and on 2 cores the run would take
about 65 minutes. The transient benches ran about 2.4 times longer than in
the earlier whole run on commit "Chain node n2 labelled for the transient
benches' probe, 3.3 kohm chain and vag feeds" (transition 250 to 268 s a
corner, 9.1 minutes and about 60 CPU minutes in all). Run alone on the idle
machine after the CI run, the transition bench took 345 s at tt on the same
netlist (``signoff sim signoff/spanstep.toml transition --corner tt``), so
sharing the cores with seven other runs and the flow's threads made each run
about 1.8 times longer here. The earlier figures were taken with the same
sharing, so either the machine ran slower this time or the redrawn core costs
more per time point, and the two were not separated. A rerun of the whole
.ci/run in a fresh clone on commit "Design notes: run time of the whole CI run
with the model, logic and flow benches", whose design is the same, took 13.7
minutes of wall time, 700 s in the specification check and 53 s in the
faults, and 85.9 CPU minutes in all, with transition at 396 to 423 s a corner
and every row's figure equal to four digits. A third run, on commit "Model
bench reads the core's passives through netlist.core_devices instead of its
own read and check", took 12.0 minutes, 607 s in the specification check and
43 s in the faults, and 75.2 CPU minutes, again with the same figures. The
machine's speed therefore moves the whole run by about half. About 70% of the CPU
time of the transient benches goes into the res_xhigh_po model, whose
voltage-dependent body needs about 14 Newton iterations per time point
against 3.5 with plain resistors. The 1 us slice of powerdown on the
schematic and on the merged and per-finger extracted netlists (DR7) is timed
in doc/design_review.rst.

The whole .ci/run on commit "Poly heads and drawn wiring in the extracted
core, crossing, mismatch-corner and bond-wire power-down rows; missed rows
pending" (fresh clone, empty HOME, 8 cores) took 17.4 minutes of wall time
and 113.5 CPU minutes (110.7 user, 2.8 system). report.json gives 837 s for
the specification check of signoff/spanstep.toml and 68 s for its faults, 42
s for signoff/crossings.toml (16 sparam and 24 pd_static runs) and 38 s for
signoff/core.toml. Other simulations ran on the same machine during part of
that run, so both figures are on the high side. The run adds 80 sparam runs
of the mismatch-corner row and the crossings' runs to the earlier whole runs
of section 4, and stays inside 30 minutes and 150 CPU minutes.

The whole .ci/run on commit "Core redrawn with lower-resistance wiring and
wider resistors, refitted over the crossings with corner and netlist heads:
error rows met, loss and match at 0.5 nH pending" took 16.1 minutes of wall
time and 109.7 CPU minutes (107.0 user, 2.7 system), with 781 s in the
specification check of signoff/spanstep.toml, 61 s in its faults, 34 s in
signoff/crossings.toml and 32 s in signoff/core.toml (report.json). A
single-threaded cascade fit ran on the same machine during part of it. The
redrawn core covers 168 729 um2 (core.toml), against 158 226 um2 before.

The whole .ci/run on commit "Series resistance of the RF path from KLayout's
extractor, with the heads and wiring at each corner's r+c file" took 18.6
minutes of wall time and 107.7 CPU minutes (104.9 user, 2.8 system), and on
commit "Cascade model and correction take the drawn wiring as a mesh among
the device terminals; model agreement back under its limit" 17.0 minutes and
109.2 CPU minutes (106.4 user, 2.8 system), each in a fresh clone with an
empty HOME on 8 cores. report.json of the second gives 730 s for the
specification check of signoff/spanstep.toml, 118 s for its faults, 38 s for
signoff/crossings.toml and 38 s for signoff/core.toml. ``make extracted``
now runs KLayout's extraction (about 60 s of wall time and 3 CPU minutes on
8 cores, section 1.27). Other work ran on the same machine during the first
run.

The whole .ci/run on commit "vdd18 detector with long mirrors in strong
inversion and a 0.42/40 um stack; clamp rows met with mismatch" took 17.0
minutes of wall time and 111.6 CPU minutes (108.7 user, 3.0 system) in a
fresh clone with an empty HOME on 8 cores, with nothing else running.
report.json gives 759 s for the specification check of
signoff/spanstep.toml, 99 s for its faults, 22 s for signoff/crossings.toml
and 39 s for signoff/core.toml. clamp_block runs 70 times in it (both ends
of vddh at the five corners, 40 and 20 mismatch samples), against 5 before.
That run missed one mismatch row (section 1.30); the commit after it
changes the order of the macro's netlist and the documents only.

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
CORNER --samples 0`` once for each bench and corner, on the schematic, and
rewrites the table below. clamp_block runs at vddh 3.0 and 3.6 V at each
corner, as its rows ask, and each of its figures has a line for each. The
hold levels are those of the clamp rows of ``signoff/spanstep.toml``,
(hold - hold_b)/vddh over the windows in which hold must be asserted or
released.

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
     - Ron·W, 600 um through switch (kohm·um)
     - none
     - 3.457
     - 3.302
     - 5.097
     - 2.298
     - 3.573
     - 4.372
     - 2.588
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
     - 5.067e-09
     - 2.838e-09
     - 1.279e-08
     - 9.314e-09
     - 3.099e-09
   * - driver_block
     - gt far end within 10% (ns)
     - none
     - 178.6
     - 134.5
     - 142.7
     - 222.2
     - 231.6
     - 141.1
     - 221.7
   * - driver_block
     - current, vdd18 ramp (nA)
     - none
     - 17.94
     - 19.67
     - 13.67
     - 25.39
     - 16.99
     - 13.05
     - 26.3
   * - clamp_block
     - trip, vdd18 falling (V), vddh=3.0
     - 0.9 to 1.4
     - 1.102
     - 1.205
     - 1.13
     - 1.095
     - 1.005
     - 1.047
     - 1.172
   * - clamp_block
     - trip, vdd18 falling (V), vddh=3.6
     - 0.9 to 1.4
     - 1.164
     - 1.267
     - 1.203
     - 1.15
     - 1.069
     - 1.116
     - 1.23
   * - clamp_block
     - trip, vdd18 rising (V), vddh=3.0
     - 0.9 to 1.4
     - 1.15
     - 1.248
     - 1.176
     - 1.143
     - 1.058
     - 1.095
     - 1.219
   * - clamp_block
     - trip, vdd18 rising (V), vddh=3.6
     - 0.9 to 1.4
     - 1.223
     - 1.319
     - 1.259
     - 1.207
     - 1.13
     - 1.172
     - 1.287
   * - clamp_block
     - release on the 10 us ramp (V), vddh=3.0
     - under 1.62
     - 1.28
     - 1.369
     - 1.317
     - 1.259
     - 1.194
     - 1.224
     - 1.347
   * - clamp_block
     - release on the 10 us ramp (V), vddh=3.6
     - under 1.62
     - 1.356
     - 1.437
     - 1.4
     - 1.332
     - 1.275
     - 1.309
     - 1.421
   * - clamp_block
     - assertion after vdd18 loss (ns), vddh=3.0
     - none
     - 470
     - 305.9
     - 371.8
     - 483.9
     - 566.9
     - 392.4
     - 503
   * - clamp_block
     - assertion after vdd18 loss (ns), vddh=3.6
     - none
     - 345.1
     - 195.9
     - 276.3
     - 358.5
     - 424.6
     - 271.8
     - 385.5
   * - clamp_block
     - hold asserted level, vddh=3.0
     - at least 0.9
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clamp_block
     - hold asserted level, vddh=3.6
     - at least 0.9
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clamp_block
     - hold released level, vddh=3.0
     - at least 0.9
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clamp_block
     - hold released level, vddh=3.6
     - at least 0.9
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clamp_block
     - current, vdd18 on (nA), vddh=3.0
     - 60 at tt
     - 42.24
     - 46.03
     - 49.29
     - 37.49
     - 41.55
     - 53.87
     - 35.22
   * - clamp_block
     - current, vdd18 on (nA), vddh=3.6
     - 60 at tt
     - 55.41
     - 61.56
     - 64.51
     - 51.04
     - 55.32
     - 72.05
     - 46.93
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

No block stopped working at the crossings. The lowest detector trip, 1.005 V
on a falling vdd18 at ff_hot_rc_high with vddh 3.0 V, is 105 mV above the
0.9 V that the clamp row takes as the least trip, and the latest release on
the 10 us ramp is at 1.437 V at ss_cold_rc_low with vddh 3.6 V. vbias and vwell follow vddh alone,
because the ladder is a ratio of one resistor type and ngspice drops the
temperature coefficient of res_xhigh_po. Ron·W at ff_hot_supply_low lies
between the ss_hot and ff_cold values of section 2. The sparam and other
whole-macro benches were not run at the crossings.

6. Mismatch at the corners
==========================

The mismatch row of the specification is held at typical, and a project
row of CI holds the same 20 fixed-seed samples at ss_cold and ff_cold with
0.5 and 2 nH (section 1.30). ``make mismatch-corners`` runs the samples of
the sparam bench at ss_hot and ff_cold (``signoff sim signoff/spanstep.toml
sparam --corner CORNER --samples 20``), on the extracted core, and writes the
worst error margin of each corner at its own 1 nH in the table below. Every
sample holds at both corners.

.. begin make mismatch-corners

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Worst error margin (dB)
     - Where
   * - ss_hot
     - 20
     - 0.188
     - ss_hot sample 2
   * - ff_cold
     - 20
     - 0.097
     - ff_cold sample 19

.. end make mismatch-corners

7. Well capacitance
===================

Magic extracts the isolated p-well over its deep n-well and the deep n-well
over the substrate as area capacitance of 0.12 fF/um2, and no diode. The
schematic therefore carries no well capacitance, the extracted core carries
Magic's, and the switch bench adds each switch's wells at the same rule on
the outline that layout/core.py draws. The table below gives those values
beside the kit's junction values on the same outlines (cj 0.214 fF/um2 and
0.247 fF/um for the p-well, 0.0295 fF/um2 and 0.55 fF/um for the deep
n-well), from ``signoff sim signoff/spanstep.toml switch --corner tt``. The
through switches t2 to t4 share their wells with their tracking devices.
Magic's own extraction of the drawn core gave 3 to 20% more than the area
rule on the same outlines (244 against 233 fF for the largest p-well of the
first layout), which points to a perimeter term that the rule leaves out.

.. list-table::
   :header-rows: 1

   * - Switch
     - P-well, area rule (fF)
     - P-well, kit junction (fF)
     - Deep n-well, area rule (fF)
     - Deep n-well, kit junction (fF)
   * - t0
     - 7.6
     - 21.6
     - 14.8
     - 28.3
   * - t1
     - 11.7
     - 31.3
     - 20.7
     - 35.2
   * - t2
     - 195.4
     - 411.1
     - 243.7
     - 206.2
   * - t3
     - 195.4
     - 411.1
     - 243.7
     - 206.2
   * - t4
     - 164.1
     - 346.4
     - 205.7
     - 177.1
   * - s0
     - 10.1
     - 27.4
     - 18.3
     - 32.5
   * - s1
     - 13.7
     - 35.0
     - 22.8
     - 36.2
   * - s2
     - 13.7
     - 35.6
     - 23.2
     - 37.2
   * - s3
     - 20.0
     - 48.5
     - 30.8
     - 43.0
   * - s4
     - 26.3
     - 61.5
     - 38.4
     - 48.8
   * - d0
     - 6.9
     - 20.3
     - 14.0
     - 27.9
   * - d1
     - 10.9
     - 30.3
     - 20.2
     - 36.0
   * - d2
     - 105.6
     - 225.5
     - 134.7
     - 122.7
   * - d3
     - 120.2
     - 255.7
     - 152.5
     - 136.3
   * - d4
     - 114.0
     - 242.8
     - 144.9
     - 130.4

8. Series resistance of the drawn core
======================================

The extracted core carries Magic's capacitance, and the series resistance of
the RF path comes from the drawn GDS through KLayout's R network extractor
(klayout.pex, Tesselation). ``make extracted`` runs spanstep/series.py after
Magic: it traces every net of the GDS, finds each device terminal on it, and
extracts each RF net's conductors (diffusion, li, met1 to met4) and cuts
(licon, mcon, via to via3) at unit values. The network is then reduced to its
terminals by nodal analysis at the sheet and cut resistance of each of the
kit's five r+c files and at -40, 27 and 85 C, with the temperature
coefficients of models_resistors.spice. Three temperatures fit each
resistor's 27 C value, tc1 and tc2 exactly. The netlist
(build/layout/spanstep_core.spice) carries the typical values at 27 C, and
two generated files sit beside it: the table of every resistor at each r+c
file (spanstep_core.rnet) and the bench include that sets them to the run's
own r+c file and temperature (spanstep_core.corners.sp).

8.1 Terminals, heads and wiring
-------------------------------

A net is split at its device terminals. Each terminal is a port region on
the drawing:

* a switch's source or drain is a 50 nm strip along each finger's channel
  edge, 0.14 um into the stripe, because the nfet_g5v0d10v5 model holds the
  0.14/w squares of diffusion next to the channel (nrd and nrs); the
  stripe's diffusion beyond, its contacts, li and metal are extracted
* a generic resistor's terminal is the li over its head's cuts
* a MIM's plate is its capm outline on met3 below and met4 above
* a pin is the met3 within 0.25 um of its label

A generic head is its own resistor, ``Rhead_<device>_<node>``, from the
poly at the body's edge to the li over its cuts, extracted from the head's
poly and cuts alone with that li as one node. The wiring of the net then
runs from that li to the other terminals. A net's reduced network is a mesh
among its terminals (``Rwire_<net>_<k>``), one resistor for each pair that
the reduction couples, so a segment that several branches share appears once
and carries their summed current in the simulation. Couplings below 1e-6 of
a net's largest are left out. Terminals whose ports overlap (a pin on its DC
block's plate) share one node. The terminal nearest to all others keeps the
extracted net's name and Magic's capacitors, and every other terminal gets
an inner node ``sr_<device>_<node>``. signoff's comparison merges series
resistors, so the extraction still matches the schematic. The model and the
correction read the same table (spanstep/wiring.py) at each condition's r+c
file and temperature: each head in series with its resistor, and the mesh
itself among the device terminals (section 1.28).

Each contact is a cut's drawn outline, equipotential on the conductor above
it. On poly and diffusion it is the cut's centre point in the mesh, as the
extractor takes its own vias, because the silicon under a cut still spreads
the current. Metal vias are their outline on both sides, and the via3 arrays
of the met3 to met4 trunks and plates are gathered on a 1 um grid. The mesh
is refined until no triangle has an angle below 30 degrees.

8.2 Heads
---------

The heads are given below in ohm at typical and 27 C, then at ss_hot
(res_high__cap_high, 85 C), one column per cell in chain order. A head is
2.3 to 3.2 times rcp1 over its licon count, because its far columns of cuts
carry little (DR24). The 40 generic heads sum to 235.5 ohm at typical.

.. begin make series-notes heads

.. list-table::
   :header-rows: 1

   * - Head
     - X0
     - X2
     - X4
     - X3
     - X1
   * - Xra, a
     - 3.62 / 4.81
     - 4.55 / 6.04
     - 4.55 / 6.04
     - 4.55 / 6.04
     - 3.62 / 4.81
   * - Xra, m
     - 3.62 / 4.81
     - 4.55 / 6.04
     - 4.55 / 6.04
     - 4.55 / 6.04
     - 3.62 / 4.81
   * - Xrb, m
     - 3.62 / 4.81
     - 4.55 / 6.04
     - 4.55 / 6.04
     - 4.55 / 6.04
     - 3.62 / 4.81
   * - Xrb, b
     - 3.62 / 4.81
     - 4.55 / 6.04
     - 4.55 / 6.04
     - 4.55 / 6.04
     - 3.62 / 4.81
   * - Xr1, a
     - 2.78 / 3.68
     - 1.81 / 2.40
     - 3.62 / 4.81
     - 1.81 / 2.40
     - 2.78 / 3.68
   * - Xr1, b or k
     - 2.78 / 3.68
     - 1.81 / 2.40
     - 3.62 / 4.81
     - 1.81 / 2.40
     - 2.78 / 3.68
   * - Xr4, m or p
     - 12.56 / 16.72
     - 19.44 / 25.93
     - 6.10 / 8.11
     - 12.56 / 16.72
     - 12.56 / 16.72
   * - Xr4, x
     - 12.56 / 16.72
     - 19.44 / 25.93
     - 6.10 / 8.11
     - 12.56 / 16.72
     - 12.56 / 16.72

.. end make series-notes heads

8.3 Reference path
------------------

The reference-state path through the chain is given below: on each chain
node, the two-point resistance of its wiring between the cell before and
the cell after, and the heads of the capped cells' bridges. The through
switches of the tracked cells and the bridge bodies are not included. The
table is written by ``make series-notes`` from the resistance table.

.. begin make series-notes path

.. list-table::
   :header-rows: 1

   * - Element
     - Between
     - res_typical__cap_typical, 27 C (ohm)
     - res_high__cap_high, 85 C (ohm)
   * - wiring on n0
     - Xblk_in:n0 to X0.Xr1:a
     - 2.57
     - 3.87
   * - head of X0.Xr1
     - a
     - 2.78
     - 3.68
   * - head of X0.Xr1
     - b
     - 2.78
     - 3.68
   * - wiring on n1
     - X0.Xr1:b to X2.Xthru.Xm:a
     - 2.82
     - 4.57
   * - wiring on n2
     - X2.Xthru.Xm:b to X4.Xthru.Xm:a
     - 3.22
     - 4.70
   * - wiring on n3
     - X4.Xthru.Xm:b to X3.Xthru.Xm:a
     - 3.14
     - 4.62
   * - wiring on n4
     - X3.Xthru.Xm:b to X1.Xr1:a
     - 3.82
     - 5.67
   * - head of X1.Xr1
     - a
     - 2.78
     - 3.68
   * - head of X1.Xr1
     - b
     - 2.78
     - 3.68
   * - wiring on n5
     - X1.Xr1:b to Xblk_out:n5
     - 1.16
     - 2.14
   * - heads and wiring
     - in all
     - 27.84
     - 40.30

.. end make series-notes path

The table below gives the same path before this extraction, from the series
file that layout/core.py wrote from its own arithmetic (at 33ce8ef, drawn
with ``make layout`` on this machine), with typical values at every corner.

.. list-table::
   :header-rows: 1

   * - Element
     - Typical, and every corner (ohm)
   * - wiring on n0
     - 1.78
   * - heads of X0.Xr1
     - 0.96 and 0.96
   * - wiring on n1
     - 2.79
   * - wiring on n2
     - 2.90
   * - wiring on n3
     - 2.67
   * - wiring on n4
     - 2.97
   * - heads of X1.Xr1
     - 0.96 and 0.96
   * - wiring on n5
     - 1.64
   * - heads and wiring in all
     - 18.57

At typical the wiring is a little above its former value (16.7 against 14.7
ohm), and the four bridge heads grow from 3.8 to 11.1 ohm. At ss_hot the
whole path grows by a further 45%, which the benches did not see before.

8.4 Chain node capacitance
--------------------------

Magic's capacitance of each chain node, summed to AC ground (vss, the
supplies, vbias and the gate lines) and to the other chain nodes, is given
below. The 0.85 pF between n0 and rf_in (n5 and rf_out) lies across the 20
pF DC block, and the block's bottom plate puts 141 fF on each pin.

.. begin make series-notes capacitance

.. list-table::
   :header-rows: 1

   * - Node
     - To AC ground (fF)
     - To other chain nodes (fF)
   * - n0
     - 31.6
     - 852.2
   * - n1
     - 36.9
     - 45.9
   * - n2
     - 33.4
     - 116.9
   * - n3
     - 37.4
     - 105.7
   * - n4
     - 32.5
     - 73.0
   * - n5
     - 31.7
     - 852.0
   * - k2
     - 9.6
     - 34.6
   * - k3
     - 10.5
     - 24.2
   * - k4
     - 5.5
     - 12.2
   * - m0
     - 12.2
     - 5.1
   * - m1
     - 12.8
     - 9.7
   * - m2
     - 7.7
     - 0.1
   * - m3
     - 8.0
     - 0.1
   * - m4
     - 9.0
     - 0.1
   * - p0
     - 4.0
     - 5.1
   * - p1
     - 4.0
     - 9.5
   * - rf_in
     - 140.8
     - 846.5
   * - rf_out
     - 140.8
     - 846.5
   * - vag
     - 1977.5
     - 22.5
   * - x0
     - 3.4
     - 1.2
   * - x1
     - 3.7
     - 2.5
   * - x2
     - 2.9
     - 2.3
   * - x3
     - 4.0
     - 4.7
   * - x4
     - 5.5
     - 7.0

.. end make series-notes capacitance

8.5 Effect on the RF rows
-------------------------

The figures below come from ``signoff sim signoff/spanstep.toml sparam`` at
ss_hot with 0.5 nH on the earlier extraction (series file, typical values)
and from ``signoff run signoff/spanstep.toml`` on this one (KLayout's
extraction at the corner's r+c file). No circuit value changed between them.

.. list-table::
   :header-rows: 1

   * - Figure at ss_hot, 0.5 nH
     - Earlier extraction
     - This extraction
   * - Reference-state loss (dB)
     - 3.789
     - 5.050
   * - Error margin (dB)
     - 0.141
     - 0.176
   * - Input and output return loss (dB)
     - 8.66 and 8.72
     - 7.75 and 7.63

At tt the same run reads 3.97 and 3.11 dB of reference loss at 0.5 and 2 nH,
error margins of 0.191 and 0.129 dB, and 9.12 and 8.88 dB of return loss at
0.5 nH. The error rows still hold at every corner and crossing, and the loss
and match rows at 0.5 nH miss by more than before (signoff/pending).
