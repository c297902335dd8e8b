==================================================
spanstep 5-bit digital step attenuator, SKY130
==================================================

1. Description
==============

spanstep is a 5-bit digital step attenuator macro for the 2.4 GHz receive
chain, on SKY130 (sky130A). It sets 0 to 7.75 dB in 0.25 dB steps from 2.4 to
2.5 GHz between 50 ohm ports, with no trim. The RF path is a chain of five
bridged-T cells of res_generic_po (0.25, 1, 4, 2 and 0.5 dB in chain order)
between two 20 pF MIM DC blocks. Every switch is an nfet_g5v0d10v5 in deep
n-well with its gate, p-well and deep n-well fed through high-value poly, so
it floats at RF and holds +22 dBm without compressing by 1 dB. The 1, 2 and 4
dB cells carry an always-on tracking device in their bridge, so that their
steps hold at the five locked corners and the eight crossings of process and
passives that were run (section 11). The 0.25 and 0.5 dB cells are switched
shunts with a MIM in series with the shunt resistor.

Each bit has a cross-coupled level shifter and gate driver from the 1.8 V
control pins to the 3.3 V rail. A power-down clamp on the 3.3 V rail forces
the maximum attenuation while PD is high or while the 1.8 V rail is absent,
and its PD level shifter is preset to that state while vdd18 is missing, so
the macro wakes in a defined state. The drivers draw only leakage in either
state, and the whole macro draws 170 nA from both rails at tt. A synthesisable
sequencer applies the bits that raise attenuation before those that lower
it, so that no code change passes through less attenuation than either end.

1.1 Block diagram
-----------------

The macro's blocks and signals are shown below.

::

            vddh (3.0 to 3.6 V, always present)
              |
   pd ----> spanstep_clamp ---- hold, hold_b ----+
   vdd18 -->   (PD shifter with preset,          |
               vdd18 detector)                   v
   d0..d4 ---------------------------------> spanstep_driver x5 -- gt0..4, gs0..4 --+
                                                                                    |
              spanstep_bias -- vbias (1.2 V), vwell (0.6 V) --+                     |
                                                              v                     v
   rf_in --| 20 pF |-- 0.25 dB -- 1 dB -- 4 dB -- 2 dB -- 0.5 dB --| 20 pF |-- rf_out
                         (bridged-T cells, spanstep_core, vag bank)

   code[4:0] --> spanstep_seq (1.8 V logic, 20 MHz) --> d0..d4

1.2 Core layout
---------------

The RF core is drawn by layout/core.py and is clean in DRC and matched in LVS
(``signoff run signoff/core.toml``). Its picture is made by ``make picture``.

.. image:: core_layout.png
   :width: 100%

2. Pins
=======

The macro's pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Domain
     - Function
   * - rf_in
     - RF
     - 50 ohm input, AC coupled inside the core, 1.2 V DC inside the block
   * - rf_out
     - RF
     - 50 ohm output, AC coupled inside the core
   * - d0 to d4
     - vdd18
     - attenuation bits, d0 = 0.25 dB to d4 = 4 dB, high inserts the cell
   * - pd
     - vdd18
     - power-down, high forces the maximum state (7.75 dB)
   * - vdd18
     - 1.8 V
     - control supply, may be absent
   * - vddh
     - 3.3 V
     - switch, clamp and bias supply, must stay present
   * - vss
     - ground
     - substrate and RF ground

The sequencer's pins are listed below. It is placed in the 1.8 V domain ahead
of d0 to d4.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 20 MHz clock
   * - rst_n
     - input
     - asynchronous reset, low active, sets d to 11111
   * - code[4:0]
     - input
     - requested attenuation, 0.25 dB per count
   * - d[4:0]
     - output
     - applied bits, to d0 to d4 of the macro
   * - busy
     - output
     - high while a change is in progress

3. Absolute maximum ratings
===========================

Stress beyond the recommended operating conditions was not simulated, so no
absolute maximum ratings are given apart from the RF input level below. The
switches, the level shifters' output stages and the clamp are 5 V devices
(g5v0d10v5), and the input inverters and the PD input are 1.8 V devices
(01v8).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Basis
   * - RF input power, any state, 2.45 GHz
     - +22 dBm
     - top of the compression sweep, simulated at every locked corner with vddh
       at 3.0 V (extracted core, CI)

4. Recommended operating conditions
===================================

The macro is specified over the conditions below. Every corner of section 5
lies inside them.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdd18
     - 1.62
     - 1.8
     - 1.98
     - V
   * - vddh
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - Frequency
     - 2.4
     -
     - 2.5
     - GHz
   * - Bond wire at each port (Q 20), with a 100 fF pad
     - 0.5
     - 1.0
     - 2.0
     - nH
   * - Sequencer clock
     -
     - 20
     - 20
     - MHz

5. Electrical characteristics
=============================

The table below gives each figure at its worst corner. The corners are tt
(1.8 V, 3.3 V, 27 C), ss at -40 and 85 C with 1.62 V, 3.0 V and high
passives, and ff at -40 and 85 C with 1.98 V, 3.6 V and low passives, each
with 1 nH bond wires unless a bond wire is named. RF figures are taken with
a 50 ohm source and load outside the bond wire and pad. The source column
says whether a figure comes from the extracted core, the schematic or the
model. The extracted core is the drawn core with Magic's capacitance, each
switch's fingers merged, and every res_generic_po head and the wiring of
every RF net as plain resistors from KLayout's resistance extractor, set to
each corner's own r+c file and temperature; the drivers, clamp and bias are
simulated from their transistor schematics with it. Figures marked CI come
from the whole run of ``.ci/run`` named in section 11.

.. list-table::
   :header-rows: 1
   :widths: 28 14 13 17 16 12

   * - Parameter
     - Limit
     - Worst figure
     - Where
     - Source
     - Status
   * - Reference-state insertion loss, 2.5 GHz
     - at most 3.5 dB
     - 5.05 dB
     - ss_hot, 0.5 nH
     - extracted core, CI
     - missed
   * - Attenuation error margin to +/-(0.2 dB + 5% of setting), every state,
       2.4 to 2.5 GHz
     - at least 0 dB
     - 0.042 dB
     - ff_cold, 0.5 nH
     - extracted core, CI
     - met
   * - Error margin, 20 mismatch samples at tt
     - at least 0 dB
     - 0.201 dB
     - tt, sample 4
     - extracted core, CI
     - met
   * - Input return loss, every state, 2.4 to 2.5 GHz
     - at least 10 dB
     - 7.75 dB
     - ss_hot, 0.5 nH
     - extracted core, CI
     - missed
   * - Output return loss, every state, 2.4 to 2.5 GHz
     - at least 10 dB
     - 7.63 dB
     - ss_hot, 0.5 nH
     - extracted core, CI
     - missed
   * - Input P1dB, code 0 and code 31, 2.45 GHz, vddh 3.0 V
     - at least +10 dBm
     - above +22 dBm
     - every locked corner
     - extracted core, CI
     - met, lower bound
   * - Static current, both rails, any code and power-down
     - at most 400 nA at tt
     - 170.3 nA
     - tt
     - extracted core, CI
     - met
   * - Attenuation with PD high or vdd18 absent, 2.45 GHz
     - at least 7.0 dB
     - 7.45 dB
     - ff_hot
     - extracted core, CI
     - met
   * - Settled attenuation of the applied codes, whole circuit with the
       sequencer, margin to the error limit
     - at least 0 dB
     - 0.146 dB
     - ff_cold
     - extracted core, CI
     - met
   * - Fall below the lesser state across 3.75 to 4.00 dB, 1 us window
     - at most 0.1 dB
     - 0.0024 dB
     - tt
     - extracted core, CI
     - met
   * - Model worst-state error against the transistors, 2.45 GHz
     - within 0.1 dB
     - 0.033 dB
     - ss_cold
     - model and extracted core, CI
     - met
   * - Noise figure, state 0 (state 31), 2.4 to 2.5 GHz
     - none
     - 4.09 dB (11.76 dB)
     - ss_hot, 2.5 GHz
     - model, make model-tables
     - figure only
   * - Worst attenuation error (stretch goal)
     - within 0.25 dB
     - 0.309 dB
     - ff_hot
     - extracted core, CI
     - stretch, missed
   * - Insertion-phase spread over all states, 2.5 GHz (stretch goal)
     - under 5 deg
     - 7.79 deg
     - ff_cold
     - extracted core, CI
     - stretch, missed

Besides its through switches, the reference path carries 40.3 ohm of poly
heads and wiring at ss_hot (design notes section 8.3, from ``make
series-notes`` on the extraction), so the reference-state loss and both
return losses miss their limits at ss_hot with 0.5 nH. These three rows stand in
signoff/pending with their figures, and the macro is not signed off. The
error, mismatch, compression, current, power-down and transient rows are met
at every locked corner and bond wire that they run; the two stretch goals are
not reached.

6. Power-up and power-down
==========================

hold is asserted while PD is high or while vdd18 is under the detector's trip
level. While hold is asserted every driver inserts its cell, so the macro sits
in the maximum state whatever d0 to d4 read. The PD shifter is preset to the
hold state while vdd18 is absent, so on a rising vdd18 the macro leaves the
maximum state only after vdd18 has passed the rising trip and PD reads low.
vddh must be present before vdd18 and must stay present in power-down. The
detector compares vdd18 with a current taken from vddh, so its trip moves
with vddh as well as with process and temperature. The clamp's levels at each
corner with vddh at both ends of its range are given in the table below, from
the nominal runs of ``signoff sim signoff/spanstep.toml clamp_block --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at vddh=3.0,3.6`` (schematic of the clamp).
The release is read on a ramp of vdd18 from 0 to 1.62 V in 10 us with PD low,
and the assertion time from vdd18 falling past 0.9 V in a 1 us drop.

.. list-table::
   :header-rows: 1
   :widths: 28 10 12 12 12 12 12

   * - Parameter
     - vddh (V)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Trip, vdd18 falling (V)
     - 3.0
     - 1.102
     - 1.173
     - 1.085
     - 1.124
     - 1.046
   * -
     - 3.6
     - 1.164
     - 1.231
     - 1.153
     - 1.183
     - 1.115
   * - Trip, vdd18 rising (V)
     - 3.0
     - 1.150
     - 1.218
     - 1.135
     - 1.169
     - 1.096
   * -
     - 3.6
     - 1.223
     - 1.286
     - 1.212
     - 1.237
     - 1.173
   * - Release on a 10 us ramp to 1.62 V (V)
     - 3.0
     - 1.280
     - 1.345
     - 1.285
     - 1.280
     - 1.224
   * -
     - 3.6
     - 1.356
     - 1.421
     - 1.361
     - 1.354
     - 1.309
   * - hold asserted after vdd18 is lost (ns)
     - 3.0
     - 470
     - 426
     - 572
     - 325
     - 420
   * -
     - 3.6
     - 345
     - 326
     - 426
     - 225
     - 325

The same command drew 40 fixed-seed mismatch samples at each of these ten
conditions, and every sample asserted hold while vdd18 was under 0.9 V,
ramping or lost, or PD was high, and released it once vdd18 was valid and PD
low. The spread of the release on the 10 us ramp over the samples is given
below at the two conditions that bound it. The sigma of both trips lies
between 5 and 7 mV at every condition, and the hysteresis between 45 and
60 mV.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Condition, 40 samples
     - Release, mean (V)
     - Release, sigma (mV)
     - Release, highest (V)
   * - ss_cold, vddh 3.6 V (latest release)
     - 1.415
     - 6.5
     - 1.426
   * - ff_hot, vddh 3.0 V (earliest release)
     - 1.225
     - 5.4
     - 1.235

The lowest falling trip over all 400 samples is 1.034 V (ff_hot, vddh
3.0 V). The clamp draws 48.8 nA at tt with vddh 3.3 V and vdd18 on, and
16.0 nA with vdd18 absent (``signoff sim signoff/spanstep.toml clamp_block
--corner tt --at vddh=3.3 --samples 0``, schematic).

While PD is high the attenuation at 2.45 GHz stays at least 7.45 dB (ff_hot),
with vdd18 nominal, at 0 V, ramping to 1.62 V in 10 us and dropping from code
0 (``signoff sim signoff/spanstep.toml powerdown`` at the five locked corners
with 1 nH, extracted core with its heads and wiring). The port bias stays up in
power-down, so the ports keep their DC level. vbias reads 1.09 to 1.31 V and
vwell 0.55 to 0.66 V over the five corners, and the ladder draws 95 to 154 nA
(``signoff sim signoff/spanstep.toml bias_block`` at each corner, schematic).

7. Control
==========

7.1 Code table
--------------

Bit dk inserts the cell of 0.25 x 2^k dB. The nominal attenuation of each
code, relative to code 0, is listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - d4 to d0
     - Code
     - Attenuation (dB)
     - Cells inserted
     - Note
   * - 00000
     - 0
     - 0
     - none
     - reference state
   * - 00001
     - 1
     - 0.25
     - 0.25 dB
     -
   * - 00010
     - 2
     - 0.50
     - 0.5 dB
     -
   * - 00100
     - 4
     - 1.00
     - 1 dB
     -
   * - 01000
     - 8
     - 2.00
     - 2 dB
     -
   * - 10000
     - 16
     - 4.00
     - 4 dB
     -
   * - 11111
     - 31
     - 7.75
     - all
     - maximum state, power-down and reset state

Every other code is the sum of its bits.

7.2 Sequencer timing
--------------------

The sequencer samples code on each rising clock edge. When code differs from
d and no change is running, it sets d to d | code on that edge, which inserts
the new cells and removes none, and raises busy. Eight edges later it sets d
to code, which removes the cells that the new code does not hold, and lowers
busy. A request that arrives while busy is high waits for the running change
to end. At 20 MHz the falling bits follow the rising ones by 400 ns, which
covers the gate lines' settling (at most 232 ns to within 10% at the far end,
from the driver_block runs of ``make crossings`` on the schematic). rst_n low
sets d to 11111 and busy low at once, without a clock.

8. Typical performance curves
=============================

Each curve below is drawn by ``make datasheet-plots`` from the run folders of
a whole ``signoff run signoff/spanstep.toml``, the run of ``.ci/run`` on
commit c41e1cc ("Second circuit fault: the 0.25 dB bridge typed a decade
high, caught by the insertion-loss row and moving the model; RF rows off the
pending list"). That run's extraction carried the core's capacitance alone,
without its poly heads and wiring, and the curves have not been drawn again
since, so they do not show the current extraction; section 5 gives its
figures. Each plot names its run and corner in its footnote.

8.1 Attenuation of every state
------------------------------

.. image:: attenuation.png
   :width: 100%

8.2 Attenuation error against code
----------------------------------

The error is the attenuation relative to code 0 less code x 0.25 dB, taken
at the frequency of largest magnitude in the band. The window of the
specification is drawn.

.. image:: error.png
   :width: 100%

8.3 Return loss
---------------

.. image:: return_loss.png
   :width: 100%

8.4 Insertion phase
-------------------

.. image:: phase.png
   :width: 100%

8.5 The 3.75 to 4.00 dB change
------------------------------

The change from code 15 to code 16 goes through code 31 while the rising bit
is in and the falling bits wait, so the loss never falls below that of code
15.

.. image:: transition.png
   :width: 100%

8.6 Compression
---------------

Gain is plotted against available input power up to the top of the sweep.
No corner compresses by 1 dB below +22 dBm, so each P1dB is a lower bound.

.. image:: compression.png
   :width: 100%

9. Sequencer verification
=========================

The sequencer is checked in Icarus by a cocotb testbench around a reference
model in Python (tb/reference.py) and by a reset test, and is taken through
the PDK's stock OpenROAD flow on sky130_fd_sc_hd. The testbench runs directed
changes (each bit alone, 15 to 16, 31 to 0) and 20 000 cycles of requests at
random times from a fixed seed, with requests during busy and resets during a
change. Every cycle it checks d and busy against the model, that the applied
code never falls below the lesser of the old and new codes, that busy stays
high for at most eight cycles and that the final bits equal the request. The
reset test asserts rst_n with code and clk unknown, high-impedance, all ones
and all zeros, and counts any unknown output bit after reset. The flow runs
at 20 MHz with the slow corner at ss, -40 C, 1.60 V and the fast corner at
ff, -40 C, 1.95 V (the nearest library supplies to 1.62 and 1.98 V) and a 5%
derate. The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Check
     - Limit
     - Result
     - Run
   * - Failed checks in the testbench
     - 0
     - 0
     - logic bench, CI
   * - Unknown outputs after reset
     - 0
     - 0
     - logic bench, CI
   * - Worst setup slack, slow corner
     - at least 0 ns
     - 36.757 ns
     - flow bench, CI
   * - Worst hold slack, fast corner
     - at least 0 ns
     - 0.281 ns
     - flow bench, CI
   * - Detailed-route violations
     - 0
     - 0
     - flow bench, CI

10. Noise figure and insertion phase
====================================

The cascade model (spanstep/model.py) gives each state's two-port from the
switch n-ports and the resistor and MIM values that block benches simulate at
the corner, with the capacitance of the extracted core, its poly heads and
drawn wiring at the corner's r+c file and temperature, the DC blocks, the
vag bank and the port networks, all cascaded in scikit-rf. The noise figure
of this passive network at 290 K is the inverse of its available gain, so it
follows the loss of each state. The figures below come from ``make
model-tables`` on commit 029fc81, on the extraction with heads and wiring,
with 1 nH bond wires at the five locked corners, and doc/model_tables.rst
lists every state. In the same run the model's worst-state error agreed with
the transistors within 0.013 to 0.033 dB at 2.45 GHz over the five corners.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt, 2.45 GHz
     - Worst
     - Where
   * - Noise figure, state 0
     - 3.20 dB
     - 4.09 dB
     - ss_hot, 2.5 GHz
   * - Noise figure, state 31
     - 10.93 dB
     - 11.76 dB
     - ss_hot, 2.5 GHz
   * - Insertion phase of state 0
     - -45.7 deg
     -
     -
   * - Phase relative to state 0, largest state
     - +5.46 deg (state 28)
     - +6.53 deg (state 28)
     - ss_hot, 2.5 GHz

11. Verification status
=======================

The macro is not signed off. Every figure of sections 3, 5 and 9 marked CI
comes from one whole run of ``.ci/run`` in a fresh clone with an empty HOME,
on commit "Core first in the macro netlist, so that its mismatch samples stay
put when other blocks change". Its three configurations ended SIGNOFF OPEN:

- signoff/core.toml: the drawn core is clean in KLayout's and Magic's DRC and
  matches its schematic in LVS; its own loss row reads 5.06 dB at ss_hot with
  0.5 nH against at most 3.5 dB, missed.
- signoff/spanstep.toml: the rows of section 5, the clamp's hold rows and
  the sequencer's rows of section 9. The reference-state loss and both
  return losses are missed and the two stretch goals are not reached
  (section 5); every other row is met.
- signoff/crossings.toml: the RF rows at eight crossings of process and
  passives (slow transistors with low passives, fast with high, and the
  kit's mixed r+c files) with 0.5 and 2 nH, and the static power-down row with
  0.5, 1 and 2 nH. The error margin (0.009 dB, ff_cold_rc_high, 2 nH) and the
  power-down attenuation (7.27 dB, ss_hot_rc_low, 0.5 nH) are met; the loss
  (4.91 dB) and the return loss (7.94 dB in, 7.87 dB out) at
  ff_hot_r_high_c_low with 0.5 nH are missed.

Every missed row stands in signoff/pending with its figure. So do the
blocks not drawn yet (the driver, clamp and bias, and the macro as a whole,
whose locked rows are therefore not run) and the 6-bit version. The planted
faults of that run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Slip
     - Caught by
   * - clamp_preset_polarity
     - preset device of the PD shifter gated from ok instead of nok, so hold
       stays asserted once vdd18 is valid
     - clamp_hold_released row
   * - sequencer_fall_first
     - falling bits applied before the rising ones
     - sequencer_bench row
   * - bridge_via_missing
     - via stack missing on the near head of each bridge
     - LVS of the core
   * - bridge_decade_slip
     - bridge of the 0.25 dB cell typed 15.39 ohm for 1.539 ohm
     - not caught: its row, the reference-state loss, misses without the
       fault, so the fault stands in signoff/pending. The model's reference
       loss at tt rises by more than 0.8 dB with it (tests/test_faults.py).

The clamp levels of section 6 and the block figures not held by a row (the
bias levels, the gate-line settling) come from the ``signoff sim`` runs named
beside them, and the model figures of section 10 from ``make model-tables``.
