# ----------------------------------------------------------------------------
# Makefile    build, benches and tests of the 4 GHz sampling-clock PLL
# ----------------------------------------------------------------------------

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS   := $(basename $(notdir $(wildcard xschem/pll_*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(BLOCKS)))

.PHONY: all setup schematics netlist loop test signoff clean

all: netlist

# ============================================================================
# Python packages
# ============================================================================

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# ============================================================================
# Schematics
# ============================================================================

# Rewrites the generated xschem/pll_*.sch and .sym from xschem/generate/.
schematics:
	@for script in $(filter-out __init__ sheet,$(basename $(notdir $(wildcard xschem/generate/*.py)))); do \
	    echo "xschem/generate/$$script.py"; $(PYTHON) -m xschem.generate.$$script || exit 1; done

# ============================================================================
# Netlists
# ============================================================================

# xschem exits 1 without a netlist when HOME has no .xschem folder, so it
# gets a private one, and runs one schematic at a time.
netlist: $(NETLISTS)

build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o build $< > build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; cat build/$*.xschem.log; exit 1; }

.NOTPARALLEL: netlist

# ============================================================================
# Main job, tests and sign-off
# ============================================================================

loop: setup netlist
	signoff sim signoff/pll.toml loop --corner tt

test: setup netlist
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

signoff: setup netlist
	signoff run signoff/pll.toml

clean:
	rm -rf build
