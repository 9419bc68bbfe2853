# ----------------------------------------------------------------------------
# Makefile    build, benches and tests of the 4 GHz sampling-clock PLL
# ----------------------------------------------------------------------------

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS   := $(basename $(notdir $(wildcard xschem/pll_*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(BLOCKS)))

.PHONY: all setup netlist loop test signoff crossings trim_study bench_check line_study clean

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
# Layout
# ============================================================================

.PHONY: layout

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic runs in build/gds, so its files stay out of the tree. It exits 0
# when the script fails, so the GDS is removed first and checked after.
layout: build/gds/pll_vco_bank.gds

build/gds/pll_vco_bank.gds: layout/pll_vco_bank.tcl
	@mkdir -p build/gds
	@rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< \
	    < /dev/null > pll_vco_bank.magic.log 2>&1
	@test -s $@ || { cat build/gds/pll_vco_bank.magic.log; exit 1; }

# ============================================================================
# Main job, tests and sign-off
# ============================================================================

loop: setup netlist layout
	signoff sim signoff/pll.toml loop --corner tt

test: setup netlist
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

signoff: setup netlist layout
	signoff run signoff/pll.toml

# ============================================================================
# Crossing runs, outside CI
# ============================================================================

CROSSINGS := ss_cap_low ff_cap_high

# One run at a time, since each bench starts its own ngspice processes. A
# failed run or missed row is logged and the rest still run, then the target
# fails.
# The lock band's trim for a coil of Q 9, 11 and 13 at the five corners, with
# the range of pll_bias, and the range step in lock at ss_cold and ff_hot;
# outside CI, recorded in the datasheet (about 110 CPU-minutes).
trim_study: setup netlist layout
	signoff sim benches/trim_study.toml trim -j 5 --out build/trim_study > build/trim_study.log 2>&1; \
	status=$$?; tail -n 3 build/trim_study.log; exit $$status

# Every cheaper measurement of the vco, model and loop benches against the
# full run it replaces, at the five corners; outside CI, recorded in the
# datasheet.
# PARTS=window,trim runs only those parts, into build/bench_check_PARTS.
CHECK_OUT = build/bench_check$(if $(PARTS),_$(subst $(comma),_,$(PARTS)))
comma := ,
bench_check: setup netlist layout
	BENCH_CHECK_PARTS="$(PARTS)" signoff sim benches/bench_check.toml check -j 5 --out $(CHECK_OUT) > $(CHECK_OUT).log 2>&1; \
	status=$$?; grep -h "DIFFERS\|misses\|failed" $(CHECK_OUT)/spec/check/*/command.log; tail -n 3 $(CHECK_OUT).log; \
	exit $$status

# The bank's switch lines with their resistance against the capacitance-only
# extraction at ss; outside CI, recorded in the datasheet.
line_study: setup netlist layout
	signoff sim benches/line_study.toml lines --out build/line_study > build/line_study.log 2>&1; \
	status=$$?; tail -n 3 build/line_study.log; exit $$status

crossings: setup netlist layout
	@mkdir -p build/crossings
	@status=0; \
	for corner in $(CROSSINGS); do \
	    echo "vco at $$corner"; \
	    VCO_BENCH_WORKERS=4 signoff sim benches/crossings.toml vco --corner $$corner \
	        --out build/crossings/vco-$$corner > build/crossings/vco-$$corner.log 2>&1 || status=1; \
	    tail -n 1 build/crossings/vco-$$corner.log; \
	done; \
	echo "duty, nominal devices"; \
	signoff sim benches/crossings.toml duty -j 2 \
	    --out build/crossings/duty > build/crossings/duty.log 2>&1 || status=1; \
	tail -n 1 build/crossings/duty.log; \
	echo "pump"; \
	signoff sim benches/crossings.toml pump -j 1 \
	    --out build/crossings/pump > build/crossings/pump.log 2>&1 || status=1; \
	tail -n 1 build/crossings/pump.log; \
	for bench in model loop; do \
	    for corner in $(CROSSINGS); do \
	        echo "$$bench at $$corner"; \
	        VCO_BENCH_WORKERS=2 signoff sim benches/crossings.toml $$bench --corner $$corner \
	            --out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.log 2>&1 || status=1; \
	        tail -n 1 build/crossings/$$bench-$$corner.log; \
	    done; \
	done; \
	exit $$status

# ============================================================================
# Logic
# ============================================================================

.PHONY: rtl rtl-lint reset-test

RTL       := $(sort $(wildcard rtl/*.sv))
RTL_BUILD := build/rtl
SYNTH     := read_slang $(RTL) --top pll_ctrl; synth -top pll_ctrl; check -nolatches; \
             tee -o $(RTL_BUILD)/stat.txt stat; flatten; opt_clean; write_json $(RTL_BUILD)/pll_ctrl.json

# Synthesis check. read_slang reports no latch and check ignores an output
# that nothing drives, so check -nolatches and check_outputs.py cover them.
rtl: $(RTL) rtl/check_outputs.py
	@mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/yosys.log -p '$(SYNTH)' > /dev/null
	@! grep -E '^Warning: .*(latch|driver|undriven|logic loop)' $(RTL_BUILD)/yosys.log
	@! grep -E '_DLATCH|\$$dlatch' $(RTL_BUILD)/stat.txt
	@$(PYTHON) rtl/check_outputs.py $(RTL_BUILD)/pll_ctrl.json pll_ctrl
	@grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/stat.txt | tail -n 1

rtl-lint: $(RTL)
	verilator --lint-only -Wall --top-module pll_ctrl $(RTL)

reset-test: $(RTL) tb/reset/pll_ctrl_reset_tb.sv
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -s pll_ctrl_reset_tb -o $(RTL_BUILD)/reset.vvp \
	    $(RTL) tb/reset/pll_ctrl_reset_tb.sv
	vvp -n $(RTL_BUILD)/reset.vvp

# ============================================================================
# Logic bench
# ============================================================================

.PHONY: logic logic-tables

RUN_COMMAND ?= signoff run signoff/pll.toml
RUN_COMMIT  ?= $(shell git rev-parse --short HEAD)

# The cocotb bench of pll_ctrl against the analog model, one simulator.
logic: setup
	$(PYTHON) tb/cocotb/run.py

# Tables of the model from the vco, model and window benches of a sign-off
# run, named by RUN_COMMAND and RUN_COMMIT (the run's, not the checkout's if they
# differ). RUN takes a whole run's folder, signoff sim folders, or a folder
# above them; signoff sim folders need their own RUN_COMMAND
# (make logic-tables RUN=build/signoff/pll RUN_COMMIT=abc1234).
logic-tables:
ifndef RUN
	$(error give RUN, the sign-off run's folder)
endif
	$(PYTHON) -m model.logic_tables $(RUN) --command "$(RUN_COMMAND)" --commit $(RUN_COMMIT)

clean:
	rm -rf build
