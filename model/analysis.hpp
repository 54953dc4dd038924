#pragma once

#include <complex>
#include <limits>

#include "loop.hpp"

namespace alyramp {

// the loop gain's parts at one operating point, in SI units
struct LoopGain {
  double pump_a = 0;
  double vco_hz_per_v = 0;
  unsigned ratio = 4;
  double r1 = 0, c1 = 0, c2 = 0, r3 = 0, c3 = 0;
  double pole1_hz = std::numeric_limits<double>::infinity();
  double zero_hz = std::numeric_limits<double>::infinity();
  double pole2_hz = std::numeric_limits<double>::infinity();
  // reference period of the detector's sampling, 0 for the continuous-time loop
  double sampling_period_s = 0;

  std::complex<double> filter(double omega) const;
  std::complex<double> continuous(double omega) const;
  // the phase of continuous, summed factor by factor so that it never wraps
  double continuous_phase_rad(double omega) const;
  std::complex<double> open_loop(double omega) const;
  double open_loop_phase_rad(double omega) const;
};

struct LoopFigures {
  double crossover_hz = 0;
  double phase_margin_deg = 0;
  double bandwidth_hz = 0;
};

LoopFigures analyse(const LoopGain&);

struct OperatingPoint {
  unsigned band = 0;
  double vctrl_v = 0;
  double itune_a = 0;
  double frequency_hz = 0;
  double vco_hz_per_v = 0;
};

// the band that the search would choose for a ratio (highest band at or below the target at vmid)
unsigned search_band(const Parameters&, unsigned ratio);
// vctrl on a band for the target frequency, from the half-period equation
double lock_vctrl(const Parameters&, unsigned ratio, unsigned band);
OperatingPoint operating_point(const Parameters&, unsigned band, double vctrl_v);
// in lock at the target frequency with vctrl moved to vctrl_v, as after a drift of the band current:
// itune stays at the lock current and only the fine gain follows vctrl
OperatingPoint drifted_lock_point(const Parameters&, unsigned ratio, unsigned band, double vctrl_v);
LoopGain loop_gain(const Parameters&, unsigned ratio, const OperatingPoint&);
// the model with its oscillator made as slow or fast as measured: fb has the period fb_period_s at
// (band, vctrl_v), the ramp charge and both latch delays scaled alike; within 5% of the model's own
Parameters with_fb_period(const Parameters&, unsigned ratio, unsigned band, double vctrl_v, double fb_period_s);

}  // namespace alyramp
