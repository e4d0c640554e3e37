# Advota cell library

SHELL := /bin/bash
CELLS := adv_xmv_1 adv_tap_1 adv_celem_1 adv_dmv_1 adv_dfrq_1 adv_fill_1 adv_fill_2
KIT_CELLS := sg13g2_inv_1 sg13g2_xor2_1 sg13g2_mux2_1 sg13g2_dfrbp_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
SET_REFERENCES := adv_xmv_1
SET_BENCH := build/signoff/advota/spec/set_dmv
# conditions at which sign-off's rows run the bench set_dmv, named as in its tables
SET_CONDITIONS := typ_1p20V_m40C typ_1p20V_25C typ_1p08V_m40C typ_1p08V_25C slow_1p08V_m40C slow_1p08V_25C slow_1p08V_125C
CONFIG := signoff/advota.toml
KIT_CONFIG := signoff/kitref.toml
KIT_LEF := $$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
VENV := .venv
PYTHON := $(VENV)/bin/python
BOOT_PYTHON ?= python3

# Print each stage's wall time, and stop on its first failure.
define stage
	@echo "== $(1)"
	@start=$$(date +%s%N); \
	( $(2) ) || exit 1; \
	end=$$(date +%s%N); \
	tenths=$$(( (end - start) / 100000000 )); \
	echo "== $(1) done in $$((tenths / 10)).$$((tenths % 10)) s"
endef

.PHONY: all venv rules gds library lef access extract set liberty verilog block block-png signoff set-report built-tests \
	kit-extract kit-liberty kitref test unit-tests views-update clean

all: built-tests kitref

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(call stage,venv,$(BOOT_PYTHON) -m venv $(VENV) && $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt && touch $@)

# regenerate the rule table from the kit and hold it equal to the committed one
rules: venv
	$(call stage,rules,mkdir -p build/rules && $(PYTHON) tools/rules_from_deck.py --out build/rules/rules.py && cmp build/rules/rules.py advota/rules.py || { echo "rules: advota/rules.py differs from the kit's deck; run tools/rules_from_deck.py --out advota/rules.py" >&2; exit 1; })

gds: rules
	$(call stage,gds,$(PYTHON) -m advota.build --out build/gds $(CELLS))

# gather every cell into the library GDS and CDL that a flow reads
library: gds
	$(call stage,library,$(PYTHON) -m advota.views.library --gds build/gds --out-gds build/gds/advota.gds --out-cdl build/cdl/advota.cdl $(CELLS))

lef: library
	$(call stage,lef,$(PYTHON) -m advota.views.lef --gds build/gds --out build/lef/advota.lef $(CELLS))

access: lef
	$(call stage,access,$(PYTHON) -m advota.checks.access --lef build/lef/advota.lef --gds build/gds $(CELLS))

extract: access
	$(call stage,extract,command -v signoff >/dev/null || { echo "extract: the signoff command is not on PATH" >&2; exit 1; }; signoff extract $(CONFIG) $(CELLS))

# strike every inner node of the unhardened voters, with the extracted flip-flop driving each input;
# sign-off's bench set_dmv runs the campaign of adv_dmv_1
set: extract
	$(call stage,set,$(PYTHON) -m advota.set $(SET_REFERENCES) --out build/set)

liberty: extract
	$(call stage,liberty,for corner in $(CORNERS); do \
		$(PYTHON) -m advota.characterise --corner $$corner --library advota --lef build/lef/advota.lef \
			--out build/lib/advota_$$corner.lib $(CELLS) || exit 1; done)

# The models are written from the committed typical Liberty, so that they are the same on every machine;
# sign-off holds that Liberty within 1 % of the one just characterised.
verilog: liberty
	$(call stage,verilog,$(PYTHON) -m advota.views.verilog --lib lib/advota_typ_1p20V_25C.lib --out build/verilog $(CELLS))

# copy the rebuilt LEF, Liberty and Verilog over the committed ones, after a change to a cell
views-update: liberty
	cp build/lef/advota.lef lef/advota.lef
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	$(PYTHON) -m advota.views.verilog --lib lib/advota_typ_1p20V_25C.lib --out build/verilog $(CELLS)
	cp build/verilog/*.v verilog/

# place and route the test block on the committed views, with the kit's OpenROAD flow, and draw it
block: verilog
	$(call stage,block,$(MAKE) --no-print-directory -f flow/block/Makefile block png)

block-png:
	$(call stage,block-png,$(MAKE) --no-print-directory -f flow/block/Makefile png)

signoff: block kit-liberty set
	$(call stage,signoff,signoff run $(CONFIG) | tee build/signoff.out; test $${PIPESTATUS[0]} -eq 0 && tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)')

# Write the SET page, and the tables and pictures of adv_dmv_1, from the set stage's tables and those that
# sign-off's bench set_dmv left for each condition; the next sign-off run empties the bench's folders. Two rows
# can run the same condition, each in its own folder, and then the first table is taken. The script stands in a
# variable because the stage macro would split its commas and parentheses.
SET_REPORT = tables=""; \
	for table in $(SET_BENCH)/*/adv_dmv_1_*.csv; do \
		condition=$$(basename $$table .csv); condition=$${condition\#adv_dmv_1_}; \
		case " $(SET_CONDITIONS) " in \
			(*" $$condition "*) ;; \
			(*) echo "set-report: $$table is at $$condition, which SET_CONDITIONS does not list" >&2; exit 1;; \
		esac; \
	done; \
	for condition in $(SET_CONDITIONS); do \
		table=$$(ls $(SET_BENCH)/*/adv_dmv_1_$$condition.csv 2>/dev/null | head -n 1); \
		[ -n "$$table" ] || { echo "set-report: sign-off left no table of adv_dmv_1 at $$condition" >&2; exit 1; }; \
		tables="$$tables --from $$table"; \
	done; \
	$(PYTHON) -m advota.set --out build/set \
		$(foreach corner,$(CORNERS),$(foreach cell,$(SET_REFERENCES),--from build/set/$(cell)_$(corner).csv)) $$tables

set-report: signoff
	$(call stage,set-report,$(SET_REPORT))

built-tests: set-report
	$(call stage,built-tests,$(PYTHON) -m pytest -q --durations=10 tests/built)

kit-extract: venv
	$(call stage,kit-extract,signoff extract $(KIT_CONFIG) $(KIT_CELLS))

kit-liberty: kit-extract
	$(call stage,kit-liberty,for corner in $(CORNERS); do \
		$(PYTHON) -m advota.characterise --corner $$corner --library kitref --grid kit_low_load --lef "$(KIT_LEF)" \
			--out build/kitref/kitref_$$corner.lib $(KIT_CELLS) || exit 1; done)

kitref: kit-liberty
	$(call stage,kitref,signoff run $(KIT_CONFIG) | tee build/kitref.out; test $${PIPESTATUS[0]} -eq 0 && tail -n 1 build/kitref.out | grep -Eq '^SIGNOFF (PASS|OPEN)')

unit-tests: venv
	$(call stage,unit-tests,$(PYTHON) -m pytest -q tests --ignore=tests/built)

# The unit tests run beside the build, because they take minutes on about one core while the build's stages use
# every core; their log is printed when both have ended, and either failing fails the test.
test: venv
	@mkdir -p build; rm -f build/unit-tests.status; \
	( start=$$(date +%s); $(PYTHON) -m pytest -q tests --ignore=tests/built > build/unit-tests.log 2>&1; \
	  echo "$$? $$(( $$(date +%s) - start ))" > build/unit-tests.status ) & \
	$(MAKE) --no-print-directory all; built=$$?; wait; \
	read status seconds < build/unit-tests.status || { echo "unit-tests: no exit status" >&2; exit 1; }; \
	echo "== unit-tests (beside the build)"; cat build/unit-tests.log; \
	echo "== unit-tests ended with $$status in $$seconds s"; \
	test "$$built" -eq 0 && test "$$status" -eq 0

clean:
	rm -rf build
