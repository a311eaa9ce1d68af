SHELL    := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
RTL      := $(wildcard rtl/*.sv)
PYTHON   ?= python3
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
STAGE1_LEAVES := boot_switch mdac1 ota1 comparator dac_logic

.PHONY: all setup netlist rtl layout test record signoff check crossings record-accuracy layout-png \
	model-curves record-short-delay record-subsampling power-blocks clean

all: setup netlist rtl layout

# PYTHON PACKAGES
setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# LEAF NETLISTS
netlist: $(NETLISTS) build/stage1/stage1.spice

# xschem comments out the top .subckt card; it is restored so that a deck can include the file by hand.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< >/dev/null
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; exit 1; }

# STAGE 1 SCHEMATIC
# The SPICE level followed by its leaves, so that LVS finds every subcircuit it uses.
build/stage1/stage1.spice: spice/stage1.spice $(STAGE1_LEAVES:%=build/xschem/%.spice)
	@mkdir -p build/stage1
	cat $^ > $@

# LAYOUT
# One Magic script draws ota1 and the assembled stage 1 and writes both GDS files.
layout: build/layout/stage1.gds build/stage1/stage1.spice

build/layout/stage1.gds: layout/stage1.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/stage1.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@test -s build/layout/ota1.gds && test -s $@ || { tail -20 build/layout/magic.log; echo "layout: no GDS written"; exit 1; }

# LOGIC FOR THE TRANSISTOR RECORD
rtl: build/rtl/adc_cosim.vvp

build/rtl/adc_cosim.vvp: $(RTL) tb/adc_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL) tb/adc_cosim.sv

# CHECKS
CONFIGS := adc stage1 ota1

test: all
	$(PYTHON) -m pytest -q tests

record: all
	signoff sim signoff/adc.toml adc_record --corner tt

signoff: all
	signoff run signoff/adc.toml

# The whole check of a landing: tests, then the three configurations side by side, then what stays
# open. Each run's report is printed whole once all three have finished. The two small configurations
# take two cores each, so that the converter's long records are not crowded out.
CORES := $(shell nproc)

check: test
	@mkdir -p build/check
	@status=0; \
	for config in $(CONFIGS); do cores=2; [ $$config = adc ] && cores=$(CORES); \
		signoff run signoff/$$config.toml -j $$cores > build/check/$$config.log 2>&1 & done; \
	for config in $(CONFIGS); do wait -n || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff/$$config.toml"; cat build/check/$$config.log; \
		tail -1 build/check/$$config.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; done; \
	echo "CPU TIME OF EACH BENCH"; $(PYTHON) -m oroval.cputime build/signoff/adc/spec || status=1; \
	$(PYTHON) -m oroval.cputime build/signoff/stage1/spec || status=1; \
	$(PYTHON) -m oroval.cputime build/signoff/ota1/spec || status=1; \
	echo "MISMATCH SAMPLES"; $(PYTHON) -m oroval.samples build/signoff/adc/spec/subadc_threshold \
		upper_error_mv lower_error_mv || status=1; \
	echo "DELAYED PHASE OF EACH PROCESS CORNER, TRIMMED AND UNTRIMMED"; \
	$(PYTHON) -m oroval.spread build/signoff/adc/spec/delay_trim || status=1; \
	echo "OUTPUT TO SUMMING-NODE COUPLING, EXTRACTED STAGE 1"; \
	$(PYTHON) -m oroval.coupling build/signoff/stage1/netlists/stage1.spice || status=1; \
	echo "OPEN ITEMS (signoff/pending)"; cat signoff/pending; exit $$status

# OUTSIDE CI
# Each block's shortest bench once at the crossings of the ranges; the corners are in benches/crossings.toml.
CROSSINGS := ss_cold_typical_rc ff_hot_low_vdd ss_low_rc ff_high_rc
CROSSING_BENCHES := ota1_loop ota2_loop stage1_settle stage1_gain boot_edges delay_trim subadc_threshold

crossings: all
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; done; done

# The record against one at reltol = 1e-4 without bypass, at tt, both from the same trim.
record-accuracy: all
	sed -e 's/^name = "adc"/name = "reference"/' -e 's/oroval.record"/oroval.record --reference"/' \
		signoff/adc.toml > build/reference.toml
	signoff sim build/reference.toml adc_record --corner tt
	signoff sim signoff/adc.toml adc_record --corner tt
	$(PYTHON) -m oroval.residue build/signoff/reference.sim.adc_record/spec/adc_record/tt/residue.txt \
		build/signoff/adc.sim.adc_record/spec/adc_record/tt/residue.txt

# The datasheet's model curves at tt, from the parameters of one adc_model run
model-curves: all
	signoff sim signoff/adc.toml adc_model --corner tt
	$(PYTHON) -m oroval.curves build/signoff/adc.sim.adc_model/spec/adc_model/tt/parameters.txt

# The transistor record at the shortest delayed phase that the trim reaches, beside the model there
record-short-delay: all
	sed -e 's/^name = "adc"/name = "short_delay"/' -e 's/oroval.record"/oroval.record --trim-code 15"/' \
		signoff/adc.toml > build/short_delay.toml
	signoff sim build/short_delay.toml adc_record --corner tt

# The transistor record with its input in the third Nyquist zone, fitted at its 4.9 MHz alias, at each
# corner beside the model, then stage 1's residue against the ideal one of the same sine. The corners
# run side by side; set SUBSAMPLING_CORNERS to run fewer.
SUBSAMPLING_FREQUENCY ?= 14.9e6
SUBSAMPLING_CORNERS ?= tt ss_cold ff_hot

record-subsampling: all
	sed -e 's/^name = "adc"/name = "subsampling"/' \
		-e 's/oroval.record"/oroval.record --frequency $(SUBSAMPLING_FREQUENCY)"/' signoff/adc.toml > build/subsampling.toml
	@mkdir -p build/subsampling; status=0; \
	for corner in $(SUBSAMPLING_CORNERS); do \
		signoff sim build/subsampling.toml adc_record --corner $$corner --out build/subsampling/$$corner \
			> build/subsampling/$$corner.log 2>&1 & done; \
	for corner in $(SUBSAMPLING_CORNERS); do wait -n || status=1; done; \
	for corner in $(SUBSAMPLING_CORNERS); do cat build/subsampling/$$corner.log; \
		$(PYTHON) -m oroval.sampling build/subsampling/$$corner/spec/adc_record/$$corner/residue.txt \
			--frequency $(SUBSAMPLING_FREQUENCY) || status=1; done; exit $$status

# Supply power of each block at tt, from 20 conversions with current probes in a copy of adc_core
power-blocks: all
	printf 'include = "signoff/adc.toml"\n\n[[bench]]\nname = "block_power"\ncommand = "python3 -m oroval.power"\ncell = ["stage1", "ota2", "bias", "mdac2", "dac_logic", "comparator", "ref_ladder", "stage1_ladder", "delay_cell", "delay_out", "clock_gen"]\nminutes = 60\n' > build/power.toml
	signoff sim build/power.toml block_power --corner tt

# The committed layout picture, drawn from the built GDS
layout-png: build/layout/stage1.gds
	$(PYTHON_EXE) doc/plot_layout.py build/layout/stage1.gds doc/stage1_layout.png --width 1200

clean:
	rm -rf build spec
