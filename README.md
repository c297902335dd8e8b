# spanstep

spanstep is a 5-bit digital step attenuator macro on SKY130 (sky130A) for the
receive chain of a 2.4 GHz radio. It gives 0.25 dB steps over 7.75 dB from 2.4
to 2.5 GHz. Five bridged-T cells of res_generic_po are switched by
nfet_g5v0d10v5 devices in deep n-well, each with its gate, p-well and deep
n-well fed through high-value poly so that the switch floats at RF. The 1, 2
and 4 dB cells carry an always-on tracking device in their bridge, inside the
through switch's p-well, so their steps hold at the locked corners and the
crossings that were run (section 3). The 0.25
and 0.5 dB cells act as switched shunts with a MIM in series with the shunt
resistor, whose reactance keeps their steps flat in resistance. A
cross-coupled level shifter per bit drives the gates from the 1.8 V control
pins to the 3.3 V rail, and a power-down clamp on the 3.3 V rail forces the
maximum attenuation while PD is high or the 1.8 V rail is absent. Its PD level
shifter is preset to the hold state while vdd18 is missing and is released only
once vdd18 is valid, so the macro wakes in a defined state. A rise-before-fall
sequencer in SystemVerilog applies the bits that raise attenuation before the
ones that lower it.

## 1. Block diagram

The macro and its blocks are shown below.

```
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
```

The sequencer (rtl/spanstep_seq.sv) sits in the 1.8 V domain ahead of d0..d4.

## 2. Ports

The macro's ports are listed below.

| Port | Domain | Description |
|---|---|---|
| rf_in, rf_out | RF | 50 ohm ports, AC coupled inside the core |
| d0 to d4 | vdd18 | attenuation bits, d0 = 0.25 dB, 1 inserts the cell |
| pd | vdd18 | power-down, high forces the maximum state |
| vdd18 | 1.62 to 1.98 V | control supply, may be absent |
| vddh | 3.0 to 3.6 V | switch, clamp and bias supply, always present |
| vss | ground | substrate and RF ground |

## 3. Results

The table below gives the worst figure of each row of the specification from
the whole run of `.ci/run` in a fresh clone on commit "Core first in the
macro netlist, so that its mismatch samples stay put when other blocks
change" (`signoff run` of signoff/spanstep.toml, signoff/core.toml and
signoff/crossings.toml). Three sets of conditions were run. The five locked corners (tt; ss
at -40 and 85 C with 1.62 V, 3.0 V and passives high; ff at -40 and 85 C with
1.98 V, 3.6 V and passives low) run every row, at both bond wires (0.5 and
2 nH) where the row says so. Eight crossings of process and passives (slow
transistors with low passives, fast with high, and the kit's mixed files, res
high with cap low at ff and res low with cap high at ss, each at both
temperatures) run the RF rows at both bond wires in signoff/crossings.toml.
The mismatch rows run 20 fixed-seed samples at tt (the specification's row)
and at ss_cold and ff_cold with both bond wires (a project row). The clamp's
rows run at vddh 3.0 and 3.6 V at every locked corner, and with 40
fixed-seed mismatch samples at ss_cold with vddh 3.6 V and 20 at ff_hot with
vddh 3.0 V, where the vdd18 detector's trip is highest and lowest (project
rows). The transient benches run at the locked corners only.

The RF core is simulated from its extracted layout in every bench: Magic's
capacitance, each switch's fingers merged, and the series resistance of the
RF path from KLayout's resistance extractor on the drawn GDS, every
res_generic_po head and every net's wiring as plain resistors (design notes
section 8). Each RF bench sets them to its corner's own r+c file and
temperature before it runs, and the model takes the same values. The
driver, clamp and bias blocks are simulated from their schematics with
junction areas and estimated wire loads. The reference-state loss and the
return loss at 0.5 nH miss their limits and stand in signoff/pending, so the
macro is not signed off.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Reference-state insertion loss, 2.5 GHz | at most 3.5 dB | 5.05 dB | ss_hot, 0.5 nH | missed, pending |
| Core alone, reference-state loss (core.toml) | at most 3.5 dB | 5.06 dB | ss_hot, 0.5 nH | missed, pending |
| Attenuation error margin, 2.4 to 2.5 GHz | at least 0 dB | 0.042 dB | ff_cold, 0.5 nH | met |
| Error margin, 20 mismatch samples at tt | at least 0 dB | 0.201 dB | tt, sample 4 | met |
| Error margin, 20 mismatch samples at ss_cold and ff_cold (project row) | at least 0 dB | 0.026 dB | ff_cold, 0.5 nH, sample 14 | met |
| Input return loss | at least 10 dB | 7.75 dB | ss_hot, 0.5 nH | missed, pending |
| Output return loss | at least 10 dB | 7.63 dB | ss_hot, 0.5 nH | missed, pending |
| Crossings: error margin | at least 0 dB | 0.009 dB | ff_cold_rc_high, 2 nH | met |
| Crossings: insertion loss, return loss in and out | as above | 4.91 dB, 7.94 dB, 7.87 dB | ff_hot_r_high_c_low, 0.5 nH | missed, pending |
| Input P1dB, reference and maximum state, vddh 3.0 V | at least +10 dBm | above +22 dBm | every locked corner | met, lower bound (sweep top) |
| Static current, both rails, tt 27 C | at most 400 nA | 170.3 nA | tt | met |
| Attenuation with PD high or vdd18 absent, transient at 1 nH | at least 7.0 dB | 7.45 dB | ff_hot | met |
| Attenuation with PD high or vdd18 at 0 V, static, 0.5 and 2 nH (project row) | at least 7.0 dB | 7.33 dB | ff_hot, 0.5 nH | met |
| The same at the crossings, 0.5, 1 and 2 nH | at least 7.0 dB | 7.27 dB | ss_hot_rc_low, 0.5 nH | met |
| Hold level of the clamp, released and asserted, 40 and 20 mismatch samples (project rows) | at least 0.9 | 1.000 | ss_cold with vddh 3.6 V, ff_hot with 3.0 V | met |
| Settled function, whole circuit, tt | at least 0 dB margin | 0.210 dB | tt | met |
| Settled function, whole circuit, corners | at least 0 dB margin | 0.146 dB | ff_cold | met |
| Dip across 3.75 to 4.00 dB, 1 us | at most 0.1 dB | 0.0024 dB | tt | met |
| Model worst-state error against the transistors, 2.45 GHz | at most 0.1 dB | 0.033 dB | ss_cold | met |
| RMS attenuation error over the 31 states, worst over the band | none | 0.283 dB | ss_hot_rc_low, 0.5 nH | figure only |
| RMS insertion-phase error over the 31 states, worst over the band | none | 4.30 deg | ss_hot, 2 nH | figure only |
| Worst error (stretch), 1 nH | within 0.25 dB | 0.309 dB | ff_hot | stretch, missed |
| Insertion-phase spread (stretch), 1 nH | under 5 deg | 7.79 deg | ff_cold | stretch, missed |
| Sequencer testbench and reset test | 0 | 0 and 0 | one run | met, RTL in Icarus |
| Sequencer setup and hold slack, 20 MHz, 5% derate | at least 0 ns | 36.757 and 0.281 ns | slow and fast corners | met, routed |
| Sequencer detailed-route violations | 0 | 0 | routed | met |

signoff's row lines read "on the schematic" for a configuration of kind
models even where the core is simulated from its extraction, as here. The
RMS errors are the worst rms_error_db and rms_phase_deg that the sparam
bench printed in the same run, over the locked corners and crossings at 0.5
and 2 nH.

The drawn core is clean in KLayout's and Magic's DRC and matches its
schematic in LVS (core.toml). Of the four planted faults, the clamp preset
polarity, the sequencer's falling bits first and a missing via on each bridge
in the layout are caught. The fourth, the 0.25 dB bridge typed a decade high,
aims at the insertion-loss row, which misses without it, so it stands in
signoff/pending until that row is met again. signoff/pending also lists the
blocks not drawn yet (the driver, clamp and bias, and the macro as a whole,
whose locked rows are therefore not run) and the 6-bit version.

## 4. Set-up

Two commands do all the set-up on a fresh machine. The first builds the
sequencer image, the Python environment and the bench sources, and prints the
typical whole-circuit S-parameters of every code as a table. The second runs
the tests.

```
make sparam
make test
```

`make signoff` runs the whole sign-off of the three configurations, which CI
runs on every landing (`.ci/run`). Two longer records stay outside CI and rewrite their tables in
doc/design_notes.rst: `make crossings` runs the block benches at the crossing
corners of benches/crossings.toml, and `make mismatch-corners` runs the 20
mismatch samples of the sparam bench at ss_hot and ff_cold. `make
model-tables`, also outside CI, runs the model bench at the five locked corners and writes
the model's noise figure and insertion phase of every state into
doc/model_tables.rst, with Touchstone files under build/model/touchstone.
`make datasheet-plots` draws the curves of doc/datasheet.rst from the run
folders that a whole `signoff run signoff/spanstep.toml` leaves (RUNS names
another run's spec folder). The project needs these tools on the machine:
`signoff` (the project's sign-off command),
ngspice 45 with its XSPICE d_cosim bridge, Icarus Verilog, Magic, OpenROAD
and Yosys with the OpenROAD flow scripts in $FLOW_HOME, GNU make and Python
3.11 with venv. The Python packages are numpy, scipy, scikit-rf, pytest,
matplotlib (with Pillow), cocotb and klayout, installed into build/venv from
PyPI. The core is drawn by layout/core.py with the klayout.db module of the
machine's $PYTHON_EXE, checked with Magic and netgen through `signoff`, and
its series resistance is extracted with the klayout package's R network
extractor (klayout.pex) in build/venv.

The sequencer has two targets of its own. `make logic` runs its cocotb bench
against the reference model in tb/reference.py and its reset test in Icarus,
and `make flow` takes it through the stock flow on sky130hd and times the
routed result at the slow and fast corners with a 5% derate. The flow uses
every core unless NUM_CORES is set, and leaves its GDS under build/flow.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item stands in signoff/pending with its reason,
and the macro is not signed off.

## 5. Files

The repository is laid out as below.

| Path | Contents |
|---|---|
| design/ | one SPICE subcircuit per block, and the top level spanstep.sp |
| layout/ | the klayout.db script that draws the core, and its picture script |
| rtl/ | the sequencer and its d_cosim wrapper |
| tb/ | the sequencer's cocotb bench, reference model and reset test |
| flow/ | the sequencer's flow settings, constraints and timing script |
| benches/ | ngspice testbenches and the bench carrier generator |
| spanstep/ | sizing function and correction, cascade model and its bench, measurements |
| tests/ | pytest tests, with inputs in tests/cases |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet and its plots, design review record, design notes and model tables |
