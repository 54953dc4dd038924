#include "measure.hpp"
#include "check.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <random>
#include <string>
#include <vector>

using namespace alyramp;

namespace {

using checks::check;
using checks::near;

void throws(const std::function<void()>& body, const std::string& what)
{
    checks::throws<MeasureError>(body, what);
}

// a trapezoidal pulse train sampled every step
struct Wave {
    std::vector<double> time, value;
};

double trapezoid(double t, double rise_at, double fall_at, double edge, double vdd)
{
    if (t <= rise_at || t >= fall_at + edge) return 0;
    if (t < rise_at + edge) return vdd * (t - rise_at) / edge;
    if (t <= fall_at) return vdd;
    return vdd * (1 - (t - fall_at) / edge);
}

std::vector<double> grid(double stop, double step)
{
    std::vector<double> t;
    for (int i = 0; i * step <= stop; ++i) t.push_back(i * step);
    return t;
}

// phase waves: each pulse k of phase p rises at rise(p, k) and falls at fall(p, k)
std::vector<double> phase_wave(const std::vector<double>& t, double period, double offset,
                               const std::function<double(int)>& width, double edge, double vdd, int pulses)
{
    std::vector<double> v(t.size(), 0.0);
    for (size_t i = 0; i < t.size(); ++i)
        for (int k = 0; k < pulses; ++k) {
            const double rise = offset + k * period;
            v[i] = std::max(v[i], trapezoid(t[i], rise, rise + width(k), edge, vdd));
        }
    return v;
}

void test_crossings()
{
    const auto t = grid(11e-9, 1e-12);
    std::vector<double> v;
    for (double x : t) v.push_back(0.9 + 0.9 * std::sin(2 * M_PI * x / 4e-9));
    const auto rising = crossings(t, v, 0.9, Edge::rising, 0.1);
    const auto falling = crossings(t, v, 0.9, Edge::falling, 0.1);
    check(rising.size() == 2 && falling.size() == 3, "sine gives two rising and three falling crossings");
    near(rising.at(0), 4e-9, 1e-13, "first rising crossing of the sine");
    near(falling.at(0), 2e-9, 1e-13, "first falling crossing of the sine");
}

void test_lock_residual_and_offset()
{
    const double period = 20e-9;
    std::vector<double> ref, fb;
    for (int k = 0; k < 60; ++k) {
        ref.push_back(k * period);
        const double wobble = (k % 2 ? 4e-12 : -4e-12);
        fb.push_back(k * period + 30e-12 + wobble);
    }
    auto lagging = lock_figures(ref, fb, 20, 0.05, ref.back() + 10e-9);
    near(lagging.residual_ps, 8.0, 0.01, "residual is the spread of the last 20 errors");
    near(lagging.phase_offset_ps, 30.0, 0.01, "fb lagging gives a positive offset");
    near(lagging.static_phase_error_ps, 30.0, 0.01, "static error of a lagging fb");

    auto leading = lock_figures(fb, ref, 20, 0.05, fb.back() + 10e-9);
    near(leading.phase_offset_ps, -30.0, 0.01, "fb leading gives a negative offset");
    near(leading.static_phase_error_ps, 30.0, 0.01, "static error is the offset's size");
}

void test_lock_step_response()
{
    const double period = 20e-9;
    std::vector<double> ref, fb;
    for (int k = 0; k < 60; ++k) {
        ref.push_back(k * period);
        fb.push_back(k * period + 2000e-12 * std::pow(0.5, k));
    }
    auto decay = lock_figures(ref, fb, 20, 0.05, ref.back() + 10e-9);
    near(decay.initial_error_ps, 2000, 0.01, "initial error of the step");
    near(decay.settling_ns, 100, 0.01, "settled to 5% of 2 ns after five cycles");
    near(decay.overshoot_pct, 0, 0.01, "a monotonic decay has no overshoot");

    std::vector<double> ring = {2000, -500, 100, 0};
    fb.clear();
    for (int k = 0; k < 60; ++k) fb.push_back(k * period + (k < 4 ? ring[k] : 0) * 1e-12);
    auto overshoot = lock_figures(ref, fb, 20, 0.05, ref.back() + 10e-9);
    near(overshoot.overshoot_pct, 25, 0.01, "overshoot is the excursion past the final error");
    near(overshoot.settling_ns, 60, 0.01, "settling counts the ringing");

    fb.clear();
    for (int k = 0; k < 60; ++k) fb.push_back(k * period - (k < 4 ? ring[k] : 0) * 1e-12);
    auto negative = lock_figures(ref, fb, 20, 0.05, ref.back() + 10e-9);
    near(negative.overshoot_pct, 25, 0.01, "overshoot of a negative step");
    near(negative.initial_error_ps, -2000, 0.01, "a leading start is a negative error");
}

void test_lock_too_short()
{
    std::vector<double> ref, fb;
    for (int k = 0; k < 15; ++k) {
        ref.push_back(k * 20e-9);
        fb.push_back(k * 20e-9);
    }
    throws([&] { lock_figures(ref, fb, 20, 0.05, ref.back() + 10e-9); }, "fewer cycles than the window");
    throws([&] { lock_figures({}, fb, 20, 0.05, fb.back()); }, "no reference edges");
}

// reference edges every 20 ns from 80 ns on, after four pre-roll edges that meet fb, and fb edges
// carrying the given errors in ps
std::pair<std::vector<double>, std::vector<double>> correction_edges(const std::vector<double>& errors_ps)
{
    std::vector<double> ref, fb;
    for (int k = 0; k < 4; ++k) {
        ref.push_back(k * 20e-9);
        fb.push_back(k * 20e-9);
    }
    for (size_t k = 0; k < errors_ps.size(); ++k) {
        ref.push_back(80e-9 + k * 20e-9);
        fb.push_back(80e-9 + k * 20e-9 + errors_ps[k] * 1e-12);
    }
    return {ref, fb};
}

std::vector<double> geometric(double first_ps, double ratio, int count)
{
    std::vector<double> result;
    for (int k = 0; k < count; ++k) result.push_back(first_ps * std::pow(ratio, k));
    return result;
}

// the period change over the first five cycles, (e5 - e0) / 5, as a share of e0, opposing it
double expected_correction(const std::vector<double>& errors_ps)
{
    return -100 * (errors_ps[5] - errors_ps[0]) / 5 / errors_ps[0];
}

void test_correction()
{
    const auto halving = geometric(-1000, 0.6, 12);
    auto [ref, fb] = correction_edges(halving);
    auto leading = correction_figures(ref, fb, 80e-9, 10);
    near(leading.start_error_ps, -1000, 0.01, "the first edge from the start, not a pre-roll edge");
    near(leading.end_error_ps, -1000 * std::pow(0.6, 9), 0.01, "the tenth edge from the start");
    near(leading.period_before_ps, 20000, 0.01, "three pre-roll periods");
    near(leading.correction_pct, expected_correction(halving), 0.001, "a decaying leading error");
    near(leading.correction_pct, 18.445, 0.001, "a decaying leading error, by hand");
    near(leading.window_stop - leading.window_start, 180e-9, 1e-15, "the window spans nine periods");

    const auto lagging_errors = geometric(1000, 0.6, 12);
    auto [ref2, fb2] = correction_edges(lagging_errors);
    near(correction_figures(ref2, fb2, 80e-9, 10).correction_pct, 18.445, 0.001, "a decaying lagging error");

    const auto growing = geometric(-100, 1.2, 12);
    auto [ref3, fb3] = correction_edges(growing);
    const auto wrong = correction_figures(ref3, fb3, 80e-9, 10);
    near(wrong.correction_pct, expected_correction(growing), 0.001, "an error that grows");
    check(wrong.correction_pct < 0, "an error that grows gives a negative correction");

    // an oscillator 20 ps a period fast, before and after the start, changes nothing
    auto drifting = fb;
    for (size_t k = 0; k < drifting.size(); ++k) drifting[k] -= 20e-12 * k;
    auto offset_ref = ref;
    for (size_t k = 4; k < offset_ref.size(); ++k) offset_ref[k] -= 20e-12 * k;
    near(correction_figures(offset_ref, drifting, 80e-9, 10).correction_pct, 18.445, 0.001,
         "a steady frequency offset cancels");
}

void test_correction_fails()
{
    auto [ref, fb] = correction_edges(geometric(-1000, 0.6, 10));
    throws([&] { correction_figures(ref, fb, 80e-9, 11); }, "more cycles than reference edges from the start");
    throws([&] { correction_figures(ref, fb, 80e-9, 5); }, "fewer than six cycles");
    auto missing = fb;
    missing.erase(missing.begin() + 9);
    throws([&] { correction_figures(ref, missing, 80e-9, 10); }, "a cycle without its fb edge");
    auto doubled = fb;
    doubled.insert(doubled.begin() + 9, doubled[9] - 5e-9);
    throws([&] { correction_figures(ref, doubled, 80e-9, 10); }, "a cycle with two fb edges");
    auto no_preroll = fb;
    no_preroll.erase(no_preroll.begin() + 1, no_preroll.begin() + 4);
    throws([&] { correction_figures(ref, no_preroll, 80e-9, 10); }, "fewer than three fb periods before the start");
    auto [ref2, fb2] = correction_edges(geometric(5, 0.6, 10));
    throws([&] { correction_figures(ref2, fb2, 80e-9, 10); }, "a start error too small to correct");
    throws([&] { correction_figures({}, fb, 80e-9, 10); }, "no reference edges");
}

std::vector<double> edges(int count, double period, double offset)
{
    std::vector<double> result;
    for (int k = 0; k < count; ++k) result.push_back(k * period + offset);
    return result;
}

void test_lock_tail()
{
    const double period = 20e-9;
    const auto ref = edges(120, period, 0);
    const double end = ref.back() + period / 2;
    near(lock_figures(ref, edges(120, period, 30e-12), 20, 0.05, end).phase_offset_ps, 30, 0.01,
         "a locked fb over the whole run");

    throws([&] { lock_figures(ref, edges(80, period, 30e-12), 20, 0.05, end); },
           "fb stopped after 80 of 120 cycles");
    throws([&] { lock_figures(ref, edges(60, 2 * period, 30e-12), 20, 0.05, end); }, "fb at half rate");
    throws([&] { lock_figures(ref, edges(240, period / 2, 30e-12), 20, 0.05, end); }, "fb at twice the rate");
    throws([&] { lock_figures(edges(80, period, 0), edges(120, period, 30e-12), 20, 0.05, end); },
           "a reference that stops before the end of the data");

    // a start-up without fb edges is outside the tail and allowed
    auto late_start = edges(120, period, 30e-12);
    late_start.erase(late_start.begin(), late_start.begin() + 10);
    const auto started = lock_figures(ref, late_start, 20, 0.05, end);
    check(started.cycles == 110, "cycles count only reference edges with an fb edge");
    near(started.residual_ps, 0, 0.01, "no residual once fb runs");
}

void test_power()
{
    const auto t = grid(100e-9, 1e-9);
    std::vector<double> current(t.size(), -1e-3);
    near(supply_power_mw(t, current, 1.8, 10e-9, 90e-9), 1.8, 1e-9, "1 mA from 1.8 V is 1.8 mW");
    for (size_t i = 0; i < t.size(); ++i) current[i] = t[i] < 49e-9 ? -1e-3 : -3e-3;
    near(supply_power_mw(t, current, 1.8, 0, 98e-9), 3.6, 0.04, "power averages over the window");
    std::vector<double> reversed(t.size(), 1e-3);
    throws([&] { supply_power_mw(t, reversed, 1.8, 10e-9, 90e-9); }, "a reversed current sense");
    throws([&] { supply_power_mw(t, current, 1.8, 10e-9, 200e-9); }, "a window past the data");
}

struct Phases {
    std::vector<double> t, p1, p2;
};

Phases make_phases(double period, const std::function<double(int)>& width1,
                   const std::function<double(int)>& width2, double offset2)
{
    Phases p;
    p.t = grid(12 * period, 1e-12);
    p.p1 = phase_wave(p.t, period, 0.2e-9, width1, 60e-12, 1.8, 13);
    p.p2 = phase_wave(p.t, period, 0.2e-9 + offset2, width2, 60e-12, 1.8, 13);
    return p;
}

void test_phases()
{
    const double period = 1.0 / 300e6, half = period / 2;
    auto width = [](int) { return 1.0e-9; };

    auto even = make_phases(period, width, width, half);
    auto ideal = phase_figures(even.t, even.p1, even.p2, 1.8, 0.1e-9);
    near(ideal.edge_spacing_pct, 0, 0.01, "matched phases have even spacing");
    near(ideal.half_period_ps, half * 1e12, 0.5, "half-period of 300 MHz");
    near(ideal.gap_ps, (half - 1.0e-9 - 0.9 * 60e-12 + 0.1 * 60e-12) * 1e12, 1.0, "gap between 10% points");

    // phase 2 late by 10 ps, then early by 10 ps: the same worst deviation both ways
    auto late = make_phases(period, width, width, half + 10e-12);
    auto early = make_phases(period, width, width, half - 10e-12);
    const double expected = 100.0 * 10e-12 / half;
    near(phase_figures(late.t, late.p1, late.p2, 1.8, 0.1e-9).edge_spacing_pct, expected, 0.01,
         "phase 2 late by 10 ps");
    near(phase_figures(early.t, early.p1, early.p2, 1.8, 0.1e-9).edge_spacing_pct, expected, 0.01,
         "phase 2 early by 10 ps");
    near(phase_figures(late.t, late.p2, late.p1, 1.8, 0.1e-9).edge_spacing_pct, expected, 0.01,
         "phases given in the other order");

    // rising edges even, phase 2 wider by 20 ps: only falling edges show it
    auto wide = make_phases(period, width, [](int) { return 1.02e-9; }, half);
    near(phase_figures(wide.t, wide.p1, wide.p2, 1.8, 0.1e-9).edge_spacing_pct, 100.0 * 20e-12 / half,
         0.01, "sampling edges are the falling ones");

    // one pulse of phase 1 ends 30 ps late early on, another 12 ps early later, and the reverse
    auto first_big = make_phases(period, [](int k) { return k == 3 ? 1.03e-9 : (k == 8 ? 0.988e-9 : 1.0e-9); },
                                 width, half);
    auto last_big = make_phases(period, [](int k) { return k == 3 ? 0.988e-9 : (k == 8 ? 1.03e-9 : 1.0e-9); },
                                width, half);
    const auto a = phase_figures(first_big.t, first_big.p1, first_big.p2, 1.8, 0.1e-9);
    const auto b = phase_figures(last_big.t, last_big.p1, last_big.p2, 1.8, 0.1e-9);
    check(a.edge_spacing_pct > 100.0 * 28e-12 / half && b.edge_spacing_pct > 100.0 * 28e-12 / half,
          "the worst deviation is found wherever it stands");
    near(a.edge_spacing_pct, b.edge_spacing_pct, 0.02, "worst deviation in both orders");

    // a narrow gap in one half-cycle only, in either phase
    const double narrow = half - 0.15e-9;
    auto gap1 = make_phases(period, [&](int k) { return k == 5 ? narrow : 1.0e-9; }, width, half);
    auto gap2 = make_phases(period, width, [&](int k) { return k == 5 ? narrow : 1.0e-9; }, half);
    const double narrow_gap = (half - narrow - 0.9 * 60e-12 + 0.1 * 60e-12) * 1e12;
    near(phase_figures(gap1.t, gap1.p1, gap1.p2, 1.8, 0.1e-9).gap_ps, narrow_gap, 1.0, "narrow gap after phase 1");
    near(phase_figures(gap2.t, gap2.p1, gap2.p2, 1.8, 0.1e-9).gap_ps, narrow_gap, 1.0, "narrow gap after phase 2");

    auto overlap = make_phases(period, [&](int) { return half + 0.1e-9; }, width, half);
    near(phase_figures(overlap.t, overlap.p1, overlap.p2, 1.8, 0.1e-9).gap_ps, 0, 1e-3, "overlapping phases have no gap");

    throws([&] { phase_figures(even.t, even.p1, even.p1, 1.8, 0.1e-9); }, "two copies of one phase");
    std::vector<double> flat(even.t.size(), 0.0);
    throws([&] { phase_figures(even.t, flat, flat, 1.8, 0.1e-9); }, "phases without edges");
}

std::vector<BandPoint> bands(int shifted_band, double shift, bool falling)
{
    std::vector<BandPoint> points;
    for (int k = 0; k < 16; ++k)
        for (double v : {0.5, 0.9, 1.3}) {
            const double slope = falling && k == 9 ? -80 : 80;
            points.push_back({k, v, 150 + 20 * k + slope * (v - 0.9) + (k == shifted_band ? shift : 0)});
        }
    return points;
}

void test_tuning()
{
    auto regular = tuning_figures(bands(-1, 0, false));
    near(regular.f_low_mhz, 118, 1e-9, "lowest frequency of band 0");
    near(regular.f_high_mhz, 482, 1e-9, "highest frequency of band 15");
    near(regular.overlap_pct, 68.75, 1e-9, "overlap of evenly spaced bands");
    near(regular.gain_mhz_per_v, 80, 1e-9, "gain of the band nearest 300 MHz");

    auto points = bands(7, 10, false);
    auto forward = tuning_figures(points);
    std::reverse(points.begin(), points.end());
    std::shuffle(points.begin(), points.end(), std::mt19937(7));
    auto shuffled = tuning_figures(points);
    near(forward.overlap_pct, 100.0 * 34 / 64, 1e-9, "a raised band narrows the overlap below it");
    check(forward.worst_band == 6, "the worst pair starts at band 6");
    near(shuffled.overlap_pct, forward.overlap_pct, 1e-9, "the same worst pair in any order");

    auto lowered = tuning_figures(bands(9, -10, false));
    near(lowered.overlap_pct, 100.0 * 34 / 64, 1e-9, "a lowered band narrows the overlap above it");
    check(lowered.worst_band == 9, "the worst pair starts at band 9");

    throws([] { tuning_figures(bands(-1, 0, true)); }, "a band tuning the wrong way");
    auto gap = bands(-1, 0, false);
    gap.erase(std::remove_if(gap.begin(), gap.end(), [](const BandPoint& p) { return p.band == 4; }), gap.end());
    throws([&] { tuning_figures(gap); }, "a missing band");
    auto no_top = bands(-1, 0, false);
    no_top.erase(std::remove_if(no_top.begin(), no_top.end(), [](const BandPoint& p) { return p.band == 15; }),
                 no_top.end());
    throws([&] { tuning_figures(no_top); }, "a table without band 15");
    auto no_bottom = bands(-1, 0, false);
    no_bottom.erase(std::remove_if(no_bottom.begin(), no_bottom.end(), [](const BandPoint& p) { return p.band == 0; }),
                    no_bottom.end());
    throws([&] { tuning_figures(no_bottom); }, "a table without band 0");
}

void test_spur()
{
    const auto t = grid(400e-9, 10e-12);
    std::vector<double> v;
    for (double x : t)
        v.push_back(0.9 + 1e-3 * std::cos(2 * M_PI * 50e6 * x + 0.3) + 5e-3 * std::cos(2 * M_PI * 100e6 * x));
    // beta = 80 MHz/V * 1 mV / 50 MHz, sideband beta / 2
    near(spur_dbc(t, v, 50e6, 80e6, 10), 20 * std::log10(80e6 * 1e-3 / 50e6 / 2), 0.05, "spur of a 1 mV ripple");
    std::vector<double> drifting;
    for (size_t i = 0; i < t.size(); ++i) drifting.push_back(v[i] + 0.2 * t[i] / 400e-9);
    near(spur_dbc(t, drifting, 50e6, 80e6, 10), 20 * std::log10(80e6 * 1e-3 / 50e6 / 2), 0.05,
         "spur of a 1 mV ripple on a drifting control");
    near(spur_dbc(t, v, 50e6, 160e6, 10), 20 * std::log10(160e6 * 1e-3 / 50e6 / 2), 0.05, "twice the gain, 6 dB more");
    throws([&] { spur_dbc(t, v, 50e6, 80e6, 100); }, "a spur window longer than the data");
    throws([&] { spur_dbc(t, v, 50e6, 80e6, 0); }, "a spur window of zero periods");
    throws([&] { spur_dbc(t, v, 50e6, 80e6, -2); }, "a spur window of negative periods");
}

void test_tables()
{
    auto table = parse_table(" time v(a) v(b)\n 0 1 2\n 1e-9 1.5 2.5\n", "text");
    check(table.names.size() == 3 && table.column("v(b)").at(1) == 2.5, "wrdata columns by name");
    throws([] { read_table("/nonexistent/alyramp.dat"); }, "a missing file");
    throws([] { parse_table("", "text"); }, "an empty file");
    throws([] { parse_table("time v(a)\n0 1\n1e-9 x1\n", "text"); }, "a garbled number");
    throws([] { parse_table("time v(a)\n0 1\n1e-9\n", "text"); }, "a short line");
    throws([] { parse_table("0 1\n1e-9 2\n", "text"); }, "a file without its header");
    throws([] { parse_table("time v(a)\n1e-9 1\n0 2\n", "text"); }, "time running backwards");
    throws([] { parse_table("time v(a)\n0 nan\n1e-9 2\n", "text"); }, "a nan");
    throws([&] { table.column("v(c)"); }, "an absent column");
    throws([] { read_band_points(ALYRAMP_CASES "/band_points_garbled.txt"); }, "a band table with a fractional code");
    check(read_band_points(ALYRAMP_CASES "/band_points.txt").size() == 32, "a band table from tests/cases");
}

// eight pre-roll edges at zero error, then the start error and 150 reference edges after it
struct StartRun {
    std::vector<double> ref, fb;
    double start = 0;
};

StartRun start_run(const std::function<double(int)>& error_ps, int missing = -1)
{
    const double period = 20e-9;
    StartRun run;
    for (int k = -8; k < 150; ++k) {
        const double ref = 100e-9 + (k + 8) * period;
        run.ref.push_back(ref);
        if (k != missing) run.fb.push_back(ref + (k < 0 ? 0 : error_ps(k)) * 1e-12);
    }
    run.start = run.ref.at(8) + 0.2e-9;
    return run;
}

SettlingFigures settle(const StartRun& run)
{
    const auto lock = lock_figures(run.ref, run.fb, 20, 0.05, run.ref.back() + 10e-9);
    return settling_figures(run.ref, run.fb, lock, run.start, 0.005);
}

void test_settling()
{
    const auto leading = settle(start_run([](int k) { return 20 - 1000 * std::pow(0.8, k); }));
    near(leading.start_error_ps, -980, 0.01, "start error of a leading fb");
    near(leading.band_ps, 5, 0.01, "band is 0.5% of the start error from the final value");
    check(leading.settled_cycles == 24, "1000 ps falling by 0.8 a cycle is within 5 ps after 24 cycles");
    near(leading.settling_ns, 480, 0.01, "settling time of a leading start");

    const auto lagging = settle(start_run([](int k) { return -20 + 1000 * std::pow(0.8, k); }));
    check(lagging.settled_cycles == 24, "a lagging start settles alike");
    near(lagging.start_error_ps, 980, 0.01, "start error of a lagging fb");

    const auto at_window = settle(start_run([](int k) { return k < 130 ? -480.0 : 20.0; }));
    check(at_window.settled_cycles == 130, "settled exactly where the judged window begins");
}

void test_settling_fails()
{
    throws([] { settle(start_run([](int k) { return 20 - 1000 * std::exp(-k / 45.0); })); },
           "a tail still moving 1.2 ps a cycle where the window begins");
    throws([] { settle(start_run([](int k) { return k < 131 ? -480.0 : 20.0; })); },
           "an error that settles one cycle into the window");
    throws([] { settle(start_run([](int k) { return 20 - 1000 * std::pow(0.8, k); }, 60)); },
           "an fb edge missing after the start");
    throws([] {
        auto run = start_run([](int k) { return 20 - 1000 * std::pow(0.8, k); });
        run.start += 8e-9;
        settle(run);
    }, "a start between reference edges");
    throws([] { settle(start_run([](int) { return 20.0; })); }, "a start with no error");
    throws([] {
        const auto run = start_run([](int k) { return 20 - 1000 * std::pow(0.8, k); });
        const auto lock = lock_figures(run.ref, run.fb, 20, 0.05, run.ref.back() + 10e-9);
        settling_figures(run.ref, run.fb, lock, run.ref.at(150), 0.005);
    }, "a start inside the judged window");
}

}  // namespace

int main()
{
    const std::vector<std::pair<const char*, void (*)()>> tests = {
        {"crossings", test_crossings},
        {"lock residual and offset", test_lock_residual_and_offset},
        {"lock step response", test_lock_step_response},
        {"lock too short", test_lock_too_short},
        {"lock tail", test_lock_tail},
        {"settling", test_settling},
        {"settling fails", test_settling_fails},
        {"correction", test_correction},
        {"correction fails", test_correction_fails},
        {"power", test_power},
        {"phases", test_phases},
        {"tuning", test_tuning},
        {"spur", test_spur},
        {"tables", test_tables},
    };
    return checks::run("measure", tests);
}
