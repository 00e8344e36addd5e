PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SIZING := sizing/wake_buffer.json
BANKS := wake_buffer log_buffer
# a fault of one bank draws and extracts that bank alone
LAYOUT_BANKS ?= $(BANKS)
CONFIGS := $(addprefix signoff/,$(addsuffix .toml,$(BANKS)))
footer_of = $(if $(filter wake_buffer,$(1)),footer,$(1)_footer)

NETLISTS := build/netlist/bitcell.spice build/netlist/bitcell_2x2.spice
# simulation netlists carry the kit's estimates of diffusion area and perimeter, which the LVS netlists leave out
SIM_NETLISTS := build/netlist/sim/bitcell.spice
LAYOUTS := build/gds/bitcell.gds build/gds/bitcell_2x2.gds
BANK_LAYOUTS := $(foreach bank,$(LAYOUT_BANKS),build/gds/$(call footer_of,$(bank)).gds build/gds/$(bank).gds)
LEFS := $(foreach bank,$(LAYOUT_BANKS),build/lef/$(bank).lef)
REDUCED := $(foreach bank,$(LAYOUT_BANKS),build/reduced/$(bank).spice)

.PHONY: all setup netlists layouts drawn test unit signoff lock clean sizing confirm brute-force datasheet width-study compare montecarlo views built-views views-check models agreement-check
.DELETE_ON_ERROR:

all: setup netlists layouts built-views

setup: build/.installed

build/.installed: pyproject.toml
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@touch $@

netlists: $(NETLISTS) $(SIM_NETLISTS)

build/sizes.tcl: $(SIZING) footer/sizes.py footer/kits.py
	@mkdir -p $(@D)
	$(PYTHON) -m footer sizes $(SIZING) > $@

# xschem exits 1 with no netlist when HOME has no .xschem
build/netlist/%.spice: xschem/%.sch xschem/bitcell.sch xschem/bitcell.sym build/sizes.tcl
	@mkdir -p $(@D) $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl "set undo_type memory; source $(CURDIR)/build/sizes.tcl; set top_subckt 1; set lvs_netlist 1" \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@test -s $@

build/netlist/sim/%.spice: xschem/%.sch xschem/bitcell.sch xschem/bitcell.sym build/sizes.tcl
	@mkdir -p $(@D) $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl "set undo_type memory; source $(CURDIR)/build/sizes.tcl; set top_subckt 1" \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@test -s $@
	# xschem comments out the top level's .subckt and .ends outside LVS mode
	sed -i 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends/.ends/' $@

# footer, bank and testbench views, written by xschem/generate.py from the sizing files
VIEW_SIZING := sizing/wake_buffer.json sizing/log_buffer.json
VIEWS := $(addprefix xschem/,footer.sch footer.sym wake_buffer.sch wake_buffer.sym wake_buffer_tb.sch \
  wake_buffer_pattern_tb.sch log_buffer_footer.sch log_buffer_footer.sym log_buffer.sch log_buffer.sym log_buffer_tb.sch \
  log_buffer_pattern_tb.sch)
WAKE_CELLS := footer wake_buffer
LOG_CELLS := log_buffer_footer log_buffer
CELL_NETLISTS := $(foreach cell,$(WAKE_CELLS) $(LOG_CELLS),build/netlist/$(cell).spice build/netlist/sim/$(cell).spice)
TESTBENCHES := wake_buffer_tb log_buffer_tb wake_buffer_pattern_tb log_buffer_pattern_tb
TESTBENCH_NETLISTS := $(foreach bench,$(TESTBENCHES),build/netlist/$(bench).spice build/netlist/sim/$(bench).spice)
XSCHEM_NETLIST = XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem --rcfile $(XSCHEMRC) -n -s -q -x

netlists: $(CELL_NETLISTS) $(TESTBENCH_NETLISTS)

# generate.py imports footer from this checkout, not from a copy installed elsewhere
$(VIEWS) &: xschem/generate.py $(VIEW_SIZING) footer/sizes.py footer/kits.py | build/.installed
	PYTHONPATH=$(CURDIR)$${PYTHONPATH:+:$$PYTHONPATH} $(PYTHON) xschem/generate.py $(VIEW_SIZING)

build/sizes/%.tcl: sizing/%.json footer/sizes.py footer/kits.py
	@mkdir -p $(@D)
	$(PYTHON) -m footer sizes $< > $@

# each bank's cells take their sizes from that bank's own sizing file
$(foreach cell,$(WAKE_CELLS) wake_buffer_tb wake_buffer_pattern_tb,build/netlist/$(cell).spice build/netlist/sim/$(cell).spice): build/sizes/wake_buffer.tcl
$(foreach cell,$(LOG_CELLS) log_buffer_tb log_buffer_pattern_tb,build/netlist/$(cell).spice build/netlist/sim/$(cell).spice): build/sizes/log_buffer.tcl

$(filter-out build/netlist/sim/%,$(CELL_NETLISTS)): build/netlist/%.spice: xschem/%.sch $(VIEWS) xschem/bitcell.sch xschem/bitcell.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM_NETLIST) --tcl "set undo_type memory; source $(CURDIR)/$(filter %.tcl,$^); set top_subckt 1; set lvs_netlist 1" \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@test -s $@

$(filter build/netlist/sim/%,$(CELL_NETLISTS)): build/netlist/sim/%.spice: xschem/%.sch $(VIEWS) xschem/bitcell.sch xschem/bitcell.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM_NETLIST) --tcl "set undo_type memory; source $(CURDIR)/$(filter %.tcl,$^); set top_subckt 1" \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@test -s $@
	# the commented top-level header of a bank lists its buses with commas and runs on over *+ lines
	sed -i -e '/^\*\*\.subckt /{:a;s/,/ /g;s/^\*\*\.subckt /.subckt /;s/^\*+/+/;n;/^\*+/ba}' -e 's/^\*\*\.ends/.ends/' $@

# a testbench is a top-level deck, so it is netlisted without top_subckt
$(filter-out build/netlist/sim/%,$(TESTBENCH_NETLISTS)): build/netlist/%.spice: xschem/%.sch $(VIEWS) xschem/bitcell.sch xschem/bitcell.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM_NETLIST) --tcl "set undo_type memory; source $(CURDIR)/$(filter %.tcl,$^); set lvs_netlist 1" \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@test -s $@

$(filter build/netlist/sim/%,$(TESTBENCH_NETLISTS)): build/netlist/sim/%.spice: xschem/%.sch $(VIEWS) xschem/bitcell.sch xschem/bitcell.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM_NETLIST) --tcl "set undo_type memory; source $(CURDIR)/$(filter %.tcl,$^)" \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@test -s $@

# behavioural Verilog views: each bank's guaranteed wake time from its datasheet, the timing bench's read window and
# the pattern bench's word-line pulse
WAKE_NS_wake_buffer := 0.3845
WAKE_NS_log_buffer := 0.3611
READ_NS := 0.5
WRITE_NS := 0.3
# make builds each bank's Liberty at the corners that signoff's rebuilt check holds to the committed files, and make
# views writes all eleven; CI's two cores have no time for the other ten corners of both banks, whose leakage and wake
# make views-check holds to the benches instead
REBUILT_CORNERS := tt_27
BUILT_VIEWS := $(foreach bank,$(BANKS),build/views/$(bank).v build/views/.$(bank).rebuilt) build/wiring/wiring.json

built-views: $(BUILT_VIEWS)

build/views/%.v: sizing/%.json footer/views/verilog.py | build/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m footer verilog --sizing $< --wake-ns $(WAKE_NS_$*) --read-ns $(READ_NS) --write-ns $(WRITE_NS) --output $@

# the Liberty from ngspice runs of the reduced rc bank, at the rebuilt corners and at every corner
LIBERTY_INPUTS = build/reduced/%.spice build/netlist/sim/%_tb.spice build/gds/%.gds footer/views/liberty.py \
  footer/benches/bank.py footer/benches/timing.py footer/kits.py signoff/%.limits.toml sizing/%.json
LIBERTY = $(PYTHON) -m footer liberty --netlist build/reduced/$*.spice --testbench build/netlist/sim/$*_tb.spice \
  --limits signoff/$*.limits.toml --gds build/gds/$*.gds --sizing sizing/$*.json --output build/views --dir build/liberty/$*

build/views/.%.rebuilt: $(LIBERTY_INPUTS)
	@mkdir -p $(@D)
	$(LIBERTY) $(addprefix --corner ,$(REBUILT_CORNERS))
	@touch $@

build/views/.%.liberty: $(LIBERTY_INPUTS)
	@mkdir -p $(@D)
	$(LIBERTY)
	@touch $@

# the rail's wiring rule of the sizing tool, from the rc extractions of the wake buffer's footer and the 2x2 cells
build/wiring/wiring.json: build/gds/footer.gds build/gds/bitcell_2x2.gds build/gds/bitcell.gds build/netlist/footer.spice \
  build/netlist/bitcell_2x2.spice signoff/wake_buffer.toml footer/sizing/wiring.py footer/kits.py | build/.installed
	@mkdir -p $(@D)
	signoff extract --out build/wiring/extract --to build/wiring signoff/wake_buffer.toml footer bitcell_2x2
	$(PYTHON) -m footer wiring --footer build/wiring/footer.spice --tile build/wiring/bitcell_2x2.spice \
	  --gds build/gds/bitcell.gds --output $@

# the committed views, which signoff's rebuilt check holds to the built ones
views: built-views $(foreach bank,$(BANKS),build/views/.$(bank).liberty)
	cp build/views/*.v build/views/*.lib views/
	cp build/wiring/wiring.json sizing/wiring.json
	for bank in $(BANKS); do \
	  $(PYTHON) -m footer liberty-table views --name $$bank \
	    --run "make views at commit $$(git rev-parse --short HEAD)" > doc/$${bank}_liberty.rst || exit 1; \
	done

# signoff's models checks of the committed views, outside CI (doc/wake_buffer.rst, Liberty)
models: built-views $(foreach bank,$(BANKS),build/views/.$(bank).liberty)
	status=0; for bank in $(BANKS); do signoff run signoff/$${bank}_models.toml || status=1; done; exit $$status

# each bank's Liberty leakage against its static bench and its wake constraint against its timing bench
views-check:
	for bank in $(BANKS); do \
	  $(PYTHON) -m footer liberty-check views --name $$bank --static build/signoff/$$bank/spec/static \
	    --timing build/signoff/$$bank/spec/timing --wake-corner ss_m40 || exit 1; \
	done

# the sizing tool's Vd, wake time and leakage ratio with the rail's wiring, against each extracted bank's runs
build/predict/%.json: sizing/%.json sizing/wiring.json signoff/%.limits.toml footer/sizing/agreement.py \
  footer/sizing/equations.py footer/sizing/tables.py footer/kits.py | build/.installed
	$(PYTHON) -m footer predict --sizing sizing/$*.json --wiring sizing/wiring.json --limits signoff/$*.limits.toml \
	  --output $@ --dir build/predict/$*

agreement-check: $(foreach bank,$(BANKS),build/predict/$(bank).json)
	for bank in $(BANKS); do \
	  $(PYTHON) -m footer agreement build/signoff/$$bank/spec --predictions build/predict/$$bank.json \
	    --sizing sizing/$$bank.json --limits signoff/$$bank.limits.toml --check || exit 1; \
	done

# sizing, outside CI: each run rewrites a committed sizing file
sizing: setup
	$(PYTHON) -m footer size --rows 16 --cols 16 --name wake_buffer
	$(PYTHON) -m footer size --rows 8 --cols 16 --name log_buffer --cell-from sizing/wake_buffer.json

confirm: setup $(foreach name,wake_buffer log_buffer,build/netlist/sim/$(name).spice build/netlist/sim/$(name)_tb.spice)
	$(PYTHON) -m footer confirm --name wake_buffer --netlist build/netlist/sim/wake_buffer.spice --testbench build/netlist/sim/wake_buffer_tb.spice
	$(PYTHON) -m footer confirm --name log_buffer --netlist build/netlist/sim/log_buffer.spice --testbench build/netlist/sim/log_buffer_tb.spice

# brute force netlists its own candidate banks, so only the testbench is made here
brute-force: setup build/netlist/sim/wake_buffer_tb.spice
	$(PYTHON) -m footer brute --name wake_buffer --testbench build/netlist/sim/wake_buffer_tb.spice

# the footer-width study, outside CI: the timing bench at fractions of the gated-ground width at ss -40 C and at the
# split row's worst corner; RUN names the commit
WIDTH_CORNERS ?= ss_m40 fs_m40
width-study: setup build/netlist/sim/wake_buffer_tb.spice
	@test -n "$(RUN)" || { echo "give RUN, the command and commit of the runs"; exit 1; }
	$(PYTHON) -m footer width-study --name wake_buffer --testbench build/netlist/sim/wake_buffer_tb.spice \
	  $(addprefix --corner ,$(WIDTH_CORNERS)) --run "$(RUN)" --output doc/wake_buffer_width.rst

# a bank's datasheet tables and plots, all from one sign-off run: NAME is the bank, RUN names the run's command and
# commit, and DATASHEET_RUN is its folder; every file is made in build/datasheet first, so a failed step leaves doc/
# as it was
NAME ?= wake_buffer
DATASHEET_RUN ?= build/signoff/$(NAME)
SHEET ?= build/datasheet
datasheet: setup
	@test -n "$(RUN)" || { echo "give RUN, the command and commit of the run"; exit 1; }
	@test -f $(DATASHEET_RUN)/report.json || { echo "$(DATASHEET_RUN) holds no sign-off report"; exit 1; }
	rm -rf $(SHEET) && mkdir -p $(SHEET)
	$(PYTHON) -m footer summary $(DATASHEET_RUN)/report.json --config signoff/$(NAME).toml --run "$(RUN)" \
	  > $(SHEET)/$(NAME)_summary.rst
	$(MAKE) build/predict/$(NAME).json
	$(PYTHON) -m footer datasheet $(DATASHEET_RUN)/spec/static --name $(NAME) --predictions build/predict/$(NAME).json \
	  --run "$(RUN)" > $(SHEET)/$(NAME)_static.rst
	$(PYTHON) -m footer datasheet $(DATASHEET_RUN)/spec/timing --bench timing --name $(NAME) \
	  --predictions build/predict/$(NAME).json --run "$(RUN)" > $(SHEET)/$(NAME)_timing.rst
	$(PYTHON) -m footer agreement $(DATASHEET_RUN)/spec --predictions build/predict/$(NAME).json \
	  --sizing sizing/$(NAME).json --limits signoff/$(NAME).limits.toml --run "$(RUN)" \
	  --output $(SHEET)/$(NAME)_agreement.rst
	$(PYTHON) -m footer leakage-terms --sizing sizing/$(NAME).json > $(SHEET)/$(NAME)_leakage_terms.rst
	$(PYTHON) -m footer plots $(DATASHEET_RUN) --name $(NAME) --limits signoff/$(NAME).limits.toml \
	  --output $(SHEET) --run "$(RUN)"
	cp $(SHEET)/$(NAME)_* doc/

# the extracted bank's static and timing figures beside the schematic bank's, from the runs of the last make signoff;
# the schematic runs use the same corner headers on xschem's simulation netlist, JOBS at a time; RUN names the commit
JOBS ?= 4
SIGNOFF_SPEC := build/signoff/wake_buffer/spec
compare: setup build/netlist/sim/wake_buffer.spice build/netlist/sim/wake_buffer_tb.spice
	@test -n "$(RUN)" || { echo "give RUN, the command and commit of the runs"; exit 1; }
	rm -rf build/schematic
	for bench in static timing; do \
	  for header in $(SIGNOFF_SPEC)/$$bench/*/header.spice; do \
	    corner=$$(basename $$(dirname $$header)); case $$corner in *_sample_*) continue;; esac; \
	    vdd=$$(sed -n 's/^\.param vdd=//p' $$header); \
	    echo "$(PYTHON) -m footer bench $$bench --netlist build/netlist/sim/wake_buffer.spice \
	      --testbench build/netlist/sim/wake_buffer_tb.spice --header $$header --vdd $$vdd \
	      --dir build/schematic/$$bench/$$corner > /dev/null 2>&1 || echo failed: $$bench $$corner"; \
	  done; \
	done | xargs -P $(JOBS) -I{} sh -c '{}'
	$(PYTHON) -m footer compare $(SIGNOFF_SPEC) build/schematic --name wake_buffer --run "$(RUN)" > doc/wake_buffer_compare.rst

# layouts
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# each bank's devices, drawn from its own sizing file; the cell's three are the same in both
DEVICE_NAMES := pull_down access pull_up gated_ground diode
devices_of = $(addprefix build/layout/$(1)/,$(addsuffix .gds,$(DEVICE_NAMES)))

layouts: drawn $(REDUCED)

# a layout fault that LVS must catch is built with drawn alone, since signoff extract writes no netlist for a
# layout that does not match its schematic; the benches refuse the reduced netlist left from the good layout
drawn: $(LAYOUTS) $(BANK_LAYOUTS) $(LEFS)

build/layout/%/.drawn: layout/devices.tcl build/sizes/%.tcl
	@mkdir -p $(@D)
	@rm -f $(call devices_of,$*)
	SIZES=build/sizes/$*.tcl DEVICES=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl < /dev/null
	@for gds in $(call devices_of,$*); do test -s $$gds || { echo "$$gds was not written"; exit 1; }; done
	@touch $@

$(LAYOUTS) &: layout/bitcell.py build/layout/wake_buffer/.drawn
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/bitcell.py build/layout/wake_buffer build/gds

define bank_layout
build/gds/$(call footer_of,$(1)).gds build/gds/$(1).gds &: layout/bank.py layout/bitcell.py sizing/$(1).json build/layout/$(1)/.drawn
	@mkdir -p build/gds
	$$(KLAYOUT_PYTHON) layout/bank.py sizing/$(1).json build/layout/$(1) build/gds
endef
$(foreach bank,$(BANKS),$(eval $(call bank_layout,$(bank))))

# a bank's pins are its schematic's ports, with the directions of its PININFO line
build/lef/%.lef: build/gds/%.gds build/netlist/%.spice layout/lef.tcl
	@mkdir -p $(@D)
	CELL=$* GDS=$< NETLIST=build/netlist/$*.spice LEF=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null
	@test -s $@

# kept after the build, since make would remove them as intermediates and make them again on the next call
.PRECIOUS: build/extracted/%.spice build/layout/%/.drawn

# the bank is signed off on its rc extraction as footer reduce leaves it, remade with every layout. reduced= takes
# the configuration's extracted key away, so that signoff extract gives Magic's netlist, and a failed extraction
# removes the old one, so that no fault is simulated on the good bank's
build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice signoff/%.toml
	@mkdir -p $(@D)
	signoff extract -D reduced= --out build/extract/$* signoff/$*.toml $* || { rm -f $@; exit 1; }
	@test -s $@

build/reduced/%.spice: build/extracted/%.spice build/gds/%.gds footer/spice/reduce.py | build/.installed
	$(PYTHON) -m footer reduce $< --layout build/gds/$*.gds --output $@

# tests and sign-off
test: all unit signoff views-check agreement-check

# the tests run on every core that the machine gives this process, each test file on one worker, since a file's
# fixtures are shared by its tests
unit: setup
	$(PYTHON) -m pytest -q -n $(shell nproc) --dist loadfile tests

# every configuration runs, even after one that fails; run side by side on two cores, the two configurations'
# ngspice sessions slowed each other far beyond their share, so they run one after the other
signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# 500 fixed-seed mismatch samples of the static bench at tt_27 on the extracted bank, outside CI
SAMPLES := 500
montecarlo: all
	signoff sim -j $(JOBS) --samples $(SAMPLES) --corner tt_27 --out build/montecarlo signoff/wake_buffer.toml static
	$(PYTHON) -m footer montecarlo build/montecarlo/spec/static --samples $(SAMPLES) \
	  --run "make montecarlo JOBS=$(JOBS) at commit $$(git rev-parse --short HEAD)" --output doc/wake_buffer_montecarlo.rst

# developers only: CI never reads the shared lock
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
