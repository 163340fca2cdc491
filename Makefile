# ------------------------------------------------------------------------------
# Makefile
# Set-up, build, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON ?= python3.11
KIT    ?= sky130

VENV   := .venv
BUILD  := build/$(KIT)
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
WORD   := cam_bit cam_vbit cam_pbit ml_pre perr_gate ml_sense cam_word
CELLS  := $(WORD) se_drv se_gen clk_buf err_merge slr_drv par_gen sl_drv
STAMP  := $(VENV)/.installed
PIP    := $(VENV)/bin/pip
CLI    := $(VENV)/bin/jonmatchsizer

.PHONY: setup size netlist gds build test signoff check study-taps

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

setup: $(STAMP)

$(STAMP): pyproject.toml
	test -x $(VENV)/bin/python || $(PYTHON) -m venv $(VENV)
	$(PIP) install --disable-pip-version-check -q -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

size: $(STAMP)
	$(CLI) size --kit $(KIT) --words 16 --bits 8 --valid --parity --generations 5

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

build/sky130/gds/%.gds: layout/sky130/%.tcl layout/sky130/cam_cell.tcl layout/sky130/row_cell.tcl sizes/sky130.json
	@mkdir -p $(@D)
	@JMS_SIZES=sizes/sky130.json JMS_GDS_DIR=$(@D) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/$*.log 2>&1 \
	  || { tail -n 5 $(@D)/$*.log >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo "make: magic wrote no $@" >&2; exit 1; }
	@echo "wrote $@"

# The word row draws every cell again in its own session, and so does the
# replica row, which takes the driver's procedures as the driver takes the
# sense's.
build/sky130/gds/cam_word.gds: $(WORD:%=layout/sky130/%.tcl)
build/sky130/gds/se_drv.gds: layout/sky130/ml_sense.tcl
build/sky130/gds/se_gen.gds: $(WORD:%=layout/sky130/%.tcl) layout/sky130/se_drv.tcl
build/sky130/gds/clk_buf.gds: layout/sky130/se_drv.tcl layout/sky130/ml_sense.tcl
build/sky130/gds/err_merge.gds: layout/sky130/ml_sense.tcl layout/sky130/se_drv.tcl
build/sky130/gds/par_gen.gds: layout/sky130/se_drv.tcl layout/sky130/ml_sense.tcl

build: netlist gds

# Tap study: the row variant and its strap cell, checked by LVS alone because
# signoff wants a LEF abstract before it runs DRC on a row cell.
STUDY := build/sky130/study
study-taps: netlist
	@mkdir -p $(STUDY)
	JMS_SIZES=sizes/sky130.json JMS_GDS_DIR=$(STUDY) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/sky130/study_taps.tcl > $(STUDY)/magic.log 2>&1
	sed 's/^\.SUBCKT cam_bit$$/.SUBCKT cam_bit_row/' build/sky130/netlist/cam_bit.spice > $(STUDY)/cam_bit_row.spice
	printf '.SUBCKT cam_tap VSS VDD\n.ENDS\n' > $(STUDY)/cam_tap.spice
	printf '%s\n' 'include = "signoff/cam16x10_sky130.limits.toml"' 'name = "study_taps"' \
	  '[library]' 'cells = ["cam_bit_row", "cam_tap"]' 'layout = "$(STUDY)/{cell}.gds"' \
	  'schematic = "$(STUDY)/{cell}.spice"' 'tap = "cam_tap"' \
	  '[[cell]]' 'name = "cam_bit_row"' 'row = true' 'joined = ["VSS", "VDD"]' > $(STUDY)/taps.toml
	signoff run $(STUDY)/taps.toml --only lvs -v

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
