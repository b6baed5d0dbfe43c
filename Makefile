# Honsar build

SHELL := /bin/bash
PYTHON ?= python3
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAF_CELLS := honsar_tgate honsar_vcm honsar_cdac_half honsar_preamp honsar_trimdac \
              honsar_strongarm honsar_srlatch honsar_clkbuf
NETLISTS := $(LEAF_CELLS:%=build/netlists/%.spice)
# Every cell that has a layout script is drawn
DRAWN_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

.PHONY: all netlists lvs-netlist layout rtl test pytest signoff sine quick clean crossings trim-temperatures

all: netlists lvs-netlist layout rtl build/extracted_own/honsar_cdac_half.spice

netlists: $(NETLISTS)

# Netlist leaf cells
# xschem wants a writable ~/.xschem, and an undo store in memory so that parallel runs do not collide.
build/netlists/%.spice: xschem/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	@echo "netlisting $*"
	@xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/netlists $< >build/netlists/$*.log 2>&1 || (cat build/netlists/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "no .subckt $* in $@"; exit 1)

# LVS schematic of the drawn comparator
# The comparator's netlist and its four cells lose their estimated wire loads (the cw lines, and lvs_ignore
# in xschem), since the layout carries its own.
COMPARATOR_CELLS := honsar_preamp honsar_trimdac honsar_strongarm honsar_srlatch
lvs-netlist: build/lvs/honsar_comparator.spice $(patsubst %,build/lvs/%.spice,$(filter-out honsar_comparator,$(DRAWN_CELLS)))

build/lvs/%.spice: xschem/%.sch
	@mkdir -p build/lvs $(HOME)/.xschem
	@echo "netlisting $* for LVS"
	@xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' \
	    -o build/lvs $< >build/lvs/$*.log 2>&1 || (cat build/lvs/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "no .subckt $* in $@"; exit 1)
	@! grep -q '^C' $@ || (echo "wire load left in $@"; exit 1)

build/lvs/honsar_comparator.spice: spice/honsar_comparator.spice $(COMPARATOR_CELLS:%=build/lvs/%.spice)
	@echo "writing the comparator's LVS schematic"
	@sed '/^cw/d' $< >$@
	@cat $(COMPARATOR_CELLS:%=build/lvs/%.spice) >>$@
	@! grep -qi '^c' $@ || (echo "wire load left in $@"; exit 1)

# Draw every cell that has a layout script
# Each script writes its GDS into the folder that it runs in.
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: $(DRAWN_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@echo "drawing $*"
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/$*.tcl \
	    </dev/null >$*.log 2>&1 || (cat $*.log; exit 1)
	@test -s $@ || (echo "no GDS in $@"; exit 1)

# Plot the drawn cells
# The plot needs a Python with the klayout module.
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
.PHONY: layout-plot
layout-plot: $(DRAWN_CELLS:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds scripts/plot_layout.py
	$(KLAYOUT_PYTHON) scripts/plot_layout.py $< $@

# Type out the capacitor DAC half
xschem/honsar_cdac_half.sch: scripts/make_cdac.py scripts/xschem_sheet.py
	$(PYTHON) scripts/make_cdac.py $@

# Type out the trim DAC
xschem/honsar_trimdac.sch: scripts/make_trimdac.py scripts/xschem_sheet.py
	$(PYTHON) scripts/make_trimdac.py $@

# Check the SAR logic
rtl: build/rtl/honsar_sar_cosim.vvp

build/rtl/honsar_sar_cosim.vvp: rtl/honsar_sar.sv benches/honsar_sar_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# Datasheet tables and plots from a sign-off run
# RUN is the project folder of a finished run of both configurations, such as a clean clone after .ci/run,
# and RUN_NAME names it in the datasheet. Outside CI.
.PHONY: datasheet
datasheet:
	@test -n "$(RUN)" -a -n "$(RUN_NAME)" || { echo "make datasheet RUN=folder RUN_NAME='the CI run of commit ...'"; exit 1; }
	$(PYTHON) scripts/datasheet_tables.py $(RUN) "$(RUN_NAME)"
	$(PYTHON) scripts/plot_datasheet.py $(RUN)

# Run the SAR logic through the OpenROAD flow
# The flow starts afresh in build/flow, since its own rules do not follow changes to its settings.
.PHONY: flow
flow:
	rm -rf build/flow
	$(PYTHON) benches/sar_flow.py build/flow

pytest:
	$(PYTHON) -m pytest -q tests

# Sign off the converter and each drawn cell, side by side
# The configurations are independent, so they run at once and fill each other's idle cores. Each line of a
# run's output carries its configuration's name; every run goes on to its verdict, and any failure fails.
CONFIGURATIONS := honsar honsar_comparator honsar_cdac_half honsar_tgate honsar_vcm honsar_clkbuf
.PHONY: $(CONFIGURATIONS:%=signoff-%)
signoff: all
	$(MAKE) kit-rules
	$(MAKE) -k -j$(words $(CONFIGURATIONS)) $(CONFIGURATIONS:%=signoff-%)

# The runs get no make flags: a tool that runs make of its own, such as the logic's flow, must not inherit -j.
$(CONFIGURATIONS:%=signoff-%): signoff-%:
	@echo "signoff: starting $*"
	@set -o pipefail; env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/$*.toml 2>&1 | stdbuf -oL sed 's/^/[$*] /'

test: all pytest signoff

clean:
	rm -rf build

# Check the switch and DAC at typical while designing
quick: all
	signoff sim signoff/honsar.toml switch --corner tt

# Convert a sine at typical on transistors
sine: all
	signoff sim signoff/honsar.toml adc_run --corner tt

# Measure the latch-up and wide-metal rules on every drawn cell
.PHONY: kit-rules
kit-rules: layout
	@test -n "$(PYTHON_EXE)" || (echo "PYTHON_EXE, a Python with the klayout module, is not set"; exit 1)
	@for cell in $(DRAWN_CELLS); do \
	    echo "kit rules on $$cell"; \
	    $(PYTHON_EXE) scripts/kit_rules.py build/layout/$$cell.gds $$cell || exit 1; \
	done

# Run each block's shortest bench at the crossings
# Outside CI. The table is build/signoff/honsar_crossings/spec/table.md; record it in doc/crossings.md.
crossings: all
	signoff run crossings/honsar_crossings.toml

# Trim 40 mismatch samples at 27 C and 85 C
# Outside CI, about 100 CPU-minutes; JOBS=N keeps it to N cores. Record the result in doc/trim_temperatures.md.
trim-temperatures: all
	signoff sim signoff/honsar.toml trim --corner tt,fast_hot --samples 40 $(if $(JOBS),-j $(JOBS)) --out build/trim_temperatures


# Convert 64 consecutive conversions of a sine at every corner
# Outside CI, two corners at a time; record the codes and SNDR in doc/long_record.md. The run's configuration,
# written here, is the converter's with the long record added, so it runs on the converter's cells.
.PHONY: long-record
LONG_RECORD := build/long_record
LONG_RECORD_COMMAND := python3 benches/adc_run.py --conversions 64 --cycles 7 --name long_record
LONG_RECORD_CELLS := "honsar_tgate", "honsar_vcm", "honsar_cdac_half", "honsar_comparator", "honsar_clkbuf"
long-record: all
	@mkdir -p $(LONG_RECORD)
	@printf 'include = "signoff/honsar.toml"\n\n[[bench]]\nname = "long_record"\ncommand = "%s"\ncell = [%s]\nminutes = 180\n' \
	    '$(LONG_RECORD_COMMAND)' '$(LONG_RECORD_CELLS)' >$(LONG_RECORD)/long_record.toml
	signoff sim $(LONG_RECORD)/long_record.toml long_record --corner tt,slow_cold,fast_hot -j 2 --out $(LONG_RECORD)/run

# Own extraction of the DAC half
# Magic gives TopMetal1 over a MIM a capacitance to the substrate that the chip does not have; the script
# takes that share out of top's capacitance to vss and keeps the rest of Magic's netlist.
build/extracted_own/honsar_cdac_half.spice: build/layout/honsar_cdac_half.gds scripts/extract_cdac_half.py
	@test -n "$(KLAYOUT_PYTHON)" || (echo "PYTHON_EXE, a Python with the klayout module, is not set"; exit 1)
	@mkdir -p build/extracted_own
	$(KLAYOUT_PYTHON) scripts/extract_cdac_half.py $< $@
