# Advota cell library

SHELL := /bin/bash
CELLS := adv_xmv_1 adv_tap_1
CONFIG := signoff/advota.toml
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

.PHONY: all venv rules gds lef access extract built-tests signoff test unit-tests lef-update clean

all: signoff

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(call stage,venv,$(BOOT_PYTHON) -m venv $(VENV) && $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt && touch $@)

# regenerate the rule table from the kit and hold it equal to the committed one
rules: venv
	$(call stage,rules,mkdir -p build/rules && $(PYTHON) tools/rules_from_deck.py --out build/rules/rules.py && cmp build/rules/rules.py advota/rules.py || { echo "rules: advota/rules.py differs from the kit's deck; run tools/rules_from_deck.py" >&2; exit 1; })

gds: rules
	$(call stage,gds,$(PYTHON) -m advota.build --out build/gds $(CELLS))

lef: gds
	$(call stage,lef,$(PYTHON) -m advota.views.lef --gds build/gds --out build/lef/advota.lef $(CELLS))

# copy the rebuilt LEF over the committed one, after a layout change
lef-update: lef
	cp build/lef/advota.lef lef/advota.lef

access: lef
	$(call stage,access,$(PYTHON) -m advota.checks.access --lef build/lef/advota.lef --gds build/gds $(CELLS))

extract: access
	$(call stage,extract,command -v signoff >/dev/null || { echo "extract: the signoff command is not on PATH" >&2; exit 1; }; signoff extract $(CONFIG) $(CELLS))

built-tests: extract
	$(call stage,built-tests,$(PYTHON) -m pytest -q tests/built)

signoff: built-tests
	$(call stage,signoff,signoff run $(CONFIG) | tee build/signoff.out; test $${PIPESTATUS[0]} -eq 0 && tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)')

unit-tests: venv
	$(call stage,unit-tests,$(PYTHON) -m pytest -q tests --ignore=tests/built)

test: unit-tests
	$(MAKE) --no-print-directory all

clean:
	rm -rf build
