CELLS   := ota ota_bias cmfb integrator comparator phasegen levelbuf
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS = $(CELLS:%=build/xschem/%.spice)

.PHONY: run build netlist layout picture rtl model tester logic flow test noise plots datasheet crossings range clean

# The conv_short bench at tt: short conversions of 0, +0.6 and -0.6 V and the short test
# mode on transistors, a line as each run ends and a table at the end
run: build
	@tclsh tools/conversions.tcl tt

build: netlist layout rtl model tester logic

# SCHEMATICS
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	@tools/step.sh $@ xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<

# LAYOUT
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/integrator.gds

build/layout/integrator.gds: layout/integrator.tcl
	@tools/step.sh $@ magic -dnull -noconsole -rcfile $(MAGICRC) $<

# The committed picture of the drawn core, made with KLayout's Python module
picture: doc/integrator_layout.png

doc/integrator_layout.png: build/layout/integrator.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $@

# LOGIC
RTL = rtl/sequencer.sv rtl/sequencer_cosim.sv

rtl: build/rtl/sequencer.vvp

# ngspice's ivlng loader runs this file inside d_cosim
build/rtl/sequencer.vvp: $(RTL)
	@mkdir -p build/rtl
	@tools/step.sh $@ iverilog -g2012 -Wall -Wno-timescale -s sequencer_cosim -o $@ $(RTL)

# TESTER
# The tester procedure drives the model in vvp through a pipe.
MODEL = rtl/sequencer.sv model/cicstep_model.sv

tester: build/tester/harness.vvp

build/tester/harness.vvp: tester/harness.sv $(MODEL)
	@mkdir -p build/tester
	@tools/step.sh $@ iverilog -g2012 -Wall -Wno-timescale -s harness -o $@ $^

# MODEL
model: build/model/agree.vvp build/model/inl

build/model/agree.vvp: $(MODEL) model/agree_tb.sv
	@mkdir -p build/model
	@tools/step.sh $@ iverilog -g2012 -Wall -Wno-timescale -s agree_tb -o $@ $^

# The INL search takes some 60,000 conversions at each corner, about 2 s a sweep when
# compiled by Verilator against 70 s in Icarus.
build/model/inl: $(MODEL) model/inl_measure.sv model/inl_tb.sv
	@mkdir -p build/model
	@tools/step.sh $@ verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module inl_tb \
	  --Mdir build/model/inl.obj -o ../inl $^
	@test -x $@

# LOGIC CHECKS
# The reset test and the bench around the model, run by benches/logic.tcl
logic: build/logic/reset.vvp build/logic/bench.vvp

build/logic/reset.vvp: benches/reset_tb.sv rtl/sequencer.sv
	@mkdir -p build/logic
	@tools/step.sh $@ iverilog -g2012 -Wall -Wno-timescale -s reset_tb -o $@ $^

build/logic/bench.vvp: benches/logic_tb.sv $(MODEL)
	@mkdir -p build/logic
	@tools/step.sh $@ iverilog -g2012 -Wall -Wno-timescale -s logic_tb -o $@ $^

# The stock OpenROAD flow on the sequencer, about 10 CPU minutes on two cores; signoff runs it as the flow bench
flow:
	tclsh flow/flow.tcl

# CHECKS
# signoff run on every configuration; each ends SIGNOFF OPEN at best while rows are pending
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

TESTS = $(wildcard tests/*.test)

test: build
	@for test in $(TESTS); do echo "== $$test"; tclsh $$test || exit 1; done
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# DATASHEET
# After a whole signoff run of the channel: the curves and the results tables of
# doc/datasheet.md. The plots need matplotlib (python3 -m pip install matplotlib).
RUN ?= the signoff run of this work tree
plots: build/model/inl
	python3 tools/plots.py build/signoff/cicstep/spec

datasheet: plots
	tclsh tools/datasheet.tcl "$(RUN)"

# NOISE
# An estimate from .noise at each corner, for the datasheet, outside CI
noise: build
	@for corner in tt ss_cold ss_hot ff_cold; do signoff sim signoff/cicstep.toml noise --corner $$corner | head -1; done

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, the short
# conversions at both ends of the input common-mode range at ss_cold and ff_cold, and the
# loading figures at the four corners, outside CI. The logs go to build/crossings/, the
# results are recorded in doc/crossings.rst and the loading in doc/datasheet.md.
CROSSING_BENCHES = ota_ac cmfb_loop startup comparator phasegen settle leak
CROSSING_CORNERS = ff_hot_low ff_hot_high ss_cold_high ss_passives_low ff_passives_high
COMMON_MODE_BENCHES = common_mode_low common_mode_high
COMMON_MODE_CORNERS = ss_cold ff_cold
LOADING_CORNERS = tt ss_cold ss_hot ff_cold

crossings: build
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  echo "== $$bench at $$corner"; \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1; \
	  grep -E '^row|rror' build/crossings/$$bench.$$corner.log; \
	done; done
	@for bench in $(COMMON_MODE_BENCHES); do for corner in $(COMMON_MODE_CORNERS); do \
	  echo "== $$bench at $$corner"; \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1; \
	  grep -E '^row|rror' build/crossings/$$bench.$$corner.log; \
	done; done
	@for corner in $(LOADING_CORNERS); do \
	  echo "== loading at $$corner"; \
	  signoff sim crossings/crossings.toml loading --corner $$corner > build/crossings/loading.$$corner.log 2>&1; \
	  grep -E '^loading|rror' build/crossings/loading.$$corner.log; \
	done

# RANGE
# The model against the transistors over the input range, outside CI: full conversions of
# 17 inputs over ±0.7 V at tt, four side by side (one ngspice a core of RANGE_CPUS), then the
# model at the same inputs with the block figures of tt; 73 CPU-minutes and 22 minutes of
# wall time on 2026-12-22. It writes doc/range_model.png and the rows of doc/range.rst's table in
# build/range/. RANGE_INPUTS="0.2113" converts only the inputs given, for a trial.
RANGE_CPUS ?= 4,5,6,7
RANGE_RUN ?= the range run of this work tree
RANGE_DIR = build/signoff/range.sim.range/spec/range/tt

build/model/range.vvp: $(MODEL) model/range_tb.sv
	@mkdir -p build/model
	@tools/step.sh $@ iverilog -g2012 -Wall -Wno-timescale -s range_tb -o $@ $^

range: build build/model/range.vvp
	@mkdir -p build/range
	@echo "== range at tt on cores $(RANGE_CPUS), log in build/range/range.log"
	@RANGE_INPUTS="$(RANGE_INPUTS)" taskset -c $(RANGE_CPUS) \
	  signoff sim range/range.toml range --corner tt > build/range/range.log 2>&1 \
	  || { tail -20 build/range/range.log; exit 1; }
	@grep -E '^(range:|quantum_mv|worst|misses)' $(RANGE_DIR)/command.log
	python3 tools/range_plot.py $(RANGE_DIR)/range.csv --run "$(RANGE_RUN)" \
	  --png doc/range_model.png --table build/range/table.rst

clean:
	rm -rf build
