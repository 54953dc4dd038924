#include "measure.hpp"

#include <algorithm>
#include <array>
#include <cerrno>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace alyramp {

namespace {

constexpr double pi = 3.14159265358979323846;
using complex = std::complex<double>;

const std::array<int, 4> ramp_bands = {0, 5, 10, 15};
const std::array<int, 2> tuning_bands = {0, 15};

// the reference and the control window are the specification's, not a bench result
constexpr double reference_mhz = 50;

// "name value" lines after a "source DECK" line, from every measured_*.txt of a run
class Measured {
public:
    void read(const std::string& path)
    {
        std::istringstream lines(read_text(path));
        std::string line;
        int number = 0;
        bool headed = false;
        while (std::getline(lines, line)) {
            ++number;
            const std::vector<std::string> tokens = words_of(line);
            if (tokens.empty()) continue;
            const std::string where = path + " line " + std::to_string(number);
            if (tokens.size() != 2) throw MeasureError(where + ": not a name and a value");
            if (!headed) {
                if (tokens[0] != "source") throw MeasureError(where + ": no source line");
                headed = true;
                continue;
            }
            if (!values_.emplace(tokens[0], to_number(tokens[1], where)).second)
                throw MeasureError(where + ": repeated " + tokens[0]);
        }
        if (!headed) throw MeasureError(path + ": empty");
    }

    double operator()(const std::string& name) const
    {
        const auto found = values_.find(name);
        if (found == values_.end()) throw MeasureError("no measured " + name);
        return found->second;
    }

private:
    std::map<std::string, double> values_;
};

// a wrdata table of exactly width columns, whose first column may run either way
Table read_columns(const std::string& path, size_t width)
{
    const Table table = parse_unsorted_table(read_text(path), path);
    if (table.names.size() != width)
        throw MeasureError(path + ": " + std::to_string(table.names.size()) + " fields, not " + std::to_string(width));
    if (table.columns[0].size() < 3) throw MeasureError(path + ": fewer than three rows");
    return table;
}

// solve the normal equations of a small linear least-squares problem
std::vector<double> least_squares(const std::vector<std::vector<double>>& rows, const std::vector<double>& right)
{
    const size_t n = rows.at(0).size();
    std::vector<std::vector<double>> a(n, std::vector<double>(n + 1, 0.0));
    for (size_t k = 0; k < rows.size(); ++k)
        for (size_t i = 0; i < n; ++i) {
            for (size_t j = 0; j < n; ++j) a[i][j] += rows[k][i] * rows[k][j];
            a[i][n] += rows[k][i] * right[k];
        }
    for (size_t i = 0; i < n; ++i) {
        size_t pivot = i;
        for (size_t r = i + 1; r < n; ++r)
            if (std::abs(a[r][i]) > std::abs(a[pivot][i])) pivot = r;
        std::swap(a[i], a[pivot]);
        if (!(std::abs(a[i][i]) > 0)) throw MeasureError("least squares: singular system");
        for (size_t r = 0; r < n; ++r) {
            if (r == i) continue;
            const double factor = a[r][i] / a[i][i];
            for (size_t c = i; c <= n; ++c) a[r][c] -= factor * a[i][c];
        }
    }
    std::vector<double> solution(n);
    for (size_t i = 0; i < n; ++i) solution[i] = a[i][n] / a[i][i];
    return solution;
}

void require(bool ok, const std::string& what)
{
    if (!ok) throw MeasureError(what);
}

bool positive(double value)
{
    return std::isfinite(value) && value > 0;
}

struct Ramp {
    double charge_fc = 0, latch_delay_ps = 0, latch_delay_root_ps = 0, residual_ps = 0;
};

// half-period = q / I + t_d(I), t_d(I) = t_d + t_root (sqrt(100 uA / I) - 1): the threshold inverter
// is slower on a slower ramp
Ramp fit_ramp(const std::vector<double>& current_a, const std::vector<double>& half_period_s)
{
    require(current_a.size() == half_period_s.size() && current_a.size() >= 4, "ramp: fewer than four points");
    std::vector<std::vector<double>> rows;
    auto row = [](double current) { return std::vector<double>{1 / current, 1, std::sqrt(100e-6 / current) - 1}; };
    for (size_t k = 0; k < current_a.size(); ++k) {
        require(positive(current_a[k]) && positive(half_period_s[k]), "ramp: a current or half-period is not positive");
        rows.push_back(row(current_a[k]));
    }
    const auto solution = least_squares(rows, half_period_s);
    Ramp ramp;
    ramp.charge_fc = solution[0] * 1e15;
    ramp.latch_delay_ps = solution[1] * 1e12;
    ramp.latch_delay_root_ps = solution[2] * 1e12;
    for (size_t k = 0; k < current_a.size(); ++k) {
        const auto r = row(current_a[k]);
        const double latch_s = solution[1] * r[1] + solution[2] * r[2];
        require(latch_s >= 0, "ramp: the latch delay is negative at " + std::to_string(current_a[k] * 1e6) + " uA");
        ramp.residual_ps = std::max(ramp.residual_ps, std::abs(solution[0] * r[0] + latch_s - half_period_s[k]) * 1e12);
    }
    require(positive(ramp.charge_fc), "ramp: the charge is not positive");
    return ramp;
}

// the control voltage at which a comparator output crosses mid-supply in the sense given, exactly once
double trip(const std::vector<double>& vctrl, const std::vector<double>& output, double level, bool rising,
            const std::string& what)
{
    std::vector<double> found;
    for (size_t i = 1; i < vctrl.size(); ++i) {
        const double before = output[i - 1] - level, after = output[i] - level;
        const bool crossed = rising ? (before < 0 && after >= 0) : (before > 0 && after <= 0);
        if (crossed) found.push_back(vctrl[i - 1] + (vctrl[i] - vctrl[i - 1]) * before / (before - after));
    }
    require(found.size() == 1, what + ": " + std::to_string(found.size()) + " crossings, not one");
    return found[0];
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    for (size_t i = 1; i < x.size(); ++i) {
        const double low = std::min(x[i - 1], x[i]), high = std::max(x[i - 1], x[i]);
        if (at >= low && at <= high && high > low) return y[i - 1] + (y[i] - y[i - 1]) * (at - x[i - 1]) / (x[i] - x[i - 1]);
    }
    throw MeasureError("interpolation: " + std::to_string(at) + " is outside the sweep");
}

struct Fine {
    double gain_ua_per_v = 0, curvature_ua_per_v2 = 0, residual_pct = 0;
};

// itune - itune(vmid) = g dv + k dv^2 inside the window
Fine fit_fine(const std::vector<double>& vctrl, const std::vector<double>& itune, double vmid, double low, double high)
{
    const double middle = interpolate(vctrl, itune, vmid);
    std::vector<std::vector<double>> rows;
    std::vector<double> right;
    for (size_t i = 0; i < vctrl.size(); ++i) {
        if (vctrl[i] < low || vctrl[i] > high) continue;
        const double dv = vctrl[i] - vmid;
        rows.push_back({dv, dv * dv});
        right.push_back(itune[i] - middle);
    }
    require(rows.size() >= 5, "fine converter: fewer than five points in the window");
    const auto solution = least_squares(rows, right);
    Fine fine;
    fine.gain_ua_per_v = solution[0] * 1e6;
    fine.curvature_ua_per_v2 = solution[1] * 1e6;
    const double span = std::abs(solution[0]) * (high - low);
    for (size_t k = 0; k < rows.size(); ++k)
        fine.residual_pct = std::max(fine.residual_pct,
                                     100 * std::abs(solution[0] * rows[k][0] + solution[1] * rows[k][1] - right[k]) / span);
    require(positive(fine.gain_ua_per_v), "fine converter: the gain is not positive");
    return fine;
}

struct Tuning {
    double pole1_mhz = 0, zero_mhz = 0, pole2_mhz = 0, lag_deg = 0;
};

// rows of frequency and complex values from wrdata columns (frequency, re, im, re, im)
struct Response {
    std::vector<double> frequency;
    std::vector<complex> first, second;
};

Response read_response(const std::string& path)
{
    const Table table = read_columns(path, 5);
    Response response;
    response.frequency = table.columns[0];
    for (size_t i = 0; i < response.frequency.size(); ++i) {
        response.first.emplace_back(table.columns[1][i], table.columns[2][i]);
        response.second.emplace_back(table.columns[3][i], table.columns[4][i]);
    }
    for (size_t i = 1; i < response.frequency.size(); ++i)
        require(response.frequency[i] > response.frequency[i - 1], path + ": frequency does not rise");
    return response;
}

constexpr double fit_high_hz = 10e6;

// the gate line as one pole and the V-to-I as a zero and a pole, each with its own gain: with
// u = 1/fp and w = G/fz, c = G + j f w - j f c u is linear in G, u and w, and likewise l = L - j f l u1
Tuning fit_tuning(const Response& response)
{
    std::vector<std::vector<double>> converter_rows, line_rows;
    std::vector<double> converter_right, line_right;
    for (size_t i = 0; i < response.frequency.size(); ++i) {
        const double f = response.frequency[i];
        if (f > fit_high_hz) continue;
        const complex c = response.first[i], l = response.second[i];
        converter_rows.push_back({1, c.imag() * f, 0});
        converter_right.push_back(c.real());
        converter_rows.push_back({0, -c.real() * f, f});
        converter_right.push_back(c.imag());
        line_rows.push_back({1, l.imag() * f});
        line_right.push_back(l.real());
        line_rows.push_back({0, -l.real() * f});
        line_right.push_back(l.imag());
    }
    require(converter_rows.size() >= 10, "tuning path: fewer than five points up to 10 MHz");
    const auto converter = least_squares(converter_rows, converter_right);
    const auto line = least_squares(line_rows, line_right);
    require(converter[0] > 0 && line[0] > 0, "tuning path: the low-frequency gain is not positive");

    Tuning tuning;
    tuning.pole2_mhz = 1e-6 / converter[1];
    tuning.zero_mhz = 1e-6 * converter[0] / converter[2];
    tuning.pole1_mhz = 1e-6 / line[1];
    require(positive(tuning.pole1_mhz) && positive(tuning.zero_mhz) && positive(tuning.pole2_mhz),
            "tuning path: a pole or the zero is not positive");

    const double f = 1.5;
    tuning.lag_deg = (std::atan(f / tuning.pole1_mhz) - std::atan(f / tuning.zero_mhz) + std::atan(f / tuning.pole2_mhz)) *
                     180 / pi;
    return tuning;
}

struct Filter {
    double r1 = 0, c1 = 0, c2 = 0, r3 = 0, c3 = 0, residual_pct = 0;
};

// Y = s c2 + s c1/(1 + s r1 c1) + s c3/(1 + s r3 c3) at vcp, and vctrl/vcp = 1/(1 + s r3 c3).
// r3 c3 comes from the transfer; for each r1 c1 the capacitors are linear, so r1 c1 is searched.
Filter fit_filter(const Response& response)
{
    double sum = 0, weight = 0;
    for (size_t i = 0; i < response.frequency.size(); ++i) {
        const double omega = 2 * pi * response.frequency[i];
        if (response.frequency[i] < 1e6 || response.frequency[i] > 20e6) continue;
        sum += omega * (1.0 / response.second[i]).imag();
        weight += omega * omega;
    }
    require(weight > 0, "filter: no transfer points between 1 and 20 MHz");
    const double tau3 = sum / weight;
    require(positive(tau3), "filter: r3 c3 is not positive");

    // the loop's own range, below the distributed resistors' parasitic poles
    std::vector<size_t> used;
    for (size_t i = 0; i < response.frequency.size(); ++i)
        if (response.frequency[i] <= 20e6) used.push_back(i);
    require(used.size() >= 10, "filter: fewer than ten points up to 20 MHz");

    const auto solve = [&](double tau1, std::vector<double>& capacitors) {
        std::vector<std::vector<double>> rows;
        std::vector<double> right;
        for (size_t i : used) {
            const complex s(0, 2 * pi * response.frequency[i]);
            const complex y = response.first[i];
            const complex b1 = s / (1.0 + s * tau1) / y, b2 = s / y, b3 = s / (1.0 + s * tau3) / y;
            rows.push_back({b1.real(), b2.real(), b3.real()});
            right.push_back(1);
            rows.push_back({b1.imag(), b2.imag(), b3.imag()});
            right.push_back(0);
        }
        capacitors = least_squares(rows, right);
        double worst = 0;
        for (size_t k = 0; k < rows.size(); ++k) {
            const double value = capacitors[0] * rows[k][0] + capacitors[1] * rows[k][1] + capacitors[2] * rows[k][2];
            worst = std::max(worst, std::abs(value - right[k]));
        }
        return worst;
    };

    // coarse scan of r1 c1 over 1 ns to 10 us, then a golden-section refinement
    std::vector<double> capacitors;
    double best = 0, best_error = 1e300;
    for (int k = 0; k <= 400; ++k) {
        const double tau1 = 1e-9 * std::pow(10.0, 4.0 * k / 400);
        const double error = solve(tau1, capacitors);
        if (error < best_error) {
            best_error = error;
            best = tau1;
        }
    }
    double low = std::log(best) - std::log(10.0) / 100, high = std::log(best) + std::log(10.0) / 100;
    const double golden = 0.5 * (std::sqrt(5.0) - 1);
    for (int k = 0; k < 60; ++k) {
        const double a = high - golden * (high - low), b = low + golden * (high - low);
        if (solve(std::exp(a), capacitors) < solve(std::exp(b), capacitors)) high = b;
        else low = a;
    }
    const double tau1 = std::exp(0.5 * (low + high));
    Filter filter;
    filter.residual_pct = 100 * solve(tau1, capacitors);
    filter.c1 = capacitors[0];
    filter.c2 = capacitors[1];
    filter.c3 = capacitors[2];
    require(positive(filter.c1) && positive(filter.c2) && positive(filter.c3), "filter: a capacitor is not positive");
    filter.r1 = tau1 / filter.c1;
    filter.r3 = tau3 / filter.c3;
    return filter;
}

// time for the C1 plate to rise from an empty filter to 1 - 1/e of vmid, with every node held to
// vmid through rp as the model holds them. The plate is matched, not vctrl, because the model's hold
// on vctrl alone settles that node within nanoseconds.
double precharge_delay(const Filter& f, double rp, double vmid)
{
    const double level = vmid * (1 - std::exp(-1.0));
    const double fastest = std::min({f.r1, f.r3, rp}) * std::min({f.c1, f.c2, f.c3});
    const double dt = 0.05 * fastest;
    std::array<double, 3> v{};  // vcp, c1, vctrl
    const auto slope = [&](const std::array<double, 3>& x) {
        const double into_c1 = (x[0] - x[1]) / f.r1, into_c3 = (x[0] - x[2]) / f.r3;
        return std::array<double, 3>{((vmid - x[0]) / rp - into_c1 - into_c3) / f.c2, (into_c1 + (vmid - x[1]) / rp) / f.c1,
                                     (into_c3 + (vmid - x[2]) / rp) / f.c3};
    };
    double t = 0;
    while (v[1] < level) {
        const auto k1 = slope(v);
        std::array<double, 3> x;
        for (int i = 0; i < 3; ++i) x[i] = v[i] + 0.5 * dt * k1[i];
        const auto k2 = slope(x);
        for (int i = 0; i < 3; ++i) x[i] = v[i] + 0.5 * dt * k2[i];
        const auto k3 = slope(x);
        for (int i = 0; i < 3; ++i) x[i] = v[i] + dt * k3[i];
        const auto k4 = slope(x);
        const double before = v[1];
        for (int i = 0; i < 3; ++i) v[i] += dt / 6 * (k1[i] + 2 * k2[i] + 2 * k3[i] + k4[i]);
        if (v[1] >= level) return t + dt * (level - before) / (v[1] - before);
        t += dt;
        if (t > 1e-3) throw MeasureError("precharge: the model does not reach the level in 1 ms");
    }
    return t;
}

// the precharge resistance that gives the model the measured rise of vctrl after cal
double fit_precharge(const std::vector<double>& time, const std::vector<double>& plate, const std::vector<double>& cal,
                     double vdd, double vmid, const Filter& filter)
{
    const auto rising = crossings(time, cal, vdd / 2, Edge::rising, 0.1 * vdd);
    require(rising.size() == 1, "precharge: " + std::to_string(rising.size()) + " cal edges, not one");
    const double level = vmid * (1 - std::exp(-1.0));
    const auto reached = crossings(time, plate, level, Edge::rising, 0.01 * vdd);
    require(!reached.empty() && reached[0] > rising[0], "precharge: the plate never rises to 63% of vmid after cal");
    require(plate.back() > 0.98 * vmid && plate.back() < 1.02 * vmid, "precharge: the plate does not end at vmid");
    const double delay = reached[0] - rising[0];

    double low = 10, high = 1e6;
    require(precharge_delay(filter, low, vmid) < delay && precharge_delay(filter, high, vmid) > delay,
            "precharge: the rise is outside 10 ohm to 1 Mohm");
    for (int k = 0; k < 50; ++k) {
        const double middle = std::sqrt(low * high);
        (precharge_delay(filter, middle, vmid) < delay ? low : high) = middle;
    }
    return std::sqrt(low * high);
}

// from the enable edge until itune stays within 2% of its value at the end. The V-to-I leaves a tail
// of about 0.3% a microsecond (its 20 us gate filter), so a tighter band would time the tail.
double fit_startup(const std::vector<double>& time, const std::vector<double>& current, const std::vector<double>& enable,
                   double vdd)
{
    const auto rising = crossings(time, enable, vdd / 2, Edge::rising, 0.1 * vdd);
    require(rising.size() == 1, "start-up: " + std::to_string(rising.size()) + " enable edges, not one");
    const double final_value = current.back();
    require(positive(final_value), "start-up: no final current");
    size_t last = 0;
    for (size_t i = 0; i < current.size(); ++i)
        if (std::abs(current[i] - final_value) > 0.02 * final_value) last = i;
    require(last + 1 < current.size(), "start-up: itune never settles");
    require(time[last] > rising[0], "start-up: itune settled before the enable edge");
    require(time[last] < 0.9 * time.back(), "start-up: itune settles only in the last tenth of the run");
    return (time[last] - rising[0]) * 1e9;
}

void print(std::FILE* out, const std::string& name, double value)
{
    std::fprintf(out, "%s = %.10g\n", name.c_str(), value);
}

}  // namespace

int fit_command(const std::vector<std::string>& args)
{
    if (args.size() != 2) {
        std::fprintf(stderr, "usage: alymeas fit DIR PARAMS\n");
        return 2;
    }
    const std::string dir = args[0] + "/";
    Measured measured;
    for (const char* deck : {"dc", "filter", "ramp", "timing"}) measured.read(dir + "measured_" + deck + ".txt");

    const double vdd = measured("vdd_v"), vmid = measured("vmid_v");
    require(vdd > 1 && vdd < 2.5, "vdd_v is out of range");
    require(std::abs(vmid - vdd / 2) < 0.01 * vdd, "vmid_v is not near vdd/2");

    // ramp core
    std::vector<double> ramp_current, ramp_half;
    for (int band : ramp_bands) {
        ramp_current.push_back(measured("ramp_current_" + std::to_string(band)));
        ramp_half.push_back(measured("ramp_half_period_" + std::to_string(band)));
    }
    const Ramp ramp = fit_ramp(ramp_current, ramp_half);

    // band currents
    std::array<double, 16> band_ua{};
    for (int band = 0; band < 16; ++band) {
        band_ua[band] = measured("band_current_" + std::to_string(band)) * 1e6;
        require(positive(band_ua[band]), "band " + std::to_string(band) + ": the current is not positive");
        if (band > 0) require(band_ua[band] > band_ua[band - 1], "band " + std::to_string(band) + ": the current does not rise");
    }

    // comparators and the fine converter inside their window, from a triangle of vctrl
    const Table sweep = read_columns(dir + "sweep.dat", 5);
    require(sweep.names[1] == "v(vctrl)" && sweep.names[2] == "i(vtune_meter)" && sweep.names[3] == "v(vlow)" &&
                sweep.names[4] == "v(vhigh)",
            "sweep.dat: unexpected columns");
    const auto& control = sweep.columns[1];
    const size_t top = std::max_element(control.begin(), control.end()) - control.begin();
    require(top > 10 && top + 10 < control.size(), "sweep.dat: vctrl does not rise and fall");
    const auto half = [&](size_t column, bool rising) {
        return rising ? std::vector<double>(sweep.columns[column].begin(), sweep.columns[column].begin() + top + 1)
                      : std::vector<double>(sweep.columns[column].begin() + top, sweep.columns[column].end());
    };
    const double vlow = trip(half(1, false), half(3, false), vdd / 2, true, "vlow on the falling ramp");
    const double vhigh = trip(half(1, true), half(4, true), vdd / 2, true, "vhigh on the rising ramp");
    const double vlow_release = trip(half(1, true), half(3, true), vdd / 2, false, "vlow on the rising ramp");
    const double vhigh_release = trip(half(1, false), half(4, false), vdd / 2, false, "vhigh on the falling ramp");
    require(vlow < vmid && vmid < vhigh, "the comparator thresholds do not straddle vmid");
    const Fine fine = fit_fine(half(1, true), half(2, true), vmid, vlow, vhigh);

    // tuning path, the band with more lag at 1.5 MHz
    Tuning tuning;
    tuning.lag_deg = -1e9;
    for (int band : tuning_bands) {
        const Tuning candidate = fit_tuning(read_response(dir + "tuning_band" + std::to_string(band) + ".dat"));
        std::printf("tuning path at band %d: pole %.4g MHz, zero %.4g MHz, pole %.4g MHz, lag %.4g deg at 1.5 MHz\n", band,
                    candidate.pole1_mhz, candidate.zero_mhz, candidate.pole2_mhz, candidate.lag_deg);
        if (candidate.lag_deg > tuning.lag_deg) tuning = candidate;
    }

    // filter and precharge
    const Filter filter = fit_filter(read_response(dir + "filter.dat"));
    const Table precharge = read_columns(dir + "precharge.dat", 3);
    const double precharge_ohm =
        fit_precharge(precharge.columns[0], precharge.columns[1], precharge.columns[2], vdd, vmid, filter);

    // pump per ratio against iref_cp, then iref_cp against itune
    std::map<std::string, double> shares;
    for (const char* side : {"up", "down"})
        for (int ratio : {4, 5, 6}) {
            const std::string key = std::string(side) + "_n" + std::to_string(ratio);
            const double pump = measured("pump_" + key), iref = measured("pump_" + std::string(side) + "_iref_n" + std::to_string(ratio));
            const double tune = measured("pump_" + std::string(side) + "_tune_n" + std::to_string(ratio));
            require(positive(pump) && positive(iref) && positive(tune), "pump " + key + ": a current is not positive");
            shares[key] = pump / iref * (iref / tune);
            print(stdout, "fit_pump_" + key + "_per_iref", pump / iref);
        }
    const double beta = measured("band_iref_8") / measured("band_current_8");

    // detector and divider
    const double reset_ps = (0.5 * (measured("up_fall") + measured("down_fall")) -
                             std::max(measured("up_rise"), measured("down_rise"))) * 1e12;
    const double detector_ps = 0.5 * (measured("up_rise") - measured("reference_edge") + measured("down_rise") -
                                      measured("feedback_edge")) * 1e12;
    const double divider_ps = 0.5 * (measured("divider_output_rise") - measured("divider_clock_rise") +
                                     measured("divider_output_fall") - measured("divider_clock_fall")) * 1e12;
    for (double delay : {reset_ps, detector_ps, divider_ps})
        require(delay > 0 && delay < 2000, "a detector or divider delay is outside 0 to 2 ns");

    const Table startup = read_columns(dir + "startup.dat", 3);
    const double startup_ns = fit_startup(startup.columns[0], startup.columns[1], startup.columns[2], vdd);

    // the parameter file
    const std::string path = args[1];
    std::FILE* out = std::fopen(path.c_str(), "w");
    if (!out) throw MeasureError(path + ": cannot be written");
    std::fprintf(out, "# fitted by alymeas fit from the block simulations in this folder\n");
    print(out, "vdd_v", vdd);
    print(out, "vmid_v", vmid);
    print(out, "reference_mhz", reference_mhz);
    print(out, "ramp_charge_fc", ramp.charge_fc);
    print(out, "latch_delay_ps", ramp.latch_delay_ps);
    print(out, "latch_delay_root_ps", ramp.latch_delay_root_ps);
    for (int band = 0; band < 16; ++band) print(out, "band_current_ua_" + std::to_string(band), band_ua[band]);
    print(out, "fine_gain_ua_per_v", fine.gain_ua_per_v);
    print(out, "fine_curvature_ua_per_v2", fine.curvature_ua_per_v2);
    print(out, "tuning_pole1_mhz", tuning.pole1_mhz);
    print(out, "tuning_zero_mhz", tuning.zero_mhz);
    print(out, "tuning_pole2_mhz", tuning.pole2_mhz);
    for (const char* side : {"up", "down"})
        for (int ratio : {4, 5, 6})
            print(out, "pump_" + std::string(side) + "_share_n" + std::to_string(ratio),
                  shares[std::string(side) + "_n" + std::to_string(ratio)]);
    print(out, "reset_delay_ps", reset_ps);
    print(out, "detector_delay_ps", detector_ps);
    print(out, "divider_delay_ps", divider_ps);
    print(out, "r1_kohm", filter.r1 * 1e-3);
    print(out, "c1_pf", filter.c1 * 1e12);
    print(out, "c2_pf", filter.c2 * 1e12);
    print(out, "r3_kohm", filter.r3 * 1e-3);
    print(out, "c3_pf", filter.c3 * 1e12);
    print(out, "vlow_v", vlow);
    print(out, "vhigh_v", vhigh);
    print(out, "precharge_kohm", precharge_ohm * 1e-3);
    print(out, "startup_ns", startup_ns);
    const bool written = std::ferror(out) == 0;
    if (std::fclose(out) != 0 || !written) throw MeasureError(path + ": cannot be written");

    // figures of the fit
    print(stdout, "fit_ramp_charge_fc", ramp.charge_fc);
    print(stdout, "fit_latch_delay_ps", ramp.latch_delay_ps);
    print(stdout, "fit_latch_delay_root_ps", ramp.latch_delay_root_ps);
    print(stdout, "fit_ramp_residual_ps", ramp.residual_ps);
    print(stdout, "fit_band0_ua", band_ua[0]);
    print(stdout, "fit_band15_ua", band_ua[15]);
    print(stdout, "fit_fine_gain_ua_per_v", fine.gain_ua_per_v);
    print(stdout, "fit_fine_curvature_ua_per_v2", fine.curvature_ua_per_v2);
    print(stdout, "fit_fine_residual_pct", fine.residual_pct);
    print(stdout, "fit_pump_share_beta", beta);
    print(stdout, "fit_vlow_v", vlow);
    print(stdout, "fit_vhigh_v", vhigh);
    print(stdout, "fit_vlow_hysteresis_mv", (vlow_release - vlow) * 1e3);
    print(stdout, "fit_vhigh_hysteresis_mv", (vhigh - vhigh_release) * 1e3);
    print(stdout, "fit_tuning_pole1_mhz", tuning.pole1_mhz);
    print(stdout, "fit_tuning_zero_mhz", tuning.zero_mhz);
    print(stdout, "fit_tuning_pole2_mhz", tuning.pole2_mhz);
    print(stdout, "fit_tuning_lag_deg", tuning.lag_deg);
    print(stdout, "fit_r1_kohm", filter.r1 * 1e-3);
    print(stdout, "fit_c1_pf", filter.c1 * 1e12);
    print(stdout, "fit_c2_pf", filter.c2 * 1e12);
    print(stdout, "fit_r3_kohm", filter.r3 * 1e-3);
    print(stdout, "fit_c3_pf", filter.c3 * 1e12);
    print(stdout, "fit_filter_residual_pct", filter.residual_pct);
    print(stdout, "fit_precharge_kohm", precharge_ohm * 1e-3);
    print(stdout, "fit_reset_delay_ps", reset_ps);
    print(stdout, "fit_detector_delay_ps", detector_ps);
    print(stdout, "fit_divider_delay_ps", divider_ps);
    print(stdout, "fit_startup_ns", startup_ns);
    return 0;
}

}  // namespace alyramp
