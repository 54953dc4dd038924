#include "sequences.hpp"

#include <cmath>
#include <stdexcept>
#include <vector>

#include "closed_loop.hpp"

namespace alyramp {

ColdStart cold_start(const Parameters& p, unsigned ratio, double limit_s) {
  const double hold_s = 2e-6;
  ClosedLoop loop(p);
  loop.reset(100e-9);

  // the logic releases its reset through a two-stage synchroniser on clk_ref
  loop.run_until(loop.loop().time() + 100e-9);
  loop.write_register(0, 1u | ((ratio - 4) << 1));
  const double enabled_s = loop.loop().time();

  ColdStart result;
  double rise_s = -1;
  loop.set_observer([&](const Event&, const ClosedLoop& closed) {
    if (closed.lock() && rise_s < 0) {
      rise_s = closed.loop().time();
      result.band = closed.band();
      result.vctrl_v = closed.loop().vctrl();
    } else if (!closed.lock()) {
      rise_s = -1;
    }
  });

  const double step_s = 0.1e-6;
  for (double t = enabled_s + step_s; t <= enabled_s + limit_s + hold_s; t += step_s) {
    loop.run_until(t);
    if (rise_s >= 0 && loop.loop().time() - rise_s >= hold_s) {
      result.locked = rise_s - enabled_s <= limit_s;
      result.lock_time_s = rise_s - enabled_s;
      break;
    }
  }
  return result;
}

double first_fb_rise_s(const Parameters& p, const Controls& controls, double vctrl_v) {
  Loop probe(p);
  probe.stop_reference(true);
  probe.preset(controls.band, vctrl_v);
  probe.set_controls(controls);
  for (;;) {
    const Event event = probe.next_event();
    if (event.signal == Signal::fb && event.level) return event.time_s;
  }
}

void preset_with_error(Loop& loop, const Controls& controls, double vctrl_v, double error_s) {
  if (loop.time() != 0) throw std::runtime_error("preset_with_error: the loop has run");
  const Parameters& p = loop.parameters();
  const double first_s = first_fb_rise_s(p, controls, vctrl_v) + error_s;
  if (first_s < 0) throw std::runtime_error("the initial error puts the first reference edge before time zero");
  loop.shift_reference(first_s - 0.5e-6 / p.reference_mhz);
  loop.preset(controls.band, vctrl_v);
  loop.set_controls(controls);
}

std::complex<double> phase_response(const Parameters& p, const Controls& controls, double vctrl_v, double frequency_hz,
                                    double amplitude_s) {
  const double pi = 3.14159265358979323846;
  const double period_s = 1e-6 / p.reference_mhz;
  const double omega = 2 * pi * frequency_hz;
  Loop loop(p);
  preset_with_error(loop, controls, vctrl_v, 0);

  // settle, then modulate for whole periods after a further settling time
  const double settle_s = 2e-6;
  const double modulation_period_s = 1 / frequency_hz;
  const double start_s = settle_s;
  const double measure_from_s = start_s + std::max(2e-6, modulation_period_s);
  const double measure_to_s = measure_from_s + modulation_period_s * std::ceil(4e-6 / modulation_period_s);

  double offset_s = 0, first_reference_s = -1;
  std::vector<double> nominal_edges, offsets, fb_edges;
  while (loop.time() < measure_to_s + period_s) {
    const Event event = loop.next_event();
    if (event.signal == Signal::fb && event.level) fb_edges.push_back(event.time_s);
    if (event.signal != Signal::ref || !event.level) continue;

    // the unmodulated grid of reference rising edges
    if (first_reference_s < 0) first_reference_s = event.time_s;
    const double nominal_s = first_reference_s + std::round((event.time_s - offset_s - first_reference_s) / period_s) * period_s;
    if (nominal_s >= measure_from_s && nominal_s < measure_to_s) {
      nominal_edges.push_back(nominal_s);
      offsets.push_back(offset_s);
    }

    const double next_s = nominal_s + period_s;
    const double wanted_s = next_s >= start_s ? amplitude_s * std::sin(omega * (next_s - start_s)) : 0;
    loop.shift_reference(wanted_s - offset_s);
    offset_s = wanted_s;
  }

  // each reference edge against the fb edge within half a period of it, static offset removed
  std::vector<double> delays;
  size_t next_fb = 0;
  for (size_t k = 0; k < nominal_edges.size(); ++k) {
    const double reference_s = nominal_edges[k] + offsets[k];
    while (next_fb < fb_edges.size() && fb_edges[next_fb] < reference_s - 0.5 * period_s) ++next_fb;
    if (next_fb == fb_edges.size() || fb_edges[next_fb] > reference_s + 0.5 * period_s)
      throw std::runtime_error("phase_response: a reference edge without its fb edge");
    delays.push_back(fb_edges[next_fb] - nominal_edges[k]);
  }
  double mean = 0;
  for (double delay : delays) mean += delay;
  mean /= std::max<size_t>(delays.size(), 1);

  std::complex<double> input = 0, output = 0;
  const size_t count = delays.size();
  for (size_t k = 0; k < count; ++k) {
    const std::complex<double> rotation = std::polar(1.0, -omega * nominal_edges[k]);
    input += offsets[k] * rotation;
    output += (delays[k] - mean) * rotation;
  }
  if (count < 100) throw std::runtime_error("phase_response: too few paired edges");
  return output / input;
}

}  // namespace alyramp
