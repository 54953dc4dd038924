#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>

#include <sys/wait.h>
#include <unistd.h>

namespace {

const std::string alymeas = ALYMEAS;
const std::string alymodel = ALYMODEL;
constexpr double pi = 3.14159265358979323846;
using complex = std::complex<double>;

int passed = 0, failed = 0;

void check(const std::string& name, bool ok, const std::string& detail = "")
{
    if (ok) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << "\n";
}

std::string show(double value, double want)
{
    std::ostringstream text;
    text.precision(9);
    text << "got " << value << ", want " << want;
    return text.str();
}

// the synthetic blocks, with the answers the fit must return
struct Blocks {
    double vdd = 1.8;
    double charge_fc = 160, latch_delay_ps = 300, latch_delay_root_ps = 120;
    double fine_gain = 45e-6, fine_curvature = 8e-6;
    double vlow = 0.56, vhigh = 1.24, hysteresis = 0.01;
    double pole1_mhz[2] = {11, 14}, zero_mhz[2] = {9, 10}, pole2_mhz[2] = {30, 35};
    double r1 = 16e3, c1 = 28e-12, c2 = 0.5e-12, r3 = 20e3, c3 = 0.3e-12;
    double precharge = 3.4e3;
    double pump_up[3] = {40.6e-6, 41.9e-6, 43.2e-6}, pump_down[3] = {40.4e-6, 41.7e-6, 43.0e-6};
    double iref = 43.3e-6, itune = 130e-6;
    double reset_ps = 220, detector_ps = 105, divider_ps = 150;
    double startup_tau = 100e-9;

    double band_current(int band) const { return 50e-6 + 10e-6 * band; }
    double tune(double vctrl) const
    {
        const double dv = vctrl - vdd / 2;
        return band_current(8) + fine_gain * dv + fine_curvature * dv * dv;
    }
};

// a comparator output with a linear edge 20 mV wide, so interpolation finds the trip exactly
double comparator(double vctrl, double trip, bool high_below)
{
    const double share = std::min(1.0, std::max(0.0, 0.5 + (trip - vctrl) / 0.02));
    return 1.8 * (high_below ? share : 1 - share);
}

void write_blocks(const std::string& dir, const Blocks& b)
{
    std::filesystem::create_directories(dir);
    char line[200];

    std::ofstream dc(dir + "/measured_dc.txt");
    dc << "source fit_dc\nvdd_v " << b.vdd << "\nvmid_v " << b.vdd / 2 << "\n";
    for (int band = 0; band < 16; ++band) {
        std::snprintf(line, sizeof line, "band_current_%d %.12e\nband_iref_%d %.12e\n", band, b.band_current(band), band,
                      b.band_current(band) / 3);
        dc << line;
    }
    for (int k = 0; k < 3; ++k) {
        const int ratio = k + 4;
        dc << "pump_up_n" << ratio << " " << b.pump_up[k] << "\npump_up_iref_n" << ratio << " " << b.iref
           << "\npump_up_tune_n" << ratio << " " << b.itune << "\n";
        dc << "pump_down_n" << ratio << " " << b.pump_down[k] << "\npump_down_iref_n" << ratio << " " << b.iref
           << "\npump_down_tune_n" << ratio << " " << b.itune << "\n";
    }

    std::ofstream(dir + "/measured_filter.txt") << "source fit_filter\n";

    // precharge of the model's three nodes from empty, by forward Euler in 1 ps steps, cal rising at 20 ns
    std::ofstream precharge(dir + "/precharge.dat");
    precharge << " time v(xprecharge.plate) v(precharge_cal)\n";
    double vcp = 0, plate = 0, vctrl = 0;
    const double vmid = b.vdd / 2;
    for (int k = 0; k <= 1500; ++k) {
        const double t = k * 1e-9;
        std::snprintf(line, sizeof line, "%.12e %.12e %.12e\n", t, plate, t < 19.5e-9 ? 0.0 : t > 20.5e-9 ? 1.8 : 0.9);
        precharge << line;
        for (int step = 0; step < 1000; ++step) {
            if (t + step * 1e-12 < 20e-9) break;
            const double into_c1 = (vcp - plate) / b.r1, into_c3 = (vcp - vctrl) / b.r3;
            vcp += 1e-12 * ((vmid - vcp) / b.precharge - into_c1 - into_c3) / b.c2;
            plate += 1e-12 * (into_c1 + (vmid - plate) / b.precharge) / b.c1;
            vctrl += 1e-12 * (into_c3 + (vmid - vctrl) / b.precharge) / b.c3;
        }
    }

    std::ofstream ramp(dir + "/measured_ramp.txt");
    ramp << "source fit_ramp\n";
    for (int band : {0, 5, 10, 15}) {
        const double current = b.band_current(band);
        const double latch_s = (b.latch_delay_ps + b.latch_delay_root_ps * (std::sqrt(100e-6 / current) - 1)) * 1e-12;
        std::snprintf(line, sizeof line, "ramp_current_%d %.12e\nramp_half_period_%d %.12e\n", band, current, band,
                      b.charge_fc * 1e-15 / current + latch_s);
        ramp << line;
    }

    std::ofstream timing(dir + "/measured_timing.txt");
    const double reference = 50e-9, feedback = 50.02e-9;
    const double up_rise = reference + b.detector_ps * 1e-12, down_rise = feedback + b.detector_ps * 1e-12;
    std::snprintf(line, sizeof line,
                  "source fit_timing\nreference_edge %.12e\nfeedback_edge %.12e\nup_rise %.12e\nup_fall %.12e\n"
                  "down_rise %.12e\ndown_fall %.12e\n",
                  reference, feedback, up_rise, down_rise + b.reset_ps * 1e-12 + 5e-12, down_rise,
                  down_rise + b.reset_ps * 1e-12 - 5e-12);
    timing << line;
    std::snprintf(line, sizeof line,
                  "divider_clock_rise %.12e\ndivider_output_rise %.12e\ndivider_clock_fall %.12e\n"
                  "divider_output_fall %.12e\n",
                  31e-9, 31e-9 + (b.divider_ps + 10) * 1e-12, 41e-9, 41e-9 + (b.divider_ps - 10) * 1e-12);
    timing << line;

    // a triangle of vctrl at band 8, each comparator switching on its own side of the hysteresis
    std::ofstream sweep(dir + "/sweep.dat");
    sweep << " time v(vctrl) i(vtune_meter) v(vlow) v(vhigh)\n";
    for (int k = 0; k <= 480; ++k) {
        const bool rising = k <= 240;
        const double v = rising ? 0.3 + 0.005 * k : 1.5 - 0.005 * (k - 240);
        const double low_trip = rising ? b.vlow + b.hysteresis : b.vlow;
        const double high_trip = rising ? b.vhigh : b.vhigh - b.hysteresis;
        std::snprintf(line, sizeof line, "%.12e %.12e %.12e %.12e %.12e\n", k * 0.25e-6, v, b.tune(v),
                      comparator(v, low_trip, true), comparator(v, high_trip, false));
        sweep << line;
    }

    for (int index : {0, 1}) {
        std::ofstream tuning(dir + "/tuning_band" + std::to_string(index * 15) + ".dat");
        tuning << " frequency converter converter line line\n";
        for (int k = 0; k <= 60; ++k) {
            const double f = 1e5 * std::pow(10.0, k / 20.0);
            const complex s(0, f * 1e-6);
            const complex converter = 45e-6 * (1.0 + s / b.zero_mhz[index]) / (1.0 + s / b.pole2_mhz[index]);
            const complex gate = 2e4 / (1.0 + s / b.pole1_mhz[index]);
            std::snprintf(line, sizeof line, "%.12e %.12e %.12e %.12e %.12e\n", f, converter.real(), converter.imag(),
                          gate.real(), gate.imag());
            tuning << line;
        }
    }

    std::ofstream ac(dir + "/filter.dat");
    ac << " frequency admittance admittance transfer transfer\n";
    for (int k = 0; k <= 60; ++k) {
        const double f = 1e5 * std::pow(10.0, k / 20.0);
        const complex s(0, 2 * pi * f);
        const complex y = s * b.c2 + s * b.c1 / (1.0 + s * b.r1 * b.c1) + s * b.c3 / (1.0 + s * b.r3 * b.c3);
        const complex h = 1.0 / (1.0 + s * b.r3 * b.c3);
        std::snprintf(line, sizeof line, "%.12e %.12e %.12e %.12e %.12e\n", f, y.real(), y.imag(), h.real(), h.imag());
        ac << line;
    }

    std::ofstream startup(dir + "/startup.dat");
    startup << " time i(vstart_meter) v(start_en)\n";
    for (int k = 0; k <= 1500; ++k) {
        const double t = k * 1e-9;
        const double current = t < 10e-9 ? 0 : b.itune * (1 - std::exp(-(t - 10e-9) / b.startup_tau));
        std::snprintf(line, sizeof line, "%.12e %.12e %.12e\n", t, current, t < 9.5e-9 ? 0.0 : t > 10.5e-9 ? 1.8 : 0.9);
        startup << line;
    }
}

int run_fit(const std::string& dir, const std::string& output = "")
{
    const std::string command = alymeas + " fit " + dir + " " + (output.empty() ? dir + "/model.params" : output) +
                                " > " + dir + "/fit.log 2>&1";
    const int status = std::system(command.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : 128;
}

std::map<std::string, double> read_params(const std::string& path)
{
    std::map<std::string, double> values;
    std::ifstream file(path);
    std::string line;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#') continue;
        const auto equals = line.find('=');
        if (equals == std::string::npos) continue;
        std::string name = line.substr(0, equals);
        name.erase(name.find_last_not_of(' ') + 1);
        values[name] = std::atof(line.c_str() + equals + 1);
    }
    return values;
}

void expect(const std::map<std::string, double>& values, const std::string& name, double want, double tolerance)
{
    const auto found = values.find(name);
    if (found == values.end()) {
        check(name, false, "missing");
        return;
    }
    check(name, std::abs(found->second - want) <= tolerance, show(found->second, want));
}

// rewrite one file with a line replaced, or the file removed when the replacement is empty
void spoil(const std::string& path, const std::string& old_text, const std::string& new_text)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    std::string body = text.str();
    const auto where = body.find(old_text);
    if (where == std::string::npos) {
        check("spoil " + path, false, "no '" + old_text + "'");
        return;
    }
    body.replace(where, old_text.size(), new_text);
    std::ofstream(path) << body;
}

void known_answers(const std::string& root)
{
    const Blocks b;
    const std::string dir = root + "/known";
    write_blocks(dir, b);
    check("fit runs", run_fit(dir) == 0);
    const auto p = read_params(dir + "/model.params");

    expect(p, "ramp_charge_fc", b.charge_fc, 1e-6);
    expect(p, "latch_delay_ps", b.latch_delay_ps, 1e-6);
    expect(p, "latch_delay_root_ps", b.latch_delay_root_ps, 1e-6);
    expect(p, "band_current_ua_0", 50, 1e-9);
    expect(p, "band_current_ua_15", 200, 1e-9);
    expect(p, "fine_gain_ua_per_v", 45, 1e-6);
    expect(p, "fine_curvature_ua_per_v2", 8, 1e-6);
    expect(p, "vlow_v", b.vlow, 1e-9);
    expect(p, "vhigh_v", b.vhigh, 1e-9);

    // band 0 has the larger lag at 1.5 MHz
    expect(p, "tuning_pole1_mhz", b.pole1_mhz[0], 1e-4);
    expect(p, "tuning_zero_mhz", b.zero_mhz[0], 1e-4);
    expect(p, "tuning_pole2_mhz", b.pole2_mhz[0], 1e-4);

    expect(p, "r1_kohm", b.r1 * 1e-3, 1e-4);
    expect(p, "c1_pf", b.c1 * 1e12, 1e-4);
    expect(p, "c2_pf", b.c2 * 1e12, 1e-5);
    expect(p, "r3_kohm", b.r3 * 1e-3, 1e-4);
    expect(p, "c3_pf", b.c3 * 1e12, 1e-5);
    expect(p, "precharge_kohm", b.precharge * 1e-3, 0.01 * b.precharge * 1e-3);

    expect(p, "pump_up_share_n4", b.pump_up[0] / b.itune, 1e-9);
    expect(p, "pump_up_share_n6", b.pump_up[2] / b.itune, 1e-9);
    expect(p, "pump_down_share_n5", b.pump_down[1] / b.itune, 1e-9);

    expect(p, "reset_delay_ps", b.reset_ps, 1e-3);
    expect(p, "detector_delay_ps", b.detector_ps, 1e-3);
    expect(p, "divider_delay_ps", b.divider_ps, 1e-3);
    expect(p, "startup_ns", 100 * std::log(50.0), 1.0);
    expect(p, "vdd_v", 1.8, 1e-12);
    expect(p, "reference_mhz", 50, 1e-12);

    const std::string command = alymodel + " analyse " + dir + "/model.params > " + dir + "/analyse.log 2>&1";
    check("the model reads the fitted file", std::system(command.c_str()) == 0);
}

// the worst tuning lag picked in both orders
void worst_band(const std::string& root)
{
    Blocks b;
    std::swap(b.pole1_mhz[0], b.pole1_mhz[1]);
    std::swap(b.zero_mhz[0], b.zero_mhz[1]);
    std::swap(b.pole2_mhz[0], b.pole2_mhz[1]);
    const std::string dir = root + "/swapped";
    write_blocks(dir, b);
    check("fit runs with band 15 worse", run_fit(dir) == 0);
    const auto p = read_params(dir + "/model.params");
    expect(p, "tuning_pole1_mhz", 11, 1e-4);
    expect(p, "tuning_zero_mhz", 9, 1e-4);
    expect(p, "tuning_pole2_mhz", 30, 1e-4);
}

void refused(const std::string& root)
{
    const Blocks b;
    const std::map<std::string, std::function<void(const std::string&)>> cases = {
        {"missing filter table", [](const std::string& dir) { std::filesystem::remove(dir + "/filter.dat"); }},
        {"missing precharge table", [](const std::string& dir) { std::filesystem::remove(dir + "/precharge.dat"); }},
        {"missing measured file", [](const std::string& dir) { std::filesystem::remove(dir + "/measured_timing.txt"); }},
        {"garbled band current", [](const std::string& dir) { spoil(dir + "/measured_dc.txt", "band_current_3 ", "band_current_3 x"); }},
        {"repeated name", [](const std::string& dir) { spoil(dir + "/measured_dc.txt", "band_current_3", "band_current_4"); }},
        {"missing name", [](const std::string& dir) { spoil(dir + "/measured_ramp.txt", "ramp_current_5", "ramp_level_5"); }},
        {"no source line", [](const std::string& dir) { spoil(dir + "/measured_ramp.txt", "source fit_ramp", ""); }},
        {"short sweep row", [](const std::string& dir) { spoil(dir + "/sweep.dat", "\n2.5", "\n2.5 1\n2.5"); }},
        {"pump with its sign swapped", [](const std::string& dir) { spoil(dir + "/measured_dc.txt", "pump_down_n5 ", "pump_down_n5 -"); }},
        {"falling band current", [](const std::string& dir) { spoil(dir + "/measured_dc.txt", "band_current_9 1.400000000000e-04", "band_current_9 1e-6"); }},
        {"detector pulse ending before it starts", [](const std::string& dir) { spoil(dir + "/measured_timing.txt", "up_fall ", "up_fall -"); }},
        {"comparator that never trips", [](const std::string& dir) {
             std::ifstream in(dir + "/sweep.dat");
             std::ostringstream out;
             std::string line;
             std::getline(in, line);
             out << line << "\n";
             while (std::getline(in, line)) {
                 std::istringstream words(line);
                 double t, v, i, low, high;
                 words >> t >> v >> i >> low >> high;
                 out << t << " " << v << " " << i << " " << low << " 0\n";
             }
             std::ofstream(dir + "/sweep.dat") << out.str();
         }},
        {"unwritable output", [](const std::string&) {}},
    };
    int index = 0;
    for (const auto& [name, damage] : cases) {
        const std::string dir = root + "/refused" + std::to_string(index++);
        write_blocks(dir, b);
        damage(dir);
        const int status = run_fit(dir, name == "unwritable output" ? dir + "/no/such/folder/model.params" : "");
        check("refused: " + name, status == 1, "exit " + std::to_string(status));
    }
}

}  // namespace

int main()
{
    const std::string root = std::filesystem::temp_directory_path() / ("alyramp_fit_test_" + std::to_string(::getpid()));
    std::filesystem::remove_all(root);
    known_answers(root);
    worst_band(root);
    refused(root);
    if (failed == 0) std::filesystem::remove_all(root);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
