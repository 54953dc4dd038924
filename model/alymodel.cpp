#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "closed_loop.hpp"
#include "loop.hpp"
#include "sequences.hpp"

using namespace alyramp;

namespace {

void print(const std::string& name, double value) {
  std::printf("%s = %.6g\n", name.c_str(), value);
}

double number(const std::string& text, const std::string& what) {
  char* end = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || !std::isfinite(value)) throw std::runtime_error(what + ": '" + text + "' is not a number");
  return value;
}

int analyse_command(const Parameters& p) {
  for (unsigned ratio : {4u, 5u, 6u}) {
    const std::string n = "n" + std::to_string(ratio);
    const unsigned band = search_band(p, ratio);
    const double vctrl = lock_vctrl(p, ratio, band);
    if (vctrl < 0 || vctrl > p.vdd_v)
      throw std::runtime_error("the target at divide by " + std::to_string(ratio) + " needs vctrl = " +
                               std::to_string(vctrl) + " V on band " + std::to_string(band));

    const OperatingPoint point = operating_point(p, band, vctrl);
    const LoopGain gain = loop_gain(p, ratio, point);
    const LoopFigures figures = analyse(gain);
    const LoopFigures low = analyse(loop_gain(p, ratio, drifted_lock_point(p, ratio, band, p.vlow_v)));
    const LoopFigures high = analyse(loop_gain(p, ratio, drifted_lock_point(p, ratio, band, p.vhigh_v)));

    print("bandwidth_" + n + "_mhz", figures.bandwidth_hz * 1e-6);
    print("phase_margin_" + n + "_deg", figures.phase_margin_deg);
    print("bandwidth_" + n + "_low_mhz", low.bandwidth_hz * 1e-6);
    print("bandwidth_" + n + "_high_mhz", high.bandwidth_hz * 1e-6);
    print("phase_margin_" + n + "_low_deg", low.phase_margin_deg);
    print("phase_margin_" + n + "_high_deg", high.phase_margin_deg);
    print("crossover_" + n + "_mhz", figures.crossover_hz * 1e-6);
    print("band_" + n, band);
    print("vctrl_" + n + "_v", vctrl);
    print("vco_gain_" + n + "_mhz_per_v", point.vco_hz_per_v * 1e-6);
    print("pump_" + n + "_ua", gain.pump_a * 1e6);
  }
  return 0;
}

int coldstart_command(const Parameters& p) {
  double worst = 0;
  bool all_locked = true;
  std::map<unsigned, ColdStart> results;
  for (unsigned ratio : {4u, 5u, 6u}) {
    results[ratio] = cold_start(p, ratio);
    if (!results[ratio].locked) {
      std::cerr << "alymodel: no lock within 50 us at divide by " << ratio << "\n";
      all_locked = false;
    } else {
      worst = std::max(worst, results[ratio].lock_time_s);
    }
  }
  if (!all_locked) return 1;

  print("lock_time_us", worst * 1e6);
  for (unsigned ratio : {4u, 5u, 6u}) print("lock_time_n" + std::to_string(ratio) + "_us", results[ratio].lock_time_s * 1e6);
  print("lock_band_n6", results[6].band);
  print("lock_vctrl_n6_v", results[6].vctrl_v);
  return 0;
}

int step_command(const Parameters& p, const std::vector<std::string>& arguments) {
  std::map<std::string, std::string> options;
  for (size_t i = 0; i < arguments.size(); i += 2) {
    if (arguments[i].rfind("--", 0) != 0 || i + 1 >= arguments.size())
      throw std::runtime_error("step: bad argument '" + arguments[i] + "'");
    if (!options.emplace(arguments[i].substr(2), arguments[i + 1]).second)
      throw std::runtime_error("step: repeated " + arguments[i]);
  }
  const std::vector<std::string> required = {"ratio", "band", "vctrl", "initial-error-ps", "step-at-us", "step-ps", "stop-us", "trace"};
  for (const auto& name : required)
    if (!options.count(name)) throw std::runtime_error("step: missing --" + name);
  if (options.size() != required.size()) throw std::runtime_error("step: unknown option");

  const double ratio_value = number(options["ratio"], "--ratio");
  const double band_value = number(options["band"], "--band");
  if (ratio_value != 4 && ratio_value != 5 && ratio_value != 6) throw std::runtime_error("step: --ratio must be 4, 5 or 6");
  if (band_value < 0 || band_value > 15 || band_value != std::floor(band_value)) throw std::runtime_error("step: --band must be 0 to 15");
  const unsigned ratio = unsigned(ratio_value), band = unsigned(band_value);
  const double vctrl = number(options["vctrl"], "--vctrl");
  const double initial_s = number(options["initial-error-ps"], "--initial-error-ps") * 1e-12;
  const double step_at_s = number(options["step-at-us"], "--step-at-us") * 1e-6;
  const double step_s = number(options["step-ps"], "--step-ps") * 1e-12;
  const double stop_s = number(options["stop-us"], "--stop-us") * 1e-6;
  if (stop_s <= 0 || stop_s > 100e-6) throw std::runtime_error("step: --stop-us must be above 0 and at most 100");

  Controls controls;
  controls.en = true;
  controls.gate_en = true;
  controls.sel5 = ratio == 5;
  controls.sel6 = ratio == 6;
  controls.band = band;

  Loop loop(p);
  preset_with_error(loop, controls, vctrl, initial_s);

  std::vector<double> reference_edges, fb_edges;
  bool stepped = false;
  Event event{};
  for (;;) {
    const double until = stepped ? stop_s : std::min(step_at_s, stop_s);
    if (!loop.next_event_until(until, event)) {
      if (until >= stop_s) break;
      loop.shift_reference(step_s);
      stepped = true;
      continue;
    }
    if (event.signal == Signal::ref && event.level) reference_edges.push_back(event.time_s);
    if (event.signal == Signal::fb && event.level) fb_edges.push_back(event.time_s);
  }
  if (fb_edges.empty()) throw std::runtime_error("step: no fb edge");

  std::ofstream trace(options["trace"]);
  if (!trace) throw std::runtime_error("step: cannot write " + options["trace"]);
  trace.precision(12);
  for (double edge : reference_edges) {
    const auto after = std::lower_bound(fb_edges.begin(), fb_edges.end(), edge);
    double nearest = after == fb_edges.end() ? fb_edges.back() : *after;
    if (after != fb_edges.begin() && (after == fb_edges.end() || edge - *(after - 1) < *after - edge)) nearest = *(after - 1);
    trace << edge << ' ' << edge - nearest << '\n';
  }
  if (!trace) throw std::runtime_error("step: cannot write " + options["trace"]);
  return 0;
}

int usage() {
  std::cerr << "usage: alymodel analyse PARAMS\n"
               "       alymodel coldstart PARAMS\n"
               "       alymodel step PARAMS --ratio N --band B --vctrl V --initial-error-ps E --step-at-us T --step-ps S "
               "--stop-us T --trace FILE\n";
  return 2;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 3) return usage();
  const std::string command = argv[1];
  try {
    const Parameters parameters = Parameters::read(argv[2]);
    const std::vector<std::string> rest(argv + 3, argv + argc);
    if (command == "analyse" && rest.empty()) return analyse_command(parameters);
    if (command == "coldstart" && rest.empty()) return coldstart_command(parameters);
    if (command == "step") return step_command(parameters, rest);
    return usage();
  } catch (const std::exception& error) {
    std::cerr << "alymodel: " << error.what() << "\n";
    return 1;
  }
}
