CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
SIGNOFF ?= signoff
CONFIG := signoff/alyramp.toml

bin := build/bin
measure_sources := measure/measure.cpp measure/measure.hpp
compare_sources := measure/compare.cpp measure/compare.hpp

.PHONY: all test clock_buffer_test lock tuning signoff clean

all: $(bin)/alymeas $(bin)/measure_test $(bin)/compare_test $(bin)/alymodel $(bin)/model_test $(bin)/fit_test

$(bin)/alymeas: measure/alymeas.cpp measure/fit.cpp $(measure_sources) $(compare_sources)
	@mkdir -p $(bin)
	$(CXX) $(CXXFLAGS) -o $@ measure/alymeas.cpp measure/measure.cpp measure/fit.cpp measure/compare.cpp

$(bin)/measure_test: tests/measure_test.cpp $(measure_sources)
	@mkdir -p $(bin)
	$(CXX) $(CXXFLAGS) -Imeasure -DALYRAMP_CASES='"$(CURDIR)/tests/cases"' -o $@ tests/measure_test.cpp measure/measure.cpp

$(bin)/compare_test: tests/compare_test.cpp $(measure_sources) $(compare_sources)
	@mkdir -p $(bin)
	$(CXX) $(CXXFLAGS) -Imeasure -o $@ tests/compare_test.cpp measure/compare.cpp measure/measure.cpp

# loop model around the Verilated logic
VERILATOR ?= verilator
verilator_root = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
rtl_dir ?= rtl
rtl_sources = $(wildcard $(rtl_dir)/*.sv)
verilated := build/verilated
verilated_stamp := $(verilated)/.built
verilated_libraries := $(verilated)/libValyramp_ctrl.a $(verilated)/libverilated.a
model_objects := build/obj/loop.o build/obj/analysis.o build/obj/closed_loop.o build/obj/sequences.o
model_library := build/lib/libalymodel.a
model_includes = -Imodel -I$(verilated) -isystem $(verilator_root)/include -isystem $(verilator_root)/include/vltstd -isystem /usr/include/eigen3
model_libraries = $(model_library) $(verilated_libraries) -pthread

# the logic is rebuilt whenever any file under rtl/ changes
$(verilated_stamp): $(rtl_sources) $(rtl_dir)/alyramp_ctrl.sv
	rm -rf $(verilated)
	@mkdir -p $(verilated)
	$(VERILATOR) --cc --Mdir $(verilated) --prefix Valyramp_ctrl -I$(rtl_dir) $(rtl_dir)/alyramp_ctrl.sv
	$(MAKE) -C $(verilated) -f Valyramp_ctrl.mk CXX="$(CXX)" libValyramp_ctrl
	touch $@

$(verilated_libraries): $(verilated_stamp)

build/obj/%.o: model/%.cpp $(verilated_stamp)
	@mkdir -p build/obj
	$(CXX) $(CXXFLAGS) $(model_includes) -MMD -MP -c -o $@ $<

$(model_library): $(model_objects)
	@mkdir -p build/lib
	rm -f $@
	ar rcs $@ $^

$(bin)/alymodel: model/alymodel.cpp $(model_library) $(verilated_stamp) model/analysis.hpp model/closed_loop.hpp model/loop.hpp model/sequences.hpp
	@mkdir -p $(bin)
	$(CXX) $(CXXFLAGS) $(model_includes) -o $@ model/alymodel.cpp $(model_libraries)

$(bin)/model_test: tests/model_test.cpp $(bin)/alymodel $(model_library) $(verilated_stamp) model/analysis.hpp model/closed_loop.hpp model/loop.hpp model/sequences.hpp
	@mkdir -p $(bin)
	$(CXX) $(CXXFLAGS) $(model_includes) -DALYRAMP_CASES='"$(CURDIR)/tests/cases"' -DALYMODEL='"$(CURDIR)/$(bin)/alymodel"' -o $@ tests/model_test.cpp $(model_libraries)

-include $(model_objects:.o=.d)

# fit of the model parameters, run through alymeas on synthetic block results
$(bin)/fit_test: tests/fit_test.cpp
	@mkdir -p $(bin)
	$(CXX) $(CXXFLAGS) -DALYMEAS='"$(CURDIR)/$(bin)/alymeas"' -DALYMODEL='"$(CURDIR)/$(bin)/alymodel"' -o $@ tests/fit_test.cpp

test: all
	$(bin)/measure_test
	$(bin)/compare_test
	tests/cli.sh $(bin)/alymeas
	$(bin)/model_test
	$(bin)/fit_test

# gate rule check of the clock_buffer benches, and the seeded toggles in its deck
clock_buffer_test:
	python3 benches/clock_buffer_gate_test.py
	python3 benches/clock_buffer_toggles.py --check

runs := build/signoff/alyramp.sim
lock_run := $(runs).lock_typical/spec/lock_typical/typical
vco_run := $(runs).vco/spec/vco

# closed loop on transistors at typical, with its figures and the lock-transient plot
lock: all
	$(SIGNOFF) sim $(CONFIG) lock_typical --corner typical
	gnuplot -e "run='$(lock_run)'" doc/plots/lock_transient.gp

# tuning curves at the three corners
tuning: all
	for corner in typical slow fast; do \
	  $(SIGNOFF) sim $(CONFIG) vco --corner $$corner && \
	  gnuplot -e "run='$(vco_run)/$$corner'; corner='$$corner'" doc/plots/tuning_curves.gp || exit 1; \
	done

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# logic: lint and synthesis, the Icarus reset test and the bench closed around the model
.PHONY: logic-lint logic-reset logic-bench

logic-lint:
	verilator --lint-only -Wall rtl/alyramp_ctrl.sv
	yosys -q -p "read_slang rtl/alyramp_ctrl.sv; synth -top alyramp_ctrl"

logic-reset:
	SIGNOFF_DIR=build/logic_reset tb/logic_reset.sh

logic-bench: $(bin)/logic_bench

$(bin)/logic_bench: tb/logic_bench.cpp $(model_library) $(verilated_stamp) model/closed_loop.hpp model/loop.hpp
	@mkdir -p $(bin)
	$(CXX) $(CXXFLAGS) $(model_includes) -o $@ tb/logic_bench.cpp $(model_libraries)
