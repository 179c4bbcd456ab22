PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/skybisar.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sar_logic_cosim.sv rtl/sar_logic.sv
TRIM_RUN := build/trim/spec/trim/tt
BLOCKS := $(filter-out draw,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))
GDS := $(BLOCKS:%=build/gds/%.gds)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all rtl gds layout-plot unit logic signoff test trim crossings offset planted datasheet clean

# EIGHT CONVERSIONS AT TYPICAL
all: rtl gds
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --out build/typical
	@grep '^input' build/typical/spec/conversion/tt/command.log

build/rtl/sar_logic.vvp: $(RTL) tools/icarus.sh
	mkdir -p build/rtl
	bash tools/icarus.sh build/rtl/build.log -g2012 -o $@ $(RTL)

rtl: build/rtl/sar_logic.vvp

# DRAWN BLOCKS
# Each layout script sources layout/draw.tcl and writes build/gds/BLOCK.gds and build/lef/BLOCK.lef.
# Magic can stop on a script error without writing them, so old ones are removed first. Its banner
# goes to a log, which is printed when either file is missing.
build/gds/%.gds: layout/%.tcl layout/draw.tcl
	rm -f $@ build/lef/$*.lef
	mkdir -p build/gds build/lef
	$(MAGIC) $< > build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	test -s $@ && test -s build/lef/$*.lef || { cat build/gds/$*.log; exit 1; }

gds: $(GDS)

layout-plot: $(GDS)
	for block in $(BLOCKS); do $(PYTHON_EXE) layout/plot_layout.py build/gds/$$block.gds doc/$${block}_layout.png || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

logic: rtl
	bash tests/logic/run_logic.sh

signoff: rtl gds
	@for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

test: unit logic signoff

# TYPICAL TRIM WORDS, NOMINAL DEVICES
# One test conversion a polarity: ngspice devices make no noise in a transient, so repeats would agree.
trim: rtl gds
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 0 --out build/trim
	cp $(TRIM_RUN)/trim_words.txt trim/typical.txt

# CROSSINGS OF THE CORNERS, OUTSIDE CI
# --only spec, because the crossings configuration holds no locked limits of its own.
crossings: rtl gds
	$(SIGNOFF) run benches/crossings.toml --only spec -j 2 --out build/crossings
	@cat build/crossings/spec/table.md

# COMPARATOR OFFSET OVER 64 SAMPLES AT TYPICAL
# A sample beyond the comparator_offset row belongs in the record, so the row's verdict does not stop
# the statistics, which fail on a missing or garbled run.
offset: gds
	-$(SIGNOFF) sim $(CONFIG) comparator_offset --corner tt --samples 64 -j 2 --out build/offset
	$(PYTHON) tools/offset_statistics.py build/offset/spec/comparator_offset --corner tt

# PLANTED ARRAY: TRIM, THEN CONVERSIONS WITH AND WITHOUT ITS WORDS
planted: rtl gds
	$(SIGNOFF) sim benches/planted.toml planted_trim --corner tt --samples 0 --out build/planted/trim
	cp build/planted/trim/spec/planted_trim/tt/trim_words.txt build/planted/trim_words.txt
	$(SIGNOFF) sim benches/planted.toml planted_conversion --corner tt,ss_cold --samples 0 -j 2 --out build/planted/conversion

# DATASHEET PLOTS
# The model bench leaves model.npz in each run folder. The planted plot reads the folders of `make planted`.
DATASHEET := build/datasheet
PLANTED_RUNS := build/planted/conversion/spec/planted_conversion

datasheet: rtl gds
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 2 --at temp=27 -j 2 --out $(DATASHEET)/typical
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 2 --out $(DATASHEET)/corners
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt,ss_cold,ff_hot -j 2 --out $(DATASHEET)/conversion
	$(PYTHON) tools/datasheet.py --typical $(DATASHEET)/typical/spec/model/tt_temp_27.0_sample_1 \
		--corners $(DATASHEET)/corners/spec/model \
		--conversion $(addprefix $(DATASHEET)/conversion/spec/conversion/,tt ss_cold ff_hot) \
		--planted $(PLANTED_RUNS)/tt $(PLANTED_RUNS)/ss_cold --out doc

clean:
	rm -rf build
