# ------------------------------------------------------------------------------
# Makefile
# Set-up, build, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON ?= python3.11
KIT    ?= sky130

VENV   := .venv
BUILD  := build/$(KIT)
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS  := cam_bit cam_vbit cam_pbit
STAMP  := $(VENV)/.installed
PIP    := $(VENV)/bin/pip
CLI    := $(VENV)/bin/jonmatchsizer

.PHONY: setup netlist gds build test signoff check

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

setup: $(STAMP)

$(STAMP): pyproject.toml
	test -x $(VENV)/bin/python || $(PYTHON) -m venv $(VENV)
	$(PIP) install --disable-pip-version-check -q -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlist: $(STAMP)
	$(CLI) netlist --kit $(KIT)

# ------------------------------------------------------------------------------
# Layout and build
# ------------------------------------------------------------------------------

ifeq ($(KIT),sky130)
gds: $(CELLS:%=$(BUILD)/gds/%.gds)
else
gds:
	@echo "make: no layout scripts for kit '$(KIT)' yet" >&2; exit 2
endif

build/sky130/gds/%.gds: layout/sky130/%.tcl layout/sky130/cam_cell.tcl sizes/sky130.json
	@mkdir -p $(@D)
	@JMS_SIZES=sizes/sky130.json JMS_GDS_DIR=$(@D) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/$*.log 2>&1 \
	  || { tail -n 5 $(@D)/$*.log >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo "make: magic wrote no $@" >&2; exit 1; }
	@echo "wrote $@"

build: netlist gds

# ------------------------------------------------------------------------------
# Sign-off and checks
# ------------------------------------------------------------------------------

signoff:
	signoff run signoff/cam16x10_$(KIT).toml

# Every stage runs in turn; the first that fails stops the rest, and the open
# items and stage times are printed either way.
check:
	@mkdir -p build; rm -f build/stage-times; status=0; \
	for stage in setup build test signoff; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage KIT=sky130 || status=1; \
	  printf '%-8s %5d s\n' $$stage $$(( $$(date +%s) - start )) >> build/stage-times; \
	  [ $$status = 0 ] || break; \
	done; \
	echo; echo "Open items (signoff/pending):"; grep -Ev '^[[:space:]]*(#|$$)' signoff/pending; \
	echo; echo "Stage times:"; cat build/stage-times; \
	exit $$status

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: $(STAMP)
	$(VENV)/bin/pytest -q
