#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include <Eigen/Dense>
#include <unsupported/Eigen/MatrixFunctions>

namespace alyramp {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();
constexpr double pi = 3.14159265358979323846;

// longest step between comparator checks, so that a brief excursion of vctrl is not missed
constexpr double longest_step_s = 5e-9;

// a loop with nothing left to happen is a bench error, not a wait
constexpr double idle_limit_s = 1e-3;

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

}  // namespace

Parameters Parameters::read(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot open parameter file " + path);

  Parameters p;
  std::map<std::string, double*> names = {
      {"vdd_v", &p.vdd_v},
      {"vmid_v", &p.vmid_v},
      {"reference_mhz", &p.reference_mhz},
      {"ramp_charge_fc", &p.ramp_charge_fc},
      {"latch_delay_ps", &p.latch_delay_ps},
      {"latch_delay_root_ps", &p.latch_delay_root_ps},
      {"fine_gain_ua_per_v", &p.fine_gain_ua_per_v},
      {"fine_curvature_ua_per_v2", &p.fine_curvature_ua_per_v2},
      {"tuning_pole1_mhz", &p.tuning_pole1_mhz},
      {"tuning_zero_mhz", &p.tuning_zero_mhz},
      {"tuning_pole2_mhz", &p.tuning_pole2_mhz},
      {"pump_up_share_n4", &p.pump_up_share_n4},
      {"pump_up_share_n5", &p.pump_up_share_n5},
      {"pump_up_share_n6", &p.pump_up_share_n6},
      {"pump_down_share_n4", &p.pump_down_share_n4},
      {"pump_down_share_n5", &p.pump_down_share_n5},
      {"pump_down_share_n6", &p.pump_down_share_n6},
      {"reset_delay_ps", &p.reset_delay_ps},
      {"detector_delay_ps", &p.detector_delay_ps},
      {"divider_delay_ps", &p.divider_delay_ps},
      {"r1_kohm", &p.r1_kohm},
      {"c1_pf", &p.c1_pf},
      {"c2_pf", &p.c2_pf},
      {"r3_kohm", &p.r3_kohm},
      {"c3_pf", &p.c3_pf},
      {"vlow_v", &p.vlow_v},
      {"vhigh_v", &p.vhigh_v},
      {"precharge_kohm", &p.precharge_kohm},
      {"startup_ns", &p.startup_ns},
  };
  for (unsigned band = 0; band < 16; ++band)
    names["band_current_ua_" + std::to_string(band)] = &p.band_current_ua[band];

  std::set<std::string> seen;
  std::string line;
  int number = 0;
  while (std::getline(file, line)) {
    ++number;
    const auto where = path + " line " + std::to_string(number);
    line = trim(line.substr(0, line.find('#')));
    if (line.empty()) continue;

    const auto equals = line.find('=');
    if (equals == std::string::npos) throw std::runtime_error(where + ": no '='");
    const auto name = trim(line.substr(0, equals));
    const auto text = trim(line.substr(equals + 1));

    const auto slot = names.find(name);
    if (slot == names.end()) throw std::runtime_error(where + ": unknown name '" + name + "'");
    if (!seen.insert(name).second) throw std::runtime_error(where + ": repeated name '" + name + "'");

    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
      throw std::runtime_error(where + ": '" + text + "' is not a finite number");
    *slot->second = value;
  }

  for (const auto& [name, slot] : names) {
    (void)slot;
    if (!seen.count(name)) throw std::runtime_error(path + ": missing " + name);
  }

  // values the equations divide by
  const std::map<std::string, double> positive = {
      {"vdd_v", p.vdd_v}, {"reference_mhz", p.reference_mhz}, {"ramp_charge_fc", p.ramp_charge_fc},
      {"tuning_pole1_mhz", p.tuning_pole1_mhz}, {"tuning_zero_mhz", p.tuning_zero_mhz},
      {"tuning_pole2_mhz", p.tuning_pole2_mhz},
      {"r1_kohm", p.r1_kohm}, {"c1_pf", p.c1_pf}, {"c2_pf", p.c2_pf}, {"r3_kohm", p.r3_kohm},
      {"c3_pf", p.c3_pf}, {"precharge_kohm", p.precharge_kohm}};
  for (const auto& [name, value] : positive)
    if (value <= 0) throw std::runtime_error(path + ": " + name + " must be positive");
  for (unsigned band = 0; band < 16; ++band) {
    if (p.band_current_ua[band] <= 0)
      throw std::runtime_error(path + ": band_current_ua_" + std::to_string(band) + " must be positive");
    if (p.latch_delay_s(p.band_current_a(band)) < 0)
      throw std::runtime_error(path + ": the latch delay is negative at band " + std::to_string(band));
  }
  const std::map<std::string, double> not_negative = {
      {"latch_delay_ps", p.latch_delay_ps}, {"reset_delay_ps", p.reset_delay_ps},
      {"detector_delay_ps", p.detector_delay_ps}, {"divider_delay_ps", p.divider_delay_ps},
      {"startup_ns", p.startup_ns}, {"pump_up_share_n4", p.pump_up_share_n4},
      {"pump_up_share_n5", p.pump_up_share_n5}, {"pump_up_share_n6", p.pump_up_share_n6},
      {"pump_down_share_n4", p.pump_down_share_n4}, {"pump_down_share_n5", p.pump_down_share_n5},
      {"pump_down_share_n6", p.pump_down_share_n6}};
  for (const auto& [name, value] : not_negative)
    if (value < 0) throw std::runtime_error(path + ": " + name + " must not be negative");
  if (!(p.vlow_v < p.vhigh_v)) throw std::runtime_error(path + ": vlow_v must be below vhigh_v");
  return p;
}

double Parameters::band_current_a(unsigned band) const {
  return band_current_ua[std::min(band, 15u)] * 1e-6;
}

double Parameters::tune_current_a(unsigned band, double vtune_v) const {
  const double dv = vtune_v - vmid_v;
  const double current = band_current_a(band) + (fine_gain_ua_per_v * dv + fine_curvature_ua_per_v2 * dv * dv) * 1e-6;

  // the band current stays above the fine converter's reach, so the ramp never stalls
  return std::max(current, 0.01 * band_current_a(band));
}

constexpr double latch_reference_a = 100e-6;

double Parameters::latch_delay_s(double itune_a) const {
  return (latch_delay_ps + latch_delay_root_ps * (std::sqrt(latch_reference_a / itune_a) - 1)) * 1e-12;
}

double Parameters::half_period_s(double itune_a) const {
  return ramp_charge_fc * 1e-15 / itune_a + latch_delay_s(itune_a);
}

double Parameters::half_period_slope_s_per_a(double itune_a) const {
  return -ramp_charge_fc * 1e-15 / (itune_a * itune_a) -
         0.5 * latch_delay_root_ps * 1e-12 * std::sqrt(latch_reference_a / itune_a) / itune_a;
}

// with u = 1/sqrt(I): q u^2 + root sqrt(I_ref) u + latch - root - half = 0, the positive root
double Parameters::current_for_half_period_a(double half_s) const {
  const double a = ramp_charge_fc * 1e-15;
  const double b = latch_delay_root_ps * 1e-12 * std::sqrt(latch_reference_a);
  const double c = (latch_delay_ps - latch_delay_root_ps) * 1e-12 - half_s;
  const double discriminant = b * b - 4 * a * c;
  if (!(discriminant >= 0)) throw std::runtime_error("model: no tuning current gives a half-period of " + std::to_string(half_s * 1e12) + " ps");
  const double u = (-b + std::sqrt(discriminant)) / (2 * a);
  if (!(u > 0)) throw std::runtime_error("model: the latch delay exceeds a half-period of " + std::to_string(half_s * 1e12) + " ps");
  return 1 / (u * u);
}

double Parameters::pump_up_share(unsigned ratio) const {
  return ratio == 6 ? pump_up_share_n6 : ratio == 5 ? pump_up_share_n5 : pump_up_share_n4;
}

double Parameters::pump_down_share(unsigned ratio) const {
  return ratio == 6 ? pump_down_share_n6 : ratio == 5 ? pump_down_share_n5 : pump_down_share_n4;
}

const char* signal_name(Signal signal) {
  switch (signal) {
    case Signal::ref: return "ref";
    case Signal::fb: return "fb";
    case Signal::phi: return "phi";
    case Signal::up: return "up";
    case Signal::dn: return "dn";
    case Signal::vlow: return "vlow";
    case Signal::vhigh: return "vhigh";
  }
  return "?";
}

Loop::Loop(const Parameters& parameters)
    : parameters_(parameters), reference_half_s_(0.5e-6 / parameters.reference_mhz) {
  state_.fill(0);
  vlow_ = vctrl() < parameters_.vlow_v;
  vhigh_ = vctrl() > parameters_.vhigh_v;
}

unsigned Loop::ratio() const {
  return controls_.sel6 ? 6 : controls_.sel5 ? 5 : 4;
}

double Loop::itune_a() const {
  if (!running_) return 0;
  return current_scale_ * parameters_.tune_current_a(controls_.band, vtune());
}

double Loop::frequency_hz() const {
  return running_ ? 0.5 / half_period_s_ : 0;
}

bool Loop::level(Signal signal) const {
  switch (signal) {
    case Signal::ref: return ref_;
    case Signal::fb: return fb_;
    case Signal::phi: return phi_;
    case Signal::up: return up_;
    case Signal::dn: return dn_;
    case Signal::vlow: return vlow_;
    case Signal::vhigh: return vhigh_;
  }
  return false;
}

double Loop::pump_current_a() const {
  if (controls_.cal || !controls_.en) return 0;
  const double itune = itune_a();
  double current = 0;

  // the pump runs out of compliance at the rails
  if (up_ && state_[vcp_index] < parameters_.vdd_v) current += parameters_.pump_up_share(ratio()) * itune;
  if (dn_ && state_[vcp_index] > 0) current -= parameters_.pump_down_share(ratio()) * itune;
  return current;
}

Loop::State Loop::propagated(double to_s) const {
  return integrate(parameters_, state_, controls_.cal, pump_current_a(), to_s - time_s_);
}

// (1 + s/wz)/(1 + s/w2) = w2/wz + (1 - w2/wz)/(1 + s/w2), so the zero is a weighted sum of the
// first pole's output and the second pole's
double Loop::tune_voltage(const Parameters& p, const State& state) {
  const double weight = p.tuning_pole2_mhz / p.tuning_zero_mhz;
  return weight * state[tune1_index] + (1 - weight) * state[tune2_index];
}

Loop::State Loop::integrate(const Parameters& p, const State& state, bool cal, double pump_current_a, double h) {
  if (h <= 0) return state;

  const double r1 = p.r1_kohm * 1e3, r3 = p.r3_kohm * 1e3, rp = p.precharge_kohm * 1e3;
  const double c1 = p.c1_pf * 1e-12, c2 = p.c2_pf * 1e-12, c3 = p.c3_pf * 1e-12;
  const double w1 = 2 * pi * p.tuning_pole1_mhz * 1e6, w2 = 2 * pi * p.tuning_pole2_mhz * 1e6;
  const double hold = cal ? 1 / rp : 0;

  // affine system dx/dt = A x + b, integrated exactly through the exponential of [A b; 0 0]
  Eigen::Matrix<double, states + 1, states + 1> m = Eigen::Matrix<double, states + 1, states + 1>::Zero();
  m(vcp_index, vcp_index) = -(1 / r1 + 1 / r3 + hold) / c2;
  m(vcp_index, c1_index) = 1 / (r1 * c2);
  m(vcp_index, vctrl_index) = 1 / (r3 * c2);
  m(vcp_index, states) = (pump_current_a + hold * p.vmid_v) / c2;
  m(c1_index, vcp_index) = 1 / (r1 * c1);
  m(c1_index, c1_index) = -(1 / r1 + hold) / c1;
  m(c1_index, states) = hold * p.vmid_v / c1;
  m(vctrl_index, vcp_index) = 1 / (r3 * c3);
  m(vctrl_index, vctrl_index) = -(1 / r3 + hold) / c3;
  m(vctrl_index, states) = hold * p.vmid_v / c3;
  m(tune1_index, vctrl_index) = w1;
  m(tune1_index, tune1_index) = -w1;
  m(tune2_index, tune1_index) = w2;
  m(tune2_index, tune2_index) = -w2;

  const Eigen::Matrix<double, states + 1, states + 1> step = (m * h).exp();
  Eigen::Matrix<double, states + 1, 1> x;
  for (int i = 0; i < states; ++i) x(i) = state[i];
  x(states) = 1;
  const Eigen::Matrix<double, states + 1, 1> y = step * x;

  State next;
  for (int i = 0; i < states; ++i) next[i] = y(i);
  return next;
}

void Loop::propagate(double to_s) {
  if (to_s <= time_s_) return;
  state_ = propagated(to_s);
  time_s_ = to_s;
}

// The ramp integrates itune, which moves by up to 0.15% within a half-period during pull-in, so the
// ramp time comes from itune and its slope at the start of the half-period.
void Loop::start_half_period() {
  const auto& p = parameters_;
  const double current = itune_a();
  const double dv = vtune() - p.vmid_v;
  const double w1 = 2 * pi * p.tuning_pole1_mhz * 1e6, w2 = 2 * pi * p.tuning_pole2_mhz * 1e6;
  const double weight = p.tuning_pole2_mhz / p.tuning_zero_mhz;
  const double tune_slope = weight * w1 * (vctrl() - state_[tune1_index]) + (1 - weight) * w2 * (state_[tune1_index] - state_[tune2_index]);
  const double slope = current_scale_ * (p.fine_gain_ua_per_v + 2 * p.fine_curvature_ua_per_v2 * dv) * 1e-6 * tune_slope;

  // I r + slope r^2 / 2 = q, kept within a factor of 2 of q / I
  const double charge = p.ramp_charge_fc * 1e-15;
  const double plain = charge / current;
  const double discriminant = current * current + 2 * slope * charge;
  double ramp = discriminant > 0 ? 2 * charge / (current + std::sqrt(discriminant)) : 2 * plain;
  ramp = std::clamp(ramp, 0.5 * plain, 2 * plain);

  half_period_s_ = ramp + p.latch_delay_s(current);
  phi_toggle_s_ = time_s_ + half_period_s_;
}

void Loop::stop_oscillator() {
  running_ = false;
  start_time_s_ = -1;
  half_period_s_ = 0;

  // the latches are cleared with the bias, so a high phi falls at once
  phi_toggle_s_ = phi_ ? time_s_ : -1;
}

void Loop::set_controls(const Controls& next) {
  const bool was_enabled = controls_.en;
  controls_ = next;
  if (next.en && !was_enabled && !running_) {
    start_time_s_ = time_s_ + parameters_.startup_ns * 1e-9;
  } else if (!next.en && was_enabled) {
    stalled_ = false;
    stop_oscillator();
  }
  divider_count_ %= ratio();
}

void Loop::preset(unsigned band, double vctrl_v) {
  state_.fill(vctrl_v);
  controls_.en = true;
  controls_.cal = false;
  controls_.band = band;
  running_ = true;
  start_time_s_ = -1;
  start_half_period();
  vlow_ = vctrl() < parameters_.vlow_v;
  vhigh_ = vctrl() > parameters_.vhigh_v;
}

void Loop::shift_reference(double seconds) {
  reference_offset_s_ += seconds;
}

void Loop::stop_reference(bool stopped) {
  if (reference_stopped_ && !stopped) {
    // resume on the schedule, with the first edge one that changes the held level
    while (next_reference_edge_s() < time_s_ || ((reference_edge_ % 2 == 1) == ref_)) ++reference_edge_;
  }
  reference_stopped_ = stopped;
}

// itune keeps flowing in the dead state, so the pump still sees it
void Loop::stall_oscillator() {
  stalled_ = true;
  phi_toggle_s_ = phi_ ? -1 : time_s_;
}

void Loop::set_current_scale(double scale) {
  current_scale_ = scale;
}

double Loop::next_reference_edge_s() const {
  return reference_offset_s_ + reference_edge_ * reference_half_s_;
}

Event Loop::next_event() {
  Event event{};
  if (!next_event_until(never, event)) throw std::runtime_error("loop: no further event");
  return event;
}

bool Loop::next_event_until(double limit_s, Event& event) {
  const double idle_start = time_s_;
  for (;;) {
    // scheduled changes, earliest first
    enum class Kind { none, ref, start, phi, fb, up, dn, reset } kind = Kind::none;
    double next = never;
    auto consider = [&](double t, Kind k) {
      if (t >= 0 && t < next) {
        next = std::max(t, time_s_);
        kind = k;
      }
    };
    if (!reference_stopped_) consider(std::max(next_reference_edge_s(), 0.0), Kind::ref);
    if (start_time_s_ >= 0) consider(start_time_s_, Kind::start);
    if (phi_toggle_s_ >= 0) consider(phi_toggle_s_, Kind::phi);
    if (fb_change_s_ >= 0) consider(fb_change_s_, Kind::fb);
    if (up_rise_s_ >= 0) consider(up_rise_s_, Kind::up);
    if (dn_rise_s_ >= 0) consider(dn_rise_s_, Kind::dn);
    if (reset_s_ >= 0) consider(reset_s_, Kind::reset);

    const double horizon = std::min({next, limit_s, time_s_ + longest_step_s});
    if (horizon == never) throw std::runtime_error("loop: no further event");

    // comparator crossings before the horizon
    const State ahead = propagated(horizon);
    const auto low_at = [&](const State& s) { return s[vctrl_index] < parameters_.vlow_v; };
    const auto high_at = [&](const State& s) { return s[vctrl_index] > parameters_.vhigh_v; };
    if (low_at(ahead) != vlow_ || high_at(ahead) != vhigh_) {
      double before = time_s_, after = horizon;
      State crossed = ahead;
      while (after - before > 1e-14) {
        const double middle = 0.5 * (before + after);
        const State s = propagated(middle);
        if (low_at(s) != vlow_ || high_at(s) != vhigh_) {
          after = middle;
          crossed = s;
        } else {
          before = middle;
        }
      }
      state_ = crossed;
      time_s_ = after;
      if (low_at(crossed) != vlow_) {
        vlow_ = !vlow_;
        event = {time_s_, Signal::vlow, vlow_};
      } else {
        vhigh_ = !vhigh_;
        event = {time_s_, Signal::vhigh, vhigh_};
      }
      return true;
    }
    state_ = ahead;
    time_s_ = horizon;

    if (horizon < next) {
      if (horizon >= limit_s) return false;
      if (limit_s == never && time_s_ - idle_start > idle_limit_s) throw std::runtime_error("loop: no event for 1 ms");
      continue;
    }

    switch (kind) {
      case Kind::ref: {
        ++reference_edge_;
        ref_ = !ref_;
        if (ref_ && !up_ && up_rise_s_ < 0) up_rise_s_ = time_s_ + parameters_.detector_delay_ps * 1e-12;
        event = {time_s_, Signal::ref, ref_};
        return true;
      }
      case Kind::start:
        start_time_s_ = -1;
        running_ = true;
        start_half_period();
        continue;
      case Kind::phi: {
        phi_ = !phi_;
        if (stalled_) {
          phi_toggle_s_ = -1;
        } else if (running_) {
          start_half_period();
        } else {
          phi_toggle_s_ = -1;
        }
        if (phi_) {
          divider_count_ = (divider_count_ + 1) % ratio();
          if (divider_count_ == 0 || divider_count_ == ratio() / 2) {
            fb_next_ = divider_count_ == 0;
            fb_change_s_ = time_s_ + parameters_.divider_delay_ps * 1e-12;
          }
        }
        event = {time_s_, Signal::phi, phi_};
        return true;
      }
      case Kind::fb:
        fb_change_s_ = -1;
        if (fb_ == fb_next_) continue;
        fb_ = fb_next_;
        if (fb_ && !dn_ && dn_rise_s_ < 0) dn_rise_s_ = time_s_ + parameters_.detector_delay_ps * 1e-12;
        event = {time_s_, Signal::fb, fb_};
        return true;
      case Kind::up:
        up_rise_s_ = -1;
        up_ = true;
        if (dn_) reset_s_ = time_s_ + parameters_.reset_delay_ps * 1e-12;
        event = {time_s_, Signal::up, true};
        return true;
      case Kind::dn:
        dn_rise_s_ = -1;
        dn_ = true;
        if (up_) reset_s_ = time_s_ + parameters_.reset_delay_ps * 1e-12;
        event = {time_s_, Signal::dn, true};
        return true;
      case Kind::reset:
        if (up_) {
          up_ = false;
          event = {time_s_, Signal::up, false};
        } else {
          dn_ = false;
          reset_s_ = -1;
          event = {time_s_, Signal::dn, false};
        }
        if (!up_ && !dn_) reset_s_ = -1;
        return true;
      case Kind::none:
        break;
    }
  }
}

}  // namespace alyramp
