# lilsarcal build: netlists from xschem, controller from SystemVerilog

LEAVES := sar_sampler sar_dac sar_comparator sar_trim
XSCHEM_RC := xschem/xschemrc
PYTHON ?= python3

NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists rtl synth ctrl-bench ctrl-test ctrl-reset test sim-tt signoff clean
all: netlists rtl synth

netlists: $(NETLISTS)

# CONTROLLER
IVERILOG := iverilog -g2012
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

rtl: build/rtl/sar_ctrl_cosim.vvp
synth: build/synth/sar_ctrl.spice

build/rtl/sar_ctrl_cosim.vvp: rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv
	@mkdir -p build/rtl
	$(IVERILOG) -s sar_ctrl_cosim -o $@ $^

# The script reads the Liberty file through a fixed link, because a Yosys script sees no environment
build/synth/sar_ctrl.json: rtl/sar_ctrl.sv rtl/sar_ctrl.ys
	@mkdir -p build/synth
	ln -sf $(LIBERTY) build/synth/cells.lib
	yosys -q -l build/synth/sar_ctrl.log -s rtl/sar_ctrl.ys

build/synth/sar_ctrl.spice: build/synth/sar_ctrl.json rtl/spice_ports.py spice/sar_ctrl_cosim.spice
	$(PYTHON) rtl/spice_ports.py build/synth/sar_ctrl.json $(CELLS_SPICE) spice/sar_ctrl_cosim.spice > $@.tmp
	mv $@.tmp $@

# The testbench ends after a fixed count of clock cycles at most and calls $stop on a failure, which
# ctrl-bench prints the failure count for sign-off to judge and fails only when no count came out;
# ctrl-test also demands that the count be zero
ctrl-bench: rtl/sar_ctrl.sv rtl/sar_ctrl_tb.sv
	@mkdir -p build/rtl
	$(IVERILOG) -s sar_ctrl_tb -o build/rtl/sar_ctrl_tb.vvp rtl/sar_ctrl.sv rtl/sar_ctrl_tb.sv
	vvp -N build/rtl/sar_ctrl_tb.vvp > build/rtl/sar_ctrl_tb.log || true
	cat build/rtl/sar_ctrl_tb.log
	grep -q '^failures=' build/rtl/sar_ctrl_tb.log

ctrl-test: ctrl-bench
	tail -n 1 build/rtl/sar_ctrl_tb.log | grep -qx 'failures=0'

# Every output must be known from the first clock edge in reset; the count is the figure.
ctrl-reset: rtl/sar_ctrl.sv rtl/sar_ctrl_reset_tb.sv
	@mkdir -p build/rtl
	$(IVERILOG) -s sar_ctrl_reset_tb -o build/rtl/sar_ctrl_reset_tb.vvp rtl/sar_ctrl.sv rtl/sar_ctrl_reset_tb.sv
	vvp -N build/rtl/sar_ctrl_reset_tb.vvp > build/rtl/sar_ctrl_reset_tb.log; status=$$?; \
	  cat build/rtl/sar_ctrl_reset_tb.log; [ $$status -eq 0 ] && grep -q '^unknown_outputs=' build/rtl/sar_ctrl_reset_tb.log

# xschem writes the top level with its .subckt lines commented out; the sed makes it a subcircuit
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem/raw "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory' -o build/xschem/raw $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/raw/$*.spice > $@

# CHECKS
test: all ctrl-test
	$(PYTHON) -m pytest -q tests

sim-tt: all
	signoff sim signoff/lilsarcal.toml converter --corner tt --samples 0
	cat build/signoff/lilsarcal.sim.converter/spec/converter/tt/command.log

signoff: all
	signoff run signoff/lilsarcal.toml

clean:
	rm -rf build
