# rubvco build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLIST_DIR := build/netlist
LEAF_CELLS := rubvco_core rubvco_bias rubvco_bank rubvco_buffer rubvco_cmldiv rubvco_cml2cmos rubvco_tspc rubvco_iqdiv
NETLISTS := $(LEAF_CELLS:%=$(NETLIST_DIR)/%.spice)

.PHONY: all netlists clean test top sim layout extracted

all: netlists cosim layout extracted

# tests of the measurement scripts, the model, the finger merge and the self-test logic
test: test-measure test-model test-rtl test-layout

# the whole circuit at typical
top: all
	signoff sim signoff/rubvco.toml top --corner tt

# one bench at one corner: make sim BENCH=sweep CORNER=ss_cold
BENCH ?= top
CORNER ?= tt
sim: all
	signoff sim signoff/rubvco.toml $(BENCH) --corner $(CORNER)

netlists: $(NETLISTS)

# netlist a leaf schematic as a subcircuit
$(NETLIST_DIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(NETLIST_DIR) -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@

clean:
	rm -rf build

# self-test logic

SELFTEST_RTL := rtl/rubvco_selftest.sv rtl/rubvco_selftest_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/rubvco_selftest_cosim.so

.PHONY: cosim test-rtl lint-rtl

cosim: $(COSIM_LIB)

# vlnggen names the library after the first .v source and ignores .sv, so
# the wrapper is linked in under a .v name.
$(COSIM_LIB): $(SELFTEST_RTL)
	@mkdir -p $(COSIM_DIR)
	rm -rf $(COSIM_DIR)/rubvco_selftest_cosim_obj_dir $@
	ln -sf $(CURDIR)/rtl/rubvco_selftest_cosim.sv $(COSIM_DIR)/rubvco_selftest_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module rubvco_selftest_cosim \
		$(CURDIR)/rtl/rubvco_selftest.sv rubvco_selftest_cosim.v
	@test -s $@

lint-rtl:
	verilator --lint-only -Wall --top-module rubvco_selftest_cosim $(SELFTEST_RTL)

test-rtl:
	tests/test_selftest_rtl.sh

# measurement scripts
.PHONY: test-measure

test-measure:
	python3 tests/test_measure.py
	python3 tests/test_iq.py

# real-number model

.PHONY: test-model model-params

test-model:
	python3 tests/test_model.py

# Characterise the blocks at tt and keep the parameters as the logic bench's
# test input. The file says which script wrote it.
MODEL_PARAMS_OUT := build/signoff/model_params

model-params: all
	signoff sim signoff/rubvco.toml model_fit --corner tt --samples 0 --out $(MODEL_PARAMS_OUT)
	cp $(MODEL_PARAMS_OUT)/spec/model_fit/tt/model.params tests/cases/rubvco_model_tt.params

# self-test logic through the OpenROAD flow on sky130hd
# make flow and the signoff bench share build/flow/work, so run one at a time.
.PHONY: flow

flow:
	bash flow/run.sh

# drawn core

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := rubvco_core rubvco_bank rubvco_iqdiv
LAYOUT_DIR := build/layout

layout: $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)

# run a layout script in the build folder, where it writes CELL.gds (and
# the core's current table, rubvco_core.em)
$(LAYOUT_DIR)/%.gds: layout/%.tcl
	@mkdir -p $(LAYOUT_DIR)
	rm -f $@
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	@test -s $@

# extract a drawn cell and merge its fingers, which keeps the benches near
# the schematic's run time while keeping every capacitance that Magic finds
MERGED_DIR := build/merged

extracted: $(LAYOUT_CELLS:%=$(MERGED_DIR)/%.spice)

$(MERGED_DIR)/%.spice: $(LAYOUT_DIR)/%.gds $(NETLIST_DIR)/%.spice layout/merge_fingers.py
	@mkdir -p $(MERGED_DIR)
	signoff extract signoff/$*.toml $*
	python3 layout/merge_fingers.py build/extracted/$*.spice $@ --schematic $(NETLIST_DIR)/$*.spice

# The bank's varactors also get the resistance of their drawn n-well, which
# Magic does not extract and which the kit's model does not scale. Its
# configuration names this netlist as its extraction, so the build empties
# that entry to get Magic's.
$(MERGED_DIR)/rubvco_bank.spice: $(LAYOUT_DIR)/rubvco_bank.gds $(NETLIST_DIR)/rubvco_bank.spice layout/merge_fingers.py layout/varactor_well.py
	@mkdir -p $(MERGED_DIR)
	signoff extract -D netlist= signoff/rubvco_bank.toml rubvco_bank
	python3 layout/merge_fingers.py build/extracted/rubvco_bank.spice $(MERGED_DIR)/rubvco_bank.fingers.spice --schematic $(NETLIST_DIR)/rubvco_bank.spice
	python3 layout/varactor_well.py $(MERGED_DIR)/rubvco_bank.fingers.spice $@ --gds $(LAYOUT_DIR)/rubvco_bank.gds

# tests of the finger merge, the varactor well, the current density table
# and the symmetry figures
.PHONY: test-layout
test-layout: $(LAYOUT_DIR)/rubvco_bank.gds
	python3 tests/test_merge_fingers.py
	python3 tests/test_varactor_well.py
	python3 tests/test_current_density.py
	python3 tests/test_symmetry.py

# crossing corners, outside CI

CROSSING_CORNERS := ss_cold_hv,ff_hot_lv,ss_passive_low,ff_passive_high
CROSSING_BENCHES := sweep phase_noise startup top pushing coil modes prescaler_op bank_op
CROSSING_OUT ?= build/signoff/crossings

.PHONY: crossings

# every bench but selftest once at each crossing, on two cores
crossings: all
	signoff sim signoff/crossings/rubvco_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 2 --out $(CROSSING_OUT)
