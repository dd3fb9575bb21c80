# BORET: `make` runs the lock run at tt and plots it, `make test` runs what CI runs

SHELL := /bin/bash
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BIN := build/bin
MEAS_SOURCES := meas/measure.cpp meas/waveform.cpp
SIM := build/signoff/boret.sim.loop/spec/loop/tt_wscale_1.0

.PHONY: all tools test meas-test loop plot step-compare step-compare-finish behav-loop swap cases clean

all: loop plot

tools: $(BIN)/loopmeas $(BIN)/test_measure

$(BIN)/loopmeas: meas/loopmeas.cpp $(MEAS_SOURCES) meas/measure.h meas/waveform.h
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ meas/loopmeas.cpp $(MEAS_SOURCES)

$(BIN)/test_measure: meas/test_measure.cpp $(MEAS_SOURCES) meas/measure.h meas/waveform.h
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ meas/test_measure.cpp $(MEAS_SOURCES)

meas-test: $(BIN)/test_measure
	$(BIN)/test_measure

# lock run (and strike runs) at the typical corner
loop: $(BIN)/loopmeas
	signoff sim signoff/boret.toml loop --corner tt --at wscale=1

plot:
	gnuplot -e "wave='$(SIM)/lock/wave.txt'; table='$(SIM)/lock/phase_error.txt'; out='doc/plots/lock_tt.png'; label='lock run at tt, schematic (make loop)'" plots/lock.gp

# the time-step comparison behind the loop's 2.5 ps step, lock run only, side by side (outside CI)
step-compare: $(BIN)/loopmeas
	BORET_LOCK_ONLY=1 BORET_JOBS=3 BORET_TMAX=2.5p signoff sim signoff/boret.toml loop --corner tt --at wscale=1 --out build/step_2p5 & fast=$$!; \
	BORET_LOCK_ONLY=1 BORET_JOBS=3 BORET_TMAX=1p signoff sim signoff/boret.toml loop --corner tt --at wscale=1 --out build/step_1p & fine=$$!; \
	wait $$fast; status=$$?; wait $$fine; exit $$((status | $$?))

# The 1 ps side passes the bench's 105-minute limit in its lock run. This runs the lock deck that the
# bench wrote, in its own folder, and measures it as the bench does.
STEP_1P := build/step_1p/spec/loop/tt_wscale_1.0
step-compare-finish: $(BIN)/loopmeas
	cd $(STEP_1P)/lock && SPICE_USERINIT_DIR=$(CURDIR)/build/step_1p/spice ngspice -b lock.sp > run.log 2>&1
	stop=$$(sed -n 's/^\.tran [^ ]* \([^ ]*\) .*/\1/p' $(STEP_1P)/lock/setup.spice); \
	end=$$(sed -n 's/^tend = //p' $(STEP_1P)/lock/run.log); \
	enable=$$(grep -o 'tpfd_en=[-+0-9.e]*' $(STEP_1P)/lock/setup.spice | cut -d= -f2); \
	awk -v end="$$end" -v stop="$$stop" 'BEGIN { exit !(end != "" && end >= 0.999 * stop) }' || { echo "lock run ended at '$$end' before $$stop" >&2; exit 1; }; \
	$(BIN)/loopmeas lock --wave $(STEP_1P)/lock/wave.txt --ref 'v(ref)' --fb 'v(fb)' --level 0.35 --period 4e-9 \
		--start $$(awk -v t="$$enable" 'BEGIN { printf "%.6e", t + 1e-9 + 100e-12 - 2e-9 }') --tol 5e-12 \
		--table $(STEP_1P)/lock/phase_error.txt && \
	$(BIN)/loopmeas power --wave $(STEP_1P)/lock/wave.txt --current 'i(vdd)' --vdd 0.7 \
		--from $$(awk -v t="$$stop" 'BEGIN { printf "%.6e", t - 16 * 4e-9 }') --to $$stop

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

# the second review's cases (window, trim replay, strike at the window's ends) at CORNER (outside CI)
CORNER ?= tt
cases:
	@mkdir -p build/cases/common
	for corner in tt:TT:25:0.7:1.0 ss:SS:125:0.665:1.2 ff:FF:-40:0.735:0.8; do \
		IFS=: read name model temp vdd scale <<< "$$corner"; \
		printf '.include %s\n.temp %s\n.param vdd=%s\n.param rscale=%s\n.param cscale=%s\n.param wscale=1.0\n' \
			"$(PDK_ROOT)/asap7/models/ngspice/7nm_$$model.pm" $$temp $$vdd $$scale $$scale > build/cases/common/header_$$name.spice; \
	done
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s\n' "$(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi" > build/cases/common/.spiceinit
	SPICE_USERINIT_DIR=$(CURDIR)/build/cases/common benches/cases/run.sh $(CORNER)

test: tools meas-test
	signoff run signoff/boret.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
