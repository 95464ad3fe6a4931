# Roscoa build, simulation and sign-off

DRAWN     := doccii cmfb quad
TYPED     := quadin vcm tune agc outbuf bias servo
CELLS     := $(DRAWN) $(TYPED)
CONFIGS   := $(wildcard signoff/*.toml)
BUILD     := build
NETLISTS  := $(CELLS:%=$(BUILD)/netlist/%.spice)
PYTHON    ?= python3
export PDK_ROOT ?= /opt/pdk

# xschem wants a writable home with .xschem in it; CI may run with an empty HOME
XSCHEM_HOME := $(CURDIR)/$(BUILD)/xschem-home
XSCHEMRC    := $(BUILD)/xschemrc

.PHONY: all netlist schematics check-schematics model layout layout-png wireloads check-wireloads sim crossings records test pytest signoff pending clean

all: netlist

# SCHEMATICS
# The drawn cells' schematics are their sources. The typed-out cells' .sch and .sym are written
# from cells/*.cir by tools/cir2sch.py and committed.
schematics:
	$(PYTHON) tools/cir2sch.py $(TYPED:%=cells/%.cir)

check-schematics:
	rm -rf $(BUILD)/schcheck && mkdir -p $(BUILD)/schcheck
	cp $(TYPED:%=cells/%.cir) $(DRAWN:%=cells/%.sym) $(BUILD)/schcheck/
	$(PYTHON) tools/cir2sch.py $(TYPED:%=$(BUILD)/schcheck/%.cir)
	for cell in $(TYPED); do \
	  cmp -s cells/$$cell.sch $(BUILD)/schcheck/$$cell.sch && cmp -s cells/$$cell.sym $(BUILD)/schcheck/$$cell.sym \
	  || { echo "cells/$$cell.sch or .sym is stale: run make schematics"; exit 1; }; done

# NETLISTS
$(XSCHEMRC):
	mkdir -p $(BUILD) $(XSCHEM_HOME)/.xschem
	printf 'source $$env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc\nset top_is_subckt 1\nappend XSCHEM_LIBRARY_PATH :%s\n' "$(CURDIR)/cells" > $@

$(BUILD)/netlist/%.spice: cells/%.sch cells/%.sym $(XSCHEMRC)
	mkdir -p $(BUILD)/netlist
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/$(BUILD)/netlist -N $*.spice cells/$*.sch > $(BUILD)/netlist/$*.log 2>&1
	$(PYTHON) tools/check_netlist.py $(or $(wildcard cells/$*.cir),cells/$*.sym) $@

# the SPICE levels and benches include every leaf netlist through this one file
$(BUILD)/netlist/cells.spice: $(NETLISTS)
	cat $^ > $@

# the drawn core's schematic for LVS: spice/ over the leaf netlists, without the estimated wire
# loads, which extraction gives on the drawn core
CORE_CELLS := doccii cmfb quad quadin servo
$(BUILD)/netlist/core.spice: spice/core.spice spice/coa.spice $(CORE_CELLS:%=$(BUILD)/netlist/%.spice)
	cat $(CORE_CELLS:%=$(BUILD)/netlist/%.spice) spice/coa.spice spice/core.spice | grep -v '^Cwire' > $@

netlist: check-schematics $(BUILD)/netlist/cells.spice $(BUILD)/netlist/core.spice

# MODEL
# the Verilog-A model, compiled with OpenVAF for ngspice's OSDI interface
MODEL := $(BUILD)/model/roscoa.osdi
$(MODEL): model/roscoa.va
	mkdir -p $(BUILD)/model
	openvaf model/roscoa.va -o $@ > $(BUILD)/model/openvaf.log 2>&1 || { cat $(BUILD)/model/openvaf.log; exit 1; }

model: $(MODEL)

# LAYOUT
# layout/core.tcl draws the core in Magic with the kit's device generators and writes its GDS
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
$(BUILD)/layout/core.gds: $(filter-out layout/extract.tcl,$(wildcard layout/*.tcl)) spice/core.spice
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl > core.log 2>&1 \
	  || { tail -20 core.log; exit 1; }
	test -s $@

# the flat extracted core, each device's fingers merged, which the benches simulate
$(BUILD)/layout/core_ext.spice: $(BUILD)/layout/core.gds layout/extract.tcl
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl > extract.log 2>&1 \
	  || { tail -20 extract.log; exit 1; }
	grep -q '^X' $@

layout: $(BUILD)/layout/core.gds $(BUILD)/layout/core_ext.spice

# the picture of the drawn core in doc/, through KLayout's Python module and the kit's colours
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
layout-png: $(BUILD)/layout/core.gds
	$(PYTHON_KLAYOUT) tools/plot_layout.py $< doc/core_layout.png $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# WIRE LOADS
# The core's schematic carries the estimated wire loads of the drawn core: tools/wireloads.py writes
# them from the extraction into spice/core.spice, spice/coa.spice, cells/servo.cir and the
# doccii and cmfb schematics, and they are committed. make wireloads rewrites them after a change
# to the layout; make check-wireloads fails while they differ from what the layout gives.
WIRE_FILES := spice/core.spice spice/coa.spice cells/servo.cir cells/doccii.sch cells/cmfb.sch

wireloads: layout
	$(PYTHON) tools/wireloads.py $(BUILD)/layout/core_ext.spice layout/core.tcl
	$(MAKE) schematics

check-wireloads: layout
	rm -rf $(BUILD)/wirecheck && mkdir -p $(BUILD)/wirecheck/spice $(BUILD)/wirecheck/cells
	for file in $(WIRE_FILES); do cp $$file $(BUILD)/wirecheck/$$file; done
	$(PYTHON) tools/wireloads.py $(BUILD)/layout/core_ext.spice layout/core.tcl --root $(BUILD)/wirecheck
	for file in $(WIRE_FILES); do \
	  cmp -s $$file $(BUILD)/wirecheck/$$file || { echo "$$file: wire loads stale: run make wireloads"; exit 1; }; done

# SIMULATION
# the osc bench at tt through the sign-off tool's designing command, then the datasheet plots
sim: netlist
	signoff sim signoff/roscoa.toml osc --corner tt || true
	$(PYTHON) tools/plot_osc.py $(BUILD)/signoff/roscoa.sim.osc/spec/osc/tt/mid.txt doc/osc_tt.png \
	  "osc bench, tt, VTUNE = 1.0 V, extracted core (make sim)" doc/startup_tt.png \
	  "Start-up from EN, osc bench, tt, VTUNE = 1.0 V, extracted core (make sim)"

# CROSSINGS
# Each block bench once at the crossings that the specification's ranges allow, outside CI:
# slow and cold at the high supply, fast and hot at the low supply, and slow transistors with
# low passives and fast transistors with high passives (corners of their own in build/). Then
# the whole IP at six tuning voltages between the band ends at the four passive crossings of
# signoff/crossings.toml, whose ends bench CI runs.
BLOCK_BENCHES := quad coa tune agc outbuf
CROSSINGS     := $(BUILD)/crossings
PASSIVE_CROSSINGS := ss_cold_low_rc ss_hot_low_rc ff_cold_high_rc ff_hot_high_rc

$(CROSSINGS)/crossings.toml:
	mkdir -p $(CROSSINGS)
	printf '%s\n' 'include = "signoff/roscoa.toml"' \
	  '[[corner]]' 'name = "ss_cold_low_rc"' 'process = "ss"' 'vdd = 1.71' 'temp = -20' 'res = "low"' 'cap = "low"' \
	  '[[corner]]' 'name = "ff_hot_high_rc"' 'process = "ff"' 'vdd = 1.89' 'temp = 85' 'res = "high"' 'cap = "high"' > $@

$(CROSSINGS)/sweep.toml:
	mkdir -p $(CROSSINGS)
	printf '%s\n' 'include = "signoff/crossings.toml"' '[[bench]]' 'name = "sweep"' 'deck = "benches/sweep.sp"' \
	  'post = "for point in 0.5 0.6 0.8 1.0 1.2 1.4; do tag=v$$(echo $$point | tr . p); { python3 measure/sine.py $$SIGNOFF_DIR/sweep$$point.txt --stop 100e-6 --cycles 10 --spread-cycles 10 || echo amp_mv = nan; } | sed s/^/$${tag}_/; done"' > $@

crossings: netlist layout $(CROSSINGS)/crossings.toml $(CROSSINGS)/sweep.toml
	signoff validate $(CROSSINGS)/crossings.toml
	signoff validate $(CROSSINGS)/sweep.toml
	for corner in $(PASSIVE_CROSSINGS); do \
	  signoff sim $(CROSSINGS)/sweep.toml sweep --corner $$corner --out $(CROSSINGS)/sweep_$$corner \
	    > $(CROSSINGS)/sweep_$$corner.log 2>&1 & \
	done; wait
	-signoff sim signoff/roscoa.toml $(BLOCK_BENCHES) --corner ss_cold --at vdd=1.89 --out $(CROSSINGS)/ss_cold_1v89 > $(CROSSINGS)/ss_cold_1v89.log 2>&1
	-signoff sim signoff/roscoa.toml $(BLOCK_BENCHES) --corner ff_hot --at vdd=1.71 --out $(CROSSINGS)/ff_hot_1v71 > $(CROSSINGS)/ff_hot_1v71.log 2>&1
	-signoff sim $(CROSSINGS)/crossings.toml $(BLOCK_BENCHES) --corner ss_cold_low_rc --out $(CROSSINGS)/ss_cold_low_rc > $(CROSSINGS)/ss_cold_low_rc.log 2>&1
	-signoff sim $(CROSSINGS)/crossings.toml $(BLOCK_BENCHES) --corner ff_hot_high_rc --out $(CROSSINGS)/ff_hot_high_rc > $(CROSSINGS)/ff_hot_high_rc.log 2>&1
	cat $(CROSSINGS)/*.log

# RECORDS
# Too long for CI: the model bench at every corner, then the Verilog-A model it fitted runs the
# tuning curve (0.4 to 1.6 V in 50 mV steps, every corner) and 2 ms spectra at tt. The tables
# and pictures land in doc/ and are committed with the run that made them.
RECORD_CORNERS := tt ss_cold ff_hot ss_hot ff_cold
RECORDS        := $(BUILD)/records

records: netlist model layout
	rm -rf $(RECORDS) && mkdir -p $(RECORDS)
	for corner in $(RECORD_CORNERS); do \
	  signoff sim signoff/roscoa.toml model --corner $$corner --out $(RECORDS)/fit_$$corner \
	    > $(RECORDS)/fit_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) tools/records.py $(RECORDS) doc

# TESTS AND SIGN-OFF
pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist model layout
	status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: netlist check-wireloads pytest signoff pending

clean:
	rm -rf $(BUILD)
