CELLS   := ota ota_bias cmfb integrator comparator phasegen
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS = $(CELLS:%=build/xschem/%.spice)

.PHONY: run build netlist layout picture rtl model tester test crossings clean

# A typical short conversion of -0.6, 0 and +0.6 V on transistors at tt
run: build
	signoff sim signoff/cicstep.toml conv_short --corner tt

build: netlist layout rtl model tester

# SCHEMATICS
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@test -s $@

# LAYOUT
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/integrator.gds

build/layout/integrator.gds: layout/integrator.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $<
	@test -s $@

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
	iverilog -g2012 -Wall -Wno-timescale -s sequencer_cosim -o $@ $(RTL)

# TESTER
# The tester procedure drives the model in vvp through a pipe.
MODEL = rtl/sequencer.sv model/cicstep_model.sv

tester: build/tester/harness.vvp

build/tester/harness.vvp: tester/harness.sv $(MODEL)
	@mkdir -p build/tester
	iverilog -g2012 -Wall -Wno-timescale -s harness -o $@ $^

# MODEL
model: build/model/agree.vvp build/model/inl

build/model/agree.vvp: $(MODEL) model/agree_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -Wall -Wno-timescale -s agree_tb -o $@ $^

# The INL search takes some 60,000 conversions at each corner, about 2 s a sweep when
# compiled by Verilator against 70 s in Icarus.
build/model/inl: $(MODEL) model/inl_measure.sv model/inl_tb.sv
	@mkdir -p build/model
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module inl_tb \
	  --Mdir build/model/inl.obj -o ../inl $^ > build/model/inl.log
	@test -x $@

# CHECKS
# signoff run on every configuration; each ends SIGNOFF OPEN at best while rows are pending
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

TESTS = $(wildcard tests/*.test)

test: build
	@for test in $(TESTS); do echo "== $$test"; tclsh $$test || exit 1; done
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
# The logs go to build/crossings/ and the results are recorded in doc/crossings.rst.
CROSSING_BENCHES = ota_ac cmfb_loop startup comparator phasegen settle leak
CROSSING_CORNERS = ff_hot_low ff_hot_high ss_cold_high ss_passives_low ff_passives_high

crossings: build
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  echo "== $$bench at $$corner"; \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1; \
	  grep -E '^row|rror' build/crossings/$$bench.$$corner.log; \
	done; done

clean:
	rm -rf build
