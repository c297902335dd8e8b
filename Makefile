# ==============================================================================
# Makefile   build targets of the spanstep macro
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= python3
IVERILOG   ?= iverilog
KLAYOUT    ?= klayout
SIGNOFF    ?= signoff
BUILD      := build

.PHONY: all rtl venv carriers layout extracted picture test sparam signoff logic flow transition-plot datasheet-plots \
        switch-data sizing crossings mismatch-corners model-tables series-notes clean

all: rtl venv carriers layout extracted

# ------------------------------------------------------------------------------
# Sequencer RTL for d_cosim
# ------------------------------------------------------------------------------
RTL_SOURCES := rtl/spanstep_seq.sv rtl/spanstep_seq_cosim.sv

rtl: $(BUILD)/rtl/spanstep_seq.vvp

$(BUILD)/rtl/spanstep_seq.vvp: $(RTL_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s spanstep_seq_cosim -o $@ $(RTL_SOURCES)

# ------------------------------------------------------------------------------
# Carrier bursts of the powerdown, sequence and transition benches
# ------------------------------------------------------------------------------
# powerdown: 60 periods at the end of every 0.5 us, eight corners a period.
# sequence: bursts at every settled window and chain sample (see
# benches/sequence.sp). The 15 to 16 change itself is the transition bench's.
SEQUENCE_BURSTS := 0.045e-6:12 1.100e-6:12 1.250e-6:12 2.300e-6:12 \
                   2.390e-6:150 3.090e-6:150 3.790e-6:150 4.490e-6:150 \
                   5.190e-6:150 5.880e-6:150 5.950e-6:12 6.890e-6:270 \
                   7.004e-6:12 7.790e-6:150

# transition: continuous from 20 ns before each of the two sequencer steps
# (6.05 and 6.45 us) for about 250 ns after it, bursts between them, and the
# settled windows of 15 and 16 (see benches/transition.sp). Each burst starts
# a whole number of carrier periods after 5.995 us, where the continuous
# carrier of the sequence bench started before the split, so the carrier has
# the same phase at each edge.
TRANSITION_BURSTS := 5.880e-6:150 6.029693878e-6:660 6.339897959e-6:20 \
                     6.389693878e-6:20 6.429693878e-6:665 6.749693878e-6:20 \
                     6.799897959e-6:20 6.849693878e-6:20 6.889693878e-6:283

carriers: benches/carrier_burst.sp benches/carrier_sequence.sp benches/carrier_transition.sp

benches/carrier_burst.sp: benches/carrier.py Makefile
	$(PYTHON) benches/carrier.py --points 8 --repeat 0.5e-6 carrier_burst $@ 0.44e-6:60

benches/carrier_sequence.sp: benches/carrier.py Makefile
	$(PYTHON) benches/carrier.py carrier_sequence $@ $(SEQUENCE_BURSTS)

benches/carrier_transition.sp: benches/carrier.py Makefile
	$(PYTHON) benches/carrier.py carrier_transition $@ $(TRANSITION_BURSTS)

# ------------------------------------------------------------------------------
# Drawn core and its picture
# ------------------------------------------------------------------------------
# The script reads every device size from the netlist, so a new size there
# redraws the core. $(PYTHON_EXE) is the Python that carries klayout.db.
LAYOUT_GDS    := $(BUILD)/layout/spanstep_core.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/core.py design/core.sp spanstep/netlist.py spanstep/wells.py
	$(PYTHON_EXE) layout/core.py design/core.sp $@

# Capacitance extraction with every switch as one device of m fingers, which
# keeps the whole-macro transients near their schematic run time. The heads
# and the drawn wiring of the RF path then go in as plain resistors, from
# KLayout's resistance extractor on the GDS at the kit's sheet and contact
# values. Beside the netlist go the table of every resistor at each r+c file
# (.rnet) and the bench include that sets them to the run's corner
# (.corners.sp).
LAYOUT_MERGED := $(BUILD)/layout/spanstep_core.merged.spice
LAYOUT_SPICE  := $(BUILD)/layout/spanstep_core.spice

extracted: $(LAYOUT_SPICE)

$(LAYOUT_SPICE): $(LAYOUT_GDS) layout/extract.tcl spanstep/merge.py spanstep/series.py spanstep/rnet.py \
                 spanstep/drawing.py spanstep/parasitics.py | $(BUILD)/venv/installed
	cd $(BUILD)/layout && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $(CURDIR)/layout/extract.tcl > magic_extract.log 2>&1
	grep -q "exttospice finished" $(BUILD)/layout/magic_extract.log
	$(PYTHON) -m spanstep.merge $(BUILD)/layout/spanstep_core.magic.spice design/core.sp spanstep_core $(LAYOUT_MERGED)
	PDK_ROOT=$(PDK_ROOT) $(BUILD)/venv/bin/python -m spanstep.series $(LAYOUT_GDS) $(LAYOUT_MERGED) $@

# Tables of the heads, the reference path and the chain capacitance in
# section 8 of the design notes
series-notes: extracted
	$(BUILD)/venv/bin/python -m spanstep.notes series doc/design_notes.rst $(LAYOUT_SPICE:.spice=.rnet) $(LAYOUT_SPICE)

picture: doc/core_layout.png

doc/core_layout.png: $(LAYOUT_GDS) layout/picture.py
	$(KLAYOUT) -zz -r layout/picture.py -rd gds=$< -rd png=$@ \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd width=1400 -rd height=500

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
venv: $(BUILD)/venv/installed

$(BUILD)/venv/installed: pyproject.toml
	$(PYTHON) -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/pip install -e '.[test,plot,logic]'
	touch $@

# ------------------------------------------------------------------------------
# Tests, typical S-parameters and sign-off
# ------------------------------------------------------------------------------
test: venv
	$(BUILD)/venv/bin/python -m pytest -q tests

# signoff sim exits non-zero on a missed row too, so the table is printed
# either way; it fails by itself when a run left no data.
sparam: all
	$(SIGNOFF) sim signoff/spanstep.toml sparam --corner tt --samples 0 || \
	  echo "sparam: a row missed or a run failed, the table reads what the runs wrote"
	$(BUILD)/venv/bin/python -m spanstep.table $(BUILD)/signoff/spanstep.sim.sparam/spec/sparam/tt

signoff: all
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run signoff/spanstep.toml
	$(SIGNOFF) run signoff/crossings.toml

# ------------------------------------------------------------------------------
# Sequencer bench, reset test and flow
# ------------------------------------------------------------------------------
# The flow runs on every core unless NUM_CORES is given.
logic: venv
	$(BUILD)/venv/bin/python tb/logic.py

flow: venv
	$(BUILD)/venv/bin/python flow/run.py

# ------------------------------------------------------------------------------
# Period-by-period plot of the transition bench at ff_cold
# ------------------------------------------------------------------------------
# From the run folders' own transition.txt, by default the run that
# `signoff sim signoff/spanstep.toml transition --corner ff_cold` leaves.
# Give TRANSITION_RUNS as LABEL=FOLDER words to plot other runs beside it,
# and say in TRANSITION_TITLE which runs they are.
TRANSITION_RUNS  ?= current=$(BUILD)/signoff/spanstep.sim.transition/spec/transition/ff_cold
TRANSITION_TITLE ?= transition bench at ff_cold, $(TRANSITION_RUNS)

transition-plot: venv
	$(BUILD)/venv/bin/python -m spanstep.transition_plot --output doc/transition_ff_cold.png \
	  --title "$(TRANSITION_TITLE)" $(TRANSITION_RUNS)

# ------------------------------------------------------------------------------
# Datasheet plots from a whole sign-off run
# ------------------------------------------------------------------------------
# RUNS is the spec folder that a whole `signoff run signoff/spanstep.toml`
# leaves, and DATASHEET_RUN names that run on every plot.
RUNS          ?= $(BUILD)/signoff/spanstep/spec
DATASHEET_RUN ?= signoff run signoff/spanstep.toml

datasheet-plots: venv
	$(BUILD)/venv/bin/python -m spanstep.datasheet_plots --runs $(RUNS) --run "$(DATASHEET_RUN)" doc

# ------------------------------------------------------------------------------
# Switch data and cell sizing
# ------------------------------------------------------------------------------
SWITCH_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
SWITCH_RUNS    := $(BUILD)/signoff/spanstep.sim.switch/spec/switch
SWITCH_DATA    := spanstep/data

# One corner per run, because signoff refuses a vdd sweep on a bench without a
# 1.8 V rail, and each run empties the folder of the one before.
switch-data:
	@set -e; for corner in $(SWITCH_CORNERS); do \
	  $(SIGNOFF) sim signoff/spanstep.toml switch --corner $$corner; \
	  rm -rf $(SWITCH_DATA)/$$corner; \
	  mkdir -p $(SWITCH_DATA)/$$corner; \
	  for file in $(SWITCH_RUNS)/$$corner/switch_*.txt $(SWITCH_RUNS)/$$corner/dummy_*.txt; do \
	    { echo "# generated by make switch-data from benches/switch.sp at $$corner"; cat $$file; } \
	      > $(SWITCH_DATA)/$$corner/$$(basename $$file); \
	  done; \
	done

sizing: venv
	$(BUILD)/venv/bin/python -m spanstep.correction

# ------------------------------------------------------------------------------
# Block benches at the crossing corners, mismatch at the corners
# ------------------------------------------------------------------------------
CROSSING_BENCHES := switch driver_block clamp_block bias_block seq_logic
CROSSING_CORNERS := tt ss_cold_rc_low ss_hot_rc_low ff_cold_rc_high ff_hot_rc_high \
                    ff_hot_supply_low ss_cold_supply_high
CROSSING_RUNS    := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(BUILD)/crossings/$(bench).$(corner)))

MISMATCH_CORNERS ?= ss_hot ff_cold
MISMATCH_SAMPLES ?= 20
MISMATCH_RUNS    := $(foreach corner,$(MISMATCH_CORNERS),$(BUILD)/mismatch/$(corner))

.PHONY: $(CROSSING_RUNS) $(MISMATCH_RUNS)

# signoff sim exits with 1 when a row misses, which the tables record, and with
# 2 when it can't run. One corner a run, because signoff refuses a vdd sweep on
# a bench without a 1.8 V rail. The crossing table is of nominal runs, so no
# mismatch sample is drawn even for a bench whose rows carry samples.
crossings: all
	rm -rf $(CROSSING_RUNS)
	$(MAKE) -j 2 $(CROSSING_RUNS)
	$(BUILD)/venv/bin/python -m spanstep.notes crossings doc/design_notes.rst $(BUILD)/crossings $(CROSSING_CORNERS)

$(CROSSING_RUNS):
	$(SIGNOFF) sim benches/crossings.toml $(firstword $(subst ., ,$(notdir $@))) \
	  --corner $(lastword $(subst ., ,$(notdir $@))) --samples 0 -j 1 --out $@ || [ $$? -eq 1 ]

# Both targets empty their run folders first, so that each table comes from
# its own run alone.
mismatch-corners: all
	rm -rf $(MISMATCH_RUNS)
	$(MAKE) $(MISMATCH_RUNS)
	$(BUILD)/venv/bin/python -m spanstep.notes mismatch-corners doc/design_notes.rst $(MISMATCH_RUNS)

$(MISMATCH_RUNS):
	$(SIGNOFF) sim signoff/spanstep.toml sparam --corner $(notdir $@) \
	  --samples $(MISMATCH_SAMPLES) -j 2 --out $@ || [ $$? -eq 1 ]

# ------------------------------------------------------------------------------
# Model over the band at every corner
# ------------------------------------------------------------------------------
# Each corner's model bench run leaves the parameters it simulated in its run
# folder, and the tables and Touchstone files are made from those.
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
MODEL_RUNS    := $(foreach corner,$(MODEL_CORNERS),$(BUILD)/model/$(corner))

.PHONY: $(MODEL_RUNS)

model-tables: all
	rm -rf $(MODEL_RUNS) $(BUILD)/model/touchstone
	$(MAKE) $(MODEL_RUNS)
	$(BUILD)/venv/bin/python -m spanstep.model_tables --doc doc/model_tables.rst \
	  --touchstone $(BUILD)/model/touchstone \
	  $(foreach corner,$(MODEL_CORNERS),$(BUILD)/model/$(corner)/spec/model/$(corner))

$(MODEL_RUNS):
	$(SIGNOFF) sim signoff/spanstep.toml model --corner $(notdir $@) -j 1 --out $@ || [ $$? -eq 1 ]

# ------------------------------------------------------------------------------
# Cleaning
# ------------------------------------------------------------------------------
clean:
	rm -rf $(BUILD)/rtl $(BUILD)/venv $(BUILD)/layout $(BUILD)/logic $(BUILD)/flow benches/carrier_burst.sp benches/carrier_sequence.sp \
	       benches/carrier_transition.sp
