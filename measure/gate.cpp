#include "gate.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

namespace alyramp {

namespace {

struct Crossings {
    std::vector<double> rising, falling;
};

Crossings level_crossings(const std::vector<double>& time, const std::vector<double>& wave, size_t from,
                          size_t to, double level)
{
    Crossings result;
    for (size_t k = from + 1; k < to; ++k) {
        const double before = wave[k - 1] - level;
        const double after = wave[k] - level;
        if ((before < 0) == (after < 0)) continue;
        const double at = time[k - 1] + (time[k] - time[k - 1]) * before / (before - after);
        (after >= 0 ? result.rising : result.falling).push_back(at);
    }
    return result;
}

double value_at(const std::vector<double>& time, const std::vector<double>& wave, double at)
{
    const size_t after = std::upper_bound(time.begin(), time.end(), at) - time.begin();
    const size_t high = std::min(std::max<size_t>(after, 1), time.size() - 1);
    const size_t low = high - 1;
    return wave[low] + (wave[high] - wave[low]) * (at - time[low]) / (time[high] - time[low]);
}

std::string nanoseconds(double seconds, int digits)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.*f ns", digits, seconds * 1e9);
    return text;
}

enum class Outcome { passed, blocked, cut };

const char* outcome_name(Outcome outcome)
{
    switch (outcome) {
    case Outcome::passed: return "passed";
    case Outcome::blocked: return "blocked";
    default: return "cut";
    }
}

// output between two rising edges of in
Outcome outcome(const GateWaves& waves, double start, double end, double width_in, double vdd)
{
    const auto& time = waves.time;
    const auto& out = waves.out;
    const size_t first = std::lower_bound(time.begin(), time.end(), start) - time.begin();
    const size_t stop = std::lower_bound(time.begin(), time.end(), end) - time.begin();
    if (stop <= first) throw MeasureError(waves.origin + ": no output samples inside a cycle");

    const double peak = *std::max_element(out.begin() + first, out.begin() + stop);
    if (peak < 0.1 * vdd) return Outcome::blocked;
    if (out[first] > 0.1 * vdd || out[stop - 1] > 0.1 * vdd || peak < 0.9 * vdd) return Outcome::cut;

    const Crossings edges = level_crossings(time, out, first, stop, 0.5 * vdd);
    if (edges.rising.size() != 1 || edges.falling.size() != 1 || edges.falling[0] < edges.rising[0])
        return Outcome::cut;
    if (std::abs((edges.falling[0] - edges.rising[0]) - width_in) > 0.1 * width_in) return Outcome::cut;
    return Outcome::passed;
}

}  // namespace

GateWaves read_gate_waves(const std::string& path, const std::string& in, const std::string& gate,
                          const std::string& out)
{
    const Table table = read_table(path);
    if (table.names[0] != "time") throw MeasureError(path + ": first column is " + table.names[0] + ", not time");

    GateWaves waves{path, table.time(), table.column(in), table.column(gate), table.column(out)};
    if (waves.time.size() < 100)
        throw MeasureError(path + ": only " + std::to_string(waves.time.size()) + " points");
    for (size_t k = 1; k < waves.time.size(); ++k)
        if (!(waves.time[k] > waves.time[k - 1]))
            throw MeasureError(path + ": time does not increase at row " + std::to_string(k + 1));
    return waves;
}

GateFigures gate_figures(const GateWaves& waves, double vdd)
{
    const auto& time = waves.time;
    const Crossings in = level_crossings(time, waves.in, 0, time.size(), 0.5 * vdd);
    const Crossings gate = level_crossings(time, waves.gate, 0, time.size(), 0.5 * vdd);
    std::vector<double> gate_edges = gate.rising;
    gate_edges.insert(gate_edges.end(), gate.falling.begin(), gate.falling.end());

    GateFigures figures;
    const auto& falling = in.falling;
    for (size_t k = 0; k < in.rising.size(); ++k) {
        const double start = in.rising[k];
        const auto fall = std::upper_bound(falling.begin(), falling.end(), start);
        const double end = k + 1 < in.rising.size() ? in.rising[k + 1] : time.back();
        if (fall == falling.end() || end - *fall < 1e-9) continue;

        // low time before this pulse tells a running clock from an idle one
        const auto previous = std::lower_bound(falling.begin(), falling.end(), start);
        const bool first_pulse = previous == falling.begin();
        const double low = start - (first_pulse ? time.front() : *(previous - 1));
        if (gate_running_low < low && low < gate_idle_low)
            throw MeasureError(waves.origin + ": in low for " + nanoseconds(low, 1) + " before " +
                               nanoseconds(start, 2) + ", neither running nor idle");

        bool may_pass = false, may_block = true;
        if (low < gate_idle_low) {
            if (first_pulse) continue;
            const double sample = *(previous - 1);
            const bool in_aperture = std::any_of(gate_edges.begin(), gate_edges.end(), [sample](double edge) {
                return sample - gate_aperture_before <= edge && edge <= sample + gate_aperture_after;
            });
            const bool enabled = value_at(time, waves.gate, sample) > 0.5 * vdd;
            may_pass = in_aperture || enabled;
            may_block = in_aperture || !enabled;
        }
        if (may_pass && !may_block) ++figures.expected_passes;
        if (may_block && !may_pass) ++figures.expected_blocks;

        const Outcome seen = outcome(waves, start, end, *fall - start, vdd);
        const bool allowed = (seen == Outcome::passed && may_pass) || (seen == Outcome::blocked && may_block);
        if (!allowed) {
            ++figures.mismatches;
            const std::string rule = may_pass && may_block ? "blocked or passed" : may_pass ? "passed" : "blocked";
            figures.notes.push_back(waves.origin + ": pulse at " + nanoseconds(start, 3) + " " +
                                    outcome_name(seen) + ", rule allows " + rule);
        }
    }

    if (figures.expected_passes == 0 || figures.expected_blocks == 0)
        throw MeasureError(waves.origin + ": the rule expects " + std::to_string(figures.expected_passes) +
                           " passes and " + std::to_string(figures.expected_blocks) +
                           " blocks, so nothing is tested");
    return figures;
}

PythonRandom::PythonRandom(std::uint32_t seed)
{
    // init_genrand, then init_by_array with the seed as a one-word key
    state[0] = 19650218u;
    for (int i = 1; i < 624; ++i) state[i] = 1812433253u * (state[i - 1] ^ (state[i - 1] >> 30)) + i;

    int i = 1;
    for (int k = 624; k > 0; --k) {
        state[i] = (state[i] ^ ((state[i - 1] ^ (state[i - 1] >> 30)) * 1664525u)) + seed;
        if (++i >= 624) {
            state[0] = state[623];
            i = 1;
        }
    }
    for (int k = 623; k > 0; --k) {
        state[i] = (state[i] ^ ((state[i - 1] ^ (state[i - 1] >> 30)) * 1566083941u)) - i;
        if (++i >= 624) {
            state[0] = state[623];
            i = 1;
        }
    }
    state[0] = 0x80000000u;
}

std::uint32_t PythonRandom::next()
{
    if (index >= 624) {
        for (int k = 0; k < 624; ++k) {
            const std::uint32_t y = (state[k] & 0x80000000u) | (state[(k + 1) % 624] & 0x7fffffffu);
            state[k] = state[(k + 397) % 624] ^ (y >> 1) ^ (y & 1u ? 0x9908b0dfu : 0u);
        }
        index = 0;
    }
    std::uint32_t y = state[index++];
    y ^= y >> 11;
    y ^= (y << 7) & 0x9d2c5680u;
    y ^= (y << 15) & 0xefc60000u;
    y ^= y >> 18;
    return y;
}

std::uint32_t PythonRandom::bits(int count)
{
    return next() >> (32 - count);
}

double PythonRandom::fraction()
{
    const double high = next() >> 5;
    const double low = next() >> 6;
    return (high * 67108864.0 + low) * (1.0 / 9007199254740992.0);
}

double PythonRandom::uniform(double low, double high)
{
    return low + (high - low) * fraction();
}

int PythonRandom::below(int limit)
{
    int width = 0;
    while ((limit >> width) != 0) ++width;
    std::uint32_t value = bits(width);
    while (value >= static_cast<std::uint32_t>(limit)) value = bits(width);
    return static_cast<int>(value);
}

namespace {

constexpr std::uint32_t toggle_seed = 20261;
constexpr double toggle_period = 10e-9 / 3;
constexpr double toggle_in_rise = 0.58e-9;
constexpr double toggle_in_fall = 1.91e-9;
constexpr double toggle_edge = 100e-12;
constexpr int toggle_count = 32;
const char* const toggle_head = "venable enable_source 0 pwl(";

}  // namespace

// Thirty-two toggles from cycle 7 of the 300 MHz phase on, two or three cycles apart, eight each
// within 60 ps of a rising edge of in, within 60 ps of a falling edge, inside the high time and
// inside the low time
std::vector<double> gate_toggle_times()
{
    enum Kind { rise, fall, high, low };
    std::vector<Kind> kinds;
    for (int k = 0; k < toggle_count / 4; ++k) kinds.insert(kinds.end(), {rise, fall, high, low});

    PythonRandom random(toggle_seed);
    for (int i = static_cast<int>(kinds.size()) - 1; i > 0; --i) std::swap(kinds[i], kinds[random.below(i + 1)]);

    int cycle = 7;
    std::vector<double> times;
    for (Kind kind : kinds) {
        const double rise_at = toggle_in_rise + cycle * toggle_period;
        const double fall_at = toggle_in_fall + cycle * toggle_period;
        double at = 0;
        switch (kind) {
        case rise: at = rise_at + random.uniform(-60e-12, 60e-12); break;
        case fall: at = fall_at + random.uniform(-60e-12, 60e-12); break;
        case high: at = random.uniform(rise_at + 150e-12, fall_at - 150e-12); break;
        case low: at = random.uniform(fall_at + 150e-12, rise_at + toggle_period - 150e-12); break;
        }
        times.push_back(at);
        cycle += random.below(2) == 0 ? 2 : 3;
    }
    return times;
}

// The driver inverts, so gate_en starts high.
std::string gate_toggle_source()
{
    std::vector<std::string> points = {"0 0"};
    std::string level = "0";
    for (double at : gate_toggle_times()) {
        const std::string other = level == "0" ? "{vdd}" : "0";
        char text[64];
        std::snprintf(text, sizeof text, "%.4fn %s", (at - toggle_edge / 2) * 1e9, level.c_str());
        points.push_back(text);
        std::snprintf(text, sizeof text, "%.4fn %s", (at + toggle_edge / 2) * 1e9, other.c_str());
        points.push_back(text);
        level = other;
    }

    std::string source = std::string(toggle_head) + "\n";
    for (size_t k = 0; k < points.size(); k += 6) {
        source += "+";
        for (size_t i = k; i < std::min(k + 6, points.size()); ++i) source += " " + points[i];
        source += "\n";
    }
    source.insert(source.size() - 1, ")");
    return source;
}

// the venable line and its continuation lines give way to the seeded source
std::string with_gate_toggles(const std::string& deck)
{
    std::istringstream lines(deck);
    std::string result, line;
    int found = 0;
    bool inside = false;
    while (std::getline(lines, line)) {
        if (inside && line.rfind("+", 0) == 0) continue;
        inside = false;
        if (line.rfind(toggle_head, 0) == 0) {
            ++found;
            inside = true;
            result += gate_toggle_source();
            continue;
        }
        result += line + "\n";
    }
    if (found != 1) throw MeasureError("the deck has " + std::to_string(found) + " venable sources, not one");
    return result;
}

}  // namespace alyramp
