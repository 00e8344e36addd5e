PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SIZING := sizing/wake_buffer.json
CONFIGS := signoff/wake_buffer.toml

NETLISTS := build/netlist/bitcell.spice build/netlist/bitcell_2x2.spice
LAYOUTS := build/gds/bitcell.gds build/gds/bitcell_2x2.gds

.PHONY: all setup netlists layouts test unit signoff lock clean
.DELETE_ON_ERROR:

all: setup netlists layouts

setup: build/.installed

build/.installed: pyproject.toml
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@touch $@

netlists: $(NETLISTS)

build/sizes.tcl: $(SIZING) footer/sizes.py
	@mkdir -p $(@D)
	$(PYTHON) -m footer sizes $(SIZING) > $@

# xschem exits 1 with no netlist when HOME has no .xschem
build/netlist/%.spice: xschem/%.sch xschem/bitcell.sch xschem/bitcell.sym build/sizes.tcl
	@mkdir -p $(@D) $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl "set undo_type memory; source $(CURDIR)/build/sizes.tcl; set top_subckt 1; set lvs_netlist 1" \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@test -s $@

# layouts
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DEVICES := build/layout/pull_down.gds build/layout/access.gds build/layout/pull_up.gds

layouts: $(LAYOUTS)

$(DEVICES) &: layout/devices.tcl build/sizes.tcl
	@mkdir -p build/layout
	@rm -f $(DEVICES)
	SIZES=build/sizes.tcl DEVICES=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl < /dev/null
	@for gds in $(DEVICES); do test -s $$gds || { echo "$$gds was not written"; exit 1; }; done

$(LAYOUTS) &: layout/bitcell.py $(DEVICES)
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/bitcell.py build/layout build/gds

# tests and sign-off
test: all unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/wake_buffer.toml

# developers only: CI never reads the shared lock
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
