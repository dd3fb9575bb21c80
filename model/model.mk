# Loop model: boret_model around the Verilated boret_ctrl, and its tests
VERILATOR ?= verilator
MODEL_CXX ?= g++
MODEL_FLAGS := -std=c++17 -O2 -Wall -Wextra
LOGIC_SOURCES := rtl/boret_ctrl.sv rtl/seq.sv rtl/band_search.sv rtl/lock_det.sv rtl/dcc_trim.sv rtl/regs.sv rtl/sync.sv
MODEL_SOURCES := model/loop.cpp model/params.cpp model/linear.cpp model/noise.cpp
VERILATED := build/verilated

$(VERILATED)/libVboret_ctrl.a: $(LOGIC_SOURCES)
	rm -rf $(VERILATED)
	@mkdir -p $(VERILATED)
	$(VERILATOR) --cc --build -j 1 --Mdir $(VERILATED) --top-module boret_ctrl -CFLAGS "-std=c++17 -O2" $(LOGIC_SOURCES)

build/bin/boret_model: model/boret_model.cpp model/logic.cpp $(MODEL_SOURCES) model/loop.h $(VERILATED)/libVboret_ctrl.a
	@mkdir -p build/bin
	$(MODEL_CXX) $(MODEL_FLAGS) -I model -isystem $(VERILATED) -isystem $$($(VERILATOR) --getenv VERILATOR_ROOT)/include \
		-o $@ model/boret_model.cpp model/logic.cpp $(MODEL_SOURCES) \
		$(VERILATED)/libVboret_ctrl.a $(VERILATED)/libverilated.a -pthread

build/bin/test_model: model/test_model.cpp $(MODEL_SOURCES) model/loop.h
	@mkdir -p build/bin
	$(MODEL_CXX) $(MODEL_FLAGS) -I model -o $@ model/test_model.cpp $(MODEL_SOURCES)

.PHONY: model model-test
model: build/bin/boret_model

model-test: build/bin/test_model
	build/bin/test_model tests/cases
	python3 benches/model/test_model_bench.py
