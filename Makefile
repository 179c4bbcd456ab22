PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/skybisar.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sar_logic_cosim.sv rtl/sar_logic.sv
TRIM_RUN := build/trim/spec/trim/tt
GDS := build/gds/cdac_array.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all rtl gds layout-plot unit logic signoff test trim clean

# EIGHT CONVERSIONS AT TYPICAL
all: rtl gds
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --out build/typical
	@grep '^input' build/typical/spec/conversion/tt/command.log

build/rtl/sar_logic.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

rtl: build/rtl/sar_logic.vvp

# DRAWN ARRAY
# Magic can stop on a script error without writing the GDS, so an old one is removed first.
$(GDS): layout/cdac_array.tcl
	rm -f $@
	$(MAGIC) layout/cdac_array.tcl
	test -s $@

gds: $(GDS)

layout-plot: $(GDS)
	$(PYTHON_EXE) layout/plot_layout.py $(GDS) doc/cdac_array_layout.png

unit:
	$(PYTHON) -m pytest -q tests

logic: rtl
	bash tests/logic/run_logic.sh

signoff: rtl gds
	@for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

test: unit logic signoff

# TYPICAL TRIM WORDS, NOMINAL DEVICES
trim: rtl gds
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 0 --out build/trim
	cp $(TRIM_RUN)/trim_words.txt trim/typical.txt

clean:
	rm -rf build
