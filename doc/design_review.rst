=============================
spanstep design review record
=============================

1. Scope
========

The plan of the macro was reviewed against the specification before any design
work, and a second reading added three cases. Each finding below gives the
failing case, its severity, the fix that the design carries and the test or
run that covers it. A finding whose cover is still to come says so.

2. Findings on the plan
=======================

The findings from the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - p-wells at vss give Vsb = 1.2 V and a threshold near 1.43 V at
       ss_cold, which leaves 0.37 V of overdrive at vddh = 3.0 V and needs
       about 8 mm of through switch
     - high
     - p-wells at vwell (about 0.6 V) through res_xhigh_po
     - switch bench prints Ron·W of every size at each corner; figures at
       tt, ss_cold and ss_hot are kept in design_notes.rst section 2
   * - DR2
     - a change from 31 to 0 puts 5 to 20 pC of gate charge on the chain,
       which on a 5 Mohm feed shifts it by up to 0.6 V for about 0.2 ms
     - high
     - a charge dummy per bit on vag, gated by the line of the smaller of
       its cell's two switches, chain and vag fed through 3.3 kohm from a
       decoupled vbias
     - sequence bench prints chain_shift_mv 1 us after 31 to 0, 15 to 16 and
       PD release at every corner (at most 10.3 mV, ss_hot, extracted core)
   * - DR3
     - with 6 pF DC blocks and 0.4 pF per port, return loss at lbond 0.5 nH
       is about 9 dB
     - high
     - 20 pF blocks with the bottom plate on the pad side, feeds through
       high-value poly
     - sparam return-loss rows at lbond 0.5 and 2 nH on the schematic with
       junction areas and well diodes
   * - DR4
     - Ron moves about 2.5 times between ss_hot and ff_cold, so the code-31
       error swings 1.0 to 1.7 dB against a 1.18 dB window
     - high
     - every cell corrected at one centre (tt, 3.3 V, 1 nH, 2.45 GHz) with
       the port network and switch two-ports in the cascade
     - ``make sizing`` prints the margin at the five corners with
       0.5, 1 and 2 nH and each cell's step change for 10% more Ron;
       sparam error rows at every corner and both bond wires (see DR13)
   * - DR5
     - the insertion-loss split was about 0.6 dB light at ss_hot, lbond
       0.5 nH
     - medium
     - split restated with corrected R1, high poly and a mismatch line
     - sparam.il_ref_db at ss_hot and both bond wires
   * - DR6
     - a model with only Ron and Coff per switch misses about 0.5 pF of well
       capacitance and the worst-state error by 0.3 to 0.4 dB
     - medium
     - switch bench gives each switch as a two-port in both states with its
       feeds and wells, and the cascade uses those
     - the model bench at every corner of the whole sign-off holds the
       cascade's worst-state error to the transistors' at 2.45 GHz with the
       extracted core (model_agreement, 0.004 to 0.009 dB in ``make
       model-tables``)
   * - DR7
     - once the core is drawn, Magic keeps every finger as a device and the
       powerdown run grows from 8 minutes to about an hour a corner
     - medium
     - simulate the extracted core with parallel fingers merged
       (``make extracted``, spanstep/merge.py, signoff's extracted key)
     - sparam at tt, three runs: 11.8 s on the schematic, 14.8 s merged,
       43.3 s finger by finger; a 1 us slice of powerdown: 12.6 s, 12.8 s and
       40.6 s, with the merged and per-finger netlists within 0.006 dB
   * - DR8
     - CI time was counted per bench, not per run
     - medium
     - runs counted per corner, bond wire and sample
     - CPU time of each bench at tt in design_notes.rst section 4
   * - DR9
     - near +20 dBm at ff_hot a sweep that stops at +18 dBm finds no 1 dB
       point and the failed measure voids a sound run
     - low
     - sweep to +22 dBm and print the top of the sweep as a labelled lower
       bound where the gain never compresses by 1 dB
     - unit tests of the compression point (known point, no compression,
       garbled input); the compression bench prints the lower-bound flags

3. Second reading
=================

Three more cases came from a second reading of the plan. They are listed in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - no bench loses vdd18 while PD is low, so a detector that never
       asserts would leave the macro at code 0 with 0 dB when the rail
       collapses, and waking with PD low is never run
     - high
     - powerdown runs vdd18 at 0 V with PD at 0 V, and a drop and ramp of
       vdd18 from code 0 with the d pins following the rail; idle adds a
       window with vdd18 at 0 V
     - powerdown.pd_atten_min_db includes the PD-low segments;
       idle.idd_worst_na includes the vdd18-absent window
   * - DR11
     - without a reference state in the powerdown run, reference insertion
       loss counts as attenuation and hides a cell that is not forced
     - high
     - every powerdown run starts with a settled code-0 segment and its
       figure is the fall from that level
     - powerdown.pd_atten_min_db
   * - DR12
     - the capacitance budget misses 10 dB return loss at lbond 0.5 nH once
       DC blocks and real cells are in the cascade
     - high
     - charge dummies moved to vag and the inner capacitance cut to 206 fF
       (see DR14); chain wiring of the drawn core cut from 257 to 173 fF
       (design_notes.rst 1.18)
     - sparam.rl_in_db and rl_out_db at lbond 0.5 and 2 nH, at least
       11.42 dB (ss_hot, 0.5 nH) on the schematic and 10.15 dB on the
       extracted core

4. Review of the first whole-macro netlist
==========================================

The first whole netlist was read and its sign-off rerun. The findings are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - the corner spread is Ron alone; code 31 reads -0.64 dB at ss_hot and
       +0.70 dB at ff_cold with 1 nH, every cell off by the same fraction
     - high
     - always-on tracking devices in series with R1 of the 1, 2 and 4 dB
       cells inside the through switch's p-well; values fitted minimax over
       corners and bond wires
     - ``make sizing`` prints each cell's step change for 10% more Ron
       (4 dB cell -0.0978 dB held, -0.0054 dB tracked); sparam.error_margin_db
       at every corner, worst 0.048 dB on the schematic and 0.023 dB (ss_cold,
       0.5 nH) on the extracted core
   * - DR14
     - the bond wire moves every step by a fixed fraction, -0.23 dB at
       0.5 nH and +0.47 dB at 2 nH for code 31 at tt, from 0.49 pF between
       the cells
     - high
     - charge dummies moved to vag, wells at Magic's area rule, ports and
       inner nodes fitted together minimax over 0.5 to 2 nH; inner nodes now
       hold 206 fF
     - sparam error and return-loss rows at both bond wires; node
       capacitances in design_notes.rst section 3
   * - DR15
     - return loss at 0.5 nH is 9.39 to 9.99 dB
     - high
     - as DR14, and less chain wiring in the drawn core
     - sparam.rl_in_db and rl_out_db, at least 11.42 dB on the schematic and
       10.15 dB on the extracted core
   * - DR16
     - power-down attenuation is 7.09 dB at ss_hot, because code 31 reads
       0.65 dB low there
     - medium
     - follows DR13
     - powerdown.pd_atten_min_db at every corner (7.36 dB worst, ss_hot,
       extracted core)
   * - DR17
     - the 15 to 16 dip is one carrier period after bit 4's driver switches
       (0.116 dB at ff_cold)
     - medium
     - the gs edge steps each feed's current V/R through the floating gates
       into the chain; 5 kohm of res_high_po and 2 pF of MIM on every
       driver output spread it over about 10 ns (design_notes.rst 1.16)
     - transition.glitch_dip_db at every corner (0.0026 dB at ff_cold, commit
       206b0bd); doc/transition_ff_cold.png
   * - DR18
     - Magic extracts the wells as 0.12 fF/um2 of area capacitance while the
       schematic added the kit's junction values beside diodes
     - medium
     - the schematic carries no well capacitance, the extracted core
       carries Magic's, and the switch bench adds the drawn wells at
       Magic's area rule
     - switch bench well figures beside the kit's junction values
       (design_notes.rst section 7); every RF row on the extracted core

5. Review of the revised plan
=============================

The plan as revised after section 4 was read once more. The findings are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - ports at 0.25 to 0.3 pF were already met by the first netlist, which
       still failed; no inner capacitance fails return loss at 2 nH
     - high
     - as DR14, fitted over both bond wires
     - sparam rows at 0.5 and 2 nH
   * - RV2
     - tracking devices in wells of their own add 70 to 165 fF inside
     - high
     - each tracking device shares its through switch's p-well and deep
       n-well, and is counted in the fit
     - inner node capacitance in design_notes.rst section 3; sparam rows
   * - RV3
     - the untracked 0.25 and 0.5 dB cells leave about 0.12 dB at code 3
     - medium
     - widened shunts made it worse in the fit; a switched bridge of 2 ohm is
       not reachable, so both cells act as switched shunts, with a MIM in
       series with R4 whose reactance near R4 plus Ron holds the step flat in
       resistance (design_notes.rst 1.13)
     - ``make sizing``; code 3 went from -0.027 dB of margin to no longer
       setting the worst margin on the schematic
   * - RV4
     - the schematic's well diodes and capacitors fail LVS, and without them
       the switch bench misses about 0.4 pF
     - high
     - the schematic keeps devices only, and the switch bench adds the wells
       from the extraction's rule and the drawn outlines
     - core.toml lvs; switch bench well figures (design_notes.rst
       section 7)
   * - RV5
     - the per-run CPU figures summed to 222 minutes, and a continuous 1 us
       carrier costs about 14 CPU minutes
     - medium
     - transition keeps the carrier continuous for about 250 ns after each
       sequencer step and in bursts elsewhere
     - CPU minutes of every bench from report.json in design_notes.rst

6. Review of the drawn and signed-off macro
===========================================

The macro signed off at the five locked corners was read again, and cases
were worked at conditions inside the specification's ranges that those
corners do not reach. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR19
     - the res_generic_po heads carry contact resistance that nothing
       simulated (145 ohm a licon at typical, 25 to 243 ohm over the rescap
       files), and the drawn wiring of the RF path was not simulated either
     - high
     - every head and every RF wire above 0.1 ohm goes into the extracted
       netlist as a plain resistor from the drawn cut counts and shapes; the
       heads were lengthened to four columns of licon and the resistors
       widened; the fit and the model count the heads, the model at each
       corner's rcp1; the wiring was widened and stacked (design notes 1.24,
       1.25 and 8)
     - every row on the extraction; tests/test_series.py finds each of the
       40 drawn generic heads in the resistance table and the netlist; the
       heads' values are DR24's; the reference loss and return loss at
       0.5 nH are still open (signoff/pending)
   * - DR20
     - at crossings of process and passives the error margin fails (-0.115
       dB with res high and cap low at ff_cold, 0.5 nH)
     - high
     - the fit covers the eight crossings at 0.5, 1 and 2 nH beside the
       locked corners
     - signoff/crossings.toml rows at 0.5 and 2 nH; error margin +0.033 dB
       at worst on the redrawn core
   * - DR21
     - mismatch at ss_cold and ff_cold fails (-0.102 dB); the 4 dB cell's R4
       is 2 um wide
     - high
     - R4 of the 4 dB cell 6 um wide, arms of the tracked cells 8 um, the 1
       and 2 dB bridges 20 um
     - attenuation_error_mismatch_corners, 20 samples at ss_cold and
       ff_cold with 0.5 and 2 nH; +0.013 dB at worst
   * - DR22
     - power-down attenuation was checked at 1 nH only, and reads about
       7.0 dB with a mismatch sample at ff_cold with passives high
     - medium
     - a static bench (PD high, or vdd18 at 0 V) stands for the bond-wire
       cases beside the transient at 1 nH
     - powerdown_bond_wires at every locked corner and crossing_powerdown at
       every crossing; 7.41 and 7.30 dB at worst
   * - DR23
     - the chain's reflection changes by up to 0.17 between states, so the
       bond wire moves code 31 by about 0.5 dB
     - medium
     - the fit prints each state's reflection change at the core's ports
       and centres the error over both bond wires; the change is still 0.11
       to 0.19 over the conditions, and no phase-compensation element has
       been tried yet
     - the stretch rows at 1 nH; the reflection change printed by
       ``python -m spanstep.correction --extracted``
   * - CL1
     - with mismatch at ss_cold and vddh 3.6 V, one sample in 40 never left
       power-down with vdd18 at 1.62 V
     - high
     - long mirrors in strong inversion and a 0.42/40 um detector stack
       (design notes 1.29)
     - clamp_release_mismatch, clamp_assert_mismatch, clamp_hold_pulses

7. Review of the core with its heads and drawn wiring
=====================================================

The extraction that first carried the poly heads and the drawn wiring was
read again with KLayout's resistance extractor on the drawn GDS and with the
kit's r+c files. The findings are listed in the table below. DR25 to DR27
are open, and the redesign of the chain that answers them is still to come.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR24
     - each head was taken as rcp1 over its licon count, as if every column
       of cuts carried the same current; the columns are fed through the
       head's own poly, so the far ones carry little, and the heads were
       counted at about a third of their value (84 ohm in all against
       about 223 ohm)
     - high
     - the series resistance of the RF path comes from the drawn GDS through
       KLayout's R network extractor at the kit's sheet and cut values,
       each net reduced to its terminals by nodal analysis; the layout
       script no longer computes any resistance (design notes 1.27 and 8)
     - tests/test_rnet.py (a met1 wire against its square count, a contacted
       head against a ladder of its columns, a shared branch counted once);
       every RF row on the new extraction (235.5 ohm of heads at typical)
   * - DR25
     - the 0.25 and 0.5 dB cells put their whole bridge, its heads and its
       wiring into the reference path as permanent loss
     - high
     - open
     - still to come; reference loss at ss_hot and 0.5 nH stands in
       signoff/pending
   * - DR26
     - return loss at 0.5 nH fails at every locked corner; the DC block's
       bottom plate and the chain nodes' capacitance add to the reflection
       of the series resistance
     - high
     - open
     - still to come; the return-loss rows stand in signoff/pending, and
       each chain node's capacitance is given in design notes section 8
   * - DR27
     - at ss_hot the worst return loss is in the inserted states, whose
       tracked cells lie far from the bridged-T match
     - medium
     - open
     - still to come; the return-loss rows stand in signoff/pending
   * - DR28
     - every RF bench carried the heads at the typical contact resistance
       at every corner, while the ss corners use the kit's res-high file
       (rcp1 +47%) and the crossings range from 25 to 243 ohm a cut
     - medium
     - ``make extracted`` writes every head and wire at each of the kit's
       five r+c files with its temperature coefficients; each RF bench
       reads rcp1 and rp1 of its corner from the kit and sets every head
       and wire with ``alter`` before its analyses; the model and the
       correction take the same values
     - tests/test_series.py runs the include at the res-high file and 85 C;
       every RF bench's log prints its r+c file and each head's value (for
       ss_hot: res_high__cap_high at 85 C)
