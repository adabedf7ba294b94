CELLS := detcore erramp comparator distributor biasgen driver combiner
CONFIG := signoff/andpowerloop.toml
CORE_CONFIG := signoff/detcore.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNERS := tt,ss_cold,ss_hot,ff_cold
CORNER_BENCHES := detector trimdac erramp startup biasgen startcal maxout step loop
SIM := signoff sim $(CONFIG)

.PHONY: all netlists rtl gds test typical startcal corners mismatch check layout model datasheet clean

# every bench of the whole circuit runs on the extracted detcore, so its layout is part of the build
all: netlists rtl gds

gds: build/layout/detcore.gds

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

.PHONY: logic flow
logic:
	sh tb/run.sh

flow:
	sh flow/run.sh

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

# at most four simulations at once. Eight detector runs at once took 41% more CPU time each than
# one alone and four 13% more, but the whole sign-off at four used no less CPU time than at eight
# and took 80 instead of 49 minutes (clean-clone run of 3311834), so this limit is to be taken out
CHECK_JOBS := $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)

check: all test
	@mkdir -p build/signoff
	tclsh scripts/datasheet.tcl revision $(CURDIR) > build/signoff/revision
	signoff run $(CORE_CONFIG) -j $(CHECK_JOBS)
	signoff run $(CONFIG) -j $(CHECK_JOBS)
	@echo "signoff/pending:"
	@cat signoff/pending

layout: build/layout/detcore.gds
	signoff run $(CORE_CONFIG) $(if $(JOBS),-j $(JOBS))

# magic exits 0 after a script error, so the file is removed first and checked
build/layout/detcore.gds: layout/detcore.tcl build/xschem/detcore.spice
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/detcore.tcl \
		</dev/null >build/layout/magic.log 2>&1
	@test -s $@ || { echo "no $@, see build/layout/magic.log"; exit 1; }

# from the last sign-off run in build/signoff, which make check leaves
datasheet:
	tclsh scripts/datasheet.tcl $(CURDIR) build/signoff/andpowerloop build/signoff/detcore doc
	$(or $(PYTHON_EXE),python3) doc/detcore_layout.py build/layout/detcore.gds doc/detcore_layout.png

model: all
	@mkdir -p build/runs
	$(SIM) model --corner tt --out build/signoff/model | tee build/runs/model.txt
	@grep -E '^(level at|step to|burst at)' build/signoff/model/spec/model/tt/command.log | tee -a build/runs/model.txt

# the loop's crossover and equivalent phase margin from 0.5 dB steps at -10 and +10 dBm, outside CI
.PHONY: loopgain
loopgain: all
	@mkdir -p build/loopgain build/runs
	cp benches/loopgain.toml build/loopgain/loopgain.toml
	signoff sim build/loopgain/loopgain.toml smallstep --corner $(CORNERS) --samples 0 $(if $(JOBS),-j $(JOBS)) \
		--out build/signoff/loopgain | tee build/runs/loopgain.txt

# crossings of process, passives, temperature and battery beyond the locked corners, outside CI
CROSSED_BENCHES := detector trimdac comparator erramp startup biasgen maxout
CROSSED_CORNERS := ss_cold_4v2,ss_hot_4v2,ff_cold_3v0,ff_hot_3v0,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot
CROSSED_4V2 := ss_cold_4v2,ss_hot_4v2,ff_highrc_cold,ff_highrc_hot
CROSSED_3V0 := ff_cold_3v0,ff_hot_3v0,ss_lowrc_cold,ss_lowrc_hot
CROSSED_SIM := signoff sim build/crossed/crossed.toml
CROSSED_LONG := $(filter maxout,$(CROSSED_BENCHES))

# maxout's stress row adds a 4.2 V run to every corner, so maxout gets the battery through --at,
# which runs it once at each crossing
.PHONY: crossed
crossed: all
	@mkdir -p build/crossed build/runs
	cp benches/crossed.toml build/crossed/crossed.toml
	status=0; \
	$(CROSSED_SIM) $(filter-out maxout,$(CROSSED_BENCHES)) --corner $(CROSSED_CORNERS) --samples 0 -j 2 \
		--out build/signoff/crossed/blocks > build/crossed/blocks.txt 2>&1 || status=1; \
	$(if $(CROSSED_LONG),$(CROSSED_SIM) maxout --corner $(CROSSED_4V2) --at vbat=4.2 -j 2 \
		--out build/signoff/crossed/maxout_4v2 > build/crossed/maxout_4v2.txt 2>&1 || status=1; \
	$(CROSSED_SIM) maxout --corner $(CROSSED_3V0) --at vbat=3.0 -j 2 \
		--out build/signoff/crossed/maxout_3v0 > build/crossed/maxout_3v0.txt 2>&1 || status=1;) \
	{ echo "# Crossed corners"; echo; echo "Benches: $(CROSSED_BENCHES). Corners: $(CROSSED_CORNERS)."; \
		for part in blocks $(if $(CROSSED_LONG),maxout_4v2 maxout_3v0); do \
			echo; echo "## $$part"; echo; cat build/signoff/crossed/$$part/spec/table.md; \
			echo; echo '```'; cat build/crossed/$$part.txt; echo '```'; \
		done; \
	} > build/runs/crossed.md; \
	echo "build/runs/crossed.md written"; exit $$status

clean:
	rm -rf build

# noise estimates from .noise, outside CI. The amplitude bench holds the control current that the
# model bench's forward law gives for +10 dBm at the same corner, so the model bench runs first
# where its log is missing, about ten minutes a corner. The residual is the worst of the last
# 20-sample mismatch run at tt (make mismatch).
NOISE_CORNERS := tt ss_hot
NOISE_RESIDUAL_MV := 0.188
NOISE_SIM := signoff sim build/noise/noise.toml

build/noise/law_%.log: $(CELLS:%=build/xschem/%.spice)
	@mkdir -p build/noise
	$(SIM) model --corner $* --out build/signoff/noise/model_$* > build/noise/model_$*.txt 2>&1
	cp build/signoff/noise/model_$*/spec/model/$*/command.log $@

.PHONY: noise
noise: all $(NOISE_CORNERS:%=build/noise/law_%.log)
	@mkdir -p build/noise build/runs
	cp benches/noise.toml build/noise/noise.toml
	status=0; \
	for corner in $(NOISE_CORNERS); do \
		$(NOISE_SIM) calnoise --corner $$corner --samples 0 --out build/signoff/noise/cal_$$corner \
			> build/noise/cal_$$corner.txt 2>&1 || status=1; \
		current=$$(tclsh scripts/noise_post.tcl target build/noise/law_$$corner.log) && \
		$(NOISE_SIM) amnoise --corner $$corner --samples 0 --at itarget=$$current \
			--out build/signoff/noise/am_$$corner > build/noise/am_$$corner.txt 2>&1 || status=1; \
		cat build/noise/cal_$$corner.txt build/noise/am_$$corner.txt; \
	done; \
	tclsh scripts/noise_post.tcl report $(NOISE_RESIDUAL_MV) \
		"$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with local changes')" \
		$(NOISE_CORNERS) > build/runs/noise.md || status=1; \
	echo "build/runs/noise.md written"; exit $$status

# application conditions (balun centre tap, IBIAS tolerance, supply ramps and order, set inputs), outside CI
CONDITIONS_SIM := signoff sim build/conditions/conditions.toml
RAMPS := 100n,200n,500n,1u,2u,10u
IBIAS_SCALES := 0.94,0.95,1,1.05,1.1,1.15

.PHONY: conditions
conditions: all
	@mkdir -p build/conditions build/runs
	cp benches/conditions.toml build/conditions/conditions.toml
	status=0; \
	$(CONDITIONS_SIM) step step_tap --corner ff_cold --samples 0 -j 2 \
		--out build/signoff/conditions/tap > build/conditions/tap.txt 2>&1 || status=1; \
	$(CONDITIONS_SIM) smallstep smallstep_tap --corner ff_cold --samples 0 -j 2 \
		--out build/signoff/conditions/looptap > build/conditions/looptap.txt 2>&1 || status=1; \
	$(CONDITIONS_SIM) trimdac_ibias --corner ff_cold,ss_hot --at ibias_scale=$(IBIAS_SCALES) -j 2 \
		--out build/signoff/conditions/ibias > build/conditions/ibias.txt 2>&1 || status=1; \
	$(CONDITIONS_SIM) startup_ramp --corner $(CORNERS) --at bat_ramp=$(RAMPS) --at vdd_first=0,1 -j 2 \
		--out build/signoff/conditions/ramps > build/conditions/ramps.txt 2>&1 || status=1; \
	$(CONDITIONS_SIM) setinput --corner $(CORNERS) -j 2 \
		--out build/signoff/conditions/setinput > build/conditions/setinput.txt 2>&1 || status=1; \
	{ echo "# Application conditions"; echo; \
		echo "Revision $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with local changes'), detcore extracted."; \
		for part in "tap step step_tap" "looptap smallstep smallstep_tap" "ibias trimdac_ibias" "ramps startup_ramp" "setinput setinput"; do \
			set -- $$part; log=build/conditions/$$1.txt; shift; \
			echo; echo "## $$*"; echo; \
			tclsh scripts/conditions_table.tcl $$log $$* || status=1; \
			echo '```'; cat $$log; echo '```'; \
		done; \
	} > build/runs/conditions.md; \
	echo "build/runs/conditions.md written"; exit $$status

# level error with the RF drive 3 dB below and above its nominal 0 dBm on the core with the logic
# held, then at nominal on the same bench for reference, and full scale with the drive 3 dB low,
# outside CI
.PHONY: drive
DRIVE_SIM := signoff sim build/drive/drive.toml drive --corner $(CORNERS) --samples 0 -j 2
drive: all
	@mkdir -p build/drive build/runs
	cp benches/drive.toml build/drive/drive.toml
	commit=$$(git rev-parse --short HEAD); status=0; \
	$(DRIVE_SIM) --at drive_dbm=-3,3 --out build/signoff/drive/moved > build/drive/moved.txt 2>&1 || status=1; \
	$(DRIVE_SIM) --at drive_dbm=0 --out build/signoff/drive/nominal > build/drive/nominal.txt 2>&1 || status=1; \
	signoff sim build/drive/drive.toml maxout --corner $(CORNERS) --samples 0 -j 2 --at drive_dbm=-3 \
		--out build/signoff/drive/fullscale > build/drive/fullscale.txt 2>&1 || status=1; \
	{ echo "# RF drive range"; echo; echo "Benches drive and maxout, corners $(CORNERS), commit $$commit."; \
		for part in moved nominal fullscale; do \
			echo; echo "## $$part"; echo; cat build/signoff/drive/$$part/spec/table.md; \
			echo; tclsh scripts/run_table.tcl build/drive/$$part.txt $$([ $$part = fullscale ] && echo maxout || echo drive) || status=1; \
			echo; echo '```'; cat build/drive/$$part.txt; echo '```'; \
		done; \
	} > build/runs/drive.md; \
	echo "build/runs/drive.md written"; exit $$status

# mean VBAT and VDD currents with EN low, with TXEN low after calibration and at +10 dBm, outside CI
.PHONY: supplies
supplies: all
	@mkdir -p build/supplies build/runs
	cp benches/supplies.toml build/supplies/supplies.toml
	commit=$$(git rev-parse --short HEAD); status=0; \
	signoff sim build/supplies/supplies.toml supplies --corner $(CORNERS) --samples 0 -j 2 \
		--out build/signoff/supplies > build/supplies/supplies.txt 2>&1 || status=1; \
	{ echo "# Supply currents"; echo; echo "Bench supplies, corners $(CORNERS), commit $$commit."; \
		echo; tclsh scripts/run_table.tcl build/supplies/supplies.txt supplies || status=1; \
		echo; echo '```'; cat build/supplies/supplies.txt; echo '```'; \
	} > build/runs/supplies.md; \
	echo "build/runs/supplies.md written"; exit $$status
