# Inspilo build, demo and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

PYTHON ?= python3
LEAVES := exccii tdac cfilt vmid iout
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LAYOUTS := cfilt exccii tdac
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all setup netlists layout model extracted model-records datasheet schematic-png junctions demo drift inversion crossings test test-trim signoff schematics clean

all: netlists

netlists: $(NETLISTS)
	@$(PYTHON) scripts/check_netlist.py spice/inspilo.spice

# xschem needs a user folder of its own, kept in build/ so that an unset HOME writes nothing
# outside the tree, and runs started together must keep their undo buffer in memory
XSCHEM_HOME := $(CURDIR)/build/xschem_home

build/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build "$(XSCHEM_HOME)/.xschem"
	@echo "netlisting $<"
	@cd xschem && HOME="$(XSCHEM_HOME)" xschem --rcfile xschemrc -n -s -q -x -o ../build \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $*.sch >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }
	@$(PYTHON) scripts/check_netlist.py $@

# drawn blocks, from the Magic scripts under layout/
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@echo "drawing $*"
	@$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -n 20 build/layout/$*.log >&2; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for $*" >&2; exit 1; }

# the Verilog-A model, compiled for ngspice by OpenVAF
model: build/inspilo.osdi

build/inspilo.osdi: model/inspilo.va
	@mkdir -p build
	@echo "compiling $<"
	@openvaf $< -o $@ > build/inspilo.osdi.log 2>&1 || { cat build/inspilo.osdi.log >&2; exit 1; }

# drawn blocks extracted by the sign-off, capacitance only, for runs outside it
extracted: netlists layout
	@mkdir -p build/extracted
	@for cell in $(LAYOUTS); do signoff extract signoff/$$cell.toml --to build/extracted || exit 1; done

# records too long for CI, on the model: the trim over every code, and f0 against temperature
model-records: setup extracted model
	$(PYTHON) scripts/model_records.py

# datasheet plots: the extracted core, and the model records made before
datasheet: setup extracted
	$(PYTHON) scripts/datasheet_plots.py
	$(PYTHON) scripts/model_plots.py

# picture of the exccii schematic, printed by xschem on a virtual display (Debian xvfb, xauth)
schematic-png:
	scripts/schematic_png.sh exccii

# Python packages the scripts and tests import
setup:
	$(PYTHON) -m pip install -q numpy pytest matplotlib
	$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install -q klayout

# regenerate the schematics that scripts type out
schematics:
	$(PYTHON) xschem/gen/iout.py xschem/iout.sch

demo: setup netlists
	$(PYTHON) scripts/demo.py

# f0 of the 27 C code at -40, 27 and 85 C, on the extracted core
drift: setup extracted
	$(PYTHON) scripts/drift.py

# inversion level of the exccii followers and sensing lines, into doc/inversion.md
inversion: netlists
	$(PYTHON) scripts/inversion.py

# block benches at the crossings, outside CI, into doc/crossings.md
crossings: setup netlists layout
	$(PYTHON) scripts/crossings.py

test-trim:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout model
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

junctions: netlists
	$(PYTHON) scripts/check_junctions.py

test: setup netlists layout model junctions test-trim signoff

clean:
	rm -rf build
