#pragma once

#include "measure.hpp"

#include <cstdint>
#include <string>
#include <vector>

namespace alyramp {

struct GateWaves {
    std::string origin;
    std::vector<double> time, in, gate, out;
};

// a wrdata file whose first column is time, with at least 100 strictly increasing points
GateWaves read_gate_waves(const std::string& path, const std::string& in, const std::string& gate,
                          const std::string& out);

struct GateFigures {
    int mismatches = 0;
    int expected_passes = 0;
    int expected_blocks = 0;
    std::vector<std::string> notes;
};

// A pulse of in passes whole when gate_en was high as in fell at the end of the previous pulse,
// and is blocked when it was low. A gate_en edge inside the aperture around that fall allows
// either, and the first pulse after in has idled must be blocked.
constexpr double gate_aperture_before = 100e-12;
constexpr double gate_aperture_after = 300e-12;
constexpr double gate_running_low = 20e-9;
constexpr double gate_idle_low = 200e-9;

GateFigures gate_figures(const GateWaves& waves, double vdd);

// Mersenne Twister seeded and scaled as in CPython's random module, which drew the committed
// toggle pattern of the clock_buffer testbench
class PythonRandom {
public:
    explicit PythonRandom(std::uint32_t seed);
    std::uint32_t bits(int count);
    double fraction();
    double uniform(double low, double high);
    int below(int limit);

private:
    std::uint32_t next();
    std::uint32_t state[624];
    int index = 624;
};

// gate_en toggles of the clock_buffer testbench, and its venable source
std::vector<double> gate_toggle_times();
std::string gate_toggle_source();
std::string with_gate_toggles(const std::string& deck);

}  // namespace alyramp
