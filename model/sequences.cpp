#include "sequences.hpp"

#include <stdexcept>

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

}  // namespace alyramp
