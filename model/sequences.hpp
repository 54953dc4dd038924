#pragma once

#include <complex>

#include "loop.hpp"

namespace alyramp {

struct ColdStart {
  bool locked = false;
  double lock_time_s = 0;
  unsigned band = 0;
  double vctrl_v = 0;
};

// enable through the control register after a reset, and wait for a lock that holds for 2 us
ColdStart cold_start(const Parameters&, unsigned ratio, double limit_s = 50e-6);

// the first fb rising edge after preset(controls.band, vctrl_v) at time zero, with the reference held low
double first_fb_rise_s(const Parameters&, const Controls&, double vctrl_v);

// a loop preset at time zero whose first reference rising edge comes error_s after its first fb rising edge
void preset_with_error(Loop&, const Controls&, double vctrl_v, double error_s);

// fb phase over reference phase at one modulation frequency, measured on the event model from a
// preset at (controls.band, vctrl_v) with a sinusoidal reference phase of amplitude_s
std::complex<double> phase_response(const Parameters&, const Controls&, double vctrl_v, double frequency_hz, double amplitude_s);

}  // namespace alyramp
