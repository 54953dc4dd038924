CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
SIGNOFF ?= signoff
CONFIG := signoff/alyramp.toml

bin := build/bin
measure_sources := measure/measure.cpp measure/measure.hpp
gate_sources := measure/gate.cpp measure/gate.hpp
compare_sources := measure/compare.cpp measure/compare.hpp

.PHONY: all test clock_buffer_test clock_buffer_toggles lock tuning signoff clean

all: $(bin)/alymeas $(bin)/measure_test $(bin)/gate_test $(bin)/compare_test $(bin)/alymodel $(bin)/model_test $(bin)/fit_test

$(bin)/alymeas: measure/alymeas.cpp measure/fit.cpp $(measure_sources) $(gate_sources) $(compare_sources)
	@mkdir -p $(bin)
	$(CXX) $(CXXFLAGS) -o $@ measure/alymeas.cpp measure/measure.cpp measure/gate.cpp measure/fit.cpp measure/compare.cpp

$(bin)/measure_test: tests/measure_test.cpp tests/check.hpp $(measure_sources)
	@mkdir -p $(bin)
	$(CXX) $(CXXFLAGS) -Imeasure -DALYRAMP_CASES='"$(CURDIR)/tests/cases"' -o $@ tests/measure_test.cpp measure/measure.cpp

$(bin)/gate_test: tests/gate_test.cpp tests/check.hpp $(measure_sources) $(gate_sources) $(bin)/alymeas
	@mkdir -p $(bin)
	$(CXX) $(CXXFLAGS) -Imeasure -DALYMEAS='"$(CURDIR)/$(bin)/alymeas"' -o $@ tests/gate_test.cpp measure/gate.cpp measure/measure.cpp

$(bin)/compare_test: tests/compare_test.cpp tests/check.hpp $(measure_sources) $(compare_sources)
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
model_objects := build/obj/loop.o build/obj/analysis.o build/obj/closed_loop.o build/obj/sequences.o build/obj/noise.o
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

$(bin)/alymodel: model/alymodel.cpp $(model_library) $(verilated_stamp) model/analysis.hpp model/closed_loop.hpp model/loop.hpp model/noise.hpp model/sequences.hpp
	@mkdir -p $(bin)
	$(CXX) $(CXXFLAGS) $(model_includes) -o $@ model/alymodel.cpp $(model_libraries)

$(bin)/model_test: tests/model_test.cpp $(bin)/alymodel $(model_library) $(verilated_stamp) model/analysis.hpp model/closed_loop.hpp model/loop.hpp model/noise.hpp model/sequences.hpp
	@mkdir -p $(bin)
	$(CXX) $(CXXFLAGS) $(model_includes) -DALYRAMP_CASES='"$(CURDIR)/tests/cases"' -DALYMODEL='"$(CURDIR)/$(bin)/alymodel"' -o $@ tests/model_test.cpp $(model_libraries)

-include $(model_objects:.o=.d)

# fit of the model parameters, run through alymeas on synthetic block results
$(bin)/fit_test: tests/fit_test.cpp
	@mkdir -p $(bin)
	$(CXX) $(CXXFLAGS) -DALYMEAS='"$(CURDIR)/$(bin)/alymeas"' -DALYMODEL='"$(CURDIR)/$(bin)/alymodel"' -o $@ tests/fit_test.cpp

test: all clock_buffer_test
	$(bin)/measure_test
	$(bin)/compare_test
	tests/cli.sh $(bin)/alymeas
	$(bin)/model_test
	$(bin)/fit_test
	tests/flow_test.sh

# gate rule check of the clock_buffer benches, and the seeded toggles in its deck
clock_buffer_test: $(bin)/gate_test $(bin)/alymeas
	$(bin)/gate_test
	$(bin)/alymeas toggles --check benches/clock_buffer.sp

clock_buffer_toggles: $(bin)/alymeas
	$(bin)/alymeas toggles --write benches/clock_buffer.sp

runs := build/signoff/alyramp.sim
lock_run := $(runs).lock_typical/spec/lock_typical/typical/whole
vco_run := $(runs).vco/spec/vco

# closed loop on transistors at typical, with its figures and its lock-transient plot in build/; the
# committed plots come from one named run (make plots)
lock: all layout
	$(SIGNOFF) sim $(CONFIG) lock_typical --corner typical
	gnuplot -e "run='$(lock_run)'; out='build/lock_transient.png'; source='signoff sim lock_typical'" doc/plots/lock_transient.gp

# the lock bench with the whole transistor loop at the three corners, outside CI (over 50 minutes a
# corner), and its figures
.PHONY: lock-whole
# fast runs after the other two at reltol 1e-4, where the default reltol wanders (over 6 GB)
lock-whole: all layout
	status=0; \
	LOCK_PLAN=whole $(SIGNOFF) sim $(CONFIG) lock --corner typical,slow --out build/lock_whole || status=1; \
	LOCK_PLAN=whole LOCK_WHOLE_TIGHT=yes $(SIGNOFF) sim $(CONFIG) lock --corner fast --out build/lock_whole_fast || status=1; \
	exit $$status

# tuning curves at the three corners, in build/
tuning: all layout
	for corner in typical slow fast; do \
	  $(SIGNOFF) sim $(CONFIG) vco --corner $$corner && \
	  gnuplot -e "run='$(vco_run)/$$corner'; corner='$$corner'; out='build/tuning_curves_$$corner.png'; source='signoff sim vco'" doc/plots/tuning_curves.gp || exit 1; \
	done

# the committed plots, from the spec folder of one signoff run and its name:
# make plots RUN=build/signoff/alyramp/spec NAME="clean-clone CI run of commit ..."
.PHONY: plots
plots:
	@test -n "$(RUN)" && test -n "$(NAME)" || { echo "plots: give RUN (a spec folder) and NAME (the run's name)" >&2; exit 1; }
	gnuplot -e "run='$(RUN)/lock_typical/typical/whole'; out='doc/lock_transient.png'; source='$(NAME)'" doc/plots/lock_transient.gp
	for corner in typical slow fast; do \
	  gnuplot -e "run='$(RUN)/vco/$$corner'; corner='$$corner'; out='doc/tuning_curves_$$corner.png'; source='$(NAME)'" doc/plots/tuning_curves.gp || exit 1; \
	done
	gnuplot -e "run='$(RUN)/model/slow'; out='doc/phase_noise.png'; source='$(NAME)'" doc/plots/phase_noise.gp

# edge spacing over 100 mismatch seeds at typical on the extracted core, outside CI (92 minutes with
# five workers on a shared machine)
# The exit status of signoff sim also carries the seeds past the row's limit, so the spread is
# written in any case and the number of seeds read is checked instead.
seeds_count ?= 100
seeds_corner ?= typical
seeds_run = build/seeds/$(seeds_corner)
.PHONY: seeds seeds-corners
seeds: all layout
	@mkdir -p $(seeds_run)
	-$(SIGNOFF) sim $(CONFIG) ramp --corner $(seeds_corner) --samples $(seeds_count) --out $(seeds_run)/sim > $(seeds_run)/sim.log 2>&1
	@awk -F, -v count=$(seeds_count) -v corner=$(seeds_corner) ' \
	  $$1 == "edge_spacing" && $$2 ~ /sample/ { \
	    if ($$3 !~ /^[0-9.]+([eE][-+]?[0-9]+)?$$/) bad = 1; \
	    n++; sum += $$3; squares += $$3 * $$3; \
	    if (n == 1 || $$3 > worst) { worst = $$3; where = $$2 } \
	    if ($$3 > 0.7) over_stretch++; if ($$3 > 1.5) over_limit++ } \
	  END { \
	    if (bad) { print "seeds: an edge-spacing figure is not a number" > "/dev/stderr"; exit 1 } \
	    if (n != count || n < 2) { print "seeds: " n + 0 " of " count " edge-spacing figures read" > "/dev/stderr"; exit 1 } \
	    mean = sum / n; sigma = sqrt((squares - n * mean * mean) / (n - 1)); \
	    printf "ramp.edge_spacing_pct over %d mismatch seeds at %s (extracted layout)\n", n, corner; \
	    printf "mean %.3f %%\nsigma %.3f %%\nworst %.3f %% (%s)\nover 0.7 %%: %d\nover 1.5 %%: %d\n", \
	      mean, sigma, worst, where, over_stretch, over_limit }' \
	  $(seeds_run)/sim/spec/values.csv > $(seeds_run)/edge_spacing.txt || { rm -f $(seeds_run)/edge_spacing.txt; exit 1; }
	cat $(seeds_run)/edge_spacing.txt

# the same over 50 seeds at slow and 50 at fast, outside CI
seeds-corners:
	$(MAKE) seeds seeds_corner=slow seeds_count=50
	$(MAKE) seeds seeds_corner=fast seeds_count=50

# fitted parameter sets of the logic bench and the lock bench's presets, from the model bench at
# each corner
# The exit status of signoff sim also carries the bench's other rows, so the
# fitted file itself is checked; every run empties the run folder first, so it cannot be stale.
model_run := $(runs).model/spec/model
.PHONY: model-params
model-params: all layout
	for corner in typical slow fast; do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner > /dev/null; \
	  test -s $(model_run)/$$corner/model.params || { echo "model-params: no fitted file at $$corner" >&2; exit 1; }; \
	  { echo "# generated by make model-params from signoff sim model --corner $$corner, not to be edited"; \
	    grep -v '^#' $(model_run)/$$corner/model.params; } > tests/cases/model_$$corner.params || exit 1; \
	done

# phase noise by block at slow and 300 MHz, from the jitter estimate of the model bench, in build/
.PHONY: phase-noise
phase-noise: all layout
	$(SIGNOFF) sim $(CONFIG) model --corner slow > /dev/null; \
	test -s $(model_run)/slow/phase_noise.txt || { echo "phase-noise: no spectrum at slow" >&2; exit 1; }
	gnuplot -e "run='$(model_run)/slow'; out='build/phase_noise.png'; source='signoff sim model'" doc/plots/phase_noise.gp

signoff: all layout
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

# the logic through the stock OpenROAD flow at slow and fast, with its violations and slacks
.PHONY: flow
flow:
	SIGNOFF_DIR=build/flow sh flow/flow.sh

logic-bench: $(bin)/logic_bench

$(bin)/logic_bench: tb/logic_bench.cpp $(model_library) $(verilated_stamp) model/closed_loop.hpp model/loop.hpp
	@mkdir -p $(bin)
	$(CXX) $(CXXFLAGS) $(model_includes) -o $@ tb/logic_bench.cpp $(model_libraries)

# ramp core layout: build/gds/ramp_core.gds from the Magic script, and doc/ramp_core_layout.png,
# which is generated here by tools/layout_png.py and never edited by hand
# LVS takes the schematic without its wire loads (cw_*), which the extraction replaces; every
# transistor row of signoff/alyramp.toml runs the extracted core (--schematic runs it without loads).
MAGIC ?= magic
PDK ?= sky130A
PYTHON_EXE ?= python3
.PHONY: layout
layout:
	@mkdir -p build/gds
	rm -f build/gds/ramp_core.gds
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/ramp_core.tcl < /dev/null > build/ramp_core_layout.log 2>&1 || { cat build/ramp_core_layout.log; exit 1; }
	@test -s build/gds/ramp_core.gds || { cat build/ramp_core_layout.log; echo "layout: Magic wrote no GDS" >&2; exit 1; }
	@mkdir -p build/lvs
	grep -v '^cw_' cells/ramp_core.spice > build/lvs/ramp_core.spice
	$(PYTHON_EXE) tools/layout_png.py build/gds/ramp_core.gds doc/ramp_core_layout.png
