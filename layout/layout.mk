# The including Makefile keeps its own default goal.
layout_previous_goal := $(.DEFAULT_GOAL)

PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout

# SWITCH BANK
layout: build/layout/switch_bank.gds

# Magic gets no console input, so that an error in the script ends the run instead of waiting for a command.
build/layout/switch_bank.gds: layout/switch_bank.tcl cells/switch_bank.spice
	mkdir -p $(@D)
	LAYOUT_DIR=$(@D) magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/switch_bank.tcl < /dev/null

doc/switch_bank.png: build/layout/switch_bank.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# COMBINER
.PHONY: layout_combiner combiner_png
layout: layout_combiner
layout_combiner: build/layout/combiner.gds

build/layout/combiner.gds: layout/combiner.tcl cells/combiner.spice
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/combiner.tcl </dev/null >build/layout/combiner.log 2>&1 \
		|| { tail -5 build/layout/combiner.log; exit 1; }
	test -s $@

combiner_png: build/layout/combiner.gds scripts/layout_png_combiner.py
	$(PYTHON_EXE) scripts/layout_png_combiner.py $< doc/combiner.png --width 640

# MERGED EXTRACTION
# Magic extracts each finger as a device of its own, which made the whole-circuit transients 2.4 times slower.
# The benches take the extraction with the fingers of each transistor merged; signoff checks it against the
# schematic and against Magic's capacitance.
.PHONY: merged
layout: merged
merged: build/merged/switch_bank.spice build/merged/combiner.spice

build/merged/%.spice: build/layout/%.gds scripts/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON_EXE) scripts/merge_fingers.py build/extracted/$*.spice $@

.DEFAULT_GOAL := $(layout_previous_goal)
