CELLS := sample_switch cdac comparator ready_detector
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LOGIC := build/logic/sar_logic.spice
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
PYTHON_EXE ?= python3
export TMPDIR ?= /tmp

# glibc backs each ngspice heap with transparent huge pages. A converter run keeps about 1.4 GB
# of per-transistor model copies, and with small pages it took 7 to 10% more CPU time. The
# waveforms are the same byte for byte.
export GLIBC_TUNABLES ?= glibc.malloc.hugetlb=1

.PHONY: all netlists logic layouts sim test check clean crossings

all: netlists logic layouts

# LAYOUT
# Each cell's Magic script draws it from the kit's device generators and
# writes CELL.gds into the folder that it runs in.
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

layouts: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null >$*.log 2>&1
	test -s $@

doc/layout_%.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $(LYP) $@

netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch cells/%.sym cells/xschemrc scripts/xschem_netlist.sh
	scripts/xschem_netlist.sh $< $@

# LOGIC
# The stock OpenROAD flow places and routes the logic once, and every
# converter bench simulates its final netlist with the nets' extracted
# capacitance. The flow bench times this same run.
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := build/flow/orfs
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/sar_logic/base
FLOW_INPUTS := rtl/sar_logic.sv flow/config.mk flow/constraint.sdc flow/strobe_drivers.tcl

logic: $(LOGIC)

# A stale run would leave the flow's make nothing to do, and the flow's make
# must not inherit this one's flags and command-line variables.
$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef &: $(FLOW_INPUTS)
	rm -rf $(FLOW_WORK)
	mkdir -p build/flow
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL NUM_CORES=2 make -C $(FLOW_HOME) \
	    DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) \
	    > build/flow/flow.log 2>&1 || { tail -n 30 build/flow/flow.log; exit 1; }
	test -s $(FLOW_RESULTS)/6_final.v && test -s $(FLOW_RESULTS)/6_final.spef

build/logic/sar_logic.json build/logic/sar_logic_rtl.json &: rtl/sar_logic.sv $(FLOW_RESULTS)/6_final.v scripts/read_logic.tcl
	mkdir -p build/logic
	FINAL_NETLIST=$(FLOW_RESULTS)/6_final.v yosys -q -c scripts/read_logic.tcl

$(LOGIC): build/logic/sar_logic.json build/logic/sar_logic_rtl.json $(FLOW_RESULTS)/6_final.spef scripts/logic_netlist.py
	$(PYTHON) scripts/logic_netlist.py build/logic/sar_logic.json build/logic/sar_logic_rtl.json \
	    $(FLOW_RESULTS)/6_final.spef $@

# SIMULATION AND CHECKS
sim: all
	signoff sim signoff/bukrin.toml levels --corner tt

test: all logic-test
	$(PYTHON) -m pytest -q tests

# The converter benches start up to two converter runs each, about 1.4 GB apiece. Six jobs
# hold at most ten runs while the four accuracy corners run, and keep the eight cores busy
# once the plain decks follow them, one run a job.
CHECK_JOBS := 8
CONVERTER_JOBS := 6

check: test
	@for config in $(SIGNOFF_CONFIGS); do \
	    jobs=$(CHECK_JOBS); \
	    if [ $$config = signoff/bukrin.toml ]; then jobs=$(CONVERTER_JOBS); fi; \
	    signoff run -j $$jobs $$config || exit 1; \
	done

clean:
	rm -rf build

# LOGIC BENCH
.PHONY: logic-test
logic-test: rtl/sar_logic.sv tests/logic/sar_logic_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/sar_logic_tb.vvp tests/logic/sar_logic_tb.sv rtl/sar_logic.sv
	vvp -n build/logic/sar_logic_tb.vvp

# COMPARATOR AND READY DETECTOR
.PHONY: comparator-sim
comparator-sim: build/xschem/comparator.spice build/xschem/ready_detector.spice
	signoff sim signoff/bukrin.toml comparator_timing noise --corner tt,ss_cold,ss_hot,ff_hot -j 2
	signoff sim signoff/bukrin.toml offset --corner tt --samples 30 -j 2

# POWER BREAKDOWN
# Each block on its own supply over whole periods at tt, at 4.0 MS/s and at 2.0 MS/s.
.PHONY: power-breakdown
power-breakdown: all
	signoff sim signoff/bukrin.toml power_breakdown --corner tt

# MODEL NOISE SWEEP
# The model's SNDR at ss_hot with the comparator noise set in place of the .noise estimate.
.PHONY: model-noise
model-noise: all
	@for noise in 0.35e-3 0.44e-3 0.5e-3; do \
	    echo "comparator noise $$noise V"; \
	    BUKRIN_COMPARATOR_NOISE_V=$$noise signoff sim signoff/bukrin.toml model --corner ss_hot || exit 1; \
	done

# OFFSET PATH
# The mid-scale transition of the converter with mismatch seed 1 at tt against the model's, whose
# offsets come from the offset and weights decks drawn in the converter's order (the model bench
# with BUKRIN_OFFSET_PATH=1).
.PHONY: model-offset
model-offset: all
	BUKRIN_OFFSET_PATH=1 signoff sim signoff/bukrin.toml model --corner tt --out build/model-offset
	grep -E '^offset_path_' build/model-offset/spec/model/tt/command.log

# LINEARITY
# DNL and INL over every code of the model with the DAC weights of 30 fixed-seed mismatch
# samples at tt, the dac_weights bench's samples, and their plot for the datasheet.
.PHONY: linearity
linearity: all
	signoff sim signoff/bukrin.toml dac_weights --corner tt --samples 30 -j 2 --out build/linearity
	$(PYTHON) scripts/linearity.py build/linearity/spec/dac_weights doc/linearity_tt.png

# CROSSINGS
# Each block's shortest bench at the crossings of the ranges, outside CI. The
# logs go to build/crossings and their figures to doc/crossings.rst.
CROSSING_CORNERS := ss_cold,fast_hot_low,ss_passives_low,ff_passives_high
CROSSING_BENCHES := switch dac_step dac_weights comparator_timing noise logic_gates odd_code

crossings: all
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim crossings/bukrin.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 2 \
	        > build/crossings/$$bench.log 2>&1 || echo "crossings: $$bench failed" >> build/crossings/failed; \
	done
	cat build/crossings/*.log

# STALLED CONVERSION
# A copy of the project with CLKC held low through one counted conversion of the accuracy
# sequence; the bench must count 31 completed conversions. The whole bench runs, about 50
# minutes at tt on three cores.
STALL := build/stall

.PHONY: completed-stall
completed-stall:
	rm -rf $(STALL) && mkdir -p $(STALL)
	git ls-files --cached --others --exclude-standard -z | xargs -0 cp --parents -t $(STALL)
	cd $(STALL) && patch -p1 < tests/faults/clkc_stall.patch
	$(MAKE) -C $(STALL) all
	cd $(STALL) && signoff sim signoff/bukrin.toml accuracy --corner tt > accuracy.log 2>&1 || true
	grep -E '^completed = 31$$' $(STALL)/build/signoff/bukrin.sim.accuracy/spec/accuracy/tt/command.log || \
	    { echo "completed-stall: the stalled run did not count 31 conversions" >&2; exit 1; }

# RESULTS TABLES
# After a CI run: make tables RUN='the whole `.ci/run` of commit 1234567 on a clean clone (45 minutes on 8 cores)'
# The converter's configuration goes first, since the datasheet's main characteristics come from
# its values. RUN reaches the shell through the environment, so its backquotes are never run.
TABLE_CONFIGS := signoff/bukrin.toml $(filter-out signoff/bukrin.toml,$(sort $(SIGNOFF_CONFIGS)))
TABLE_PAIRS := $(foreach config,$(TABLE_CONFIGS),$(config) build/signoff/$(basename $(notdir $(config)))/spec/values.csv)

.PHONY: tables
tables:
	@test -n "$$RUN" || { echo "tables: name the run that wrote the values, RUN='...'" >&2; exit 1; }
	$(PYTHON) scripts/results_table.py --main doc/datasheet.rst "$$(printf '%s' "$$RUN" | sed 's/`/``/g')" $(TABLE_PAIRS)
	$(PYTHON) scripts/results_table.py README.md "$$RUN" $(TABLE_PAIRS)
