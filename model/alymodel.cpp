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
#include "noise.hpp"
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

// --ratio and --band of a command, checked
unsigned ratio_option(const std::string& text, const std::string& command) {
  const double value = number(text, "--ratio");
  if (value != 4 && value != 5 && value != 6) throw std::runtime_error(command + ": --ratio must be 4, 5 or 6");
  return unsigned(value);
}

unsigned band_option(const std::string& text, const std::string& command) {
  const double value = number(text, "--band");
  if (value < 0 || value > 15 || value != std::floor(value)) throw std::runtime_error(command + ": --band must be 0 to 15");
  return unsigned(value);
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
  if (options.size() != required.size() + options.count("fb-offset-pct")) throw std::runtime_error("step: unknown option");

  const unsigned ratio = ratio_option(options["ratio"], "step"), band = band_option(options["band"], "step");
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

  // fb's rate against the reference at the preset, set by scaling the ramp charge and latch delay
  Parameters started = p;
  if (options.count("fb-offset-pct")) {
    const double offset = number(options["fb-offset-pct"], "--fb-offset-pct") / 100;
    if (!(std::fabs(offset) < 0.05)) throw std::runtime_error("step: --fb-offset-pct must lie within 5");
    started = with_fb_period(p, ratio, band, vctrl, 1e-6 / p.reference_mhz / (1 + offset));
  }

  Loop loop(started);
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

// vctrl for lock on a band once fb has been measured at a preset: the model's oscillator is made as
// slow or fast as the measured one, and its lock point taken
int retune_command(const Parameters& p, const std::vector<std::string>& arguments) {
  if (arguments.size() != 8 || arguments[0] != "--ratio" || arguments[2] != "--band" || arguments[4] != "--vctrl" ||
      arguments[6] != "--fb-period-ps")
    throw std::runtime_error("retune: expected --ratio N --band B --vctrl V --fb-period-ps P");
  const unsigned ratio = ratio_option(arguments[1], "retune"), band = band_option(arguments[3], "retune");
  const double vctrl = number(arguments[5], "--vctrl");
  const double period_s = number(arguments[7], "--fb-period-ps") * 1e-12;
  const double retuned = lock_vctrl(with_fb_period(p, ratio, band, vctrl, period_s), ratio, band);
  if (!(retuned > 0 && retuned < p.vdd_v)) throw std::runtime_error("retune: no lock point on band " + std::to_string(band));
  print("retuned_vctrl_v", retuned);
  return 0;
}

// the divide-by-6 lock point that the jitter benches are biased at
int jitter_point_command(const Parameters& p) {
  const unsigned ratio = 6, band = search_band(p, ratio);
  const double vctrl = lock_vctrl(p, ratio, band);
  if (vctrl < 0 || vctrl > p.vdd_v) throw std::runtime_error("jitter-point: no lock point at divide by 6");
  const OperatingPoint point = operating_point(p, band, vctrl);
  std::printf(".param itune=%.9g vctrl=%.9g cycle=%.9g", point.itune_a, vctrl, 1 / point.frequency_hz);
  for (unsigned bit = 0; bit < 4; ++bit) std::printf(" band%u=%u", bit, (band >> bit) & 1u);
  std::printf("\n");
  return 0;
}

struct JitterBlock {
  std::string name;
  std::vector<Source> sources;
};

Spectrum combined(const Spectrum& a, double a_scale, const Spectrum* b, double b_scale) {
  Spectrum result = a;
  for (size_t i = 0; i < result.density.size(); ++i) {
    double value = a_scale * a.density[i];
    if (b) {
      if (b->frequency_hz.size() != a.frequency_hz.size() || std::abs(b->frequency_hz[i] / a.frequency_hz[i] - 1) > 1e-9)
        throw std::runtime_error("jitter: noise runs on different frequencies");
      value += b_scale * b->density[i];
    }
    result.density[i] = std::max(value, 0.0);
  }
  return result;
}

const Sensitivity& find_sensitivity(const std::vector<Sensitivity>& all, const std::string& node) {
  for (const auto& sensitivity : all)
    if (sensitivity.node == node) return sensitivity;
  throw std::runtime_error("jitter: no kicks on " + node);
}

const Spectrum* part(const std::map<std::string, Spectrum>& blocks, const std::string& block) {
  const auto found = blocks.find(block);
  return found == blocks.end() ? nullptr : &found->second;
}

// a bench element that carries a tenth of a probe's noise means the probe measures the bench
void check_bench_share(const std::map<std::string, Spectrum>& blocks, const std::string& probe) {
  double total = 0, bench = 0;
  for (const auto& [name, spectrum] : blocks) {
    const double value = spectrum.at(1e6);
    total += value;
    if (name == "bench") bench = value;
  }
  if (!(total > 0) || bench > 0.1 * total) throw std::runtime_error("jitter: " + probe + " is mostly bench noise");
}

int jitter_command(const Parameters& p, const std::vector<std::string>& arguments) {
  if (arguments.size() != 4) throw std::runtime_error("jitter: needs WAVEFORM KICKS NOISE_DIR SPECTRUM");
  const std::string noise_dir = arguments[2] + "/";
  const unsigned ratio = 6, band = search_band(p, ratio);
  const double vctrl = lock_vctrl(p, ratio, band);
  const OperatingPoint point = operating_point(p, band, vctrl);

  PhaseNoise noise;
  noise.frequency_hz = ratio * p.reference_mhz * 1e6;
  noise.gain = loop_gain(p, ratio, point);

  const auto sensitivities = impulse_sensitivity(read_edges(arguments[0], p.vdd_v), read_kicks(arguments[1]));
  for (const auto& s : sensitivities) {
    print("isf_" + s.node + "_mean_ps_per_fc", s.mean * 1e-3);
    print("isf_" + s.node + "_rms_ps_per_fc", s.rms * 1e-3);
  }
  const Sensitivity& ramp = find_sensitivity(sensitivities, "vco_ramp");
  const Sensitivity& sense = find_sensitivity(sensitivities, "vco_sense");
  const Sensitivity& phase_ramp = find_sensitivity(sensitivities, "pg_ramp");
  const Sensitivity& phase_sense = find_sensitivity(sensitivities, "pg_sense");

  // A charge on a discharging ramp delays its edge, so both ramps must show it. A phase ramp near
  // zero means the kicked net is not the one that ends p1 (a renamed net in a flat core).
  if (!(ramp.mean > 0) || !(phase_ramp.mean > 0.2 * ramp.mean))
    throw std::runtime_error("jitter: the kicked ramps do not move their edges (oscillator " + std::to_string(ramp.mean * 1e-3) +
                             ", phase cell " + std::to_string(phase_ramp.mean * 1e-3) + " ps/fC)");

  std::map<std::string, std::map<std::string, Spectrum>> runs;
  for (const std::string probe : {"sink_sum", "sink_difference", "phase_sink", "sense_current", "pump_current", "pump_on", "filter"}) {
    runs[probe] = read_noise_raw(noise_dir + "noise_" + probe + ".raw");
    check_bench_share(runs[probe], probe);
  }

  const std::map<std::string, std::string> names = {{"xvtoi", "vtoi"}, {"xcore", "ramp_core"}, {"xbias", "bias"}, {"xpump", "pump"}, {"xfilter", "filter"}};
  std::map<std::string, JitterBlock> blocks;
  for (const auto& [instance, name] : names) blocks[name].name = name;
  const auto add = [&](const std::string& block, Source::Kind kind, const Spectrum& spectrum, double scale, double mean, double rms,
                       double white_hz = 0) {
    Source source;
    source.white_hz = white_hz;
    source.block = block;
    source.kind = kind;
    source.spectrum = spectrum;
    source.scale = scale;
    source.isf_mean = mean;
    source.isf_rms = rms;
    blocks[block].sources.push_back(source);
  };

  // sink current: the common part of both sides drives the oscillator through both ramps,
  // each unit's own part through its own ramp
  // The filter's resistors reach the sinks through the held pump node too; the filter run below
  // counts them once, at vctrl.
  for (const auto& [instance, name] : names) {
    if (instance == "xfilter") continue;
    const Spectrum* sum = part(runs["sink_sum"], instance);
    if (!sum) continue;
    const Spectrum* difference = part(runs["sink_difference"], instance);
    add(name, Source::Kind::oscillator_pair, combined(*sum, 0.25, difference, -0.25), 1, ramp.pair_mean, ramp.pair_rms);
    if (difference) add(name, Source::Kind::oscillator, combined(*difference, 0.5, nullptr, 0), 2, ramp.mean, ramp.rms);
  }

  // the phase cell's own sinks, less the common part scaled from two units to three
  if (const Spectrum* core = part(runs["phase_sink"], "xcore")) {
    const Spectrum* sum = part(runs["sink_sum"], "xcore");
    const Spectrum* difference = part(runs["sink_difference"], "xcore");
    if (!sum || !difference) throw std::runtime_error("jitter: no core noise in the sink runs");
    const Spectrum common = combined(*sum, 0.25, difference, -0.25);
    add("phase_cells", Source::Kind::phase_cell, combined(*core, 1, &common, -2.25), 1, phase_ramp.mean, phase_ramp.rms);
  } else {
    throw std::runtime_error("jitter: no core noise in the phase-cell sink run");
  }

  // threshold inverters at their trip, both sides of the oscillator and the phase cell's sampling side
  for (const auto& [instance, spectrum] : runs["sense_current"]) {
    if (instance == "bench") continue;
    add("ramp_core", Source::Kind::oscillator, spectrum, 2, sense.mean, sense.rms);
    add("phase_cells", Source::Kind::phase_cell, spectrum, 1, phase_sense.mean, phase_sense.rms);
  }

  // pump current: off between pulses, both switches on for the reset pulse of each reference cycle,
  // whose harmonics fold white noise in from the reference rate up
  const double duty = p.reset_delay_ps * 1e-12 * p.reference_mhz * 1e6, reference_hz = p.reference_mhz * 1e6;
  for (const auto& [instance, name] : names) {
    if (instance == "xfilter" || instance == "xcore") continue;
    if (const Spectrum* off = part(runs["pump_current"], instance))
      add(name, Source::Kind::pump, *off, 1, 1 - duty, std::sqrt(1 - duty), reference_hz);
    if (const Spectrum* on = part(runs["pump_on"], instance)) add(name, Source::Kind::pump, *on, 1, duty, std::sqrt(duty), reference_hz);
  }

  // filter resistors as a voltage at vctrl
  if (const Spectrum* filter = part(runs["filter"], "xfilter")) add("filter", Source::Kind::vctrl, *filter, 1, 1, 1);
  else throw std::runtime_error("jitter: no filter noise");

  const double low = 10e3, high = 25e6;
  std::vector<Source> all;
  const std::vector<std::string> order = {"vtoi", "ramp_core", "pump", "filter", "bias", "phase_cells"};
  for (const auto& name : order) {
    const auto& sources = blocks[name].sources;
    if (sources.empty()) throw std::runtime_error("jitter: no noise found for " + name);
    all.insert(all.end(), sources.begin(), sources.end());
  }
  const double total = integrated_jitter_s(noise, all, low, high);
  print("jitter_ps", total * 1e12);

  // the same sources locked with vctrl drifted to either comparator threshold
  for (const auto& [side, vctrl_v] : {std::pair<std::string, double>{"low", p.vlow_v}, {"high", p.vhigh_v}}) {
    PhaseNoise drifted = noise;
    drifted.gain = loop_gain(p, ratio, drifted_lock_point(p, ratio, band, vctrl_v));
    print("jitter_" + side + "_ps", integrated_jitter_s(drifted, all, low, high) * 1e12);
  }
  for (const auto& name : order) print("jitter_" + name + "_ps", integrated_jitter_s(noise, blocks[name].sources, low, high) * 1e12);
  double at_1mhz = 0;
  for (const auto& source : all) at_1mhz += noise.density(source, 1e6);
  print("phase_noise_1mhz_dbc", 10 * std::log10(at_1mhz / 2));
  print("jitter_duty", duty);

  // L(f) by block for the plot, 1 kHz to 100 MHz
  std::ofstream spectrum(arguments[3]);
  if (!spectrum) throw std::runtime_error("jitter: cannot write " + arguments[3]);
  // offset in Hz, then L in dBc/Hz for each block and the total
  spectrum << "offset_hz";
  for (const auto& name : order) spectrum << ' ' << name;
  spectrum << " total\n";
  for (int k = 0; k <= 100; ++k) {
    const double f = 1e3 * std::pow(10.0, k * 0.05);
    spectrum << f;
    double sum = 0;
    for (const auto& name : order) {
      double block = 0;
      for (const auto& source : blocks[name].sources) block += noise.density(source, f);
      sum += block;
      spectrum << ' ' << 10 * std::log10(block / 2);
    }
    spectrum << ' ' << 10 * std::log10(sum / 2) << '\n';
  }
  if (!spectrum) throw std::runtime_error("jitter: cannot write " + arguments[3]);
  return 0;
}

int usage() {
  std::cerr << "usage: alymodel analyse PARAMS\n"
               "       alymodel coldstart PARAMS\n"
               "       alymodel jitter-point PARAMS\n"
               "       alymodel jitter PARAMS WAVEFORM KICKS NOISE_DIR SPECTRUM\n"
               "       alymodel step PARAMS --ratio N --band B --vctrl V --initial-error-ps E --step-at-us T --step-ps S "
               "--stop-us T --trace FILE [--fb-offset-pct P]\n"
               "       alymodel retune PARAMS --ratio N --band B --vctrl V --fb-period-ps P\n";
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
    if (command == "retune") return retune_command(parameters, rest);
    if (command == "jitter-point" && rest.empty()) return jitter_point_command(parameters);
    if (command == "jitter") return jitter_command(parameters, rest);
    return usage();
  } catch (const std::exception& error) {
    std::cerr << "alymodel: " << error.what() << "\n";
    return 1;
  }
}
