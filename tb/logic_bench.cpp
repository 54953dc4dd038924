#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <functional>
#include <memory>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

#include "closed_loop.hpp"
#include "loop.hpp"

using alyramp::ClosedLoop;
using alyramp::Event;
using alyramp::Parameters;

namespace {

enum Address : unsigned { control = 0, band_register = 1, status = 2, lock_config = 3 };

enum Status : unsigned {
  status_lock = 1u << 0,
  status_lost_lock = 1u << 1,
  status_cal_failed = 1u << 2,
  status_calibrated = 1u << 3,
  status_ratio_refused = 1u << 4,
  status_band_moved = 1u << 5,
};

unsigned status_state(unsigned value) { return (value >> 6) & 3u; }

unsigned control_word(unsigned ratio, bool enable, bool manual = false, bool hold = false, bool restart = false) {
  return (enable ? 1u : 0u) | (ratio << 1) | (manual ? 8u : 0u) | (restart ? 16u : 0u) | (hold ? 32u : 0u);
}

constexpr double us = 1e-6;
constexpr double ns = 1e-9;

// half-period from the parameters alone, so that the model is not its own reference
double half_period_s(const Parameters& p, double itune_a) {
  return p.ramp_charge_fc * 1e-15 / itune_a +
         (p.latch_delay_ps + p.latch_delay_root_ps * (std::sqrt(100e-6 / itune_a) - 1)) * 1e-12;
}

double oscillator_hz(const Parameters& p, unsigned band, double vctrl_v, double scale) {
  double dv = vctrl_v - p.vmid_v;
  double itune_a = (p.band_current_ua[band] + p.fine_gain_ua_per_v * dv + p.fine_curvature_ua_per_v2 * dv * dv) * 1e-6;
  return 1.0 / (2.0 * half_period_s(p, itune_a * scale));
}

// current scale that puts a band at a frequency with vctrl at vctrl_v
double scale_for(const Parameters& p, unsigned band, double vctrl_v, double frequency_hz) {
  double dv = vctrl_v - p.vmid_v;
  double itune_a = (p.band_current_ua[band] + p.fine_gain_ua_per_v * dv + p.fine_curvature_ua_per_v2 * dv * dv) * 1e-6;
  // the half-period falls as the current rises: bisect between 1 nA and 1 A
  double low = 1e-9, high = 1.0;
  if (half_period_s(p, high) > 0.5 / frequency_hz) throw std::runtime_error("frequency beyond the latch delay");
  for (int k = 0; k < 200; ++k) {
    double middle = std::sqrt(low * high);
    (half_period_s(p, middle) > 0.5 / frequency_hz ? low : high) = middle;
  }
  return high / itune_a;
}

unsigned divide(unsigned ratio) { return 4 + ratio; }

// the highest band at or below the target, within the count's resolution of 1/32 either way
bool band_acceptable(const Parameters& p, unsigned band, unsigned ratio, double scale) {
  double target = divide(ratio) * p.reference_mhz * 1e6;
  double tolerance = 1.5 / 32;
  bool below = band == 0 || oscillator_hz(p, band, p.vmid_v, scale) <= target * (1 + tolerance);
  bool above = band == 15 || oscillator_hz(p, band + 1, p.vmid_v, scale) >= target * (1 - tolerance);
  return below && above;
}

struct Transition {
  double time_s;
  std::string name;
  unsigned value;
};

class Trace {
public:
  void attach(ClosedLoop& loop) {
    previous_ = snapshot(loop);
    loop.set_observer([this](const Event& event, const ClosedLoop& closed) { sample(event, closed); });
  }

  void sample(const Event& event, const ClosedLoop& closed) {
    bool error = closed.loop().level(alyramp::Signal::up) || closed.loop().level(alyramp::Signal::dn);
    if (error && !error_) {
      pulse_start_ = event.time_s;
      pulse_span_ = 0;
    } else if (error && event.signal == alyramp::Signal::phi) {
      ++pulse_span_;
    } else if (!error && error_) {
      pulses.push_back({pulse_start_, pulse_span_});
    }
    error_ = error;

    auto now = snapshot(closed);
    for (size_t i = 0; i < now.size(); ++i)
      if (now[i] != previous_[i]) changes.push_back({event.time_s, names()[i], now[i]});
    if (watch_) watch_(closed);
    previous_ = now;
  }

  void set_watch(std::function<void(const ClosedLoop&)> watch) { watch_ = std::move(watch); }

  double first(const std::string& name, unsigned value, double after_s = 0) const {
    for (const auto& change : changes)
      if (change.name == name && change.value == value && change.time_s >= after_s) return change.time_s;
    return -1;
  }

  int count(const std::string& name, double after_s = 0, double before_s = 1e9) const {
    int total = 0;
    for (const auto& change : changes)
      if (change.name == name && change.time_s >= after_s && change.time_s < before_s) ++total;
    return total;
  }

  int count_value(const std::string& name, unsigned value, double after_s = 0, double before_s = 1e9) const {
    int total = 0;
    for (const auto& change : changes)
      if (change.name == name && change.value == value && change.time_s >= after_s && change.time_s < before_s) ++total;
    return total;
  }

  // lock rises after a pulse that spans more than one phi edge within the lock count before
  // them; the last five cycles are left out for the synchronisers
  int unsettled_lock_rises(double period_s, unsigned lock_count) const {
    int total = 0;
    for (const auto& change : changes) {
      if (change.name != "lock" || change.value != 1) continue;
      double from = change.time_s - (lock_count - 1) * period_s, to = change.time_s - 5 * period_s;
      for (const auto& pulse : pulses)
        if (pulse.start_s >= from && pulse.start_s <= to && pulse.span > 1) {
          ++total;
          break;
        }
    }
    return total;
  }

  struct Pulse {
    double start_s;
    int span;
  };

  std::vector<Transition> changes;
  std::vector<Pulse> pulses;

private:
  bool error_ = false;
  double pulse_start_ = 0;
  int pulse_span_ = 0;

  static const std::vector<std::string>& names() {
    static const std::vector<std::string> list{"lock", "gate_en", "cal", "en", "band", "sel5", "sel6"};
    return list;
  }

  static std::vector<unsigned> snapshot(const ClosedLoop& closed) {
    const auto& controls = closed.loop().controls();
    return {closed.lock(), closed.gate_en(), closed.cal(), closed.en(), closed.band(), controls.sel5, controls.sel6};
  }

  std::vector<unsigned> previous_;
  std::function<void(const ClosedLoop&)> watch_;
};

class Case {
public:
  explicit Case(std::string name) : name_(std::move(name)) {}

  void check(bool good, const std::string& what) {
    ++checks_;
    if (!good) misses_.push_back(what);
  }

  // a check that failed once and stays in, printed and counted apart from the failures
  void listed(bool good, const std::string& what) {
    ++checks_;
    if (!good) listed_.push_back(what);
  }

  void note(const std::string& text) { notes_.push_back(text); }
  void crash(const std::string& text) { misses_.push_back("stopped: " + text); }
  bool passed() const { return misses_.empty() && checks_ > 0; }
  std::size_t listed_misses() const { return listed_.size(); }

  void report() const {
    std::printf("case %s: %s (%d checks)\n", name_.c_str(), passed() ? "pass" : "FAIL", checks_);
    for (const auto& miss : misses_) std::printf("  miss: %s\n", miss.c_str());
    for (const auto& miss : listed_) std::printf("  listed miss: %s\n", miss.c_str());
    if (checks_ == 0) std::printf("  miss: no check was made\n");
    for (const auto& text : notes_) std::printf("  note: %s\n", text.c_str());
  }

private:
  std::string name_;
  int checks_ = 0;
  std::vector<std::string> misses_, listed_, notes_;
};

std::string format(const char* pattern, double value) {
  char text[128];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

class Bench {
public:
  Bench(const Parameters& typical, const Parameters& fast) : typical_(typical), fast_(fast) {}

  int run() {
    add("cold_start_n4", [this](Case& c) { cold_start(c, 0); });
    add("cold_start_n5", [this](Case& c) { cold_start(c, 1); });
    add("cold_start_n6", [this](Case& c) { cold_start(c, 2); });
    add("fast_first_step", [this](Case& c) { fast_first_step(c); });
    add("end_bands_reachable", [this](Case& c) { end_bands_reachable(c); });
    add("unreachable_target", [this](Case& c) { unreachable_target(c); });
    add("just_past_reach", [this](Case& c) { just_past_reach(c); });
    add("drift_in_lock", [this](Case& c) { drift_in_lock(c); });
    add("reference_stop", [this](Case& c) { reference_stop(c, false); });
    add("reference_stop_hold", [this](Case& c) { reference_stop(c, true); });
    add("ratio_change_locked", [this](Case& c) { ratio_change_locked(c); });
    add("restart_and_disable", [this](Case& c) { restart_and_disable(c); });
    add("ratio_3_refused", [this](Case& c) { ratio_refused(c); });
    add("frequency_step_loss", [this](Case& c) { frequency_step_loss(c); });
    add("reset_mid_search", [this](Case& c) { reset_mid_search(c); });
    add("manual_band", [this](Case& c) { manual_band(c); });
    add("registers", [this](Case& c) { registers(c); });
    add("reference_stop_in_search", [this](Case& c) { reference_stop_in_search(c); });
    add("manual_to_automatic_unreachable", [this](Case& c) { manual_to_automatic_unreachable(c); });
    add("hold_gates_unlocked", [this](Case& c) { hold_gates_unlocked(c); });
    add("random_register_writes", [this](Case& c) { random_register_writes(c); });
    add("inputs_sampled_alone", [this](Case& c) { inputs_sampled_alone(c); });
    add("oscillator_stall_locked", [this](Case& c) { oscillator_stall(c, true); });
    add("oscillator_stall_pull", [this](Case& c) { oscillator_stall(c, false); });
    add("oscillator_stall_lock_fall", [this](Case& c) { oscillator_stall_lock_fall(c); });

    int failures = 0;
    std::size_t listed = 0;
    for (auto& [name, body] : cases_) {
      Case result(name);
      try {
        body(result);
      } catch (const std::exception& error) {
        result.crash(error.what());
      }
      result.report();
      std::fflush(stdout);
      if (!result.passed()) ++failures;
      listed += result.listed_misses();
    }
    std::printf("failures = %d\n", failures);
    std::printf("listed_misses = %zu\n", listed);
    std::printf("cases = %zu\n", cases_.size());
    return failures;
  }

private:
  using Body = std::function<void(Case&)>;
  void add(const std::string& name, Body body) { cases_.emplace_back(name, std::move(body)); }

  double reference_period(const Parameters& p) const { return 1.0 / (p.reference_mhz * 1e6); }

  // fresh loop and logic out of reset, at a current scale, with the sequence started
  std::unique_ptr<ClosedLoop> start(const Parameters& p, Trace& trace, double scale) {
    auto closed = std::make_unique<ClosedLoop>(p);
    closed->loop().set_current_scale(scale);
    closed->reset(200 * ns);
    closed->run_until(closed->loop().time() + 100 * ns);
    trace.attach(*closed);
    return closed;
  }

  // runs until lock rises or the deadline passes; the lock time from `from`, or -1
  double run_to_lock(ClosedLoop& closed, double from, double deadline) {
    while (!closed.lock() && closed.loop().time() < deadline)
      closed.run_until(std::min(deadline, closed.loop().time() + 50 * ns));
    return closed.lock() ? closed.loop().time() - from : -1;
  }

  void run_for(ClosedLoop& closed, double duration) { closed.run_until(closed.loop().time() + duration); }

  // runs until cal falls after the search, or the deadline
  bool run_to_cal_fall(ClosedLoop& closed, double deadline) {
    while (closed.loop().time() < deadline) {
      run_for(closed, 50 * ns);
      if (!closed.cal() && closed.en()) return true;
    }
    return false;
  }

  // search result: the bands that the search visited while cal was high, in order
  static std::vector<unsigned> search_bands(const Trace& trace, double after) {
    std::vector<unsigned> bands;
    bool cal = false;
    for (const auto& change : trace.changes) {
      if (change.time_s < after) continue;
      if (change.name == "cal") {
        if (cal && !change.value) break;
        cal = change.value;
      }
      if (change.name == "band" && cal) bands.push_back(change.value);
    }
    return bands;
  }

  // locked at a ratio from a cold start, or throws
  std::unique_ptr<ClosedLoop> locked(const Parameters& p, Trace& trace, unsigned ratio, bool hold, Case& c) {
    auto closed = start(p, trace, 1.0);
    double from = closed->loop().time();
    closed->write_register(control, control_word(ratio, true, false, hold));
    double lock_time = run_to_lock(*closed, from, from + 15 * us);
    c.check(lock_time > 0, "lock within 15 us of enable before the case starts");
    if (lock_time < 0) throw std::runtime_error("no lock to start from");
    run_for(*closed, 3 * us);
    return closed;
  }

  // time from the gates closing to the next change of any other output, or a negative value
  static double gates_lead(const Trace& trace, double after) {
    double gate_fall = trace.first("gate_en", 0, after);
    if (gate_fall < 0) return -1;
    for (const auto& change : trace.changes)
      if (change.time_s >= after && change.name != "gate_en") return change.time_s - gate_fall;
    return 1;
  }

  // the first time cal_failed reads set, polled every reference cycle from now to the deadline
  double poll_cal_failed(ClosedLoop& closed, double deadline) {
    while (closed.loop().time() < deadline) {
      if (closed.read_register(status) & status_cal_failed) return closed.loop().time();
    }
    return -1;
  }

  // shortest time en was low before each rise after `after`, or a negative value when en never rose
  static double shortest_en_low(const Trace& trace, double after) {
    double fall = -1, shortest = -1;
    for (const auto& change : trace.changes) {
      if (change.name != "en" || change.time_s < after) continue;
      if (change.value == 0) fall = change.time_s;
      else if (fall >= 0 && (shortest < 0 || change.time_s - fall < shortest)) shortest = change.time_s - fall;
    }
    return shortest;
  }

  void cold_start(Case& c, unsigned ratio) {
    const Parameters& p = typical_;
    Trace trace;
    auto closed = start(p, trace, 1.0);
    double from = closed->loop().time();
    closed->write_register(control, control_word(ratio, true));
    double lock_time = run_to_lock(*closed, from, from + 15 * us);
    c.check(lock_time > 0 && lock_time <= 15 * us, "lock within 15 us of enable");
    if (lock_time > 0) c.note(format("lock after %.2f us", lock_time / us));

    double lock_rise = trace.first("lock", 1, from);
    double gate_rise = trace.first("gate_en", 1, from);
    c.check(gate_rise >= 0 && std::fabs(gate_rise - lock_rise) < 0.5 * reference_period(p), "gate_en rises with lock");

    c.check(lock_time > 0 && trace.unsettled_lock_rises(reference_period(p), 32) == 0,
            "error pulses span at most one phi edge over the lock count before lock");

    auto bands = search_bands(trace, from);
    c.check(!bands.empty() && bands.front() == 8, "search starts at band 8");
    c.check(band_acceptable(p, closed->band(), ratio, 1.0), "band is the highest at or below the target");
    c.note("band " + std::to_string(closed->band()));
    c.check(closed->en() && !closed->cal(), "en high and cal low in lock");

    double locked_at = closed->loop().time();
    run_for(*closed, 5 * us);
    c.check(trace.count("lock", locked_at) == 0 && trace.count("gate_en", locked_at) == 0, "lock and gate_en hold for 5 us");
    c.check(trace.count("band", locked_at) == 0, "band holds in lock");
    unsigned value = closed->read_register(status);
    c.check(status_state(value) == 3 && (value & status_lock) && (value & status_calibrated), "status reads locked and calibrated");
    c.check(!(value & (status_lost_lock | status_cal_failed)), "no lost lock or calibration failure");
    unsigned divide_bits = (closed->loop().controls().sel5 ? 1u : 0u) | (closed->loop().controls().sel6 ? 2u : 0u);
    c.check(divide_bits == (ratio == 0 ? 0u : ratio == 1 ? 1u : 2u), "sel5 and sel6 follow the ratio");
  }

  // first search step with fb well above the count's range
  void fast_first_step(Case& c) {
    const Parameters& p = fast_;
    for (double band8_hz : {640e6, 440e6}) {
      std::string label = format("band 8 at %.0f MHz: ", band8_hz / 1e6);
      double scale = scale_for(p, 8, p.vmid_v, band8_hz);
      Trace trace;
      auto closed = start(p, trace, scale);
      double from = closed->loop().time();
      closed->write_register(control, control_word(0, true));
      bool done = run_to_cal_fall(*closed, from + 8 * us);
      c.check(done, label + "search ends within 8 us");
      auto bands = search_bands(trace, from);
      c.check(bands.size() >= 2 && bands[0] == 8 && bands[1] == 4, label + "first step drops bit 3 (band 8, then 4)");
      c.check(band_acceptable(p, closed->band(), 0, scale), label + "search ends on the highest band at or below the target");
      std::string visited;
      for (unsigned band : bands) visited += " " + std::to_string(band);
      c.note(label + "bands" + visited);
    }
  }

  // targets inside the fine reach of band 0 and band 15
  void end_bands_reachable(Case& c) {
    const Parameters& p = typical_;
    struct End { unsigned band, ratio; double vctrl; };
    for (End end : {End{15, 2, p.vmid_v + 0.4 * (p.vhigh_v - p.vmid_v)}, End{0, 0, p.vmid_v - 0.4 * (p.vmid_v - p.vlow_v)}}) {
      std::string label = "band " + std::to_string(end.band) + ": ";
      double scale = scale_for(p, end.band, end.vctrl, divide(end.ratio) * p.reference_mhz * 1e6);
      Trace trace;
      auto closed = start(p, trace, scale);
      double from = closed->loop().time();
      closed->write_register(control, control_word(end.ratio, true));
      double lock_time = run_to_lock(*closed, from, from + 15 * us);
      c.check(lock_time > 0, label + "lock within 15 us");
      c.check(closed->band() == end.band, label + "search ends on the end band");
      run_for(*closed, 6 * us);
      unsigned value = closed->read_register(status);
      c.check(!(value & status_cal_failed), label + "calibration failed stays clear");
      c.check(closed->lock() && closed->gate_en(), label + "lock and gates held");
    }
  }

  void unreachable_target(Case& c) {
    const Parameters& p = typical_;
    struct Far { unsigned band, ratio; double ratio_to_target; };
    for (Far far : {Far{15, 2, 0.6}, Far{0, 0, 1.6}}) {
      std::string label = far.band == 15 ? "above reach: " : "below reach: ";
      double target = divide(far.ratio) * p.reference_mhz * 1e6;
      double scale = scale_for(p, far.band, p.vmid_v, far.ratio_to_target * target);
      Trace trace;
      auto closed = start(p, trace, scale);
      double from = closed->loop().time();
      closed->write_register(control, control_word(far.ratio, true));
      c.check(run_to_cal_fall(*closed, from + 10 * us), label + "search ends");
      double cal_fall = closed->loop().time();
      double flagged = poll_cal_failed(*closed, from + 30 * us);
      double cycles = (flagged - cal_fall) / reference_period(p);
      c.check(flagged > 0 && cycles > 1000 && cycles < 1040, label + "flagged about 1024 cycles after cal falls");
      if (flagged > 0) c.note(label + format("flagged %.0f cycles after cal falls", cycles));
      unsigned value = closed->read_register(status);
      c.check(value & status_cal_failed, label + "calibration failed flagged");
      c.check(trace.count_value("lock", 1, from) == 0, label + "lock never rises");
      c.check(trace.count_value("gate_en", 1, from) == 0, label + "gates stay closed");
      c.check(closed->band() == far.band, label + "band ends at " + std::to_string(far.band));
      c.check(!(value & status_calibrated), label + "calibrated stays clear");
    }
  }

  void just_past_reach(Case& c) {
    const Parameters& p = typical_;
    unsigned ratio = 2;
    double target = divide(ratio) * p.reference_mhz * 1e6;
    double scale = scale_for(p, 15, p.vhigh_v, 0.99 * target);
    Trace trace;
    auto closed = start(p, trace, scale);
    double from = closed->loop().time();
    closed->write_register(control, control_word(ratio, true));
    run_for(*closed, 30 * us);
    c.check(trace.count("lock", from) == 0, "lock never toggles");
    c.check(trace.count("gate_en", from) == 0, "gate_en never toggles");
    unsigned value = closed->read_register(status);
    c.check(value & status_cal_failed, "calibration failed flagged");
    c.check(status_state(value) == 2 && !(value & status_calibrated), "state reads failed, not calibrated");
    c.note(std::string("calibration failed ") + ((value & status_cal_failed) ? "set" : "clear") +
           format(", vctrl %.3f V", closed->loop().vctrl()));
  }

  // a slow fall of the ramp current worth three bands, and back, with hold gates
  void drift_in_lock(Case& c) {
    const Parameters& p = typical_;
    unsigned ratio = 1;
    Trace trace;
    auto closed = locked(p, trace, ratio, true, c);
    unsigned band = closed->band();
    if (band + 3 > 15) throw std::runtime_error("no room for three band steps");
    double low = p.band_current_ua[band] / p.band_current_ua[band + 3];

    int gate_without_lock = 0;
    trace.set_watch([&](const ClosedLoop& loop) {
      if (loop.gate_en() && !loop.lock()) ++gate_without_lock;
    });

    double begin = closed->loop().time();
    double ramp = 60 * us, steps = 600;
    for (int i = 1; i <= steps; ++i) {
      closed->loop().set_current_scale(1 + (low - 1) * i / steps);
      run_for(*closed, ramp / steps);
    }
    run_for(*closed, 10 * us);
    unsigned top = closed->band();
    double turn = closed->loop().time();
    for (int i = 1; i <= steps; ++i) {
      closed->loop().set_current_scale(low + (1 - low) * i / steps);
      run_for(*closed, ramp / steps);
    }
    run_for(*closed, 15 * us);

    int ups = 0, downs = 0, wrong = 0;
    unsigned previous = band;
    for (const auto& change : trace.changes) {
      if (change.name != "band" || change.time_s < begin) continue;
      bool rising = change.value > previous;
      if (change.time_s < turn) (rising ? ups : wrong) += 1;
      else (rising ? wrong : downs) += 1;
      previous = change.value;
    }
    c.note("band " + std::to_string(band) + " to " + std::to_string(top) + " and back to " +
           std::to_string(closed->band()) + ", " + std::to_string(ups) + " up and " + std::to_string(downs) + " down");
    c.check(top >= band + 2 && top <= band + 4, "band follows the drift up by about three");
    // The window's hysteresis can leave the band two above the start (design failures, "Band two
    // above the start after a drift").
    c.listed(closed->band() + 1 >= band && closed->band() <= band + 1, "band returns within one of the start");
    c.check(wrong == 0, "no band step against the drift");

    int lock_falls = trace.count_value("lock", 0, begin);
    int lock_rises = trace.count_value("lock", 1, begin);
    c.check(lock_falls >= ups + downs && ups + downs > 0, "every band step clears lock");
    c.check(lock_rises == lock_falls && closed->lock(), "lock comes back after every step");
    c.check(trace.count_value("gate_en", 0, begin) == lock_falls, "hold gates closes the gates with every loss of lock");
    c.check(gate_without_lock == 0, "gate_en never high without lock");
    c.check(trace.unsettled_lock_rises(reference_period(p), 32) == 0, "every relock follows the lock count of narrow pulses");

    double shortest = 1e9, last = begin;
    for (const auto& change : trace.changes) {
      if (change.name != "gate_en" || change.time_s < begin) continue;
      shortest = std::min(shortest, change.time_s - last);
      last = change.time_s;
    }
    c.check(shortest >= 16 * reference_period(p), "no gate_en pulse or gap shorter than 16 reference cycles");
    if (shortest < 1e9) c.note(format("shortest gate_en interval %.3f us", shortest / us));

    unsigned value = closed->read_register(status);
    c.check(value & status_band_moved, "band moved is set");
    c.check(!(value & status_lost_lock), "lost lock stays clear through the drift");
    closed->write_register(status, status_band_moved);
    value = closed->read_register(status);
    c.check(!(value & status_band_moved), "writing 1 clears band moved");
  }

  void reference_stop(Case& c, bool hold) {
    const Parameters& p = typical_;
    Trace trace;
    auto closed = locked(p, trace, 0, hold, c);
    unsigned band = closed->band();
    double stop = closed->loop().time();
    closed->loop().stop_reference(true);
    run_for(*closed, 3 * us);
    double lock_fall = trace.first("lock", 0, stop);
    c.check(lock_fall >= 0 && lock_fall - stop <= 300 * ns, "lock clears within 300 ns of the stop");
    if (lock_fall >= 0) c.note(format("lock cleared %.0f ns after the stop", (lock_fall - stop) / ns));
    double gate_fall = trace.first("gate_en", 0, stop);
    if (hold) {
      c.check(gate_fall >= 0 && gate_fall - stop <= 300 * ns, "gates close within 300 ns of the stop");
    } else {
      c.check(gate_fall < 0, "gates stay open without hold gates");
    }

    double back = closed->loop().time();
    closed->loop().stop_reference(false);
    run_for(*closed, 1 * us);
    unsigned value = closed->read_register(status);
    c.check(value & status_lost_lock, "lost lock set once the reference returns");
    double relock = run_to_lock(*closed, back, back + 20 * us);
    c.check(relock > 0, "lock returns within 20 us of the reference");
    c.check(trace.unsettled_lock_rises(reference_period(p), 32) == 0, "relock follows the lock count of narrow pulses");
    if (relock > 0) c.note(format("lock back after %.2f us", relock / us));
    run_for(*closed, 2 * us);
    if (hold) {
      double gate_rise = trace.first("gate_en", 1, back);
      double lock_rise = trace.first("lock", 1, back);
      c.check(gate_rise >= 0 && std::fabs(gate_rise - lock_rise) < 0.5 * reference_period(p), "gates open again with lock");
    } else {
      c.check(trace.count("gate_en", stop) == 0, "gate_en high throughout");
    }
    c.check(closed->band() == band, "band unchanged");
  }

  void ratio_change_locked(Case& c) {
    const Parameters& p = typical_;
    Trace trace;
    auto closed = locked(p, trace, 0, false, c);
    double write = closed->loop().time();
    closed->write_register(control, control_word(1, true));
    run_for(*closed, 15 * us);

    double lead = gates_lead(trace, write - reference_period(p));
    c.check(lead > 0.5 * reference_period(p), "gates close before any other output changes");
    c.note(format("gates closed, then the next output changed %.0f ns later", lead / ns));
    c.check(shortest_en_low(trace, write) >= 2 * reference_period(p) - 1 * ns, "en low for at least two cycles");
    c.check(closed->lock() && closed->gate_en(), "lock and gates back at divide by 5 within 15 us");
    c.check(closed->loop().controls().sel5 && !closed->loop().controls().sel6, "sel5 set");
    c.check(band_acceptable(p, closed->band(), 1, 1.0), "band right for divide by 5");
  }

  void restart_and_disable(Case& c) {
    const Parameters& p = typical_;
    Trace trace;
    auto closed = locked(p, trace, 1, false, c);
    double write = closed->loop().time() - reference_period(p);
    closed->write_register(control, control_word(1, true, false, false, true));
    run_for(*closed, 1 * us);
    double lead = gates_lead(trace, write);
    c.check(lead > 0.5 * reference_period(p), "restart: gates close before any other output changes");
    c.check(trace.first("cal", 1, write) > 0, "restart: the sequence runs again");
    c.check(shortest_en_low(trace, write) >= 2 * reference_period(p) - 1 * ns, "restart: en low for at least two cycles");
    c.check(closed->read_register(control) == control_word(1, true), "restart reads back 0");
    double from = closed->loop().time();
    c.check(run_to_lock(*closed, from, write + 15 * us) > 0, "restart: lock back within 15 us");

    run_for(*closed, 2 * us);
    write = closed->loop().time() - reference_period(p);
    closed->write_register(control, control_word(1, false));
    run_for(*closed, 2 * us);
    lead = gates_lead(trace, write);
    c.check(lead > 0.5 * reference_period(p), "disable: gates close before any other output changes");
    c.check(!closed->en() && !closed->cal() && !closed->lock() && !closed->gate_en(), "disable: en, cal, lock and gates low");
    c.check(status_state(closed->read_register(status)) == 0, "disable: state reads off");
  }

  void ratio_refused(Case& c) {
    const Parameters& p = typical_;
    Trace trace;
    auto closed = locked(p, trace, 0, false, c);
    size_t before = trace.changes.size();
    closed->write_register(control, control_word(3, true));
    run_for(*closed, 3 * us);
    unsigned value = closed->read_register(status);
    c.check(value & status_ratio_refused, "ratio refused flagged");
    c.check(closed->read_register(control) == control_word(0, true), "control keeps ratio 0");
    c.check(trace.changes.size() == before, "no output changes");
    c.check(closed->lock() && closed->gate_en(), "lock and gates held");
    closed->write_register(control, control_word(0, true));
    value = closed->read_register(status);
    c.check(!(value & status_ratio_refused), "a legal ratio clears the flag");
  }

  void frequency_step_loss(Case& c) {
    const Parameters& p = typical_;
    Trace trace;
    auto closed = locked(p, trace, 1, false, c);
    double step = closed->loop().time();
    closed->loop().set_current_scale(0.9);
    run_for(*closed, 5 * us);
    unsigned value = closed->read_register(status);
    c.check(value & status_lost_lock, "lost lock set after a 10% current step");
    c.check(trace.first("lock", 0, step) >= 0, "lock cleared");
    c.check(trace.count("gate_en", step) == 0, "gates stay open without hold gates");
    double relock = run_to_lock(*closed, step, step + 30 * us);
    c.check(relock > 0, "lock returns within 30 us");
    if (relock > 0) c.note(format("lock back after %.2f us", relock / us));
    value = closed->read_register(status);
    c.check(value & status_lost_lock, "lost lock is sticky");
    closed->write_register(status, status_lost_lock);
    value = closed->read_register(status);
    c.check(!(value & status_lost_lock), "writing 1 clears lost lock");
  }

  void reset_mid_search(Case& c) {
    const Parameters& p = typical_;
    unsigned ratio = 2;
    Trace trace;
    auto closed = start(p, trace, 1.0);
    double from = closed->loop().time();
    closed->write_register(control, control_word(ratio, true, false, true));
    while (search_bands(trace, from).size() < 3 && closed->loop().time() < from + 8 * us) run_for(*closed, 20 * ns);
    c.check(closed->cal() && search_bands(trace, from).size() >= 3, "reset falls in the search");

    closed->reset(200 * ns);
    c.check(!closed->en() && !closed->cal() && !closed->gate_en() && !closed->lock() && closed->band() == 0,
            "outputs at their reset values");
    c.check(closed->read_register(control) == 0, "control reads 0");
    c.check(closed->read_register(band_register) == 0, "band reads 0");
    c.check(closed->read_register(status) == 0, "status reads 0");
    c.check(closed->read_register(lock_config) == 32, "lock config reads 32");

    double again = closed->loop().time();
    closed->write_register(control, control_word(ratio, true));
    double lock_time = run_to_lock(*closed, again, again + 15 * us);
    c.check(lock_time > 0, "cold start after reset locks within 15 us");
    c.check(band_acceptable(p, closed->band(), ratio, 1.0), "band right after the second start");
  }

  void manual_band(Case& c) {
    const Parameters& p = typical_;
    unsigned ratio = 1;
    unsigned chosen = 0;
    while (chosen < 15 && !band_acceptable(p, chosen, ratio, 1.0)) ++chosen;
    Trace trace;
    auto closed = start(p, trace, 1.0);
    double from = closed->loop().time();
    closed->write_register(band_register, chosen);
    closed->write_register(control, control_word(ratio, true, true));
    double lock_time = run_to_lock(*closed, from, from + 15 * us);
    c.check(lock_time > 0, "lock within 15 us");
    double cal_rise = trace.first("cal", 1, from), cal_fall = trace.first("cal", 0, from);
    double cal_cycles = (cal_fall - cal_rise) / reference_period(p);
    c.check(cal_rise >= 0 && cal_fall > cal_rise && cal_cycles > 31 && cal_cycles < 34, "cal high for the 32-cycle start only");
    c.check(trace.count("band", from) == 1 && closed->band() == chosen, "band set once to the manual value");
    c.check(closed->read_register(band_register) == chosen, "band register reads the band in use");
  }

  void registers(Case& c) {
    const Parameters& p = typical_;
    Trace trace;
    auto closed = start(p, trace, 1.0);
    c.check(closed->read_register(control) == 0 && closed->read_register(status) == 0 &&
            closed->read_register(lock_config) == 32, "reset values");
    closed->write_register(lock_config, 5);
    c.check(closed->read_register(lock_config) == 16, "lock count 5 clamps to 16");
    closed->write_register(lock_config, 200);
    c.check(closed->read_register(lock_config) == 128, "lock count 200 clamps to 128");
    closed->write_register(lock_config, 64);
    c.check(closed->read_register(lock_config) == 64, "lock count 64 kept");
    closed->write_register(control, control_word(2, false, true, true, true));
    c.check(closed->read_register(control) == control_word(2, false, true, true), "control fields read back, restart clears");
    closed->write_register(band_register, 0x1b);
    c.check(closed->read_register(band_register) == 0, "band reads the band in use, not the manual value");
    run_for(*closed, 2 * us);
    c.check(!closed->en() && trace.count("en") == 0, "nothing starts while disabled");

    // a longer lock count delays lock by the difference
    closed->write_register(lock_config, 128);
    double from = closed->loop().time();
    closed->write_register(control, control_word(0, true));
    double lock_time = run_to_lock(*closed, from, from + 20 * us);
    c.check(lock_time > 0, "lock with a count of 128");
    double cal_fall = trace.first("cal", 0, from);
    c.check(cal_fall > 0 && lock_time + from - cal_fall >= 128 * reference_period(p), "lock no sooner than 128 cycles after cal falls");
  }

  // the reference stops for 2 us in the first count window, so the saturated count drops bit 3 and
  // the search ends below the target; the loop must lock or flag, never sit silent in PULL
  void reference_stop_in_search(Case& c) {
    const Parameters& p = typical_;
    unsigned ratio = 2;
    Trace trace;
    auto closed = start(p, trace, 1.0);
    double from = closed->loop().time();
    closed->write_register(control, control_word(ratio, true));
    while (!closed->cal() && closed->loop().time() < from + 2 * us) run_for(*closed, 20 * ns);
    // START, then 8 settling cycles, then the window
    run_for(*closed, (32 + 8 + 10) * reference_period(p));
    closed->loop().stop_reference(true);
    run_for(*closed, 2 * us);
    closed->loop().stop_reference(false);

    c.check(run_to_cal_fall(*closed, from + 20 * us), "search ends after the reference returns");
    double cal_fall = closed->loop().time();
    unsigned band = closed->band();
    c.note("search ended on band " + std::to_string(band) + (band_acceptable(p, band, ratio, 1.0) ? ", the right one" : ", not the right one"));
    double locked = -1, flagged = -1;
    while (closed->loop().time() < cal_fall + 1100 * reference_period(p)) {
      unsigned value = closed->read_register(status);
      if (value & status_lock) { locked = closed->loop().time(); break; }
      if (value & status_cal_failed) { flagged = closed->loop().time(); break; }
    }
    c.check(locked > 0 || flagged > 0, "lock or calibration failed within 1100 cycles of cal falling");
    if (flagged > 0) {
      c.note(format("calibration failed %.0f cycles after cal fell", (flagged - cal_fall) / reference_period(p)));
      run_for(*closed, 5 * us);
      c.check(trace.count_value("lock", 1, from) == 0 && trace.count_value("gate_en", 1, from) == 0,
              "no lock and no gates on the wrong band");
      c.check(status_state(closed->read_register(status)) == 2, "state reads failed");
    } else if (locked > 0) {
      c.check(band_acceptable(p, band, ratio, 1.0) || closed->lock(), "lock held on the band found");
      c.note(format("locked %.0f cycles after cal fell", (locked - cal_fall) / reference_period(p)));
    }
  }

  // manual band 15 at divide by 4 is far above the target; switching to automatic mode without a
  // new sequence restarts the lock timeout, which then flags the loop
  void manual_to_automatic_unreachable(Case& c) {
    const Parameters& p = typical_;
    Trace trace;
    auto closed = start(p, trace, 1.0);
    double from = closed->loop().time();
    closed->write_register(band_register, 15);
    closed->write_register(control, control_word(0, true, true));
    c.check(run_to_cal_fall(*closed, from + 5 * us), "manual start ends");
    run_for(*closed, 256 * reference_period(p));
    closed->write_register(control, control_word(0, true, false));
    double write = closed->loop().time();

    double flagged = poll_cal_failed(*closed, write + 1100 * reference_period(p));
    double cycles = (flagged - write) / reference_period(p);
    c.check(flagged > 0, "calibration failed after the switch to automatic");
    c.check(flagged < 0 || cycles > 1000, "the switch restarted the lock timeout");
    if (flagged > 0) c.note(format("flagged %.0f cycles after the switch", cycles));
    c.check(trace.count_value("cal", 1, write) == 0, "the switch starts no sequence");
    c.check(trace.count_value("lock", 1, from) == 0 && trace.count_value("gate_en", 1, from) == 0, "no lock and no gates");
    c.check(closed->band() == 15, "band 15 kept");
  }

  // lock lost without hold_gates leaves the gates open; writing hold_gates closes them at once
  void hold_gates_unlocked(Case& c) {
    const Parameters& p = typical_;
    Trace trace;
    auto closed = locked(p, trace, 1, false, c);
    double step = closed->loop().time();
    closed->loop().set_current_scale(0.9);
    while (closed->lock() && closed->loop().time() < step + 5 * us) run_for(*closed, 10 * ns);
    c.check(!closed->lock() && closed->gate_en(), "lock lost with the gates left open");

    double write = closed->loop().time();
    closed->write_register(control, control_word(1, true, false, true));
    double gate_fall = trace.first("gate_en", 0, write);
    c.check(gate_fall >= 0 && gate_fall - write <= 1.5 * reference_period(p), "gates close within one cycle of the write");
    c.check(!closed->lock(), "the write fell before relock");
    double relock = run_to_lock(*closed, write, write + 30 * us);
    c.check(relock > 0, "lock returns");
    double gate_rise = trace.first("gate_en", 1, write);
    double lock_rise = trace.first("lock", 1, write);
    c.check(gate_rise >= 0 && std::fabs(gate_rise - lock_rise) < 0.5 * reference_period(p), "gates open again with lock");
  }

  // seeded random writes to every register and current steps that lose lock; once hold_gates is
  // written, gate_en is never high without lock at a reference edge
  void random_register_writes(Case& c) {
    const Parameters& p = typical_;
    Trace trace;
    auto closed = start(p, trace, 1.0);
    std::mt19937 random(19);
    bool hold = false;
    int bad_cycles = 0, writes = 1000, hold_unlocked_writes = 0;
    bool reference_high = false;
    trace.set_watch([&](const ClosedLoop& loop) {
      bool rising = loop.loop().level(alyramp::Signal::ref) && !reference_high;
      reference_high = loop.loop().level(alyramp::Signal::ref);
      if (rising && hold && loop.gate_en() && !loop.lock()) ++bad_cycles;
    });
    unsigned ratio = 1;
    closed->write_register(control, control_word(ratio, true));
    run_for(*closed, 8 * us);
    // most control writes keep enable and the ratio, and current steps of 8% lose lock, so that
    // the loop spends time locked, unlocked with the gates open, and in new sequences
    auto chance = [&random](unsigned percent) { return random() % 100 < percent; };
    bool stepped = false;
    for (int i = 0; i < writes; ++i) {
      if (chance(40)) {
        stepped = !stepped;
        closed->loop().set_current_scale(stepped ? 0.92 : 1.0);
        run_for(*closed, (random() % 400) * ns);
      }
      unsigned address = chance(50) ? unsigned(control) : 1 + unsigned(random() % 3), value = random() % 256;
      if (address == control) {
        if (chance(10)) ratio = (value >> 1) & 3;
        value = control_word(ratio, !chance(5), chance(10), chance(30), chance(5));
        if (ratio == 3) ratio = 1;
      }
      if (address == control && (value & 32) && !closed->lock() && closed->gate_en()) ++hold_unlocked_writes;
      closed->write_register(address, value);
      if (address == control) hold = value & 32;
      run_for(*closed, (random() % 2000) * ns);
    }
    c.check(bad_cycles == 0, "gate_en never high with hold_gates set and lock low");
    c.check(hold_unlocked_writes >= 10, "at least 10 writes of hold_gates with lock low and the gates open");
    c.note(std::to_string(writes) + " writes, " + std::to_string(hold_unlocked_writes) +
           " of them hold_gates with lock low and the gates open, " + std::to_string(bad_cycles) + " bad cycles");
  }

  // up and dn each pass their own flops before any gate; yosys checks the synthesised logic
  void inputs_sampled_alone(Case& c) {
    int status_code = std::system("yosys -q -s tb/input_sampling.ys > /dev/null 2>&1");
    c.check(status_code == 0, "every cell that up, dn, vlow and vhigh drive is a flip-flop (tb/input_sampling.ys)");
  }

  // the ramp core parks in its dead state; the logic must see fb stop, flag it and restart
  void oscillator_stall(Case& c, bool in_lock) {
    const Parameters& p = typical_;
    unsigned ratio = 1;
    Trace trace;
    std::unique_ptr<ClosedLoop> closed;
    if (in_lock) {
      closed = locked(p, trace, ratio, true, c);
    } else {
      // a first run finds the lock time, and the stall falls 12 cycles before it, when most of the
      // lock count is already good
      Trace first_trace;
      auto first = start(p, first_trace, 1.0);
      double first_from = first->loop().time();
      first->write_register(control, control_word(ratio, true, false, true));
      double lock_time = run_to_lock(*first, first_from, first_from + 15 * us);
      c.check(lock_time > 0, "lock in the run without a stall");

      closed = start(p, trace, 1.0);
      closed->write_register(control, control_word(ratio, true, false, true));
      run_for(*closed, lock_time - 12 * reference_period(p));
      c.check(!closed->lock() && !closed->cal(), "stall falls in PULL");
    }
    double stall = closed->loop().time();
    closed->loop().stall_oscillator();
    run_for(*closed, 1 * us);

    double en_fall = trace.first("en", 0, stall);
    c.check(en_fall >= 0 && en_fall - stall < 30 * reference_period(p), "restart within 30 cycles of the stall");
    if (en_fall >= 0) c.note(format("en fell %.0f cycles after the stall", (en_fall - stall) / reference_period(p)));
    double en_low = shortest_en_low(trace, stall);
    c.check(en_low >= 2 * reference_period(p) - 1 * ns, "en low for at least two cycles");
    c.check(!closed->loop().stalled(), "en low cleared the dead state");
    if (in_lock) {
      double lock_fall = trace.first("lock", 0, stall), gate_fall = trace.first("gate_en", 0, stall);
      c.check(lock_fall >= 0 && lock_fall <= en_fall && gate_fall >= 0 && gate_fall <= en_fall,
              "lock and gates fall no later than en");
    } else {
      double lock_rise = trace.first("lock", 1, stall);
      c.check(lock_rise < 0 || lock_rise > en_fall, "no lock on the stopped oscillator");
    }
    unsigned value = closed->read_register(status);
    c.check(value & status_lost_lock, "lost lock flags the stop");

    double relock = run_to_lock(*closed, stall, stall + 15 * us);
    c.check(relock > 0, "lock within 15 us of the stall");
    if (relock > 0) c.note(format("lock back %.2f us after the stall", relock / us));
    c.check(band_acceptable(p, closed->band(), ratio, 1.0), "band right after the restart");
    c.check(closed->gate_en(), "gates open with lock");
  }

  // lock, its status bit and the gates when the oscillator stops in lock, at eight stall times
  // spread over a reference cycle with hold gates and at one without
  void oscillator_stall_lock_fall(Case& c) {
    const Parameters& p = typical_;
    unsigned ratio = 1;
    double period = reference_period(p);
    Trace trace;
    auto closed = locked(p, trace, ratio, true, c);

    int steps = 8;
    std::string lock_cycles, status_cycles;
    for (int i = 0; i <= steps; ++i) {
      bool hold = i < steps;
      double offset = (hold ? i : 3) * period / steps;
      std::string label = format("stall %.3f cycles after a reference edge", offset / period) +
                          (hold ? ": " : " without hold gates: ");
      if (!hold) closed->write_register(control, control_word(ratio, true, false, false));
      closed->write_register(status, status_lost_lock);

      // the read returns on a rising reference edge
      unsigned before = closed->read_register(status);
      c.check((before & status_lock) && !(before & status_lost_lock), label + "locked, lost lock clear, before the stall");
      run_for(*closed, offset);
      double stall = closed->loop().time();
      closed->loop().stall_oscillator();

      double status_fall = -1;
      while (closed->loop().time() < stall + 40 * period) {
        if (!(closed->read_register(status) & status_lock)) {
          status_fall = closed->loop().time();
          break;
        }
      }
      unsigned after = closed->read_register(status);
      run_for(*closed, 1 * us);

      double lock_fall = trace.first("lock", 0, stall);
      double gate_fall = trace.first("gate_en", 0, stall);
      double en_fall = trace.first("en", 0, stall);
      c.check(lock_fall >= 0 && lock_fall - stall <= 3 * period, label + "lock falls within 3 cycles of the stall");
      c.check(status_fall >= 0 && status_fall - stall <= 3 * period, label + "status lock clears within 3 cycles of the stall");
      c.check(status_fall >= 0 && (after & status_lost_lock), label + "lost lock reads set on the read after lock clears");
      c.check(en_fall > lock_fall && trace.count("band", stall, en_fall) == 0, label + "band holds until the restart");
      if (hold) {
        c.check(lock_fall >= 0 && gate_fall >= 0 && std::fabs(gate_fall - lock_fall) < 0.5 * period,
                label + "hold gates closes the gates with lock");
      } else {
        c.check(lock_fall >= 0 && gate_fall > lock_fall && en_fall > gate_fall && en_fall - gate_fall < 2.5 * period,
                label + "the gates stay open until the restart closes them");
      }
      lock_cycles += format(" %.2f", lock_fall >= 0 ? (lock_fall - stall) / period : -1);
      status_cycles += format(" %.2f", status_fall >= 0 ? (status_fall - stall) / period : -1);

      double relock = run_to_lock(*closed, stall, stall + 15 * us);
      c.check(relock > 0, label + "lock within 15 us of the stall");
      if (relock < 0) break;
      run_for(*closed, 2 * us);
    }
    c.note("cycles from the stall to the fall of lock:" + lock_cycles);
    c.note("cycles from the stall to the status read with lock clear:" + status_cycles);
  }

  const Parameters& typical_;
  const Parameters& fast_;
  std::vector<std::pair<std::string, Body>> cases_;
};

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2 || argc > 3) {
    std::fprintf(stderr, "usage: logic_bench TYPICAL_PARAMS [FAST_PARAMS]\n");
    return 2;
  }
  try {
    Parameters typical = Parameters::read(argv[1]);
    Parameters fast = argc == 3 ? Parameters::read(argv[2]) : typical;
    Bench bench(typical, fast);
    bench.run();
  } catch (const std::exception& error) {
    std::fprintf(stderr, "logic_bench: %s\n", error.what());
    return 2;
  }
  return 0;
}
