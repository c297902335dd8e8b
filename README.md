# spanstep

spanstep is a 5-bit digital step attenuator macro on SKY130 (sky130A) for the
receive chain of a 2.4 GHz radio. It gives 0.25 dB steps over 7.75 dB from 2.4
to 2.5 GHz. Five bridged-T cells of res_generic_po are switched by
nfet_g5v0d10v5 devices in deep n-well, each with its gate, p-well and deep
n-well fed through high-value poly so that the switch floats at RF. The 1, 2
and 4 dB cells carry an always-on tracking device in their bridge, inside the
through switch's p-well, so their steps hold over the Ron corners. The 0.25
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

The table below gives the worst figure of each row of the specification over
the five corners (tt; ss at -40 and 85 C with 1.62 V, 3.0 V and passives
high; ff at -40 and 85 C with 1.98 V, 3.6 V and passives low) and, where the
row says so, both bond wires (0.5 and 2 nH). Every figure comes from the whole
run `signoff run signoff/spanstep.toml` and is simulated from the schematic
(transistors with junction areas and estimated wire loads). No layout is drawn
yet, so no figure is from an extracted core, and there is no model yet.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Reference-state insertion loss, 2.5 GHz | at most 3.5 dB | 2.97 dB | ss_hot, 0.5 nH | met on the schematic |
| Attenuation error margin, 2.4 to 2.5 GHz | at least 0 dB | -0.71 dB | ff_cold, 2 nH | open (0.21 dB at tt) |
| Error margin, 20 mismatch samples at tt | at least 0 dB | 0.21 dB | tt | met on the schematic |
| Input return loss | at least 10 dB | 9.45 dB | ss_hot, 0.5 nH | open |
| Output return loss | at least 10 dB | 9.39 dB | ss_hot, 0.5 nH | open |
| Input P1dB, reference state, vddh 3.0 V | at least +10 dBm | above +22 dBm | every corner | met, lower bound (sweep top) |
| Input P1dB, maximum state, vddh 3.0 V | at least +10 dBm | above +22 dBm | every corner | met, lower bound (sweep top) |
| Static current, both rails, tt 27 C | at most 400 nA | 161.8 nA | code 16 | met |
| Attenuation with PD high or vdd18 absent | at least 7.0 dB | 7.09 dB | ss_hot | met |
| Settled function, whole circuit, tt | at least 0 dB margin | 0.208 dB | tt | met |
| Settled function, whole circuit, corners | at least 0 dB margin | -0.112 dB | ff_cold | open (-0.055 dB at ss_hot) |
| Dip across 3.75 to 4.00 dB, 1 us | at most 0.1 dB | 0.0026 dB | ff_cold | met on the schematic (0.0017 dB at tt) |
| Worst error (stretch) | within 0.25 dB | 0.704 dB | ff_cold | stretch, missed (0.023 dB at tt) |
| Insertion-phase spread (stretch) | under 5 deg | 6.34 deg | ss_hot | stretch, missed |
| Chain DC shift 1 us after a change | target 20 mV | 5.3 mV | ff_hot | design target, met |

The open rows and every part not built yet stand in signoff/pending.

## 4. Set-up

Two commands do all the set-up on a fresh machine. The first builds the
sequencer image, the Python environment and the bench sources, and prints the
typical whole-circuit S-parameters of every code as a table. The second runs
the tests.

```
make sparam
make test
```

`make signoff` runs the whole sign-off, which CI runs on every landing
(`.ci/run`). Two longer records stay outside CI and rewrite their tables in
doc/design_notes.rst: `make crossings` runs the block benches at the crossing
corners of benches/crossings.toml, and `make mismatch-corners` runs the 20
mismatch samples of the sparam bench at ss_hot and ff_cold. The project needs
these tools on the machine: `signoff` (the project's sign-off command),
ngspice 45 with its XSPICE d_cosim bridge, Icarus Verilog, Magic, GNU make
and Python 3.11 with venv. The Python packages are numpy, scipy, scikit-rf,
pytest and matplotlib, installed into build/venv from PyPI. The core is drawn by
layout/core.py with the klayout.db module of the machine's $PYTHON_EXE, and
checked with Magic and netgen through `signoff`. cocotb is not used yet,
because the logic bench is still to come.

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
| benches/ | ngspice testbenches and the bench carrier generator |
| spanstep/ | sizing function and correction, cascade, measurements |
| tests/ | pytest tests, with inputs in tests/cases |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review record, design notes and the plots of the transition window and the core's layout |
