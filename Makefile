# Inspilo build, demo and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

PYTHON ?= python3
LEAVES := exccii tdac cfilt vmid iout
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup netlists junctions demo drift test test-trim signoff schematics clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a user folder, and runs started together must keep their undo buffer in memory
build/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build "$(HOME)/.xschem"
	@echo "netlisting $<"
	@cd xschem && xschem --rcfile xschemrc -n -s -q -x -o ../build \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $*.sch >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }
	@$(PYTHON) scripts/check_netlist.py $@

# Python packages the scripts and tests import
setup:
	$(PYTHON) -m pip install -q numpy scipy pytest matplotlib

# regenerate the schematics that scripts type out
schematics:
	$(PYTHON) xschem/gen/tdac.py xschem/tdac.sch
	$(PYTHON) xschem/gen/iout.py xschem/iout.sch

demo: setup netlists
	$(PYTHON) scripts/demo.py

# f0 of the 27 C code at -40, 27 and 85 C
drift: setup netlists
	$(PYTHON) scripts/drift.py

test-trim:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

junctions: netlists
	$(PYTHON) scripts/check_junctions.py

test: setup netlists junctions test-trim signoff

clean:
	rm -rf build
