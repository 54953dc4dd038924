CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
SIGNOFF ?= signoff
CONFIG := signoff/alyramp.toml

bin := build/bin
measure_sources := model/measure.cpp model/measure.hpp

.PHONY: all test clock_buffer_test lock tuning signoff clean

all: $(bin)/alymeas $(bin)/measure_test

$(bin)/alymeas: model/alymeas.cpp $(measure_sources)
	@mkdir -p $(bin)
	$(CXX) $(CXXFLAGS) -o $@ model/alymeas.cpp model/measure.cpp

$(bin)/measure_test: tests/measure_test.cpp $(measure_sources)
	@mkdir -p $(bin)
	$(CXX) $(CXXFLAGS) -Imodel -DALYRAMP_CASES='"$(CURDIR)/tests/cases"' -o $@ tests/measure_test.cpp model/measure.cpp

test: all
	$(bin)/measure_test
	tests/cli.sh $(bin)/alymeas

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
