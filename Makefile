PYTHON ?= python3
JOBS ?= 2
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SIGNOFF_CONFIG = signoff/comparator.toml

schematics := $(wildcard xschem/*.sch)
netlists := $(patsubst xschem/%.sch,build/schematic/%.spice,$(schematics))
cells = $(shell $(PYTHON) -c 'from katrim.cells import TEST_CELLS; print(*TEST_CELLS)')
banks = caparray_l0p5 caparray_l0p74 caparray_l1p525
bank_cell = caparray_l1p525

.PHONY: all layouts netlists comparator benches prelayout noise-figures tau-figures trim-figures mc signoff checks rings ratios test test-slow test-other sizing clean

all: checks signoff

layouts:
	$(PYTHON) -m katrim.build --jobs $(JOBS)

netlists: $(netlists) comparator

# The comparator and its stages are netlisted for simulation, with the
# diffusion areas of the kit's symbols, which netgen leaves out of LVS.
# The symbols under xschem/ are found through the library path.
comparator_sources = $(wildcard xschem/comparator/*.sch xschem/comparator/*.sym) xschem/$(bank_cell).sch xschem/$(bank_cell).sym
xschem_batch = xschem -n -s -q -x --rcfile $(XSCHEMRC)
library_path = append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem

comparator: build/schematic/comparator.spice

build/schematic/comparator.spice: $(comparator_sources)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(xschem_batch) --tcl 'set top_is_subckt 1; set undo_type memory; $(library_path)' \
	  -o $(CURDIR)/$(@D) -N $(@F) xschem/comparator/comparator.sch > build/schematic/comparator.xschem.txt 2>&1
	@grep -q '^\.subckt comparator ' $@ || { echo "xschem wrote no subcircuit for comparator"; exit 1; }

# The testbenches are netlisted into build/benches/, and sign-off holds
# the committed decks in benches/ equal to them. Each deck keeps only the
# top level, since sign-off supplies the comparator, and its first line,
# which ngspice reads as the title, names the source in place of xschem's
# absolute path.
bench_decks = $(patsubst xschem/benches/%.sch,build/benches/%.spice,$(wildcard xschem/benches/*.sch))

benches: $(bench_decks)

build/benches/%.spice: xschem/benches/%.sch xschem/comparator/comparator.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(xschem_batch) --tcl 'set undo_type memory; $(library_path)' \
	  -o $(CURDIR)/$(@D) -N $(@F) $< > build/benches/$*.xschem.txt 2>&1
	@grep -q '^\.control' $@ || { echo "xschem wrote no control block for $*"; exit 1; }
	@grep -q '^\*\*\.ends$$' $@ || { echo "xschem wrote no end of the top level for $*"; exit 1; }
	sed -i -n -e '1s|.*|* $* bench of the comparator, netlisted by xschem from $<|' -e '1,/^\*\*\.ends$$/p' $@
	echo '.end' >> $@

# The pre-layout netlist places the extracted capacitor array in each
# trim bank, which the schematic cannot show. Every bench runs on it
# until the comparator is laid out.
prelayout: layouts netlists
	signoff extract $(SIGNOFF_CONFIG) $(bank_cell)
	$(PYTHON) -m katrim.prelayout build/schematic/comparator.spice build/extracted/$(bank_cell).spice \
	  build/prelayout/comparator.spice

# The noise bench at every corner and the power bench at the typical one,
# whose figures katrim.noise gathers into doc/noise_runs.json for the
# benches manual.
noise-figures: prelayout benches
	signoff sim $(SIGNOFF_CONFIG) noise --schematic -j $(JOBS) --out build/noise/signoff
	signoff sim $(SIGNOFF_CONFIG) power --schematic --corner tt --out build/noise/power
	$(PYTHON) -m katrim.noise --collect build/noise/signoff/spec/noise --power build/noise/power/spec/power/tt/run.log

# The tau bench at every corner, whose sweeps katrim.tau gathers into
# doc/tau_runs.json and draws into doc/tau_curves.svg for the benches
# manual.
tau-figures: prelayout benches
	signoff sim $(SIGNOFF_CONFIG) tau --schematic -j $(JOBS) --out build/tau/signoff
	$(PYTHON) -m katrim.tau --collect build/tau/signoff/spec/tau
	$(PYTHON) -m katrim.tau --plot doc/tau_curves.svg

# The trim bench at every corner, whose transfers katrim.trim gathers
# into doc/trim_runs.json for the benches manual.
trim-figures: prelayout benches
	signoff sim $(SIGNOFF_CONFIG) trim --schematic -j $(JOBS) --out build/trim/signoff
	$(PYTHON) -m katrim.trim --collect build/trim/signoff/spec/trim

# The calib bench on SAMPLES mismatch samples at every corner, outside
# CI, written by katrim.mc into doc/mc_runs.json, doc/monte_carlo.md and
# doc/mc_histograms.svg with the time the runs took.
SAMPLES ?= 500
all_corners = tt,ss_hot,ss_cold,ff_hot,ff_cold

# signoff sim exits non-zero while a row that it runs, residual here, has
# no figure yet, so the collector judges every run itself.
mc: prelayout benches
	@start=$$(date +%s); \
	signoff sim $(SIGNOFF_CONFIG) calib --schematic --corner $(all_corners) --samples $(SAMPLES) -j $(JOBS) \
	  --out build/mc/signoff; \
	end=$$(date +%s); \
	$(PYTHON) -m katrim.mc --collect build/mc/signoff/spec/calib --seconds $$((end - start)) --samples $(SAMPLES) \
	  --jobs $(JOBS)

# xschem in batch needs an existing ~/.xschem folder, and runs that
# start together need the undo buffer in memory.
build/schematic/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(xschem_batch) --tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $< > build/schematic/$*.xschem.txt 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

signoff: layouts netlists benches prelayout
	signoff run $(SIGNOFF_CONFIG)

# Every test cell has a guard ring, and its generator writes the device
# groups that the rule holds it to beside the GDS.
rings: layouts
	@status=0; for cell in $(cells); do \
	  $(PYTHON) -m katrim.checks.guard_ring_rule build/layout/$$cell.gds build/layout/$$cell.groups.toml \
	    || status=1; \
	done; exit $$status

# LVS does not see the finger capacitors, so their ratios and the bank's
# DNL are checked on the extracted netlists.
ratios: layouts netlists
	signoff extract $(SIGNOFF_CONFIG) $(banks)
	$(PYTHON) -m katrim.checks.capacitor_ratio $(banks:%=build/extracted/%.spice)
	$(PYTHON) -m katrim.checks.bank_dnl $(banks:%=build/extracted/%.spice)

checks: rings ratios

# The tests run as two pytest processes, each running ngspice on one
# thread, so that a 2-core machine takes them in about the time of the
# longer group. The cache is off because both would write it.
slow_tests = tests/test_sizing.py tests/test_offset.py tests/test_trim_unit.py
other_tests = $(filter-out $(slow_tests),$(wildcard tests/test_*.py))

test: layouts netlists prelayout
	$(MAKE) --no-print-directory -j2 test-slow test-other

test-slow:
	$(PYTHON) -m pytest -q -p no:cacheprovider $(slow_tests)

test-other:
	$(PYTHON) -m pytest -q -p no:cacheprovider $(other_tests)

# The sizing study rewrites doc/sizing.md and katrim/sizing_result.toml, which are committed.
sizing:
	$(PYTHON) -m katrim.sizing --jobs $(JOBS)

clean:
	rm -rf build
