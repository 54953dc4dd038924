#pragma once

#include <map>
#include <string>
#include <vector>

#include "analysis.hpp"

namespace alyramp {

// one-sided power spectral density against frequency, in unit^2/Hz
struct Spectrum {
  std::vector<double> frequency_hz, density;

  // log-log interpolation; throws outside the measured range
  double at(double frequency_hz) const;
};

// An ngspice .noise run written as an ASCII raw file, summed into one spectrum for each top-level
// instance (xvtoi, xcore, ...). Devices outside any instance go to "bench". The total is checked
// against onoise_spectrum. Throws on a missing, garbled or inconsistent file.
std::map<std::string, Spectrum> read_noise_raw(const std::string& path);

enum class KickPath { oscillator, phase_cell };

struct Kick {
  std::string node;
  KickPath path = KickPath::oscillator;
  double time_s = 0, charge_c = 0;
};

// one kick a line: node, oscillator or phase, time in s, charge in C
std::vector<Kick> read_kicks(const std::string& path);

struct Edges {
  std::vector<double> oscillator_rises, output_edges;
};

// wrdata table of time, v(phi) and v(p1) with one scale; crossings of half the supply
Edges read_edges(const std::string& path, double vdd_v);

struct Sensitivity {
  std::string node;
  KickPath path = KickPath::oscillator;
  // phase in cycles from an oscillator rise, and edge delay per injected charge in s/C
  std::vector<double> phase, delay_s_per_c;
  double mean = 0, rms = 0;
  // the same node on the other side of a symmetric cell, half a cycle later, added in
  double pair_mean = 0, pair_rms = 0;
};

// Three cycles a kick: the kick's own cycle, one to recover and one clean cycle, which with the
// clean cycle before the kick gives the local period. Oscillator kicks shift every later rise of
// phi; phase-cell kicks shift only the output edges of the two cycles after them.
std::vector<Sensitivity> impulse_sensitivity(const Edges&, const std::vector<Kick>&);

// mean and rms over a cycle of periodic samples, trapezoids on the sorted phases
void summarise(Sensitivity&);

// A source current (or voltage) density and its weight over a cycle: the ISF in s/C for the
// oscillator and the phase cells, the on-window (mean duty, rms the root of the duty) for the pump.
// Slow noise sees the weight's mean, white noise its rms, read at white_hz.
struct Source {
  std::string block;
  enum class Kind { oscillator, oscillator_pair, phase_cell, pump, vctrl } kind = Kind::oscillator;
  Spectrum spectrum;
  double scale = 1;  // copies of the source
  double isf_mean = 1, isf_rms = 1;
  double white_hz = 0;  // 0 for the output frequency
};

struct PhaseNoise {
  double frequency_hz = 0;  // the output's
  LoopGain gain;
  // S_phi of the output in rad^2/Hz one-sided, at an offset
  double density(const Source&, double offset_hz) const;
};

// integrated rms jitter in s from S_phi over [low, high]
double integrated_jitter_s(const PhaseNoise&, const std::vector<Source>&, double low_hz, double high_hz);

}  // namespace alyramp
