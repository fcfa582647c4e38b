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

.PHONY: all layout char corners datasheet margins views extract block own-rules compare compare-abc pins pytest signoff test pending clean

all: views extract block own-rules signoff

layout:
	@$(call stage,layout,$(UBCHAIN) build --all --out $(OUT))

# committed views are copied from a fresh build
views: layout char corners datasheet
	@for cell in $(CELLS); do cp $(OUT)/lef/$$cell.lef $(OUT)/verilog/$$cell.v cells/$$cell/; done
	@cp $(OUT)/site/*.lef lef/
	@cp $(OUT)/lib/*.lib lib/
	@cp $(OUT)/datasheets/*.rst $(OUT)/datasheets/*.svg doc/datasheets/

extract: layout
	@$(call stage,extract,signoff extract $(CONFIG) $(CELLS) $(KIT_CELLS) > $(OUT)/extract.log)

char: extract
	@$(call stage,char,$(UBCHAIN) char $(OUT) --corner tt_025C --corner ss_125C)

# the other three corners write Liberty only: the Verilog's specify delays stay from tt_025C_1v80
corners: extract
	@$(call stage,corners,$(UBCHAIN) char $(OUT) --corner ss_n40C --corner ff_n40C --corner ff_125C --no-verilog)

# one page a cell beside the kit's cell, from the Liberty of all five corners; a fresh machine may lack
# the Liberty parser, which the package's dependencies bring
datasheet: layout char corners
	@$(PYTHON) -c "import liberty.parser" 2> /dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check -e .
	@$(call stage,datasheet,$(UBCHAIN) datasheet $(OUT) --out $(OUT)/datasheets)

# settling and rest levels of every logic cell at both slow corners
margins: extract
	@$(call stage,margins,$(UBCHAIN) margins $(OUT))

block: layout
	@$(call stage,block,$(UBCHAIN) block inc16_arb8 --out $(OUT))

# the own rule deck on every cell, the row arrangements and the routed block; prints its report
own-rules: layout block
	@$(call stage,own-rules,( $(UBCHAIN) check $(OUT) --own --block $(OUT)/block/inc16_arb8/6_final.gds; status=$$?; cat $(OUT)/own_rules/report.txt; exit $$status ))

compare: block
	@$(call stage,compare,$(UBCHAIN) compare --runs $(COMPARE_RUNS) --out $(OUT))

compare-abc: block
	@$(call stage,compare,$(UBCHAIN) compare --runs $(TEST_COMPARE_RUNS) --out $(OUT))

# the router's access to every signal pin, from the committed LEF the platform reads
pins:
	@$(call stage,pins,$(UBCHAIN) pins)

# a fresh machine may lack pytest, which the test extras bring
pytest: layout extract
	@$(PYTHON) -c "import pytest" 2> /dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	@$(call stage,pytest,$(PYTHON) -m pytest -q tests)

signoff:
	@$(call stage,signoff,signoff run $(CONFIG) -D out=$(OUT))

pending:
	@echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/  /'

test: layout extract char corners datasheet block own-rules compare-abc pins margins pytest
	@$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf $(OUT)
