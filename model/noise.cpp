#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace alyramp {

namespace {

constexpr double pi = 3.14159265358979323846;
using complex = std::complex<double>;

double strict_number(const std::string& text, const std::string& where) {
  char* end = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || !std::isfinite(value)) throw std::runtime_error(where + ": '" + text + "' is not a number");
  return value;
}

std::vector<std::string> words(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> result;
  for (std::string word; stream >> word;) result.push_back(word);
  return result;
}

std::string after(const std::string& line, const std::string& key) {
  if (line.rfind(key, 0) != 0) return "";
  std::string rest = line.substr(key.size());
  rest.erase(0, rest.find_first_not_of(" \t"));
  return rest;
}

// the parent of a noise part, as onoise.m.x.m1 for onoise.m.x.m1.1overf or onoise_r.x.r1 for onoise_r.x.r1_thermal
std::vector<std::string> parents(const std::string& name) {
  std::vector<std::string> result;
  const auto dot = name.rfind('.'), underscore = name.rfind('_');
  if (dot != std::string::npos) result.push_back(name.substr(0, dot));
  if (underscore != std::string::npos) result.push_back(name.substr(0, underscore));
  return result;
}

// the top-level instance of a device's noise vector: onoise.m.xvtoi.x1.m0 and onoise_r.xvtoi.r1 give xvtoi
std::string block_of(const std::string& name) {
  const std::string body = name.substr(7);
  const auto first = body.find('.');
  if (first == std::string::npos) return "bench";
  const auto second = body.find('.', first + 1);
  if (second == std::string::npos) return "bench";
  return body.substr(first + 1, second - first - 1);
}

// periodic linear interpolation of samples on sorted phases in [0, 1)
double periodic(const std::vector<double>& phase, const std::vector<double>& value, double at) {
  at -= std::floor(at);
  const size_t n = phase.size();
  auto upper = std::upper_bound(phase.begin(), phase.end(), at);
  const size_t high = upper == phase.end() ? 0 : size_t(upper - phase.begin());
  const size_t low = (high + n - 1) % n;
  double span = phase[high] - phase[low];
  double offset = at - phase[low];
  if (span <= 0) span += 1;
  if (offset < 0) offset += 1;
  return value[low] + (value[high] - value[low]) * offset / span;
}

}  // namespace

double Spectrum::at(double frequency) const {
  if (frequency_hz.size() < 2 || frequency_hz.size() != density.size()) throw std::runtime_error("spectrum: fewer than two points");
  if (frequency < frequency_hz.front() * (1 - 1e-9) || frequency > frequency_hz.back() * (1 + 1e-9))
    throw std::runtime_error("spectrum: " + std::to_string(frequency) + " Hz is outside the measured range");
  auto upper = std::upper_bound(frequency_hz.begin(), frequency_hz.end(), frequency);
  size_t high = std::min(size_t(upper - frequency_hz.begin()), frequency_hz.size() - 1);
  if (high == 0) high = 1;
  const size_t low = high - 1;
  const double fraction = std::log(frequency / frequency_hz[low]) / std::log(frequency_hz[high] / frequency_hz[low]);
  const double a = std::max(density[low], 1e-300), b = std::max(density[high], 1e-300);
  return std::exp(std::log(a) + fraction * (std::log(b) - std::log(a)));
}

std::map<std::string, Spectrum> read_noise_raw(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error(path + ": cannot be read");
  const std::string where = path;

  long variables = -1, points = -1;
  std::string line;
  bool real = false;
  while (std::getline(file, line)) {
    if (!after(line, "Flags:").empty()) real = after(line, "Flags:") == "real";
    if (!after(line, "No. Variables:").empty()) variables = long(strict_number(after(line, "No. Variables:"), where));
    if (!after(line, "No. Points:").empty()) points = long(strict_number(after(line, "No. Points:"), where));
    if (line.rfind("Variables:", 0) == 0) break;
  }
  if (variables < 3 || points < 2 || !real) throw std::runtime_error(where + ": not a real noise table with variables and points");

  std::vector<std::string> names;
  for (long index = 0; index < variables; ++index) {
    if (!std::getline(file, line)) throw std::runtime_error(where + ": variable list ends early");
    const auto fields = words(line);
    if (fields.size() < 2 || strict_number(fields[0], where) != double(index)) throw std::runtime_error(where + ": bad variable line '" + line + "'");
    names.push_back(fields[1]);
  }
  if (names[0] != "frequency") throw std::runtime_error(where + ": the scale is not frequency");
  if (!std::getline(file, line) || line.rfind("Values:", 0) != 0) throw std::runtime_error(where + ": no values");

  std::vector<std::vector<double>> values(static_cast<size_t>(variables), std::vector<double>(static_cast<size_t>(points)));
  for (long point = 0; point < points; ++point) {
    for (long index = 0; index < variables; ++index) {
      std::vector<std::string> fields;
      while (fields.empty()) {
        if (!std::getline(file, line)) throw std::runtime_error(where + ": values end early");
        fields = words(line);
      }
      if (index == 0) {
        if (fields.size() != 2 || strict_number(fields[0], where) != double(point)) throw std::runtime_error(where + ": bad point line '" + line + "'");
        fields.erase(fields.begin());
      }
      if (fields.size() != 1) throw std::runtime_error(where + ": bad value line '" + line + "'");
      values[size_t(index)][size_t(point)] = strict_number(fields[0], where);
    }
  }

  // device totals are the vectors whose parent is not itself a vector
  const std::set<std::string> known(names.begin(), names.end());
  std::map<std::string, Spectrum> blocks;
  long total_index = -1, devices = 0;
  for (size_t index = 1; index < names.size(); ++index) {
    const std::string& name = names[index];
    if (name == "onoise_spectrum") total_index = long(index);
    if (name.rfind("onoise", 0) != 0 || name == "onoise_spectrum" || name.size() < 8) continue;
    bool part = false;
    for (const auto& parent : parents(name)) part = part || known.count(parent);
    if (part) continue;
    ++devices;
    Spectrum& spectrum = blocks[block_of(name)];
    if (spectrum.density.empty()) {
      spectrum.frequency_hz = values[0];
      spectrum.density.assign(size_t(points), 0);
    }
    for (long point = 0; point < points; ++point) spectrum.density[size_t(point)] += std::pow(values[index][size_t(point)], 2);
  }
  if (total_index < 0 || devices == 0) throw std::runtime_error(where + ": no device noise or no onoise_spectrum");
  for (long point = 0; point < points; ++point) {
    if (point > 0 && !(values[0][size_t(point)] > values[0][size_t(point - 1)])) throw std::runtime_error(where + ": frequencies not rising");
    double sum = 0;
    for (const auto& entry : blocks) sum += entry.second.density[size_t(point)];
    const double total = std::pow(values[size_t(total_index)][size_t(point)], 2);
    if (std::abs(sum - total) > 0.01 * total + 1e-40) throw std::runtime_error(where + ": the devices do not add up to onoise_spectrum");
  }
  return blocks;
}

std::vector<Kick> read_kicks(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error(path + ": cannot be read");
  std::vector<Kick> kicks;
  std::string line;
  while (std::getline(file, line)) {
    const auto fields = words(line);
    if (fields.empty()) continue;
    if (fields.size() != 4) throw std::runtime_error(path + ": bad kick line '" + line + "'");
    Kick kick;
    kick.node = fields[0];
    if (fields[1] == "oscillator") kick.path = KickPath::oscillator;
    else if (fields[1] == "phase") kick.path = KickPath::phase_cell;
    else throw std::runtime_error(path + ": unknown path '" + fields[1] + "'");
    kick.time_s = strict_number(fields[2], path);
    kick.charge_c = strict_number(fields[3], path);
    if (kick.charge_c == 0 || kick.time_s <= 0) throw std::runtime_error(path + ": kick with no charge or no time");
    if (!kicks.empty() && kick.time_s <= kicks.back().time_s) throw std::runtime_error(path + ": kicks out of order");
    kicks.push_back(kick);
  }
  if (kicks.empty()) throw std::runtime_error(path + ": no kicks");
  return kicks;
}

Edges read_edges(const std::string& path, double vdd_v) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error(path + ": cannot be read");
  const double half = vdd_v / 2;
  Edges edges;
  std::string line;
  bool header = true;
  double last_time = -1, last_phi = 0, last_output = 0;
  long rows = 0;
  while (std::getline(file, line)) {
    const auto fields = words(line);
    if (fields.empty()) continue;
    if (header) {
      header = false;
      if (fields[0] == "time") continue;
    }
    if (fields.size() != 3) throw std::runtime_error(path + ": bad row '" + line + "'");
    const double time = strict_number(fields[0], path), phi = strict_number(fields[1], path), output = strict_number(fields[2], path);
    if (rows > 0) {
      if (time < last_time) throw std::runtime_error(path + ": time goes back");
      if (time > last_time) {
        if (last_phi < half && phi >= half) edges.oscillator_rises.push_back(last_time + (half - last_phi) / (phi - last_phi) * (time - last_time));
        if ((last_output < half) != (output < half))
          edges.output_edges.push_back(last_time + (half - last_output) / (output - last_output) * (time - last_time));
      }
    }
    last_time = time;
    last_phi = phi;
    last_output = output;
    ++rows;
  }
  if (edges.oscillator_rises.size() < 8 || edges.output_edges.size() < 8) throw std::runtime_error(path + ": too few edges");
  return edges;
}

void summarise(Sensitivity& sensitivity) {
  const size_t n = sensitivity.phase.size();
  if (n < 20) throw std::runtime_error("isf: " + sensitivity.node + " has " + std::to_string(n) + " kicks, fewer than 20");
  std::vector<size_t> order(n);
  for (size_t i = 0; i < n; ++i) order[i] = i;
  std::sort(order.begin(), order.end(), [&](size_t a, size_t b) { return sensitivity.phase[a] < sensitivity.phase[b]; });
  std::vector<double> phase(n), value(n);
  for (size_t i = 0; i < n; ++i) {
    phase[i] = sensitivity.phase[order[i]];
    value[i] = sensitivity.delay_s_per_c[order[i]];
  }
  sensitivity.phase = phase;
  sensitivity.delay_s_per_c = value;
  for (size_t i = 0; i < n; ++i) {
    const double gap = (i + 1 < n ? phase[i + 1] : phase[0] + 1) - phase[i];
    if (gap > 0.125) throw std::runtime_error("isf: " + sensitivity.node + " has a gap of " + std::to_string(gap) + " cycles between kicks");
  }

  // the mean and rms follow the linear interpolation exactly, so a fine grid suffices for the pair
  const int grid = 4000;
  double mean = 0, square = 0, pair_mean = 0, pair_square = 0;
  for (int k = 0; k < grid; ++k) {
    const double at = (k + 0.5) / grid;
    const double h = periodic(phase, value, at), pair = h + periodic(phase, value, at + 0.5);
    mean += h;
    square += h * h;
    pair_mean += pair;
    pair_square += pair * pair;
  }
  sensitivity.mean = mean / grid;
  sensitivity.rms = std::sqrt(square / grid);
  sensitivity.pair_mean = pair_mean / grid;
  sensitivity.pair_rms = std::sqrt(pair_square / grid);
}

std::vector<Sensitivity> impulse_sensitivity(const Edges& edges, const std::vector<Kick>& kicks) {
  const auto& rises = edges.oscillator_rises;
  const auto& outputs = edges.output_edges;
  std::vector<Sensitivity> result;
  std::map<std::string, size_t> index;

  for (const Kick& kick : kicks) {
    const auto after_kick = std::upper_bound(rises.begin(), rises.end(), kick.time_s);
    if (after_kick == rises.begin() || after_kick - rises.begin() < 2 || rises.end() - after_kick < 3)
      throw std::runtime_error("isf: the kick at " + std::to_string(kick.time_s) + " s has no clean cycles around it");
    const size_t start = size_t(after_kick - rises.begin()) - 1;
    const double period = 0.5 * ((rises[start] - rises[start - 1]) + (rises[start + 3] - rises[start + 2]));
    double delay = 0;
    if (kick.path == KickPath::oscillator) {
      delay = rises[start + 2] - rises[start] - 2 * period;
    } else {
      // each output edge after the kick against the edge of the clean cycle nearest in offset
      std::vector<double> clean;
      for (double edge : outputs)
        if (edge >= rises[start + 2] && edge < rises[start + 3]) clean.push_back(edge - rises[start + 2]);
      if (clean.empty()) throw std::runtime_error("isf: no output edge in the clean cycle after the kick at " + std::to_string(kick.time_s) + " s");
      for (double edge : outputs) {
        if (edge <= kick.time_s || edge >= rises[start + 2]) continue;
        const double offset = edge - *(std::upper_bound(rises.begin(), rises.end(), edge) - 1);
        double nearest = clean[0];
        for (double candidate : clean)
          if (std::abs(candidate - offset) < std::abs(nearest - offset)) nearest = candidate;
        delay += offset - nearest;
      }
    }
    if (!index.count(kick.node)) {
      index[kick.node] = result.size();
      result.push_back(Sensitivity{});
      result.back().node = kick.node;
      result.back().path = kick.path;
    }
    Sensitivity& sensitivity = result[index[kick.node]];
    if (sensitivity.path != kick.path) throw std::runtime_error("isf: " + kick.node + " is kicked on two paths");
    sensitivity.phase.push_back((kick.time_s - rises[start]) / period);
    sensitivity.delay_s_per_c.push_back(delay / kick.charge_c);
  }
  for (auto& sensitivity : result) summarise(sensitivity);
  return result;
}

namespace {

complex tuning_path(const LoopGain& gain, double omega) {
  complex value = 1;
  if (std::isfinite(gain.pole1_hz)) value /= complex(1, omega / (2 * pi * gain.pole1_hz));
  if (std::isfinite(gain.zero_hz)) value *= complex(1, omega / (2 * pi * gain.zero_hz));
  if (std::isfinite(gain.pole2_hz)) value /= complex(1, omega / (2 * pi * gain.pole2_hz));
  return value;
}

}  // namespace

double PhaseNoise::density(const Source& source, double offset_hz) const {
  const double omega = 2 * pi * offset_hz;
  // The continuous loop: the sampled form departs from it only near half the reference rate, where
  // the loop gain is far below 1 and both transfers are near their limits.
  const complex loop = gain.continuous(omega);
  const double high_pass = std::norm(1.0 / (1.0 + loop));
  const double low_pass = std::norm(loop / (1.0 + loop));
  const double s = source.spectrum.at(offset_hz) * source.scale;
  // cyclostationary white part, from the harmonics of the output frequency
  const double white = source.spectrum.at(source.white_hz > 0 ? source.white_hz : frequency_hz) * source.scale;
  const double isf = source.isf_mean * source.isf_mean * s + (source.isf_rms * source.isf_rms - source.isf_mean * source.isf_mean) * white;

  switch (source.kind) {
    case Source::Kind::oscillator:
    case Source::Kind::oscillator_pair:
      return std::pow(2 * pi * frequency_hz, 2) * isf / (omega * omega) * high_pass;
    case Source::Kind::phase_cell:
      return 4 * pi * pi * isf;
    case Source::Kind::pump:
      return std::pow(2 * pi * gain.ratio / gain.pump_a, 2) * isf * low_pass;
    case Source::Kind::vctrl:
      return std::pow(2 * pi * gain.vco_hz_per_v, 2) * std::norm(tuning_path(gain, omega)) * isf / (omega * omega) * high_pass;
  }
  throw std::runtime_error("phase noise: unknown source kind");
}

double integrated_jitter_s(const PhaseNoise& noise, const std::vector<Source>& sources, double low_hz, double high_hz) {
  if (!(low_hz > 0) || !(high_hz > low_hz)) throw std::runtime_error("jitter: bad band");
  const int steps = int(std::ceil(std::log10(high_hz / low_hz) * 400));
  const double ratio = std::pow(high_hz / low_hz, 1.0 / steps);
  const auto total = [&](double f) {
    double sum = 0;
    for (const auto& source : sources) sum += noise.density(source, f);
    return sum;
  };
  double area = 0, f = low_hz, before = total(f);
  for (int k = 0; k < steps; ++k) {
    const double next = k + 1 == steps ? high_hz : f * ratio;
    const double value = total(next);
    area += 0.5 * (before + value) * (next - f);
    f = next;
    before = value;
  }
  return std::sqrt(area) / (2 * pi * noise.frequency_hz);
}

}  // namespace alyramp
