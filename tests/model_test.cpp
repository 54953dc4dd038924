#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <unistd.h>
#include <functional>
#include <iostream>
#include <sstream>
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

const std::string cases = ALYRAMP_CASES;
const std::string hand_file = cases + "/model_hand.params";
constexpr double pi = 3.14159265358979323846;

int passed = 0, failed = 0;

void check(const std::string& name, bool ok, const std::string& detail = "") {
  if (ok) {
    ++passed;
    return;
  }
  ++failed;
  std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << "\n";
}

bool near(double value, double want, double tolerance) {
  return std::abs(value - want) <= tolerance;
}

std::string show(double value, double want) {
  std::ostringstream text;
  text.precision(9);
  text << "got " << value << ", want " << want;
  return text.str();
}

void run(const std::string& name, const std::function<void()>& test) {
  try {
    test();
  } catch (const std::exception& error) {
    check(name, false, std::string("threw ") + error.what());
  }
}

void expect_refused(const std::string& name, const std::string& path) {
  try {
    Parameters::read(path);
    check(name, false, "read without error");
  } catch (const std::runtime_error&) {
    check(name, true);
  }
}

// parameter file
void parameter_file() {
  run("hand file", [] {
    const Parameters p = Parameters::read(hand_file);
    check("hand ramp charge", p.ramp_charge_fc == 167.607);
    check("hand band 0 and 15", p.band_current_ua[0] == 50 && p.band_current_ua[15] == 200);
    check("hand pump share at 4", near(p.pump_up_share(4), 0.333 * 0.94, 1e-6));
  });
  run("latch delay", [] {
    Parameters p = Parameters::read(hand_file);
    p.ramp_charge_fc = 150;
    p.latch_delay_ps = 300;
    p.latch_delay_root_ps = 100;
    // at 25 uA sqrt(100/25) = 2, so t_d = 300 + 100 = 400 ps and the half-period 6 ns + 400 ps
    check("latch delay at 100 uA", near(p.latch_delay_s(100e-6), 300e-12, 1e-18), show(p.latch_delay_s(100e-6), 300e-12));
    check("latch delay at 25 uA", near(p.latch_delay_s(25e-6), 400e-12, 1e-18), show(p.latch_delay_s(25e-6), 400e-12));
    check("half-period at 25 uA", near(p.half_period_s(25e-6), 6.4e-9, 1e-18), show(p.half_period_s(25e-6), 6.4e-9));
    for (double current : {30e-6, 130e-6, 400e-6}) {
      const double half = p.half_period_s(current);
      const double back = p.current_for_half_period_a(half);
      check("current back from the half-period at " + std::to_string(current * 1e6) + " uA",
            near(back, current, 1e-9 * current), show(back, current));
      const double step = 1e-4 * current;
      const double slope = (p.half_period_s(current + step) - p.half_period_s(current - step)) / (2 * step);
      check("half-period slope at " + std::to_string(current * 1e6) + " uA",
            near(p.half_period_slope_s_per_a(current), slope, 1e-6 * std::abs(slope)),
            show(p.half_period_slope_s_per_a(current), slope));
    }
    check("the slope is negative", p.half_period_slope_s_per_a(100e-6) < 0);
    bool refused = false;
    try {
      p.current_for_half_period_a(100e-12);
    } catch (const std::runtime_error&) {
      refused = true;
    }
    check("a half-period shorter than the latch delay has no current", refused);
  });
  expect_refused("missing file", cases + "/model_no_such_file.params");
  expect_refused("garbled value", cases + "/model_garbled.params");
  expect_refused("value not finite", cases + "/model_not_finite.params");
  expect_refused("incomplete file", cases + "/model_incomplete.params");
  expect_refused("repeated name", cases + "/model_repeated.params");
  expect_refused("unknown name", cases + "/model_unknown.params");
  expect_refused("line without a value", cases + "/model_no_equals.params");
}

// filter against the closed-form step response of C2 with R1 and C1
void filter() {
  run("filter step", [] {
    Parameters p = Parameters::read(hand_file);

    // R3 and C3 shrunk until C3 simply adds to C2
    p.r3_kohm = 1e-3;
    p.c3_pf = 1e-4;
    const double current = 10e-6;
    const double r1 = p.r1_kohm * 1e3, c1 = p.c1_pf * 1e-12, c2 = (p.c2_pf + p.c3_pf) * 1e-12;
    const double tau = r1 * c1 * c2 / (c1 + c2);
    for (double t : {0.3e-9, 3e-9, 30e-9, 1e-6}) {
      Loop::State start{};
      const Loop::State end = Loop::integrate(p, start, false, current, t);
      const double want = current * (t / (c1 + c2) + r1 * c1 * c1 / ((c1 + c2) * (c1 + c2)) * (1 - std::exp(-t / tau)));
      check("filter vcp at " + std::to_string(t * 1e9) + " ns", near(end[Loop::vcp_index], want, 1e-6 * want),
            show(end[Loop::vcp_index], want));
      const double c1_want = (current * t - c2 * end[Loop::vcp_index]) / c1;
      check("filter C1 at " + std::to_string(t * 1e9) + " ns", near(end[Loop::c1_index], c1_want, 1e-6 * want),
            show(end[Loop::c1_index], c1_want));
    }
  });

  run("filter charge and hold", [] {
    const Parameters p = Parameters::read(hand_file);
    const double current = -20e-6, t = 170e-9;
    Loop::State start{};
    start.fill(0.9);
    const Loop::State end = Loop::integrate(p, start, false, current, t);
    const double charge = p.c1_pf * 1e-12 * (end[Loop::c1_index] - 0.9) + p.c2_pf * 1e-12 * (end[Loop::vcp_index] - 0.9) +
                          p.c3_pf * 1e-12 * (end[Loop::vctrl_index] - 0.9);
    check("filter charge", near(charge, current * t, 1e-9 * std::abs(current * t)), show(charge, current * t));
    check("filter vctrl lags vcp", end[Loop::vctrl_index] > end[Loop::vcp_index]);

    // the precharge pulls every node to vmid within 2 us (about 20 time constants)
    Loop::State off{};
    off.fill(0.2);
    const Loop::State held = Loop::integrate(p, off, true, 0, 2e-6);
    check("precharge to vmid", near(held[Loop::c1_index], p.vmid_v, 1e-4) && near(held[Loop::vctrl_index], p.vmid_v, 1e-4),
          show(held[Loop::c1_index], p.vmid_v));
  });

  run("tuning poles", [] {
    const Parameters p = Parameters::read(hand_file);
    const double w1 = 2 * pi * p.tuning_pole1_mhz * 1e6, w2 = 2 * pi * p.tuning_pole2_mhz * 1e6;
    Loop::State start{};
    start[Loop::vcp_index] = start[Loop::c1_index] = start[Loop::vctrl_index] = 1;
    for (double t : {5e-9, 20e-9, 80e-9}) {
      const Loop::State end = Loop::integrate(p, start, false, 0, t);
      const double want = 1 - (w2 * std::exp(-w1 * t) - w1 * std::exp(-w2 * t)) / (w2 - w1);
      check("tuning step at " + std::to_string(t * 1e9) + " ns", near(end[Loop::tune2_index], want, 1e-9),
            show(end[Loop::tune2_index], want));
    }
  });

  // step response of (1 + s/wz)/((1 + s/w1)(1 + s/w2)), with the zero between the poles
  run("tuning zero", [] {
    Parameters p = Parameters::read(hand_file);
    p.tuning_pole1_mhz = 5;
    p.tuning_zero_mhz = 8;
    p.tuning_pole2_mhz = 20;
    const double w1 = 2 * pi * 5e6, wz = 2 * pi * 8e6, w2 = 2 * pi * 20e6;
    const double a = -(1 - w1 / wz) / (1 - w1 / w2), b = -(1 - w2 / wz) / (1 - w2 / w1);
    Loop::State start{};
    start[Loop::vcp_index] = start[Loop::c1_index] = start[Loop::vctrl_index] = 1;
    check("tuning zero at the start", near(Loop::tune_voltage(p, start), 0, 1e-12));
    for (double t : {4e-9, 15e-9, 60e-9}) {
      const Loop::State end = Loop::integrate(p, start, false, 0, t);
      const double want = 1 + a * std::exp(-w1 * t) + b * std::exp(-w2 * t);
      check("tuning zero step at " + std::to_string(t * 1e9) + " ns", near(Loop::tune_voltage(p, end), want, 1e-9),
            show(Loop::tune_voltage(p, end), want));
    }
  });
}

// linear analysis against the continuous-time loop Icp Kv (1 + s R1 C1) / (s^2 C1 N)
void analysis() {
  for (double r1 : {16.6e3, 5e3}) {
    run("second-order loop", [r1] {
      LoopGain gain;
      gain.pump_a = 40e-6;
      gain.vco_hz_per_v = 90e6;
      gain.ratio = 6;
      gain.r1 = r1;
      gain.c1 = 28e-12;
      const double a = gain.pump_a * gain.vco_hz_per_v / (gain.c1 * gain.ratio), tau = r1 * gain.c1;
      const double crossover = std::sqrt((a * a * tau * tau + std::sqrt(std::pow(a * tau, 4) + 4 * a * a)) / 2);
      const double margin = std::atan(crossover * tau) * 180 / pi;
      const double natural = std::sqrt(a), damping = tau * natural / 2;
      const double spread = 1 + 2 * damping * damping;
      const double bandwidth = natural * std::sqrt(spread + std::sqrt(spread * spread + 1));

      const LoopFigures figures = analyse(gain);
      const std::string label = " at R1 " + std::to_string(r1);
      check("crossover" + label, near(figures.crossover_hz, crossover / (2 * pi), 1e-5 * crossover),
            show(figures.crossover_hz, crossover / (2 * pi)));
      check("phase margin" + label, near(figures.phase_margin_deg, margin, 0.01), show(figures.phase_margin_deg, margin));
      check("bandwidth" + label, near(figures.bandwidth_hz, bandwidth / (2 * pi), 1e-5 * bandwidth),
            show(figures.bandwidth_hz, bandwidth / (2 * pi)));

      // the sampled form against h(t) = a (t + tau) summed at the reference edges after the charge
      gain.sampling_period_s = 20e-9;
      for (double f : {0.3e6, 1e6, 3e6, 10e6}) {
        const std::complex<double> z = std::polar(1.0, 2 * pi * f * gain.sampling_period_s);
        const double t = gain.sampling_period_s;
        const std::complex<double> want = a * t * (t / z / ((1.0 - 1.0 / z) * (1.0 - 1.0 / z)) + tau / z / (1.0 - 1.0 / z));
        const std::complex<double> got = gain.open_loop(2 * pi * f);
        check("sampled loop at " + std::to_string(f * 1e-6) + " MHz" + label, std::abs(got - want) <= 1e-3 * std::abs(want),
              show(std::abs(got), std::abs(want)) + ", phase " + show(std::arg(got), std::arg(want)));
      }
    });
  }

  run("tuning zero in the loop gain", [] {
    LoopGain gain;
    gain.pump_a = 40e-6;
    gain.vco_hz_per_v = 90e6;
    gain.ratio = 5;
    gain.r1 = 16e3;
    gain.c1 = 28e-12;
    gain.c2 = 0.5e-12;
    gain.r3 = 20e3;
    gain.c3 = 0.3e-12;
    gain.pole1_hz = 11e6;
    gain.pole2_hz = 30e6;
    LoopGain zeroed = gain;
    zeroed.zero_hz = 9e6;
    for (double f : {1e6, 3e6, 20e6}) {
      const double omega = 2 * pi * f;
      const std::complex<double> ratio = zeroed.continuous(omega) / gain.continuous(omega);
      const std::complex<double> want(1, f / 9e6);
      check("zero factor at " + std::to_string(f * 1e-6) + " MHz", std::abs(ratio - want) <= 1e-9 * std::abs(want),
            show(std::arg(ratio), std::arg(want)));
      const double lead = zeroed.continuous_phase_rad(omega) - gain.continuous_phase_rad(omega);
      check("zero lead at " + std::to_string(f * 1e-6) + " MHz", near(lead, std::atan(f / 9e6), 1e-9), show(lead, std::atan(f / 9e6)));
    }
  });

  run("hand lock point", [] {
    const Parameters p = Parameters::read(hand_file);
    check("search band at 4", search_band(p, 4) == 2);
    check("search band at 5", search_band(p, 5) == 4);
    check("search band at 6", search_band(p, 6) == 7);
    const double vctrl = lock_vctrl(p, 6, 7);
    const OperatingPoint point = operating_point(p, 7, vctrl);
    check("lock frequency", near(point.frequency_hz, 300e6, 1e3), show(point.frequency_hz, 300e6));
    check("lock vctrl", near(vctrl, 0.9 + 4.0 / 45, 1e-3), show(vctrl, 0.9 + 4.0 / 45));

    // the hand numbers: df/dI = 2 f^2 q / I^2 and fine gain 45 uA/V
    const double gain_want = 2 * 300e6 * 300e6 * 167.607e-15 / (124e-6 * 124e-6) * 45e-6;
    check("oscillator gain", near(point.vco_hz_per_v, gain_want, 1e-3 * gain_want), show(point.vco_hz_per_v, gain_want));

    // a lock point that drifted to the low threshold keeps the lock current, and only the fine gain moves
    Parameters bent = p;
    bent.fine_curvature_ua_per_v2 = 10;
    const OperatingPoint drifted = drifted_lock_point(bent, 6, 7, bent.vlow_v);
    const OperatingPoint locked = operating_point(bent, 7, lock_vctrl(bent, 6, 7));
    check("drifted lock current", near(drifted.itune_a, locked.itune_a, 1e-12), show(drifted.itune_a, locked.itune_a));
    check("drifted lock frequency", near(drifted.frequency_hz, 300e6, 1e-3), show(drifted.frequency_hz, 300e6));
    const double drift_gain = locked.vco_hz_per_v * (45 + 2 * 10 * (0.55 - 0.9)) / (45 + 2 * 10 * (locked.vctrl_v - 0.9));
    check("drifted oscillator gain", near(drifted.vco_hz_per_v, drift_gain, 1e-6 * drift_gain), show(drifted.vco_hz_per_v, drift_gain));

    // the crossover sits near Icp R1 Kv / (2 pi N), a little lower for the poles
    const LoopGain gain = loop_gain(p, 6, point);
    check("pump current", near(gain.pump_a, 0.333 * 124e-6, 1e-9), show(gain.pump_a, 0.333 * 124e-6));
    check("sampled at the reference", near(gain.sampling_period_s, 20e-9, 1e-15), show(gain.sampling_period_s, 20e-9));
    check("tuning poles and zero", gain.pole1_hz == 12e6 && gain.zero_hz == 9.25e6 && gain.pole2_hz == 30e6);
    const double rough = gain.pump_a * gain.r1 * gain.vco_hz_per_v / 6 / (2 * pi);
    const LoopFigures figures = analyse(gain);
    check("hand crossover", figures.crossover_hz > 0.9 * rough && figures.crossover_hz < rough, show(figures.crossover_hz, rough));
  });
}

Controls controls_for(unsigned ratio, unsigned band) {
  Controls controls;
  controls.en = true;
  controls.sel5 = ratio == 5;
  controls.sel6 = ratio == 6;
  controls.band = band;
  return controls;
}

// the event model's fb phase against the linearised closed loop, at and around the bandwidth
void agreement() {
  for (unsigned ratio : {4u, 6u}) {
    run("phase response", [ratio] {
      const Parameters p = Parameters::read(hand_file);
      const unsigned band = search_band(p, ratio);
      const double vctrl = lock_vctrl(p, ratio, band);
      const LoopGain gain = loop_gain(p, ratio, operating_point(p, band, vctrl));
      for (double f : {1e6, 2e6, 3e6}) {
        const std::complex<double> measured = phase_response(p, controls_for(ratio, band), vctrl, f, 10e-12);
        const std::complex<double> open = gain.open_loop(2 * pi * f);
        const std::complex<double> want = open / (1.0 + open);
        const std::string label = " at divide by " + std::to_string(ratio) + ", " + std::to_string(f * 1e-6) + " MHz";
        check("response magnitude" + label, near(std::abs(measured), std::abs(want), 0.02 * std::abs(want)),
              show(std::abs(measured), std::abs(want)));
        check("response phase" + label, near(std::arg(measured / want) * 180 / pi, 0, 2),
              show(std::arg(measured) * 180 / pi, std::arg(want) * 180 / pi));
      }
    });
  }
}

// the oscillator alone at divide by 6 and band 7, with no reference and no pump
Loop free_running(const Parameters& p) {
  Parameters pumpless = p;
  for (auto* share : {&pumpless.pump_up_share_n6, &pumpless.pump_down_share_n6}) *share = 0;
  Loop loop(pumpless);
  loop.stop_reference(true);
  loop.preset(7, p.vmid_v);
  loop.set_controls(controls_for(6, 7));
  return loop;
}

// half-period against q/I + t_d
void oscillator() {
  run("half-period", [] {
    Loop loop = free_running(Parameters::read(hand_file));

    auto toggles = [&loop](int count) {
      std::vector<double> times;
      while (int(times.size()) < count) {
        const Event event = loop.next_event();
        if (event.signal == Signal::phi) times.push_back(event.time_s);
      }
      return times;
    };
    const double want = 167.607e-15 / 120e-6 + 315e-12;
    const auto times = toggles(4);
    check("first half-period", near(times[0], want, 1e-16), show(times[0], want));
    check("half-period", near(times[3] - times[2], want, 1e-16), show(times[3] - times[2], want));
    check("frequency", near(loop.frequency_hz(), 0.5 / want, 1), show(loop.frequency_hz(), 0.5 / want));

    // a larger current shortens the ramp, never the latch delay
    loop.set_current_scale(1.5);
    const auto scaled = toggles(3);
    const double scaled_want = 167.607e-15 / 180e-6 + 315e-12;
    check("scaled half-period", near(scaled[2] - scaled[1], scaled_want, 1e-16), show(scaled[2] - scaled[1], scaled_want));
  });

  run("dead state", [] {
    const Parameters p = Parameters::read(hand_file);
    Loop loop = free_running(p);
    Controls controls = controls_for(6, 7);
    while (!loop.level(Signal::fb)) loop.next_event();

    // parked with phi low, so it rises once and stays
    while (loop.level(Signal::phi)) loop.next_event();
    loop.stall_oscillator();
    int phi_rises = 0, phi_falls = 0, fb_changes = 0;
    Event event{};
    double until = loop.time() + 100e-9;
    while (loop.next_event_until(until, event)) {
      if (event.signal == Signal::phi) (event.level ? phi_rises : phi_falls) += 1;
      if (event.signal == Signal::fb) ++fb_changes;
    }
    check("phi parks high", phi_rises == 1 && phi_falls == 0 && loop.level(Signal::phi),
          show(phi_rises, phi_falls));
    check("fb stops", fb_changes == 0, show(fb_changes, 0));
    check("itune still flows", loop.itune_a() > 0, show(loop.itune_a(), 0));

    // en low clears it, en high starts the oscillator again
    controls.en = false;
    loop.set_controls(controls);
    loop.next_event_until(loop.time() + 50e-9, event);
    check("en low drops phi", !loop.level(Signal::phi) && !loop.stalled());
    controls.en = true;
    loop.set_controls(controls);
    int toggles = 0;
    until = loop.time() + (p.startup_ns + 20) * 1e-9;
    while (loop.next_event_until(until, event))
      if (event.signal == Signal::phi) ++toggles;
    check("oscillator runs again", toggles >= 10, show(toggles, 10));
  });
}

struct Pulses {
  double first_up_s = -1, first_dn_s = -1, up_width_s = 0, dn_width_s = 0;
  int up_count = 0;
  double frequency_start_hz = 0, frequency_end_hz = 0, vctrl_start_v = 0, vctrl_end_v = 0;
};

Pulses detector_run(double error_s) {
  const Parameters p = Parameters::read(hand_file);
  Loop loop(p);
  const double vctrl = lock_vctrl(p, 6, 7);
  preset_with_error(loop, controls_for(6, 7), vctrl, error_s);

  Pulses pulses;
  pulses.frequency_start_hz = loop.frequency_hz();
  pulses.vctrl_start_v = loop.vctrl();
  double up_since = -1, dn_since = -1;
  while (loop.time() < 100e-9) {
    const Event event = loop.next_event();
    if (event.signal == Signal::up) {
      if (event.level) {
        if (pulses.first_up_s < 0) pulses.first_up_s = event.time_s;
        up_since = event.time_s;
      } else if (up_since >= 0) {
        pulses.up_width_s += event.time_s - up_since;
        ++pulses.up_count;
      }
    }
    if (event.signal == Signal::dn) {
      if (event.level) {
        if (pulses.first_dn_s < 0) pulses.first_dn_s = event.time_s;
        dn_since = event.time_s;
      } else if (dn_since >= 0) {
        pulses.dn_width_s += event.time_s - dn_since;
      }
    }
  }
  pulses.frequency_end_hz = loop.frequency_hz();
  pulses.vctrl_end_v = loop.vctrl();
  return pulses;
}

// a late fb gives up pulses and speeds the loop up, an early one the reverse
void detector() {
  run("late fb", [] {
    const Pulses late = detector_run(-800e-12);
    check("late fb: up first", late.first_up_s >= 0 && late.first_up_s < late.first_dn_s);
    check("late fb: up wider", late.up_width_s > late.dn_width_s + 500e-12);
    check("late fb: vctrl rises", late.vctrl_end_v > late.vctrl_start_v + 1e-3);
    check("late fb: faster", late.frequency_end_hz > late.frequency_start_hz + 0.1e6);
  });
  run("early fb", [] {
    const Pulses early = detector_run(800e-12);
    check("early fb: dn first", early.first_dn_s >= 0 && early.first_dn_s < early.first_up_s);
    check("early fb: dn wider", early.dn_width_s > early.up_width_s + 500e-12);
    check("early fb: vctrl falls", early.vctrl_end_v < early.vctrl_start_v - 1e-3);
    check("early fb: slower", early.frequency_end_hz < early.frequency_start_hz - 0.1e6);
  });
  run("reset delay", [] {
    const Pulses matched = detector_run(0);
    check("matched: pulses of the reset delay", near(matched.up_width_s, matched.dn_width_s, 1e-12) && matched.up_width_s > 0,
          show(matched.up_width_s, matched.dn_width_s));
    const double width = matched.up_width_s / std::max(matched.up_count, 1);
    check("matched: reset delay", matched.up_count >= 4 && near(width, 220e-12, 5e-12), show(width, 220e-12));
  });
}

// cold start with the logic
void cold_start_with_logic() {
  const Parameters p = Parameters::read(hand_file);
  for (unsigned ratio : {4u, 5u, 6u}) {
    run("cold start", [&p, ratio] {
      const std::string label = " at divide by " + std::to_string(ratio);
      const ColdStart result = cold_start(p, ratio, 15e-6);
      check("cold start locks within 15 us" + label, result.locked, "lock time " + std::to_string(result.lock_time_s * 1e6) + " us");
      // the search counts to 1/32, so a band whose vmid frequency is just above the target can be kept
      const unsigned band = search_band(p, ratio);
      check("cold start band" + label, result.band == band || result.band == band + 1,
            "band " + std::to_string(result.band) + ", search band " + std::to_string(band));
      const double vctrl = lock_vctrl(p, ratio, result.band);
      check("cold start vctrl" + label, near(result.vctrl_v, vctrl, 0.05), show(result.vctrl_v, vctrl));
    });
  }

  run("register reads", [&p] {
    ClosedLoop loop(p);
    loop.reset(100e-9);
    loop.run_until(loop.loop().time() + 100e-9);
    check("lock count after reset", loop.read_register(3) == 32);
    check("off after reset", !loop.en() && !loop.lock() && !loop.gate_en());
  });
}

int command_status(const std::string& arguments) {
  const std::string command = std::string(ALYMODEL) + " " + arguments + " >/dev/null 2>&1";
  return std::system(command.c_str());
}

// the program's refusals
void program() {
  check("alymodel without a command", command_status("") != 0);
  check("alymodel with an unknown command", command_status("simulate " + hand_file) != 0);
  check("alymodel with a missing file", command_status("analyse " + cases + "/model_no_such_file.params") != 0);
  check("alymodel with a garbled file", command_status("coldstart " + cases + "/model_garbled.params") != 0);
  check("alymodel step without a trace", command_status("step " + hand_file + " --ratio 6 --band 7 --vctrl 0.99 "
                                                        "--initial-error-ps 0 --step-at-us 1 --step-ps 100 --stop-us 2") != 0);
  check("alymodel jitter with missing tables", command_status("jitter " + hand_file + " " + cases + "/no_such_waveform.txt " + cases +
                                                               "/no_such_kicks.txt " + cases + " /dev/null") != 0);
  check("alymodel jitter without its files", command_status("jitter " + hand_file) != 0);
  check("alymodel step at divide by 7", command_status("step " + hand_file + " --ratio 7 --band 7 --vctrl 0.99 "
                                                       "--initial-error-ps 0 --step-at-us 1 --step-ps 100 --stop-us 2 "
                                                       "--trace /dev/null") != 0);
}

// jitter estimate: synthetic noise tables, kicks and edges in a scratch folder
std::string scratch() {
  static std::string folder;
  if (folder.empty()) {
    char pattern[] = "/tmp/model_test_XXXXXX";
    if (!mkdtemp(pattern)) throw std::runtime_error("no scratch folder");
    folder = pattern;
  }
  return folder;
}

std::string write_file(const std::string& name, const std::string& text) {
  const std::string path = scratch() + "/" + name;
  std::ofstream file(path);
  file << text;
  if (!file) throw std::runtime_error("cannot write " + path);
  return path;
}

// the step command started off the reference's rate: the error grows by the offset's share of a period
void step_offset() {
  run("step from an fb offset", [] {
    auto growth_ps = [](const std::string& offset) {
      const std::string trace = scratch() + "/offset.txt";
      const std::string arguments = "step " + hand_file + " --ratio 6 --band 7 --vctrl 0.99 --initial-error-ps 0 "
                                    "--step-at-us 100 --step-ps 0 --stop-us 0.2 --trace " + trace +
                                    (offset.empty() ? "" : " --fb-offset-pct " + offset);
      if (command_status(arguments) != 0) throw std::runtime_error("alymodel step failed");
      std::ifstream file(trace);
      double time = 0, first = 0, second = 0;
      if (!(file >> time >> first >> time >> second)) throw std::runtime_error("short step trace");
      return (second - first) * 1e12;
    };
    // ref minus fb grows when fb runs fast
    check("fb 0.5% fast", near(growth_ps("0.5"), 20000 * 0.005 / 1.005, 2));
    check("fb 0.5% slow", near(growth_ps("-0.5"), -20000 * 0.005 / 0.995, 2));
    check("fb 0.1% fast", near(growth_ps("0.1"), 20000 * 0.001 / 1.001, 2));
    check("fb offset out of range", command_status("step " + hand_file + " --ratio 6 --band 7 --vctrl 0.99 "
                                                   "--initial-error-ps 0 --step-at-us 100 --step-ps 0 --stop-us 0.2 "
                                                   "--trace /dev/null --fb-offset-pct 8") != 0);
    check("fb offset that is no number", command_status("step " + hand_file + " --ratio 6 --band 7 --vctrl 0.99 "
                                                        "--initial-error-ps 0 --step-at-us 100 --step-ps 0 --stop-us 0.2 "
                                                        "--trace /dev/null --fb-offset-pct fast") != 0);
  });
}

void retune() {
  run("retune from a measured fb period", [] {
    const Parameters p = Parameters::read(hand_file);
    const double lock = lock_vctrl(p, 6, 7);
    const double gain = operating_point(p, 7, lock).vco_hz_per_v;
    check("the model's own period keeps the lock point",
          near(lock_vctrl(with_fb_period(p, 6, 7, lock, 20e-9), 6, 7), lock, 1e-9));
    // 0.2% slow needs 0.2% more frequency from vctrl, 0.2% fast as much less
    const double slow = lock_vctrl(with_fb_period(p, 6, 7, lock, 20.04e-9), 6, 7);
    const double fast = lock_vctrl(with_fb_period(p, 6, 7, lock, 19.96e-9), 6, 7);
    check("slow fb raises vctrl", near(slow - lock, 0.002 * 300e6 / gain, 0.1 * 0.002 * 300e6 / gain), show(slow - lock, 0.002 * 300e6 / gain));
    check("fast fb lowers vctrl", near(lock - fast, 0.002 * 300e6 / gain, 0.1 * 0.002 * 300e6 / gain), show(lock - fast, 0.002 * 300e6 / gain));
    const Parameters scaled = with_fb_period(p, 6, 7, lock, 20.04e-9);
    check("the slowed model runs at the measured period", near(6 / operating_point(scaled, 7, lock).frequency_hz, 20.04e-9, 1e-15));
    check("the slowed model locks at the retuned vctrl", near(operating_point(scaled, 7, slow).frequency_hz, 300e6, 1e3));
    bool refused = false;
    try {
      with_fb_period(p, 6, 7, lock, 22e-9);
    } catch (const std::exception&) {
      refused = true;
    }
    check("a period 10% off is refused", refused);
    check("retune prints the retuned vctrl", command_status("retune " + hand_file + " --ratio 6 --band 7 --vctrl 0.99 --fb-period-ps 20040") == 0);
    check("retune with a period that is no number", command_status("retune " + hand_file + " --ratio 6 --band 7 --vctrl 0.99 --fb-period-ps slow") != 0);
    check("retune without its period", command_status("retune " + hand_file + " --ratio 6 --band 7 --vctrl 0.99") != 0);
    check("retune at a ratio of 7", command_status("retune " + hand_file + " --ratio 7 --band 7 --vctrl 0.99 --fb-period-ps 20040") != 0);
  });
}

// two devices in xvtoi (one with parts), one in xcore and one bench resistor, at 1 kHz and 1 MHz
std::string noise_raw(double vtoi_a, double vtoi_b, double core, double bench, double total_scale, int points = 2) {
  const std::vector<std::string> names = {"frequency", "inoise_spectrum", "onoise.m.xvtoi.xa.msky130_fd_pr__nfet_01v8",
                                          "onoise.m.xvtoi.xa.msky130_fd_pr__nfet_01v8.1overf", "onoise.m.xvtoi.xa.msky130_fd_pr__nfet_01v8.id",
                                          "onoise_r.xvtoi.xb.rbody", "onoise_r.xvtoi.xb.rbody_thermal", "onoise.m.xcore.xc.msky130_fd_pr__pfet_01v8",
                                          "onoise_r2", "onoise_r2_thermal", "onoise_spectrum"};
  std::ostringstream text;
  text.precision(15);
  text << "Title: synthetic\nDate: none\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: " << names.size()
       << "\nNo. Points: " << points << "\nVariables:\n";
  for (size_t i = 0; i < names.size(); ++i) text << '\t' << i << '\t' << names[i] << "\tvoltage-density\n";
  text << "Values:\n";
  for (int point = 0; point < 2; ++point) {
    const double scale = point == 0 ? 1 : 0.5;
    const double a = vtoi_a * scale, b = vtoi_b * scale, c = core * scale, r = bench * scale;
    const double total = std::sqrt(a * a + b * b + c * c + r * r) * total_scale;
    const std::vector<double> values = {point == 0 ? 1e3 : 1e6, 1, a, 0.8 * a, 0.6 * a, b, b, c, r, r, total};
    text << ' ' << point;
    for (double value : values) text << '\t' << value << '\n';
  }
  return text.str();
}

void remove_scratch() {
  const std::string folder = scratch();
  for (const char* name : {"good.raw", "sum.raw", "short.raw", "garbled.raw", "points.raw", "kicks.txt", "order.txt", "wave.txt"})
    std::remove((folder + "/" + name).c_str());
  rmdir(folder.c_str());
}

bool refused(const std::function<void()>& body) {
  try {
    body();
  } catch (const std::runtime_error&) {
    return true;
  }
  return false;
}

void noise_table() {
  run("noise table by block", [] {
    const auto blocks = read_noise_raw(write_file("good.raw", noise_raw(3e-12, 4e-12, 2e-12, 1e-13, 1)));
    check("three blocks", blocks.size() == 3 && blocks.count("vtoi") == 0 && blocks.count("xvtoi") && blocks.count("xcore") && blocks.count("bench"));
    const Spectrum& vtoi = blocks.at("xvtoi");
    check("vtoi sum at 1 kHz", near(vtoi.at(1e3), 25e-24, 1e-30), show(vtoi.at(1e3), 25e-24));
    check("vtoi sum at 1 MHz", near(vtoi.at(1e6), 6.25e-24, 1e-30), show(vtoi.at(1e6), 6.25e-24));
    check("core alone", near(blocks.at("xcore").at(1e3), 4e-24, 1e-30), show(blocks.at("xcore").at(1e3), 4e-24));
    // a quarter of the density per decade falls as f^-0.2 between the points
    const double middle = vtoi.at(std::sqrt(1e9));
    check("log-log interpolation", near(middle, 12.5e-24, 1e-28), show(middle, 12.5e-24));
    check("outside the measured range", refused([&] { vtoi.at(2e6); }));
  });
  run("noise table refusals", [] {
    check("missing noise table", refused([] { read_noise_raw(scratch() + "/no_such.raw"); }));
    check("devices not adding up", refused([] { read_noise_raw(write_file("sum.raw", noise_raw(3e-12, 4e-12, 2e-12, 0, 1.2))); }));
    std::string text = noise_raw(3e-12, 4e-12, 2e-12, 0, 1);
    check("truncated noise table", refused([&] { read_noise_raw(write_file("short.raw", text.substr(0, text.size() - 40))); }));
    std::string garbled = text;
    garbled.replace(garbled.find("Values:") + 12, 3, "x.y");
    check("garbled value", refused([&] { read_noise_raw(write_file("garbled.raw", garbled)); }));
    check("more points announced than written", refused([] { read_noise_raw(write_file("points.raw", noise_raw(3e-12, 4e-12, 2e-12, 0, 1, 3))); }));
  });
}

// an oscillator of period T, kicked once every three cycles: an oscillator kick moves every later
// rise by shift(phase) q, a phase-cell kick only the output edge two thirds into its own cycle
void isf_case(const std::function<double(double)>& shift, KickPath path, Edges& edges, std::vector<Kick>& kicks) {
  const double period = 3.3e-9, charge = 1e-15;
  const int count = 24, cycles = 3 * count + 6;
  std::vector<double> moved_after(cycles + 1, 0), output_moved(cycles, 0);
  double accumulated = 0;
  for (int k = 0; k < count; ++k) {
    const int cycle = 2 + 3 * k;
    const double phase = (k + 0.5) / count;
    Kick kick;
    kick.node = "node";
    kick.path = path;
    kick.time_s = (cycle + phase) * period + accumulated;
    kick.charge_c = charge;
    kicks.push_back(kick);
    if (path == KickPath::oscillator) {
      accumulated += shift(phase) * charge;
      for (int i = cycle + 1; i <= cycles; ++i) moved_after[i] = accumulated;
    } else if (phase < 0.66) {
      output_moved[cycle] = shift(phase) * charge;
    }
  }
  for (int i = 0; i < cycles; ++i) {
    const double rise = i * period + moved_after[i];
    edges.oscillator_rises.push_back(rise);
    edges.output_edges.push_back(rise + period / 3);
    edges.output_edges.push_back(rise + 0.66 * period + output_moved[i]);
  }
}

void impulse_sensitivity_tests() {
  run("oscillator isf", [] {
    Edges edges;
    std::vector<Kick> kicks;
    isf_case([](double phase) { return 8e3 + 4e3 * std::sin(2 * pi * phase); }, KickPath::oscillator, edges, kicks);
    const auto result = impulse_sensitivity(edges, kicks);
    check("one node", result.size() == 1);
    const Sensitivity& s = result.at(0);
    check("isf sample", near(s.delay_s_per_c[0], 8e3 + 4e3 * std::sin(2 * pi * 0.5 / 24), 1), show(s.delay_s_per_c[0], 8e3 + 4e3 * std::sin(pi / 24)));
    check("isf mean", near(s.mean, 8e3, 10), show(s.mean, 8e3));
    check("isf rms", near(s.rms, std::sqrt(64e6 + 8e6), 30), show(s.rms, std::sqrt(72e6)));
    check("pair mean", near(s.pair_mean, 16e3, 20), show(s.pair_mean, 16e3));
    check("pair rms, the sine cancels", near(s.pair_rms, 16e3, 20), show(s.pair_rms, 16e3));
  });
  run("phase-cell isf", [] {
    Edges edges;
    std::vector<Kick> kicks;
    isf_case([](double phase) { return phase < 0.66 ? -5e3 : 0.0; }, KickPath::phase_cell, edges, kicks);
    const Sensitivity s = impulse_sensitivity(edges, kicks).at(0);
    check("phase-cell sign", s.delay_s_per_c[0] < -4.9e3 && s.delay_s_per_c.back() == 0, show(s.delay_s_per_c[0], -5e3));
    check("phase-cell mean", near(s.mean, -5e3 * 0.66, 150), show(s.mean, -3.3e3));
  });
  run("isf refusals", [] {
    // count kicks of equal sensitivity, spaced by step of a cycle
    auto kicked = [](const char* node, int count, double step) {
      Sensitivity s;
      s.node = node;
      for (int k = 0; k < count; ++k) {
        s.phase.push_back(k * step);
        s.delay_s_per_c.push_back(1);
      }
      return s;
    };
    Sensitivity half = kicked("half", 24, 1 / 48.0);
    check("kicks over half a cycle", refused([&] { summarise(half); }));
    Sensitivity few = kicked("few", 12, 1 / 12.0);
    check("twelve kicks", refused([&] { summarise(few); }));
    check("missing kicks", refused([] { read_kicks(scratch() + "/no_such.txt"); }));
    check("garbled kick", refused([] { read_kicks(write_file("kicks.txt", "vco_ramp oscillator 1e-7 1e-15\nvco_ramp oscilator 2e-7 1e-15\n")); }));
    check("kicks out of order", refused([] { read_kicks(write_file("order.txt", "a oscillator 2e-7 1e-15\na oscillator 1e-7 1e-15\n")); }));
    check("missing waveform", refused([] { read_edges(scratch() + "/no_such.txt", 1.8); }));
    check("garbled waveform", refused([] { read_edges(write_file("wave.txt", "time v(phi) v(p1)\n0 0 0\n1e-9 1.8 zero\n"), 1.8); }));
  });
}

LoopGain hand_gain() {
  const Parameters p = Parameters::read(hand_file);
  const unsigned band = search_band(p, 6);
  return loop_gain(p, 6, operating_point(p, band, lock_vctrl(p, 6, band)));
}

Source flat_source(Source::Kind kind, double density, double mean, double rms) {
  Source source;
  source.kind = kind;
  source.spectrum.frequency_hz = {1e3, 1e9};
  source.spectrum.density = {density, density};
  source.isf_mean = mean;
  source.isf_rms = rms;
  return source;
}

void phase_noise() {
  run("flat phase noise integrates to a known rms", [] {
    PhaseNoise noise;
    noise.frequency_hz = 300e6;
    noise.gain = hand_gain();
    // unfiltered phase cell: S_phi = 4 pi^2 (rms^2 S), flat
    const Source cell = flat_source(Source::Kind::phase_cell, 1e-24, 0, 5e3);
    const double level = 4 * pi * pi * 25e6 * 1e-24;
    check("flat level", near(noise.density(cell, 1e5), level, 1e-9 * level), show(noise.density(cell, 1e5), level));
    const double want = std::sqrt(level * (25e6 - 10e3)) / (2 * pi * 300e6);
    const double got = integrated_jitter_s(noise, {cell}, 10e3, 25e6);
    check("flat rms", near(got, want, 1e-6 * want), show(got, want));
    Source doubled = cell;
    doubled.scale = 4;
    const double twice = integrated_jitter_s(noise, {doubled}, 10e3, 25e6);
    check("twice the noise current, twice the jitter", near(twice, 2 * want, 1e-6 * want), show(twice, 2 * want));
    check("two sources add in rss", near(integrated_jitter_s(noise, {cell, doubled}, 10e3, 25e6), std::sqrt(5.0) * want, 1e-6 * want));
  });
  run("oscillator jitter at the comparator thresholds", [] {
    // a curved fine converter: less gain at the low threshold, more at the high one
    Parameters p = Parameters::read(hand_file);
    p.fine_curvature_ua_per_v2 = 20;
    const unsigned band = search_band(p, 6);
    const Source ramp = flat_source(Source::Kind::oscillator, 1e-24, 8e3, 9e3);
    const auto jitter_at = [&](const OperatingPoint& point) {
      PhaseNoise noise;
      noise.frequency_hz = 300e6;
      noise.gain = loop_gain(p, 6, point);
      return integrated_jitter_s(noise, {ramp}, 10e3, 25e6);
    };
    const OperatingPoint lock = operating_point(p, band, lock_vctrl(p, 6, band));
    const OperatingPoint low = drifted_lock_point(p, 6, band, p.vlow_v), high = drifted_lock_point(p, 6, band, p.vhigh_v);
    check("same lock current", near(low.itune_a, lock.itune_a, 1e-3 * lock.itune_a) && near(high.itune_a, lock.itune_a, 1e-3 * lock.itune_a));
    check("gain order", low.vco_hz_per_v < lock.vco_hz_per_v && lock.vco_hz_per_v < high.vco_hz_per_v,
          show(low.vco_hz_per_v, lock.vco_hz_per_v));
    const double at_lock = jitter_at(lock), at_low = jitter_at(low), at_high = jitter_at(high);
    check("less loop gain, more oscillator jitter", at_low > 1.05 * at_lock && at_lock > 1.05 * at_high, show(at_low, at_lock));
  });
  run("transfer paths", [] {
    PhaseNoise noise;
    noise.frequency_hz = 300e6;
    noise.gain = hand_gain();
    const LoopFigures figures = analyse(noise.gain);

    // the oscillator's own noise, inside the loop: high-pass against the free-running 1/f^2
    const Source oscillator = flat_source(Source::Kind::oscillator, 1e-22, 8e3, 8e3);
    const auto free_running = [&](double f) { return std::pow(300e6 / f, 2) * 64e6 * 1e-22; };
    const double low = noise.density(oscillator, 10e3) / free_running(10e3);
    const double high = noise.density(oscillator, 25e6) / free_running(25e6);
    check("oscillator suppressed below the bandwidth", low < 1e-3, show(low, 0));
    check("oscillator free well above the bandwidth", near(high, 1, 0.05), show(high, 1));

    // the pump: N 2 pi / Icp in band, filtered off above
    const Source pump = flat_source(Source::Kind::pump, 1e-22, 1, 1);
    const double in_band = std::pow(6 * 2 * pi / noise.gain.pump_a, 2) * 1e-22;
    check("pump passes in band", near(noise.density(pump, 10e3), in_band, 0.01 * in_band), show(noise.density(pump, 10e3), in_band));
    check("pump filtered above the bandwidth", noise.density(pump, 25e6) < 0.01 * in_band);
    check("pump below the bandwidth is not suppressed", noise.density(pump, figures.bandwidth_hz / 10) > 0.9 * in_band);

    // twice the pump current halves its phase per unit of noise current
    PhaseNoise stronger = noise;
    stronger.gain.pump_a *= 2;
    const double ratio = stronger.density(pump, 10e3) / noise.density(pump, 10e3);
    check("factor of 2 in pump current", near(ratio, 0.25, 0.01), show(ratio, 0.25));

    // the same numbers on the swapped path differ by orders at both ends of the band
    Source swapped = pump;
    swapped.kind = Source::Kind::oscillator;
    swapped.isf_mean = swapped.isf_rms = 8e3;
    check("swapped path at 10 kHz", noise.density(swapped, 10e3) < 0.01 * noise.density(pump, 10e3));
    const double rise_swapped = noise.density(swapped, 25e6) / noise.density(swapped, 10e3);
    const double rise_pump = noise.density(pump, 25e6) / noise.density(pump, 10e3);
    check("swapped path across the band", rise_swapped > 1e3 * rise_pump, show(rise_swapped, rise_pump));

    // a voltage at vctrl: Kvco^2 S / f^2 well above the loop's bandwidth, less the tuning poles
    const Source vctrl = flat_source(Source::Kind::vctrl, 1e-16, 1, 1);
    const double f = 20e6;
    LoopGain plain = noise.gain;
    plain.pole1_hz = plain.zero_hz = plain.pole2_hz = std::numeric_limits<double>::infinity();
    PhaseNoise open = noise;
    open.gain = plain;
    const double want = std::pow(noise.gain.vco_hz_per_v / f, 2) * 1e-16 / std::norm(1.0 + plain.continuous(2 * pi * f));
    check("vctrl path", near(open.density(vctrl, f), want, 1e-9 * want), show(open.density(vctrl, f), want));
    check("vctrl suppressed in band", noise.density(vctrl, 10e3) < 1e-3 * std::pow(noise.gain.vco_hz_per_v / 10e3, 2) * 1e-16);
  });
}

}  // namespace

int main() {
  parameter_file();
  filter();
  analysis();
  agreement();
  oscillator();
  detector();
  cold_start_with_logic();
  noise_table();
  impulse_sensitivity_tests();
  phase_noise();
  program();
  step_offset();
  retune();
  remove_scratch();
  std::cout << passed << " passed, " << failed << " failed\n";
  return failed == 0 ? 0 : 1;
}
