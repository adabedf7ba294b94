CELLS := detcore erramp comparator distributor biasgen driver combiner
CONFIG := signoff/andpowerloop.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNERS := tt,ss_cold,ss_hot,ff_cold
CORNER_BENCHES := detector trimdac erramp startcal maxout step loop
SIM := signoff sim $(CONFIG)

.PHONY: all netlists rtl test typical startcal corners mismatch check layout model datasheet clean

all: netlists rtl

netlists: $(CELLS:%=build/xschem/%.spice)

# xschem can exit 0 without writing a netlist, so the file is checked
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
		-o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

rtl: build/cal_sar

build/cal_sar: rtl/cal_sar.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

test:
	tclsh tests/all.tcl

typical: all
	$(SIM) loop --corner tt

startcal: all
	$(SIM) startcal --corner tt --samples 0

corners: all
	@mkdir -p build/runs
	$(SIM) $(CORNER_BENCHES) --corner $(CORNERS) --samples 0 --out build/signoff/corners \
		| tee build/runs/corners.txt

mismatch: all
	@mkdir -p build/runs
	$(SIM) startcal comparator --corner tt --samples 20 --out build/signoff/mismatch | tee build/runs/mismatch.txt

check: all test
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

layout model datasheet:
	@echo "make $@: not built yet, listed in signoff/pending"
	@exit 1

clean:
	rm -rf build
