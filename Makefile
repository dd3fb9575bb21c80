# BORET: `make` runs the lock run at tt and plots it, `make test` runs what CI runs

CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BIN := build/bin
MEAS_SOURCES := meas/measure.cpp meas/waveform.cpp
SIM := build/signoff/boret.sim.loop/spec/loop/tt

.PHONY: all tools test meas-test loop plot step-compare behav-loop clean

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
	signoff sim signoff/boret.toml loop --corner tt

plot:
	gnuplot -e "wave='$(SIM)/lock/wave.txt'; table='$(SIM)/lock/phase_error.txt'; out='doc/plots/lock_tt.png'" plots/lock.gp

# the time-step comparison behind the loop's 2.5 ps step (outside CI)
step-compare: $(BIN)/loopmeas
	BORET_TMAX=2.5p signoff sim signoff/boret.toml loop --corner tt --out build/step_2p5
	BORET_TMAX=1p signoff sim signoff/boret.toml loop --corner tt --out build/step_1p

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

test: tools meas-test
	signoff run signoff/boret.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
