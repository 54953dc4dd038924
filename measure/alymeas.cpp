#include "gate.hpp"
#include "compare.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <string>
#include <utility>
#include <vector>

using namespace alyramp;

namespace alyramp {
int fit_command(const std::vector<std::string>& args);
}

namespace {

void figure(const std::string& prefix, const std::string& name, double value)
{
    std::printf("%s%s = %.6g\n", prefix.c_str(), name.c_str(), value);
}

double number(const std::string& text, const char* what)
{
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0') throw MeasureError(std::string(what) + " '" + text + "' is no number");
    return value;
}

// a count of cycles or periods: a whole number from 1 to a million
int whole_count(const std::string& text, const char* what)
{
    const double value = number(text, what);
    if (!(value >= 1) || value != std::floor(value) || value > 1e6)
        throw MeasureError(std::string(what) + " '" + text + "' is not a whole positive number");
    return static_cast<int>(value);
}

// rising edges of the detector's two inputs at mid-supply
std::pair<std::vector<double>, std::vector<double>> detector_edges(const Table& table, double vdd,
                                                                   const std::string& ref, const std::string& fb)
{
    return {crossings(table.time(), table.column(ref), vdd / 2, Edge::rising, 0.1 * vdd),
            crossings(table.time(), table.column(fb), vdd / 2, Edge::rising, 0.1 * vdd)};
}

void write_trace(const std::string& path, const std::vector<double>& ref_edges, const std::vector<double>& error_ps)
{
    std::ofstream out(path);
    out.precision(12);
    out << "time_us error_ps\n";
    for (size_t k = 0; k < error_ps.size(); ++k) out << ref_edges[k] * 1e6 << ' ' << error_ps[k] << '\n';
    if (!out) throw MeasureError(path + ": cannot be written");
}

int usage()
{
    std::fprintf(stderr,
                 "usage: alymeas lock FILE VDD REF FB [SUPPLY] [--settle-from START [--settle-band-ps BAND]] [--trace OUT]\n"
                 "       alymeas correction FILE VDD REF FB SUPPLY START CYCLES [--trace OUT]\n"
                 "       alymeas phases VDD PHASE1 PHASE2 START FILE...\n"
                 "       alymeas rate FILE VDD PHASE FB STOP PERIODS\n"
                 "       alymeas tuning FILE\n"
                 "       alymeas spur FILE COLUMN FREF KVCO_HZ_PER_V PERIODS\n"
                 "       alymeas gate VDD IN GATE_EN OUT FILE...\n"
                 "       alymeas toggles [--check DECK | --write DECK]\n"
                 "       alymeas compare TRANSISTOR_TRACE TRANSISTOR_STEP_S MODEL_TRACE MODEL_STEP_S STEP_PS\n"
                 "       alymeas compare-start TRANSISTOR_TRACE TRANSISTOR_START_S MODEL_TRACE MODEL_START_S ERROR_PS\n"
                 "       alymeas fit DIR PARAMS\n");
    return 2;
}

int lock(const std::vector<std::string>& args)
{
    std::string trace, settle_from, band;
    std::vector<std::string> positional;
    for (size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--trace" && i + 1 < args.size()) trace = args[++i];
        else if (args[i] == "--settle-from" && i + 1 < args.size()) settle_from = args[++i];
        else if (args[i] == "--settle-band-ps" && i + 1 < args.size()) band = args[++i];
        else positional.push_back(args[i]);
    }
    if (positional.size() < 4 || positional.size() > 5 || (!band.empty() && settle_from.empty())) return usage();

    const Table table = read_table(positional[0]);
    const double vdd = number(positional[1], "vdd");
    const auto& t = table.time();
    const auto [ref, fb] = detector_edges(table, vdd, positional[2], positional[3]);
    const LockFigures lock = lock_figures(ref, fb, 20, 0.05, t.back());

    figure("", "residual_ps", lock.residual_ps);
    figure("", "static_phase_error_ps", lock.static_phase_error_ps);
    figure("", "phase_offset_ps", lock.phase_offset_ps);
    if (settle_from.empty()) {
        figure("", "initial_error_ps", lock.initial_error_ps);
        figure("", "settling_ns", lock.settling_ns);
        figure("", "overshoot_pct", lock.overshoot_pct);
    } else {
        // by default a 0.5% band, so that a window still drifting 0.5 ps a cycle after 1 ns of error fails
        const double band_ps = band.empty() ? 0 : number(band, "settling band");
        if (!band.empty() && !(band_ps > 0)) throw MeasureError("the settling band must be above 0 ps");
        const SettlingFigures settling =
            settling_figures(ref, fb, lock, number(settle_from, "start"), 0.005, band_ps);
        figure("", "initial_error_ps", settling.start_error_ps);
        figure("", "settling_band_ps", settling.band_ps);
        figure("", "settling_ns", settling.settling_ns);
        figure("", "settled_cycles", settling.settled_cycles);
        figure("", "cycles_after_start", settling.cycles);
    }
    figure("", "lock_cycles", lock.cycles);
    std::printf("window_start_s = %.12g\n", lock.window_start);
    if (positional.size() == 5)
        figure("", "power_mw",
               supply_power_mw(t, table.column(positional[4]), vdd, lock.window_start, lock.window_stop));

    if (!trace.empty()) write_trace(trace, lock.ref_edges, lock.error_ps);
    return 0;
}

int correction(std::vector<std::string> args)
{
    std::string trace;
    if (args.size() == 9 && args[7] == "--trace") {
        trace = args[8];
        args.resize(7);
    }
    if (args.size() != 7) return usage();
    const Table table = read_table(args[0]);
    const double vdd = number(args[1], "vdd");
    const double start = number(args[5], "start");
    const int cycles = whole_count(args[6], "cycles");
    const auto [ref, fb] = detector_edges(table, vdd, args[2], args[3]);
    const CorrectionFigures result = correction_figures(ref, fb, start, cycles);
    figure("", "start_error_ps", result.start_error_ps);
    figure("", "end_error_ps", result.end_error_ps);
    figure("", "period_before_ps", result.period_before_ps);
    figure("", "period_after_ps", result.period_after_ps);
    figure("", "correction_pct", result.correction_pct);
    figure("", "correction_cycles", result.cycles);
    if (!trace.empty()) write_trace(trace, result.ref_edges, result.error_ps);
    figure("", "power_mw",
           supply_power_mw(table.time(), table.column(args[4]), vdd, result.window_start, result.window_stop));
    return 0;
}

int phases(const std::vector<std::string>& args)
{
    if (args.size() < 5) return usage();
    const double vdd = number(args[0], "vdd");
    const double start = number(args[3], "start");
    double worst_spacing = 0, worst_gap = 1e99;
    for (size_t i = 4; i < args.size(); ++i) {
        const Table table = read_table(args[i]);
        const PhaseFigures phase =
            phase_figures(table.time(), table.column(args[1]), table.column(args[2]), vdd, start);
        std::string stem = args[i].substr(args[i].find_last_of('/') + 1);
        stem = stem.substr(0, stem.find('.')) + "_";
        figure(stem, "edge_spacing_pct", phase.edge_spacing_pct);
        figure(stem, "gap_ps", phase.gap_ps);
        figure(stem, "half_period_ps", phase.half_period_ps);
        figure(stem, "sampling_intervals", phase.intervals);
        worst_spacing = std::max(worst_spacing, phase.edge_spacing_pct);
        worst_gap = std::min(worst_gap, phase.gap_ps);
    }
    figure("", "edge_spacing_pct", worst_spacing);
    figure("", "gap_ps", worst_gap);
    return 0;
}

int rate(const std::vector<std::string>& args)
{
    if (args.size() != 6) return usage();
    const Table table = read_table(args[0]);
    const double vdd = number(args[1], "vdd");
    const int periods = whole_count(args[5], "periods");
    const auto [phase, fb] = detector_edges(table, vdd, args[2], args[3]);
    const RateFigures result = rate_figures(fb, phase, number(args[4], "stop"), periods);
    figure("", "phase_mhz", result.phase_mhz);
    figure("", "phase_periods_per_fb_min", result.count_min);
    figure("", "phase_periods_per_fb_max", result.count_max);
    figure("", "fb_periods", result.fb_periods);
    std::printf("rate_window_start_s = %.12g\n", result.window_start);
    std::printf("rate_window_stop_s = %.12g\n", result.window_stop);
    return 0;
}

int tuning(const std::vector<std::string>& args)
{
    if (args.size() != 1) return usage();
    const TuningFigures tune = tuning_figures(read_band_points(args[0]));
    figure("", "f_low_mhz", tune.f_low_mhz);
    figure("", "f_high_mhz", tune.f_high_mhz);
    figure("", "overlap_pct", tune.overlap_pct);
    figure("", "worst_overlap_band", tune.worst_band);
    figure("", "kvco_300_mhz_per_v", tune.gain_mhz_per_v);
    return 0;
}

int spur(const std::vector<std::string>& args)
{
    if (args.size() != 5) return usage();
    const Table table = read_table(args[0]);
    const double periods = number(args[4], "periods");
    if (periods != static_cast<int>(periods)) throw MeasureError("periods '" + args[4] + "' is no whole number");
    figure("", "spur_dbc",
           spur_dbc(table.time(), table.column(args[1]), number(args[2], "fref"), number(args[3], "kvco"),
                    static_cast<int>(periods)));
    return 0;
}

int gate(const std::vector<std::string>& args)
{
    if (args.size() < 5) return usage();
    const double vdd = number(args[0], "vdd");
    int mismatches = 0, judged = 0;
    for (size_t i = 4; i < args.size(); ++i) {
        const GateFigures file = gate_figures(read_gate_waves(args[i], args[1], args[2], args[3]), vdd);
        for (const auto& note : file.notes) std::fprintf(stderr, "%s\n", note.c_str());
        mismatches += file.mismatches;
        judged += file.expected_passes + file.expected_blocks;
    }
    std::printf("gate_mismatches = %d\n", mismatches);
    std::printf("gate_judged = %d\n", judged);
    return 0;
}

int toggles(const std::vector<std::string>& args)
{
    if (args.empty()) {
        std::fputs(gate_toggle_source().c_str(), stdout);
        return 0;
    }
    if (args.size() != 2) return usage();

    const std::string deck = read_text(args[1]);
    if (args[0] == "--check") {
        if (deck.find(gate_toggle_source()) != std::string::npos) return 0;
        std::fprintf(stderr, "alymeas: %s does not hold the seeded venable source\n", args[1].c_str());
        return 1;
    }
    if (args[0] != "--write") return usage();

    const std::string updated = with_gate_toggles(deck);
    std::ofstream out(args[1]);
    out << updated;
    if (!out) throw MeasureError(args[1] + ": cannot be written");
    return 0;
}

int compare(const std::vector<std::string>& args)
{
    if (args.size() != 5) return usage();
    const PhaseTrace transistor = read_transistor_trace(args[0]);
    const PhaseTrace model = read_model_trace(args[2]);
    const StepComparison result = compare_step(transistor, number(args[1], "transistor step time"), model,
                                               number(args[3], "model step time"), number(args[4], "step"));
    figure("", "model_error_pct", result.worst_pct);
    figure("", "compared_cycles", result.cycles);
    figure("", "worst_cycle", result.worst_cycle + 1);
    figure("", "transistor_jump_ps", result.transistor_jump_ps);
    figure("", "model_jump_ps", result.model_jump_ps);
    return 0;
}

int compare_start_command(const std::vector<std::string>& args)
{
    if (args.size() != 5) return usage();
    const PhaseTrace transistor = read_transistor_trace(args[0]);
    const PhaseTrace model = read_model_trace(args[2]);
    const StepComparison result = compare_start(transistor, number(args[1], "transistor start time"), model,
                                                number(args[3], "model start time"), number(args[4], "start error"));
    figure("", "model_error_pct", result.worst_pct);
    figure("", "compared_cycles", result.cycles);
    figure("", "worst_cycle", result.worst_cycle + 1);
    figure("", "transistor_start_ps", result.transistor_jump_ps);
    figure("", "model_start_ps", result.model_jump_ps);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) return usage();
    const std::string command = argv[1];
    const std::vector<std::string> args(argv + 2, argv + argc);
    try {
        if (command == "lock") return lock(args);
        if (command == "correction") return correction(args);
        if (command == "phases") return phases(args);
        if (command == "rate") return rate(args);
        if (command == "tuning") return tuning(args);
        if (command == "spur") return spur(args);
        if (command == "gate") return gate(args);
        if (command == "toggles") return toggles(args);
        if (command == "compare") return compare(args);
        if (command == "compare-start") return compare_start_command(args);
        if (command == "fit") return fit_command(args);
        return usage();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "alymeas: %s\n", error.what());
        return 1;
    }
}
