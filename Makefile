XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
RTL      := $(wildcard rtl/*.sv)
PYTHON   ?= python3
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
STAGE1_LEAVES := boot_switch mdac1 ota1 comparator dac_logic

.PHONY: all setup netlist rtl layout test record signoff check clean

all: setup netlist rtl layout

# PYTHON PACKAGES
setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# LEAF NETLISTS
netlist: $(NETLISTS)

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
test: all
	$(PYTHON) -m pytest -q tests

record: all
	signoff sim signoff/adc.toml adc_record --corner tt

signoff: all
	signoff run signoff/adc.toml

# The whole check of a landing: tests, then sign-off, then what stays open.
check: test
	signoff run signoff/adc.toml; status=$$?; \
	echo "CPU TIME OF EACH BENCH"; $(PYTHON) -m oroval.cputime build/signoff/adc/spec || status=1; \
	echo "MISMATCH SAMPLES"; $(PYTHON) -m oroval.samples build/signoff/adc/spec/subadc_threshold \
		upper_error_mv lower_error_mv || status=1; \
	echo "OPEN ITEMS (signoff/pending)"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
