# lilsarcal build: netlists from xschem, controller from SystemVerilog

LEAVES := sar_sampler sar_dac sar_comparator sar_trim
XSCHEM_RC := xschem/xschemrc
PYTHON ?= python3

NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists rtl synth test sim-tt signoff clean
all: netlists rtl synth

netlists: $(NETLISTS)

# xschem writes the top level with its .subckt lines commented out; the sed makes it a subcircuit
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem/raw "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory' -o build/xschem/raw $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/raw/$*.spice > $@

clean:
	rm -rf build
