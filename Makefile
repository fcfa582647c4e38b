PYTHON ?= python3
OUT ?= build
CONFIG = signoff/ubchain.toml
CELLS = INV_1 CARRYN_1 INCB_1 PRIOB_1 GPC_1 CARRYN_2 INV_4 TIEHL BUF_2 TAP FILL_1
KIT_CELLS = sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__ha_1 sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__and2b_1 sky130_fd_sc_hd__a21o_1
# the checkout's own package, whatever copy is installed
UBCHAIN = $(PYTHON) -m ubchain.cli
export OMP_NUM_THREADS = 1

# runs a stage and prints its wall time
stage = start=$$(date +%s); $(2) || exit 1; echo "stage $(1): $$(( $$(date +%s) - start )) s"

# the same function on the kit's own platforms; make test runs the two ABC runs
COMPARE_RUNS = sky130hs-abc sky130hd-abc sky130hs-adders sky130hd-adders
TEST_COMPARE_RUNS = sky130hs-abc sky130hd-abc

# sources
SHARED_DRAWING = rules/sky130_cells.csv rules/ubchain_template.csv ubchain/build.py ubchain/layout.py ubchain/lef.py ubchain/rules.py
DRAWING = $(SHARED_DRAWING) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).py cells/$(cell)/$(cell).cdl)
CHARACTERISER = $(wildcard ubchain/char/*.py) ubchain/functions.py signoff/ubchain.limits.toml
FLOW = ubchain/block.py $(wildcard block/inc16_arb8/* block/platform/*)

# products
GDS = $(CELLS:%=$(OUT)/gds/%.gds)
LAYOUT = $(GDS) $(CELLS:%=$(OUT)/lef/%.lef) $(OUT)/site/ubchain_site.lef
NETLISTS = $(CELLS:%=$(OUT)/extracted/%.spice) $(KIT_CELLS:%=$(OUT)/extracted/%.spice)
TYPICAL_LIBS = $(OUT)/lib/ubchain__tt_025C_1v80.lib $(OUT)/lib/ubchain__ss_125C_1v60.lib
CORNER_LIBS = $(OUT)/lib/ubchain__ss_n40C_1v60.lib $(OUT)/lib/ubchain__ff_n40C_1v95.lib $(OUT)/lib/ubchain__ff_125C_1v95.lib
DATASHEETS = $(CELLS:%=$(OUT)/datasheets/%.rst)
MARGINS = $(OUT)/margins/report.txt
BLOCK = $(OUT)/block/inc16_arb8
BLOCK_RESULTS = $(BLOCK)/6_final.odb $(BLOCK)/6_final.gds $(BLOCK)/6_final.v $(BLOCK)/6_final.spef
OWN_RULES = $(OUT)/own_rules/report.txt

.PHONY: all layout char corners datasheet margins views extract block own-rules compare compare-abc pins pytest signoff test pending packages clean
# a stage that fails leaves no product that make would later take as done
.DELETE_ON_ERROR:

all: views extract block own-rules signoff

layout: $(LAYOUT)
extract: $(NETLISTS)
char: $(TYPICAL_LIBS)
corners: $(CORNER_LIBS)
datasheet: $(DATASHEETS)
margins: $(MARGINS)
block: $(BLOCK_RESULTS)
own-rules: $(OWN_RULES)

# A group of files is stale while any of them is older than any source, so these recipes pick the stale cells
# themselves: a cell whose own files are current is neither drawn again nor extracted again.
$(LAYOUT) &: $(DRAWING)
	@stale="$$(for cell in $(CELLS); do for source in $(SHARED_DRAWING) cells/$$cell/$$cell.py cells/$$cell/$$cell.cdl; do \
		[ $(OUT)/gds/$$cell.gds -nt $$source ] && [ $(OUT)/lef/$$cell.lef -nt $$source ] || { echo $$cell; break; }; done; done; \
		for source in $(SHARED_DRAWING); do [ $(OUT)/site/ubchain_site.lef -nt $$source ] || { echo TAP; break; }; done)"; \
	[ -z "$$stale" ] || { $(call stage,layout,$(UBCHAIN) build $$stale --out $(OUT)); }

$(NETLISTS) &: $(GDS)
	@stale="$$(for cell in $(CELLS); do [ $(OUT)/extracted/$$cell.spice -nt $(OUT)/gds/$$cell.gds ] || echo $$cell; done; \
		for cell in $(KIT_CELLS); do [ -f $(OUT)/extracted/$$cell.spice ] || echo $$cell; done)"; \
	[ -z "$$stale" ] || { $(call stage,extract,signoff extract $(CONFIG) -D out=$(OUT) --to $(OUT)/extracted $$stale > $(OUT)/extract.log); }

# ubchain char extracts the netlists that are missing or older than their layout, and writes the Verilog too;
# the Verilog is no target, since a run over some cells leaves the others' files as they were
$(TYPICAL_LIBS) &: $(LAYOUT) $(CHARACTERISER)
	@$(call stage,char,$(UBCHAIN) char $(OUT) --corner tt_025C --corner ss_125C)

# the other three corners write Liberty only: the Verilog's specify delays stay from tt_025C_1v80
$(CORNER_LIBS) &: $(LAYOUT) $(CHARACTERISER)
	@$(call stage,corners,$(UBCHAIN) char $(OUT) --corner ss_n40C --corner ff_n40C --corner ff_125C --no-verilog)

# one page a cell beside the kit's cell, from the Liberty of all five corners
$(DATASHEETS) &: $(TYPICAL_LIBS) $(CORNER_LIBS) $(LAYOUT) ubchain/datasheet.py ubchain/compare.py ubchain/char/liberty.py study/kit_energy/figures.txt | packages
	@$(call stage,datasheet,$(UBCHAIN) datasheet $(OUT) --out $(OUT)/datasheets)

# settling and rest levels of every logic cell at both slow corners
$(MARGINS): $(LAYOUT) $(CHARACTERISER) ubchain/margins.py
	@$(call stage,margins,$(UBCHAIN) margins $(OUT))

$(BLOCK_RESULTS) &: $(LAYOUT) $(TYPICAL_LIBS) $(FLOW) | packages
	@$(call stage,block,$(UBCHAIN) block inc16_arb8 --out $(OUT))

# the own rule deck on every cell, the row arrangements and the routed block; prints its report
$(OWN_RULES): $(GDS) $(BLOCK)/6_final.gds ubchain/own_rules.py rules/sky130_cells.csv
	@$(call stage,own-rules,( $(UBCHAIN) check $(OUT) --own --block $(BLOCK)/6_final.gds; status=$$?; cat $(OWN_RULES); exit $$status ))

# committed views are copied from a fresh build
views: $(LAYOUT) $(TYPICAL_LIBS) $(CORNER_LIBS) $(DATASHEETS)
	@for cell in $(CELLS); do cp $(OUT)/lef/$$cell.lef $(OUT)/verilog/$$cell.v cells/$$cell/; done
	@cp $(OUT)/site/*.lef lef/
	@cp $(OUT)/lib/*.lib lib/
	@cp $(OUT)/datasheets/*.rst $(OUT)/datasheets/*.svg doc/datasheets/

compare: $(BLOCK_RESULTS) $(TYPICAL_LIBS) $(CORNER_LIBS)
	@$(call stage,compare,$(UBCHAIN) compare --runs $(COMPARE_RUNS) --out $(OUT))

compare-abc: $(BLOCK_RESULTS) $(TYPICAL_LIBS) $(CORNER_LIBS)
	@$(call stage,compare,$(UBCHAIN) compare --runs $(TEST_COMPARE_RUNS) --out $(OUT))

# the router's access to every signal pin, from the committed LEF the platform reads
pins:
	@$(call stage,pins,$(UBCHAIN) pins)

pytest: $(LAYOUT) $(NETLISTS) | packages
	@$(call stage,pytest,$(PYTHON) -m pytest -q tests)

# signoff's fault old_strip_logic runs pytest
signoff: | packages
	@$(call stage,signoff,signoff run $(CONFIG) -D out=$(OUT))

pending:
	@echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/  /'

test: layout extract char corners datasheet block own-rules compare-abc pins margins pytest
	@$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# a fresh machine may lack the package's dependencies (the Liberty parser) and its test extras (pytest)
packages:
	@$(PYTHON) -c "import liberty.parser, pytest" 2> /dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"

clean:
	rm -rf $(OUT)
