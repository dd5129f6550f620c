# lilsarcal build: netlists from xschem, controller from SystemVerilog

LEAVES := sar_sampler sar_dac sar_comparator sar_trim
XSCHEM_RC := xschem/xschemrc
PYTHON ?= python3

NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists rtl ctrl ctrl-bench ctrl-test ctrl-reset ctrl-flow test sim-tt signoff clean
all: netlists rtl ctrl

netlists: $(NETLISTS)

# CONTROLLER
IVERILOG := iverilog -g2012
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# The kit's functional Verilog models, for the clock gate sar_ctrl instantiates by name; simulation only, since
# synthesis takes the cell from the Liberty file
CELLS_VERILOG_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELLS_VERILOG := $(CELLS_VERILOG_DIR)/primitives.v $(CELLS_VERILOG_DIR)/sky130_fd_sc_hd.v
CELLS_DEFINES := -DFUNCTIONAL -DUNIT_DELAY=

rtl: build/rtl/sar_ctrl_cosim.vvp

build/rtl/sar_ctrl_cosim.vvp: rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv
	@mkdir -p build/rtl
	$(IVERILOG) $(CELLS_DEFINES) -s sar_ctrl_cosim -o $@ $^ $(CELLS_VERILOG)

# The testbench ends after a fixed count of clock cycles at most and calls $stop on a failure, which
# ctrl-bench prints the failure count for sign-off to judge and fails only when no count came out;
# ctrl-test also demands that the count be zero
ctrl-bench: rtl/sar_ctrl.sv model/lilsarcal_model.sv rtl/sar_ctrl_tb.sv
	@mkdir -p build/rtl
	$(IVERILOG) $(CELLS_DEFINES) -s sar_ctrl_tb -o build/rtl/sar_ctrl_tb.vvp rtl/sar_ctrl.sv model/lilsarcal_model.sv \
	  rtl/sar_ctrl_tb.sv $(CELLS_VERILOG)
	vvp -N build/rtl/sar_ctrl_tb.vvp > build/rtl/sar_ctrl_tb.log || true
	cat build/rtl/sar_ctrl_tb.log
	grep -q '^failures=' build/rtl/sar_ctrl_tb.log

ctrl-test: ctrl-bench
	tail -n 1 build/rtl/sar_ctrl_tb.log | grep -qx 'failures=0'

# Every output must be known from the first clock edge in reset; the count is the figure.
ctrl-reset: rtl/sar_ctrl.sv rtl/sar_ctrl_reset_tb.sv
	@mkdir -p build/rtl
	$(IVERILOG) $(CELLS_DEFINES) -s sar_ctrl_reset_tb -o build/rtl/sar_ctrl_reset_tb.vvp rtl/sar_ctrl.sv \
	  rtl/sar_ctrl_reset_tb.sv $(CELLS_VERILOG)
	vvp -N build/rtl/sar_ctrl_reset_tb.vvp > build/rtl/sar_ctrl_reset_tb.log; status=$$?; \
	  cat build/rtl/sar_ctrl_reset_tb.log; [ $$status -eq 0 ] && grep -q '^unknown_outputs=' build/rtl/sar_ctrl_reset_tb.log

# xschem writes the top level with its .subckt lines commented out; the sed makes it a subcircuit
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem/raw "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory' -o build/xschem/raw $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/raw/$*.spice > $@

# LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
all: layout

# Comparator: the script prints Magic's DRC count and writes build/layout/sar_comparator.gds
layout: build/layout/sar_comparator.gds
build/layout/sar_comparator.gds: layout/sar_comparator.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< > build/layout/sar_comparator.log 2>&1 || { cat build/layout/sar_comparator.log; exit 1; }
	@grep 'sar_comparator:' build/layout/sar_comparator.log
	@test -f $@

# Trim array
layout: build/layout/sar_trim.gds
build/layout/sar_trim.gds: layout/sar_trim.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< > build/layout/sar_trim.log 2>&1 || { cat build/layout/sar_trim.log; exit 1; }
	@test -f $@

# Layout plots: one small PNG in doc/ for every layout/CELL.tcl
LAYOUT_PLOTS := $(patsubst layout/%.tcl,doc/%.png,$(wildcard layout/*.tcl))
.PHONY: doc-layout
doc-layout: $(LAYOUT_PLOTS)
doc/%.png: build/layout/%.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

# CONTROLLER FLOW
# sar_ctrl through the stock OpenROAD flow (sky130hd, slow and fast corners), afresh in build/flow whenever a
# source changed. ctrl-flow prints its three figures: violations after routing and the worse corner's setup
# and hold slack.
FLOW_RESULTS := build/flow/results/sky130hd/sar_ctrl/base
FLOW_SOURCES := rtl/sar_ctrl.sv flow/config.mk flow/sar_ctrl.sdc flow/post_cts.tcl flow/run_flow.sh

$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef &: $(FLOW_SOURCES)
	rm -rf build/flow
	@mkdir -p build/flow
	flow/run_flow.sh > build/flow/run.log 2>&1 || { tail -n 40 build/flow/run.log >&2; exit 1; }
	@touch $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef

ctrl-flow: $(FLOW_RESULTS)/6_final.v
	$(PYTHON) flow/flow_figures.py build/flow

# The routed controller as the supply bench's two decks simulate it: the flow's final netlist, read back by
# Yosys, with its kit cells on their SPICE pin order and the flow's extracted wire capacitance on every net
ctrl: build/ctrl/sar_ctrl.spice

CTRL_READ := read_liberty -lib $(LIBERTY); read_verilog $(FLOW_RESULTS)/6_final.v; hierarchy -check -top sar_ctrl
build/ctrl/sar_ctrl.json: $(FLOW_RESULTS)/6_final.v
	@mkdir -p build/ctrl
	yosys -q -l build/ctrl/read.log -p '$(CTRL_READ); check -assert; write_json $@'

build/ctrl/sar_ctrl.spice: build/ctrl/sar_ctrl.json $(FLOW_RESULTS)/6_final.spef rtl/spice_ports.py \
  spice/sar_ctrl_cosim.spice
	$(PYTHON) rtl/spice_ports.py $< $(CELLS_SPICE) spice/sar_ctrl_cosim.spice $(FLOW_RESULTS)/6_final.spef > $@.tmp
	mv $@.tmp $@

# MODEL
# The real-number model around the controller RTL, in Icarus and in Verilator. run_model.py runs both and
# prints the figures; model-check holds the transitions it takes from decision levels against a bisection.
MODEL_SOURCES := model/lilsarcal_model.sv model/lilsarcal_model_tb.sv rtl/sar_ctrl.sv
MODEL_TYPICAL := tests/cases/model_params_typical.txt

.PHONY: model model-check model-typical
all: model

model: build/model/lilsarcal_model_tb.vvp build/model/Vlilsarcal_model_tb

build/model/lilsarcal_model_tb.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	$(IVERILOG) $(CELLS_DEFINES) -s lilsarcal_model_tb -o $@ $^ $(CELLS_VERILOG)

build/model/Vlilsarcal_model_tb: $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary --timing -j 2 $(CELLS_DEFINES) --top-module lilsarcal_model_tb -Mdir build/model/verilator \
	  -o $(abspath $@) $^ $(CELLS_VERILOG) > build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }

model-check: model
	$(PYTHON) model/run_model.py check $(MODEL_TYPICAL) --out build/model/check

model-typical: model
	$(PYTHON) model/run_model.py measure $(MODEL_TYPICAL) --draws 100 --seed 1 --out build/model/typical

# DATASHEET CURVES
# From the run folders of the last `signoff run signoff/lilsarcal.toml`: the model's DNL, INL and spectrum, the
# trim curve and the comparator's memory at the three corners, as small PNGs in doc/
.PHONY: doc-plots
doc-plots: doc/plots.py
	$(PYTHON) doc/plots.py build/signoff/lilsarcal/spec doc

# CHECKS
test: all ctrl-test
	$(PYTHON) -m pytest -q tests

sim-tt: all
	signoff sim signoff/lilsarcal.toml converter --corner tt --samples 0
	cat build/signoff/lilsarcal.sim.converter/spec/converter/tt/command.log

signoff: all
	signoff run signoff/lilsarcal.toml

# SUPPLY AT THE HOT CORNER
# Outside CI: the supply bench at ff_hot, converting and in standby, whose figures the datasheet reports and no row
# bounds. signoff sim's output goes to build/supply_hot/supply.txt with its exit status, the run's decks and logs
# beside it. Two ngspice processes at once, one a deck.
.PHONY: supply-hot
supply-hot: all
	@mkdir -p build/supply_hot
	signoff sim signoff/lilsarcal.toml supply --corner ff_hot -j 1 --out build/supply_hot/run \
	  > build/supply_hot/supply.txt 2>&1; status=$$?; echo "exit $$status" >> build/supply_hot/supply.txt; \
	  tail -n 3 build/supply_hot/supply.txt; exit $$status

# CROSSINGS
# Outside CI. Each block's short benches run once at every crossing, then the converter. signoff sim's output
# goes to build/crossings/CROSSING/BENCH.txt with its exit status, and the run's decks and logs beside it.
# A run that misses a row or gives no figures fails the target once every run has been tried. Each run takes
# one core; make -j2 runs two at once.
CROSSINGS := ss_hot ff_1v7_hot ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES := sampler cmp_offset cmp_trim cmp_noise cmp_memory trim_carry
crossing_ss_hot := signoff/lilsarcal.toml --corner ss_cold --at temp=125
crossing_ff_1v7_hot := signoff/lilsarcal.toml --corner ff_hot --at vdd=1.7
crossing_ss_cold_passives_low := crossings/lilsarcal_crossings.toml --corner ss_cold_passives_low
crossing_ff_hot_passives_high := crossings/lilsarcal_crossings.toml --corner ff_hot_passives_high
# the converter at ff, 1.7 V, 125 C also converts 1.15 and 1.19 V, near the top of the range (R6)
crossing_inputs_ff_1v7_hot := 1.15,1.19
# five mismatch samples for the benches whose rows have samples; none elsewhere
crossing_samples_cmp_offset := 5
crossing_samples_trim_carry := 5

CROSSING_BLOCK_RUNS := $(foreach c,$(CROSSINGS),$(CROSSING_BENCHES:%=build/crossings/$(c)/%.txt))
CROSSING_CONVERTER_RUNS := $(CROSSINGS:%=build/crossings/%/converter.txt)

.PHONY: crossings crossing-blocks crossing-converters crossing-run
crossings: all
	$(MAKE) crossing-blocks
	$(MAKE) crossing-converters

crossing-blocks: $(CROSSING_BLOCK_RUNS)
	@! grep -L '^exit 0$$' $^ | grep .

crossing-converters: $(CROSSING_CONVERTER_RUNS)
	@! grep -L '^exit 0$$' $^ | grep .

define crossing_rule
build/crossings/$(1)/%.txt: crossing-run
	@mkdir -p build/crossings/$(1)
	CONVERTER_EXTRA_INPUTS_V=$(crossing_inputs_$(1)) signoff sim $(crossing_$(1)) $$* -j 1 \
	  --samples $$(or $$(crossing_samples_$$*),0) --out build/crossings/$(1)/$$* > $$@ 2>&1; \
	  echo "exit $$$$?" >> $$@
	@tail -n 2 $$@
endef
$(foreach c,$(CROSSINGS),$(eval $(call crossing_rule,$(c))))

clean:
	rm -rf build
