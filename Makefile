# BORET: `make` runs the lock run at tt and plots it, `make test` runs what CI runs

SHELL := /bin/bash
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BIN := build/bin
MEAS_SOURCES := meas/measure.cpp meas/waveform.cpp meas/noise.cpp meas/duty.cpp meas/spur.cpp
JUNCTIONS_SOURCES := meas/junctions.cpp meas/junctions.h meas/measure.h meas/waveform.h
SIM := build/signoff/boret.sim.loop/spec/loop/tt_wscale_1.0

.PHONY: all tools test meas-test bench-test flow layout-plot loop loop-wires2 strike-timing wires2 plot phase-noise step-compare ring-sweep behav-loop swap cases clean doc-test datasheet tuning crossings

all: loop plot

include model/model.mk

tools: $(BIN)/loopmeas $(BIN)/test_measure $(BIN)/junctions $(BIN)/test_junctions $(BIN)/boret_model $(BIN)/test_model

$(BIN)/loopmeas: meas/loopmeas.cpp $(MEAS_SOURCES) meas/measure.h meas/waveform.h meas/noise.h meas/duty.h meas/spur.h
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ meas/loopmeas.cpp $(MEAS_SOURCES)

$(BIN)/test_measure: meas/test_measure.cpp $(MEAS_SOURCES) meas/measure.h meas/waveform.h meas/noise.h meas/duty.h meas/spur.h
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ meas/test_measure.cpp $(MEAS_SOURCES)

$(BIN)/junctions: meas/junctions_main.cpp $(JUNCTIONS_SOURCES)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ meas/junctions_main.cpp meas/junctions.cpp

$(BIN)/test_junctions: meas/test_junctions.cpp $(JUNCTIONS_SOURCES)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ meas/test_junctions.cpp meas/junctions.cpp

meas-test: $(BIN)/test_measure $(BIN)/test_junctions
	$(BIN)/test_measure
	$(BIN)/test_junctions

# known-answer tests of the block benches' own measurement code
bench-test:
	python3 benches/test_benchlib.py
	python3 benches/loop/test_search.py
	python3 benches/ring/test_ring.py
	python3 benches/cp/test_cp.py
	python3 benches/comp/test_comp.py
	python3 benches/comp/test_dynamics.py
	python3 benches/comp/test_seeds.py
	python3 benches/div/test_div.py
	python3 benches/noise/test_noise.py
	python3 benches/duty/test_duty.py
	python3 benches/spur/test_spur.py
	python3 benches/flow/test_flow.py
	python3 flow/test_drc.py

# the logic's layout alone, RTL to GDS and the KLayout DRC, into FLOW_OUT (outside CI)
FLOW_OUT ?= build/flow/run
flow:
	flow/run.sh $(FLOW_OUT)

# picture of the routed logic from a flow run's GDS
layout-plot:
	klayout -zz -rd gds=$(FLOW_OUT)/results/asap7/boret_ctrl/base/6_final.gds -rd out=doc/plots/logic_layout.png \
		-r flow/layout_plot.py

# the loop bench at the typical corner; M sets the ratio (N = 2M)
M ?= 16
loop: $(BIN)/loopmeas
	BORET_M=$(M) signoff sim signoff/boret.toml loop --corner tt --at wscale=1

# the loop bench at ff with the wire loads doubled, the two stretch rows' condition (outside CI):
# every figure, or with WIRES2=strikes the strike rows' runs alone
WIRES2 ?= all
loop-wires2: $(BIN)/loopmeas
	BORET_WIRES2=$(WIRES2) signoff sim signoff/boret.toml loop --corner ff --at wscale=2 --out build/loop_wires2

# strikes at eight times over one reference cycle at tt, armed and held off, both polarities
# (outside CI). The run prints none of the rows' figures, so signoff's verdict is ignored and the
# table, which the bench writes once every run is measured, decides.
STRIKE_TIMING_OUT ?= build/strike_timing
strike-timing: $(BIN)/loopmeas
	-BORET_STRIKE_TIMING=1 BORET_JOBS=$(or $(JOBS),3) signoff sim signoff/boret.toml loop --corner tt --at wscale=1 \
		--out $(STRIKE_TIMING_OUT)
	cat $(STRIKE_TIMING_OUT)/spec/loop/tt_wscale_1.0/strike_timing.txt

plot:
	gnuplot -e "wave='$(SIM)/loop/lock_run/wave.txt'; table='$(SIM)/loop/lock_run/phase_error.txt'; out='doc/plots/lock_tt.png'; label='lock run at tt, schematic (make loop)'" plots/lock.gp

# L(f) by source from a model bench run's folder at tt, RUN=build/.../model, RUNNAME names the run in the plot (outside CI)
phase-noise:
	@test -n "$(RUN)" -a -f "$(RUN)/phase_noise.txt" || { echo "RUN must name a model bench folder with phase_noise.txt"; exit 1; }
	gnuplot -e "table='$(RUN)/phase_noise.txt'; out='doc/plots/phase_noise_tt.png'; label='L(f) at 8 GHz, tt: estimate from simulated sensitivities and device noise (model, $(or $(RUNNAME),$(RUN)))'" plots/phase_noise.gp

# known-answer tests of the document generators
doc-test:
	python3 doc/test_docs.py
	python3 doc/test_crossings.py
	python3 doc/test_budget.py

# the datasheet's rows and open items and the README's results table from a signoff run,
# RUN=folder holding spec/values.csv, RUNNAME describes the run in both files (outside CI)
datasheet: doc-test
	@test -n "$(RUN)" -a -f "$(RUN)/spec/values.csv" -a -n "$(RUNNAME)" || { echo "RUN must name a signoff run folder with spec/values.csv, and RUNNAME describe it"; exit 1; }
	python3 doc/datasheet.py "$(RUN)" "$(RUNNAME)"
	python3 doc/results.py "$(RUN)" "$(RUNNAME)"

# the ring's tuning curves at tt, ss and ff from a signoff run's ring bench, RUN=folder holding
# spec/ring, RUNNAME names the run in the plot (outside CI)
tuning:
	@test -n "$(RUN)" -a -d "$(RUN)/spec/ring" || { echo "RUN must name a signoff run folder with spec/ring"; exit 1; }
	python3 doc/tuning.py "$(RUN)" build/tuning
	gnuplot -e "folder='build/tuning'; out='doc/plots/tuning.png'; label='ring frequency against vctrl, schematic (ring bench, $(or $(RUNNAME),$(RUN)))'" plots/tuning.gp

# the wire-load study: every bench of signoff/boret.toml at every corner with wscale = 2, JOBS runs
# side by side, each into build/wires2/BENCH/CORNER, and their figures in build/wires2/values.csv
# (outside CI); BENCHES and CORNERS narrow it to a few for a trial
wires2: tools
	JOBS=$(or $(JOBS),4) WIRES2_BENCHES="$(BENCHES)" WIRES2_CORNERS="$(CORNERS)" \
		WIRES2_OUT=$(or $(WIRES2_OUT),build/wires2) python3 benches/loop/wires2.py

# each block bench once at the crossings of the specification's ranges, JOBS runs side by side, each
# into build/crossings/CONDITION/BENCH, and their table in doc/crossings.md (outside CI); BENCHES and
# CONDITIONS rerun a few, and the table keeps the other runs' results
crossings: tools
	python3 doc/crossings.py run --jobs $(or $(JOBS),2) --benches "$(BENCHES)" --conditions "$(CONDITIONS)"
	python3 doc/crossings.py table

# the time-step comparison behind the loop's 2.5 ps step, lock run only, side by side (outside CI)
step-compare: $(BIN)/loopmeas
	BORET_LOCK_ONLY=1 BORET_JOBS=3 BORET_TMAX=2.5p signoff sim signoff/boret.toml loop --corner tt --at wscale=1 --out build/step_2p5 & fast=$$!; \
	BORET_LOCK_ONLY=1 BORET_JOBS=3 BORET_TMAX=1p signoff sim signoff/boret.toml loop --corner tt --at wscale=1 --out build/step_1p & fine=$$!; \
	wait $$fast; status=$$?; wait $$fine; exit $$((status | $$?))

# all 128 ring bands at tt and 25 C, against the ring bench's overlap pairs (outside CI)
ring-sweep:
	@mkdir -p build/ring_sweep
	printf '.include %s\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n.param wscale=1.0\n' \
		"$(PDK_ROOT)/asap7/models/ngspice/7nm_TT.pm" > build/ring_sweep/header.spice
	cat analog/ring.sp analog/div2.sp analog/divm.sp analog/dcc.sp analog/obuf.sp > build/ring_sweep/cells.spice
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s\n' "$(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi" > build/ring_sweep/.spiceinit
	SPICE_USERINIT_DIR=$(CURDIR)/build/ring_sweep SIGNOFF_DIR=$(CURDIR)/build/ring_sweep \
		SIGNOFF_HEADER=$(CURDIR)/build/ring_sweep/header.spice SIGNOFF_NETLIST=$(CURDIR)/build/ring_sweep/cells.spice \
		SIGNOFF_VDD=0.7 BORET_JOBS=$(or $(JOBS),2) python3 benches/ring/sweep.py > build/ring_sweep/sweep.log; \
		status=$$?; cat build/ring_sweep/sweep.log; exit $$status

# the loop on behavioural blocks at tt, with the lock run's phase errors (outside CI)
behav-loop: $(BIN)/loopmeas
	@mkdir -p build/behav
	printf '.include %s\n.temp 25\n.param vdd=0.7 rscale=1.0 cscale=1.0 wscale=1.0\n' \
		"$(PDK_ROOT)/asap7/models/ngspice/7nm_TT.pm" > build/behav/header.spice
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s\n' \
		"$(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi" > build/behav/.spiceinit
	cd build/behav && SPICE_USERINIT_DIR=$(CURDIR)/build/behav ngspice -b ../../behav/loop_behav.sp > loop_behav.log
	$(BIN)/loopmeas lock --wave build/behav/loop_behav.dat --ref 'v(ref)' --fb 'v(fb)' --level 0.35 \
		--period 4e-9 --start 3.5e-9 --tol 5e-12 --table build/behav/phase_error.txt

# the swap record: lock runs at tt with the transistor blocks brought in one at a time (outside CI)
swap: $(BIN)/loopmeas
	bash behav/swap.sh

# corner headers (tt, ss, ff at their supply, temperature and passives) and the ngspice start-up
# file for the outside-CI decks, written into the folder given
define corner_headers
	@mkdir -p $(1)
	for corner in tt:TT:25:0.7:1.0 ss:SS:125:0.665:1.2 ff:FF:-40:0.735:0.8; do \
		IFS=: read name model temp vdd scale <<< "$$corner"; \
		printf '.include %s\n.temp %s\n.param vdd=%s\n.param rscale=%s\n.param cscale=%s\n.param wscale=1.0\n' \
			"$(PDK_ROOT)/asap7/models/ngspice/7nm_$$model.pm" $$temp $$vdd $$scale $$scale > $(1)/header_$$name.spice; \
	done
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s\n' "$(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi" > $(1)/.spiceinit
endef

# the second review's cases (window, trim replay, strike at the window's ends) at CORNER (outside CI)
CORNER ?= tt
cases:
	$(call corner_headers,build/cases/common)
	SPICE_USERINIT_DIR=$(CURDIR)/build/cases/common tests/cases/review/run.sh $(CORNER)

# Twenty of the spec stage's 39 commands at once on eight cores: signoff starts them in the order of
# the rows, which puts the flow 33rd, and with twelve it began at minute 66 of 85 and was the stage's
# tail; with twenty it starts once the short block benches are done. The loop bench's own chain and
# the flow run above the rest (benches/loop/loop.py, CHAIN_NICE; benches/flow/flow_bench.py,
# FLOW_NICE), and each bench's minutes in signoff/boret.toml are at least 2.5 times its wall at twenty
# (doc/runs.md, CI).
test: tools meas-test model-test bench-test doc-test
	signoff run signoff/boret.toml -j 20
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

# dcdet's input offset, nominal and over 20 mismatch seeds, and its duty error at CORNER (outside CI)
DCDET_NETLIST ?= analog/dcdet.sp
DCDET_RUN ?= build/dcdet/$(CORNER)
dcdet-offset:
	$(call corner_headers,build/dcdet/common)
	python3 tests/cases/dcdet/offset.py --self-test build/dcdet/self_test
	SPICE_USERINIT_DIR=$(CURDIR)/build/dcdet/common python3 tests/cases/dcdet/offset.py \
		$(DCDET_RUN) build/dcdet/common/header_$(CORNER).spice --netlist $(DCDET_NETLIST)
