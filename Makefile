# Fogwend build: leaf netlists, logic for d_cosim, Python environment for the bench scripts

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

PYTHON ?= .venv/bin/python
BUILD := build

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlists lvs-netlists rtl venv layout test clean
all: netlists lvs-netlists rtl venv layout merged

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder, and parallel runs need the undo buffer in memory
$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt" >&2; rm -f $@; exit 1; }

# The same netlist without the wire-load estimates. xschem drops every instance marked
# lvs_ignore=open once the lvs_ignore variable is set.
$(BUILD)/lvs/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "LVS netlist of $* has no .subckt" >&2; rm -f $@; exit 1; }

include rtl/rtl.mk
include layout/layout.mk
include flow/flow.mk

venv: .venv/.done
.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)

# runs outside CI; the results file is committed
.PHONY: crossings
crossings: all
	$(PYTHON) runs/crossings.py

CORNERS := typ slow_cold slow_hot fast_cold fast_hot

# Model records too long for CI, from the model bench's block simulations at each corner, and at
# typ the trim bench over 64 mismatch samples beside the model's spread. The results file is
# committed, failures too. RECORDS_JOBS sets how many trim samples run at once. signoff sim exits
# non-zero when a row is missed, so the tables judge each run by the figures it left.
RECORDS_JOBS ?= 1
RECORDS_TRIM := $(BUILD)/records/trim

.PHONY: records records-runs records-table
records: records-runs
	@$(MAKE) --no-print-directory records-table

records-runs: all
	@mkdir -p $(BUILD)/records
	@rm -rf $(RECORDS_TRIM)
	-signoff sim signoff/fogwend.toml trim --corner typ --samples 64 -j $(RECORDS_JOBS) --out $(RECORDS_TRIM) > $(BUILD)/records_trim.log 2>&1
	-for corner in $(CORNERS); do \
	  rm -rf $(BUILD)/records/$$corner; \
	  signoff sim signoff/fogwend.toml model --corner $$corner --samples 0 -j 1 --out $(BUILD)/records/$$corner \
	    > $(BUILD)/records_$$corner.log 2>&1; \
	done

records-table:
	@echo "# Model records, made by make records (fogwend/records.py) from the model bench at each corner" > runs/records.md
	@for corner in $(CORNERS); do \
	  echo >> runs/records.md; \
	  trim=""; [ $$corner = typ ] && trim="--trim $(RECORDS_TRIM)/spec/trim"; \
	  if PYTHONPATH=. $(PYTHON) -m fogwend.records $$corner $(BUILD)/records/$$corner/spec/model/$$corner \
	       --models $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models $$trim > $(BUILD)/records_$$corner.md 2>&1; then \
	    cat $(BUILD)/records_$$corner.md >> runs/records.md; \
	  else \
	    echo "## $$corner" >> runs/records.md; echo >> runs/records.md; \
	    echo "The model bench or the records failed here; their last lines:" >> runs/records.md; echo >> runs/records.md; \
	    tail -q -n 3 $(BUILD)/records_$$corner.log $(BUILD)/records_$$corner.md 2>/dev/null | sed 's/^/    /' >> runs/records.md; \
	  fi; \
	done

# The two-tone bench at every corner (CI runs it at typ alone), one run folder each. The
# results file is committed, failures too.
TWOTONE_FIGURES := iip3_dbm model_iip3_dbm iip3_error_db iip3_lower_dbm iip3_upper_dbm p1db_dbm gain_db transistor_code1 transistor_code2

.PHONY: twotone twotone-runs twotone-table
twotone: twotone-runs
	@$(MAKE) --no-print-directory twotone-table

twotone-runs: all
	@mkdir -p $(BUILD)/twotone
	-for corner in $(CORNERS); do \
	  rm -rf $(BUILD)/twotone/$$corner; \
	  signoff sim signoff/fogwend.toml twotone --corner $$corner --samples 0 -j 1 --out $(BUILD)/twotone/$$corner \
	    > $(BUILD)/twotone/$$corner.log 2>&1; \
	done

twotone-table:
	@{ echo "# Two-tone runs, made by make twotone (benches/twotone.sh, fogwend/twotone.py)"; echo; \
	  printf "| corner |"; printf " %s |" $(TWOTONE_FIGURES); echo; \
	  printf "| --- |"; printf " --- |%.0s" $(TWOTONE_FIGURES); echo; } > runs/twotone.md
	@for corner in $(CORNERS); do \
	  figures=$(BUILD)/twotone/$$corner/spec/twotone/$$corner/command.log; \
	  if grep -q "^iip3_error_db = " $$figures 2>/dev/null; then \
	    row="| $$corner |"; \
	    for figure in $(TWOTONE_FIGURES); do \
	      value=$$(sed -n "s/^$$figure = //p" $$figures); row="$$row $${value:-none} |"; \
	    done; \
	    echo "$$row" >> runs/twotone.md; \
	  else \
	    echo "| $$corner | failed: $$(grep -v '^ *$$' $(BUILD)/twotone/$$corner.log 2>/dev/null | head -1 | tr '|' '/') |" >> runs/twotone.md; \
	  fi; \
	done
	@{ echo; echo "Rows judged at each corner:"; echo; \
	  for corner in $(CORNERS); do grep -h "^row" $(BUILD)/twotone/$$corner.log 2>/dev/null | sed 's/^/    /'; done; } >> runs/twotone.md

# Datasheet plots from one rf run per corner and the chip run at typ. Every run has its own
# folder, because a second run of the same bench would empty the first one's. make -j2 runs two.
DATASHEET_RF := $(CORNERS:%=$(BUILD)/datasheet/rf_%)
DATASHEET_CHIP := $(BUILD)/datasheet/chip_typ

.PHONY: datasheet-plots $(DATASHEET_RF) $(DATASHEET_CHIP)
datasheet-plots: $(DATASHEET_RF) $(DATASHEET_CHIP)
	$(PYTHON) tools/datasheet_plots.py $^ --out doc/img

# signoff sim exits non-zero when a row is missed, and a listed row is missed in the chip run, so
# the plot script judges each run by the files it left.
$(DATASHEET_RF): $(BUILD)/datasheet/rf_%: all
	-signoff sim signoff/fogwend.toml rf --corner $* --samples 0 -j 1 --out $@

$(DATASHEET_CHIP): all
	-signoff sim signoff/fogwend.toml chip --corner typ --samples 0 -j 1 --out $@
