CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
SIGNOFF ?= signoff
CONFIG := signoff/alyramp.toml

bin := build/bin
measure_sources := measure/measure.cpp measure/measure.hpp

.PHONY: all test lock tuning signoff clean

all: $(bin)/alymeas $(bin)/measure_test

$(bin)/alymeas: measure/alymeas.cpp $(measure_sources)
	@mkdir -p $(bin)
	$(CXX) $(CXXFLAGS) -o $@ measure/alymeas.cpp measure/measure.cpp

$(bin)/measure_test: tests/measure_test.cpp $(measure_sources)
	@mkdir -p $(bin)
	$(CXX) $(CXXFLAGS) -Imeasure -DALYRAMP_CASES='"$(CURDIR)/tests/cases"' -o $@ tests/measure_test.cpp measure/measure.cpp

test: all
	$(bin)/measure_test
	tests/cli.sh $(bin)/alymeas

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
