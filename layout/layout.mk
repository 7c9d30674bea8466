# Drawn core: Magic writes each cell's GDS, KLayout adds the resistors' EXTBlock and rhigh's nSD

MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := lna_stage1 lna_stage2 iref_dist cascode_bias bias_replica stby_shift cmp_mux strongarm idac5

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)
lvs-netlists: $(DRAWN:%=$(BUILD)/lvs/%.spice)

# The netlists that the whole design simulates: Magic's extraction with parallel MOS fingers
# merged into as many multi-finger devices as the schematic has instances (signoff/fogwend.toml)
MERGED := $(DRAWN:%=$(BUILD)/merged/%.spice)
.PHONY: merged
merged: $(MERGED)
$(MERGED) &: $(DRAWN:%=$(BUILD)/layout/%.gds) $(DRAWN:%=$(BUILD)/lvs/%.spice) layout/merge_fingers.py
	signoff extract signoff/fogwend_core.toml $(DRAWN)
	for cell in $(DRAWN); do \
	  python3 layout/merge_fingers.py $(BUILD)/extracted/$$cell.spice $(BUILD)/lvs/$$cell.spice $(BUILD)/merged/$$cell.spice || exit 1; \
	done

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/$*.log 2>&1 </dev/null
	@test -s $@ || { echo "Magic wrote no $@; see $(BUILD)/layout/$*.log" >&2; exit 1; }
	$(KLAYOUT) -b -r layout/extblock.py -rd gds=$@

# Pictures for the documents; KLayout's Python module is the machine's ($PYTHON_EXE)
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
.PHONY: layout-pictures
layout-pictures: $(DRAWN:%=doc/img/%.png)

doc/img/%.png: $(BUILD)/layout/%.gds tools/layout_png.py
	@mkdir -p $(@D)
	$(LAYOUT_PYTHON) tools/layout_png.py $< $@ --width 900
