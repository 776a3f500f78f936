PYTHON ?= python3
JOBS ?= 2
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SIGNOFF_CONFIG = signoff/comparator.toml

schematics := $(wildcard xschem/*.sch)
netlists := $(patsubst xschem/%.sch,build/schematic/%.spice,$(schematics))

.PHONY: all layouts netlists signoff test sizing clean

all: signoff

layouts:
	$(PYTHON) -m katrim.build --jobs $(JOBS)

netlists: $(netlists)

# xschem in batch needs an existing ~/.xschem folder, and runs that
# start together need the undo buffer in memory.
build/schematic/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $< > build/schematic/$*.xschem.txt 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

signoff: layouts netlists
	signoff run $(SIGNOFF_CONFIG)

test: layouts netlists
	$(PYTHON) -m pytest -q tests

# The sizing study rewrites doc/sizing.md and katrim/sizing_result.toml, which are committed.
sizing:
	$(PYTHON) -m katrim.sizing --jobs $(JOBS)

clean:
	rm -rf build
