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
     - a charge dummy per bit on the complementary gate line, chain and vag
       fed through 10 kohm from a decoupled vbias
     - sequence bench prints chain_shift_mv 1 us after 31 to 0, 15 to 16 and
       PD release at every corner (at most 5.3 mV, ff_hot)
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
     - ``make sizing`` prints the spread at ss_hot, ff_cold and both bond
       wires; sparam error rows at every corner. The series FET in the 1, 2
       and 4 dB bridges is not built yet, and the spread is still open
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
     - the sizing cascade agrees with an ngspice run of the core within
       0.025 dB over all 32 codes at tt, ss_hot and ff_cold; the model bench
       against sparam is still to come
   * - DR7
     - once the core is drawn, Magic keeps every finger as a device and the
       powerdown run grows from 8 minutes to about an hour a corner
     - medium
     - simulate the extracted core with parallel fingers merged
     - not built yet, the core has no layout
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
     - not fixed yet; total shunt capacitance must come down to about
       0.9 pF with the pads
     - sparam.rl_in_db and rl_out_db at lbond 0.5 nH (10.0 dB at tt on the
       schematic, on the pending list)
