#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace alyramp {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr int aliases = 400;
using complex = std::complex<double>;

complex pole(double omega, double pole_hz) {
  if (std::isinf(pole_hz)) return 1;
  return 1.0 / complex(1, omega / (2 * pi * pole_hz));
}

complex zero(double omega, double zero_hz) {
  if (std::isinf(zero_hz)) return 1;
  return complex(1, omega / (2 * pi * zero_hz));
}

double pole_phase(double omega, double pole_hz) {
  if (std::isinf(pole_hz)) return 0;
  return -std::atan(omega / (2 * pi * pole_hz));
}

// the first frequency above low_hz at which the test turns false, to a relative 1e-9
template <typename Test>
double falling_edge(Test test, double low_hz, double high_hz) {
  const double ratio = 1.02;
  double before = low_hz;
  if (!test(before)) throw std::runtime_error("analysis: condition false at the lowest frequency");
  double after = before * ratio;
  while (test(after)) {
    before = after;
    after *= ratio;
    if (after > high_hz) throw std::runtime_error("analysis: no crossing below the highest frequency");
  }
  while (after / before - 1 > 1e-9) {
    const double middle = std::sqrt(before * after);
    (test(middle) ? before : after) = middle;
  }
  return std::sqrt(before * after);
}

}  // namespace

// pump current into vcp, seen at vctrl through R3 and C3
complex LoopGain::filter(double omega) const {
  const complex s(0, omega);
  complex admittance = s * c2 + s * c1 / (1.0 + s * r1 * c1);
  if (c3 > 0) admittance += s * c3 / (1.0 + s * r3 * c3);
  return 1.0 / admittance / (1.0 + s * r3 * c3);
}

// The detector gives pump_a for a whole cycle of error, so its gain is pump_a/(2 pi) per radian
// against 2 pi vco_hz_per_v of the oscillator.
complex LoopGain::continuous(double omega) const {
  const complex s(0, omega);
  return pump_a / (2 * pi) * filter(omega) * (2 * pi * vco_hz_per_v) * pole(omega, pole1_hz) * zero(omega, zero_hz) *
         pole(omega, pole2_hz) /
         (s * double(ratio));
}

double LoopGain::continuous_phase_rad(double omega) const {
  const complex s(0, omega);
  complex admittance = s * c2 + s * c1 / (1.0 + s * r1 * c1);
  if (c3 > 0) admittance += s * c3 / (1.0 + s * r3 * c3);
  return -std::arg(admittance) - std::atan(omega * r3 * c3) + pole_phase(omega, pole1_hz) -
         pole_phase(omega, zero_hz) + pole_phase(omega, pole2_hz) - pi / 2;
}

// The detector is taken in its exact sampled form, a charge once a reference period and the fb
// phase seen at the next edges: the sum of the continuous loop over every alias of omega, less half
// the step that a charge makes at once (T h(0+)/2). The filter and tuning poles smooth that step
// away, so a delay of half a period would overstate the lag (by 14 degrees at 3 MHz on the hand
// parameters, against under 1 degree between this form and the event model).
complex LoopGain::open_loop(double omega) const {
  if (sampling_period_s <= 0) return continuous(omega);
  const double sampling = 2 * pi / sampling_period_s;
  complex sum = continuous(omega);
  for (int k = 1; k <= aliases; ++k) sum += continuous(omega + k * sampling) + continuous(omega - k * sampling);

  // h(0+) = lim s L(s), found far above every pole
  const double far = 1e6 * sampling;
  const complex initial = complex(0, far) * continuous(far);
  return sum - 0.5 * sampling_period_s * initial.real();
}

double LoopGain::open_loop_phase_rad(double omega) const {
  return continuous_phase_rad(omega) + std::arg(open_loop(omega) / continuous(omega));
}

LoopFigures analyse(const LoopGain& gain) {
  // a sampled loop repeats above half the reference frequency
  const double low_hz = 1e3, high_hz = gain.sampling_period_s > 0 ? 0.5 / gain.sampling_period_s : 1e10;
  LoopFigures figures;
  figures.crossover_hz = falling_edge([&](double f) { return std::abs(gain.open_loop(2 * pi * f)) >= 1; }, low_hz, high_hz);
  figures.phase_margin_deg = 180 + gain.open_loop_phase_rad(2 * pi * figures.crossover_hz) * 180 / pi;

  // the last fall of the closed loop through -3 dB, past any peaking
  const auto closed = [&](double f) {
    const complex l = gain.open_loop(2 * pi * f);
    return std::abs(l / (1.0 + l));
  };
  double above = high_hz;
  while (closed(above) < std::sqrt(0.5)) {
    above /= 1.02;
    if (above < low_hz) throw std::runtime_error("analysis: closed loop below -3 dB everywhere");
  }
  figures.bandwidth_hz = falling_edge([&](double f) { return closed(f) >= std::sqrt(0.5); }, above, high_hz);
  return figures;
}

unsigned search_band(const Parameters& p, unsigned ratio) {
  const double target = ratio * p.reference_mhz * 1e6;
  unsigned chosen = 0;
  for (unsigned band = 0; band < 16; ++band)
    if (0.5 / p.half_period_s(p.tune_current_a(band, p.vmid_v)) <= target) chosen = band;
  return chosen;
}

double lock_vctrl(const Parameters& p, unsigned ratio, unsigned band) {
  const double target = ratio * p.reference_mhz * 1e6;
  const double fine_ua = p.current_for_half_period_a(0.5 / target) * 1e6 - p.band_current_ua[band];

  // fine_gain dv + curvature dv^2 = fine, the root nearer vmid
  const double a = p.fine_curvature_ua_per_v2, b = p.fine_gain_ua_per_v;
  double dv;
  if (std::abs(a) < 1e-12 * std::abs(b)) {
    dv = fine_ua / b;
  } else {
    const double discriminant = b * b + 4 * a * fine_ua;
    if (discriminant < 0) throw std::runtime_error("analysis: the target is out of the band's reach");
    dv = 2 * fine_ua / (b + std::copysign(std::sqrt(discriminant), b));
  }
  return p.vmid_v + dv;
}

// the oscillator's gain at a point: f = 1/(2 h(I)), so df/dI = -2 f^2 dh/dI
static OperatingPoint point_at(const Parameters& p, unsigned band, double vctrl_v, double itune_a, double frequency_hz) {
  OperatingPoint point;
  point.band = band;
  point.vctrl_v = vctrl_v;
  point.itune_a = itune_a;
  point.frequency_hz = frequency_hz;
  const double hz_per_a = -2 * frequency_hz * frequency_hz * p.half_period_slope_s_per_a(itune_a);
  const double a_per_v = (p.fine_gain_ua_per_v + 2 * p.fine_curvature_ua_per_v2 * (vctrl_v - p.vmid_v)) * 1e-6;
  point.vco_hz_per_v = hz_per_a * a_per_v;
  return point;
}

OperatingPoint operating_point(const Parameters& p, unsigned band, double vctrl_v) {
  const double itune_a = p.tune_current_a(band, vctrl_v);
  return point_at(p, band, vctrl_v, itune_a, 0.5 / p.half_period_s(itune_a));
}

OperatingPoint drifted_lock_point(const Parameters& p, unsigned ratio, unsigned band, double vctrl_v) {
  const double target = ratio * p.reference_mhz * 1e6;
  return point_at(p, band, vctrl_v, p.current_for_half_period_a(0.5 / target), target);
}

Parameters with_fb_period(const Parameters& p, unsigned ratio, unsigned band, double vctrl_v, double fb_period_s) {
  const double model_period_s = ratio / operating_point(p, band, vctrl_v).frequency_hz;
  const double scale = fb_period_s / model_period_s;
  if (!(std::abs(scale - 1) < 0.05))
    throw std::runtime_error("analysis: an fb period of " + std::to_string(fb_period_s * 1e12) + " ps is not within 5% of the model's " +
                             std::to_string(model_period_s * 1e12) + " ps");
  Parameters scaled = p;
  scaled.ramp_charge_fc *= scale;
  scaled.latch_delay_ps *= scale;
  scaled.latch_delay_root_ps *= scale;
  return scaled;
}

LoopGain loop_gain(const Parameters& p, unsigned ratio, const OperatingPoint& point) {
  LoopGain gain;
  gain.pump_a = 0.5 * (p.pump_up_share(ratio) + p.pump_down_share(ratio)) * point.itune_a;
  gain.vco_hz_per_v = point.vco_hz_per_v;
  gain.ratio = ratio;
  gain.r1 = p.r1_kohm * 1e3;
  gain.c1 = p.c1_pf * 1e-12;
  gain.c2 = p.c2_pf * 1e-12;
  gain.r3 = p.r3_kohm * 1e3;
  gain.c3 = p.c3_pf * 1e-12;
  gain.pole1_hz = p.tuning_pole1_mhz * 1e6;
  gain.zero_hz = p.tuning_zero_mhz * 1e6;
  gain.pole2_hz = p.tuning_pole2_mhz * 1e6;
  gain.sampling_period_s = 1e-6 / p.reference_mhz;
  return gain;
}

}  // namespace alyramp
