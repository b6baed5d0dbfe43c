# Honsar build

PYTHON ?= python3
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAF_CELLS := honsar_tgate honsar_vcm honsar_cdac honsar_preamp honsar_trimdac \
              honsar_strongarm honsar_srlatch honsar_clkbuf
NETLISTS := $(LEAF_CELLS:%=build/netlists/%.spice)

.PHONY: all netlists rtl test pytest signoff sine clean

all: netlists rtl

netlists: $(NETLISTS)

# Netlist leaf cells
# xschem wants a writable ~/.xschem, and an undo store in memory so that parallel runs do not collide.
build/netlists/%.spice: xschem/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	@echo "netlisting $*"
	@xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/netlists $< >build/netlists/$*.log 2>&1 || (cat build/netlists/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "no .subckt $* in $@"; exit 1)

# Type out the capacitor DAC
xschem/honsar_cdac.sch: scripts/make_cdac.py
	$(PYTHON) scripts/make_cdac.py $@

# Check the SAR logic
rtl: build/rtl/honsar_sar_cosim.vvp

build/rtl/honsar_sar_cosim.vvp: rtl/honsar_sar.sv benches/honsar_sar_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/honsar.toml

test: all pytest signoff

clean:
	rm -rf build

# Convert a sine at typical on transistors
sine: all
	signoff sim signoff/honsar.toml adc_run --corner tt
	$(PYTHON) -m honsar.conversion build/signoff/honsar.sim.adc_run/spec/adc_run/tt/adc_run.dat
