# weirtrim build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_BENCHES := $(wildcard benches/blocks/*_tb.sp)

.PHONY: all netlists check-netlists test mutants layout sim check headroom blocks crossings variants clean

all: netlists

# generated netlists
netlists:
	$(PYTHON) tools/gen_r1_ladder.py cells/r1_ladder.spice
	$(PYTHON) tools/gen_headroom.py benches/blocks/ccii_headroom.sp
	$(PYTHON) tests/cases/make_cases.py
	$(PYTHON) tests/mutants/make_mutants.py

check-netlists:
	@rm -rf build/generated && mkdir -p build/generated
	$(PYTHON) tools/gen_r1_ladder.py build/generated/r1_ladder.spice
	diff -u cells/r1_ladder.spice build/generated/r1_ladder.spice
	$(PYTHON) tools/gen_headroom.py build/generated/ccii_headroom.sp
	diff -u benches/blocks/ccii_headroom.sp build/generated/ccii_headroom.sp
	$(PYTHON) tests/cases/make_cases.py build/generated/cases
	diff -r -x '*.py' -x '*.md' -x __pycache__ tests/cases build/generated/cases
	$(PYTHON) tests/mutants/make_mutants.py build/generated/mutants
	diff -r -x '*.py' -x __pycache__ tests/mutants build/generated/mutants
	@echo "check-netlists: generated netlists match their generators"

# project tests
test:
	$(PYTHON) -m pytest -v tests

# measurement mutants, each applied to a copy
mutants:
	$(PYTHON) tools/run_mutants.py

# clock bench at typical
sim:
	signoff sim signoff/weirtrim.toml clock --corner tt

# conveyor headroom at ss_cold
headroom:
	tools/ngrun benches/blocks/ccii_headroom.sp --corner ss_cold --dir run/headroom_ss_cold

# block benches at typical
blocks:
	@for deck in $(BLOCK_BENCHES); do tools/ngrun $$deck --corner tt || exit 1; done

# enable variants on the whole macro at ss_cold and ff_hot, recorded in the document Start-up variants
variants:
	$(PYTHON) tools/enable_variants.py ss_cold ff_hot

# each block's shortest bench at the crossings of the specification's ranges, recorded in the document Block benches at the crossings
CROSSING_BENCHES := bias_tb enable_tb vmid_buf_tb ccii_n_tb ccii_p_tb comparator_tb amp_loop_tb r1_ladder_tb
crossings:
	@for corner in ss_cold_high_supply ff_hot_low_supply ff_rc_high ss_rc_low; do \
	  for bench in $(CROSSING_BENCHES); do \
	    tools/ngrun benches/blocks/$$bench.sp --corner $$corner --dir run/crossings/$${bench}_$$corner > /dev/null \
	      && echo "crossings: $$bench at $$corner ran" || echo "crossings: $$bench at $$corner FAILED"; \
	  done; \
	done

# whole check, as CI runs it
check: check-netlists test mutants layout
	@for config in $(CONFIGS); do echo "check: signoff run $$config"; signoff run $$config || exit 1; done

# drawn core, and the netlist that its LVS reads: the four cells in one file
layout:
	@mkdir -p build/gds build/lvs
	$${PYTHON_EXE:-$(PYTHON)} layout/osc_core.py build/gds/osc_core.gds
	cat cells/osc_core.spice cells/ccii_n.spice cells/ccii_p.spice cells/r1_ladder.spice > build/lvs/osc_core.spice

clean:
	rm -rf build run spec

# Monte Carlo trim yield from the model at every process corner, 1.8 V and 27 C, recorded in the document Trim yield
.PHONY: yield
yield:
	$(PYTHON) tools/trim_yield.py

# trim logic: reset test and search bench in Icarus, against the model's table at typical
.PHONY: logic flow
logic:
	signoff sim signoff/weirtrim.toml trimlogic -j 2 --out build/signoff/logic

# trim logic through the stock OpenROAD flow, slack and violations
flow:
	flow/run_flow.sh
