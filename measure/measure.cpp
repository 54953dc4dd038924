#include "measure.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <numeric>
#include <sstream>
#include <utility>

namespace alyramp {

namespace {

constexpr double pi = 3.14159265358979323846;

bool parse_number(const std::string& token, double& value)
{
    if (token.empty()) return false;
    char* end = nullptr;
    errno = 0;
    value = std::strtod(token.c_str(), &end);
    return errno == 0 && end == token.c_str() + token.size() && std::isfinite(value);
}

double median_spacing(const std::vector<double>& edges)
{
    std::vector<double> spacing;
    for (size_t i = 1; i < edges.size(); ++i) spacing.push_back(edges[i] - edges[i - 1]);
    if (spacing.empty()) throw MeasureError("fewer than two edges");
    std::nth_element(spacing.begin(), spacing.begin() + spacing.size() / 2, spacing.end());
    return spacing[spacing.size() / 2];
}


using Edges = std::vector<double>::const_iterator;

// the fb edges within half a period either side of a reference edge
std::pair<Edges, Edges> fb_near(const std::vector<double>& fb_edges, double ref, double period)
{
    return {std::lower_bound(fb_edges.begin(), fb_edges.end(), ref - period / 2),
            std::lower_bound(fb_edges.begin(), fb_edges.end(), ref + period / 2)};
}

}  // namespace

const std::vector<double>& Table::column(const std::string& name) const
{
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return columns[i];
    throw MeasureError("no column " + name);
}

double to_number(const std::string& token, const std::string& where)
{
    double value;
    if (!parse_number(token, value)) throw MeasureError(where + ": '" + token + "' is no number");
    return value;
}

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream words(line);
    std::vector<std::string> tokens;
    for (std::string word; words >> word;) tokens.push_back(word);
    return tokens;
}

Table parse_unsorted_table(const std::string& text, const std::string& origin)
{
    Table table;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        const std::vector<std::string> tokens = words_of(line);
        if (tokens.empty()) continue;

        if (table.names.empty()) {
            double unused;
            for (const auto& token : tokens)
                if (parse_number(token, unused))
                    throw MeasureError(origin + ": line " + std::to_string(number) + " is no header");
            table.names = tokens;
            table.columns.assign(tokens.size(), {});
            continue;
        }

        if (tokens.size() != table.names.size())
            throw MeasureError(origin + ": line " + std::to_string(number) + " has " +
                               std::to_string(tokens.size()) + " fields, not " +
                               std::to_string(table.names.size()));
        for (size_t i = 0; i < tokens.size(); ++i) {
            double value;
            if (!parse_number(tokens[i], value))
                throw MeasureError(origin + ": line " + std::to_string(number) + ": '" + tokens[i] +
                                   "' is no number");
            table.columns[i].push_back(value);
        }
    }

    if (table.names.empty()) throw MeasureError(origin + ": empty");
    if (table.columns[0].size() < 2) throw MeasureError(origin + ": fewer than two rows");
    return table;
}

Table parse_table(const std::string& text, const std::string& origin)
{
    Table table = parse_unsorted_table(text, origin);
    const auto& first = table.columns[0];
    for (size_t i = 1; i < first.size(); ++i)
        if (first[i] < first[i - 1])
            throw MeasureError(origin + ": first column falls at row " + std::to_string(i + 1));
    return table;
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw MeasureError(path + ": cannot be read");
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

Table read_table(const std::string& path)
{
    return parse_table(read_text(path), path);
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge, double hysteresis)
{
    if (time.size() != value.size()) throw MeasureError("time and value differ in length");
    const double sense = edge == Edge::rising ? 1.0 : -1.0;
    std::vector<double> result;
    bool armed = false;
    for (size_t i = 0; i < value.size(); ++i) {
        const double above = sense * (value[i] - level);
        if (above < -hysteresis) armed = true;
        if (!armed || i == 0 || above < 0) continue;
        const double before = sense * (value[i - 1] - level);
        double t = time[i];
        if (before < 0 && time[i] > time[i - 1])
            t = time[i - 1] + (time[i] - time[i - 1]) * (-before) / (above - before);
        result.push_back(t);
        armed = false;
    }
    return result;
}

double mean_over(const std::vector<double>& time, const std::vector<double>& value, double start,
                 double stop)
{
    if (!(stop > start)) throw MeasureError("empty averaging window");
    if (time.empty() || start < time.front() || stop > time.back())
        throw MeasureError("averaging window lies outside the data");
    double area = 0;
    for (size_t i = 1; i < time.size(); ++i) {
        const double a = std::max(time[i - 1], start);
        const double b = std::min(time[i], stop);
        if (b <= a) continue;
        const double span = time[i] - time[i - 1];
        auto at = [&](double t) {
            return value[i - 1] + (value[i] - value[i - 1]) * (t - time[i - 1]) / span;
        };
        area += 0.5 * (at(a) + at(b)) * (b - a);
    }
    return area / (stop - start);
}

LockFigures lock_figures(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                         int last_cycles, double settle_share, double data_end)
{
    if (ref_edges.size() < 3 || fb_edges.size() < 3) throw MeasureError("too few detector edges");
    const double period = median_spacing(ref_edges);
    const int references = static_cast<int>(ref_edges.size());
    if (references < last_cycles + 2)
        throw MeasureError("only " + std::to_string(references) + " reference edges, " +
                           std::to_string(last_cycles + 2) + " needed");
    if (data_end - ref_edges.back() > period)
        throw MeasureError("the last reference edge lies more than a period before the end of the data");

    LockFigures figures;
    const int first_tail = references - last_cycles;
    for (int k = 0; k < references; ++k) {
        const double ref = ref_edges[k];
        const auto [from, to] = fb_near(fb_edges, ref, period);
        const auto count = to - from;
        if (k >= first_tail && count != 1)
            throw MeasureError(std::to_string(count) + " fb edges within half a period of reference edge " +
                               std::to_string(k + 1) + " of " + std::to_string(references));
        if (count == 0) continue;

        // before the tail, the nearest of several fb edges stands for the cycle
        auto nearest = std::min_element(from, to, [ref](double a, double b) {
            return std::fabs(a - ref) < std::fabs(b - ref);
        });
        figures.ref_edges.push_back(ref);
        figures.error_ps.push_back((*nearest - ref) * 1e12);
    }

    const int count = static_cast<int>(figures.error_ps.size());
    figures.cycles = count;

    const auto tail = figures.error_ps.end() - last_cycles;
    const auto [low, high] = std::minmax_element(tail, figures.error_ps.end());
    figures.residual_ps = *high - *low;
    figures.phase_offset_ps = std::accumulate(tail, figures.error_ps.end(), 0.0) / last_cycles;
    figures.static_phase_error_ps = std::fabs(figures.phase_offset_ps);
    figures.window_start = *(figures.ref_edges.end() - last_cycles);
    figures.window_stop = figures.ref_edges.back();

    const double final_error = figures.phase_offset_ps;
    figures.initial_error_ps = figures.error_ps.front();
    const double step = figures.initial_error_ps - final_error;
    if (std::fabs(step) < 1.0) return figures;

    int last_outside = -1;
    double overshoot = 0;
    for (int k = 0; k < count; ++k) {
        const double deviation = figures.error_ps[k] - final_error;
        if (std::fabs(deviation) > settle_share * std::fabs(step)) last_outside = k;
        overshoot = std::max(overshoot, -deviation * (step > 0 ? 1.0 : -1.0));
    }
    const int settled = std::min(last_outside + 1, count - 1);
    figures.settling_ns = (figures.ref_edges[settled] - figures.ref_edges.front()) * 1e9;
    figures.overshoot_pct = 100.0 * overshoot / std::fabs(step);
    return figures;
}

SettlingFigures settling_figures(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                                 const LockFigures& lock, double start, double settle_share, double band_ps)
{
    if (!(settle_share > 0 && settle_share < 1)) throw MeasureError("the settling share must lie between 0 and 1");
    if (!(band_ps >= 0 && band_ps < 1e6)) throw MeasureError("the settling band must be 0 or a positive number of ps");
    if (ref_edges.size() < 3) throw MeasureError("too few reference edges");
    const double period = median_spacing(ref_edges);
    const auto first = std::lower_bound(ref_edges.begin(), ref_edges.end(), start - period / 4);
    if (first == ref_edges.end() || *first > start + period / 4)
        throw MeasureError("no reference edge within a quarter period of the start at " + std::to_string(start * 1e9) +
                           " ns");
    if (lock.window_start <= *first) throw MeasureError("the judged window begins at or before the start error");

    SettlingFigures figures;
    std::vector<double> error_ps;
    for (auto ref = first; ref != ref_edges.end(); ++ref) {
        const auto [from, to] = fb_near(fb_edges, *ref, period);
        if (to - from != 1)
            throw MeasureError(std::to_string(to - from) + " fb edges within half a period of reference edge " +
                               std::to_string(ref - first + 1) + " from the start");
        error_ps.push_back((*from - *ref) * 1e12);
    }
    figures.cycles = static_cast<int>(error_ps.size());
    figures.start_error_ps = error_ps.front();
    const double step = figures.start_error_ps - lock.phase_offset_ps;
    if (std::fabs(step) < 10)
        throw MeasureError("a start error of " + std::to_string(figures.start_error_ps) + " ps leaves nothing to settle");
    figures.band_ps = band_ps > 0 ? band_ps : settle_share * std::fabs(step);

    int last_outside = 0;
    for (int k = 0; k < figures.cycles; ++k)
        if (std::fabs(error_ps[k] - lock.phase_offset_ps) > figures.band_ps) last_outside = k;
    if (last_outside + 1 >= figures.cycles) throw MeasureError("the last cycle still lies outside the settling band");
    const double settled = first[last_outside + 1];
    figures.settled_cycles = last_outside + 1;
    figures.settling_ns = (settled - *first) * 1e9;
    if (settled > lock.window_start + period / 4)
        throw MeasureError("settled " + std::to_string(figures.settled_cycles) + " cycles after the start error, " +
                           "after the judged window begins " +
                           std::to_string(static_cast<int>(std::lround((lock.window_start - *first) / period))) +
                           " cycles after it");
    return figures;
}

CorrectionFigures correction_figures(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                                     double start, int cycles)
{
    constexpr int before = 3, after = 5;
    if (cycles < after + 1) throw MeasureError("a correction needs at least " + std::to_string(after + 1) + " cycles");
    if (ref_edges.size() < 3) throw MeasureError("too few reference edges");
    const double period = median_spacing(ref_edges);
    const auto first = std::lower_bound(ref_edges.begin(), ref_edges.end(), start - period / 4);
    if (ref_edges.end() - first < cycles)
        throw MeasureError("only " + std::to_string(ref_edges.end() - first) + " reference edges from the start, " +
                           std::to_string(cycles) + " needed");
    std::vector<double> matched;
    std::vector<double> error_ps;
    for (int k = 0; k < cycles; ++k) {
        const double ref = first[k];
        const auto [from, to] = fb_near(fb_edges, ref, period);
        if (to - from != 1)
            throw MeasureError(std::to_string(to - from) + " fb edges within half a period of reference edge " +
                               std::to_string(k + 1) + " from the start");
        matched.push_back(*from);
        error_ps.push_back((*from - ref) * 1e12);
    }
    const auto start_fb = std::lower_bound(fb_edges.begin(), fb_edges.end(), matched.front());
    if (start_fb - fb_edges.begin() < before + 1)
        throw MeasureError("fewer than " + std::to_string(before) + " fb periods before the start");
    CorrectionFigures figures;
    figures.cycles = cycles;
    figures.start_error_ps = error_ps.front();
    figures.end_error_ps = error_ps.back();
    if (std::fabs(figures.start_error_ps) < 10)
        throw MeasureError("a start error of " + std::to_string(figures.start_error_ps) + " ps leaves nothing to correct");
    figures.period_before_ps = (*(start_fb - 1) - *(start_fb - 1 - before)) / before * 1e12;
    figures.period_after_ps = (matched[after] - matched[0]) / after * 1e12;
    const double change_ps = figures.period_after_ps - figures.period_before_ps;
    // fb leading (a negative error) needs longer periods
    figures.correction_pct = -100.0 * change_ps / figures.start_error_ps;
    figures.window_start = first[0];
    figures.window_stop = first[cycles - 1];
    figures.ref_edges.assign(first, first + cycles);
    figures.error_ps = error_ps;
    return figures;
}

double supply_power_mw(const std::vector<double>& time, const std::vector<double>& supply_current,
                       double vdd, double start, double stop)
{
    // ngspice gives a sourcing supply a negative branch current
    const double delivered = -mean_over(time, supply_current, start, stop);
    if (delivered <= 0) throw MeasureError("supply delivers no power; current sense reversed?");
    return delivered * vdd * 1e3;
}

RateFigures rate_figures(const std::vector<double>& fb_edges, const std::vector<double>& phase_edges, double stop,
                         int periods)
{
    if (periods < 1) throw MeasureError("a rate needs at least one fb period");
    if (fb_edges.size() < 3) throw MeasureError("too few fb edges");
    const double period = median_spacing(fb_edges);
    const auto end = std::upper_bound(fb_edges.begin(), fb_edges.end(), stop + period / 4);
    if (end - fb_edges.begin() < periods + 1)
        throw MeasureError("only " + std::to_string(end - fb_edges.begin()) + " fb edges up to " +
                           std::to_string(stop * 1e9) + " ns, " + std::to_string(periods + 1) + " needed");
    if (stop - *(end - 1) > period / 4)
        throw MeasureError("no fb edge within a quarter period of the stop at " + std::to_string(stop * 1e9) + " ns");
    const auto first = end - periods - 1;

    RateFigures figures;
    figures.fb_periods = periods;
    figures.window_start = *first;
    figures.window_stop = *(end - 1);
    figures.count_min = std::numeric_limits<int>::max();
    for (auto fb = first; fb + 1 != end; ++fb) {
        const auto from = std::lower_bound(phase_edges.begin(), phase_edges.end(), fb[0]);
        const auto to = std::lower_bound(phase_edges.begin(), phase_edges.end(), fb[1]);
        const int count = static_cast<int>(to - from);
        figures.count_min = std::min(figures.count_min, count);
        figures.count_max = std::max(figures.count_max, count);
    }
    const auto from = std::lower_bound(phase_edges.begin(), phase_edges.end(), figures.window_start);
    const auto to = std::lower_bound(phase_edges.begin(), phase_edges.end(), figures.window_stop);
    if (to - from < 2) throw MeasureError("fewer than two phase edges within the fb periods");
    figures.phase_mhz = 1e-6 * static_cast<double>(to - from - 1) / (*(to - 1) - *from);
    return figures;
}

PhaseFigures phase_figures(const std::vector<double>& time, const std::vector<double>& phase1,
                           const std::vector<double>& phase2, double vdd, double start)
{
    struct Event {
        double t;
        int phase;
    };
    const double hysteresis = 0.02 * vdd;

    std::vector<Event> sampling;
    for (int phase = 1; phase <= 2; ++phase)
        for (double t : crossings(time, phase == 1 ? phase1 : phase2, vdd / 2, Edge::falling, hysteresis))
            if (t >= start) sampling.push_back({t, phase});
    std::sort(sampling.begin(), sampling.end(), [](const Event& a, const Event& b) { return a.t < b.t; });
    if (sampling.size() < 5) throw MeasureError("fewer than five sampling edges");
    for (size_t k = 1; k < sampling.size(); ++k)
        if (sampling[k].phase == sampling[k - 1].phase)
            throw MeasureError("sampling edges do not alternate between the phases");

    // whole periods only, so that a systematic alternation does not bias the mean half-period
    if (sampling.size() % 2 == 0) sampling.pop_back();

    PhaseFigures figures;
    std::vector<double> interval;
    for (size_t k = 1; k < sampling.size(); ++k) interval.push_back(sampling[k].t - sampling[k - 1].t);
    const double half = std::accumulate(interval.begin(), interval.end(), 0.0) / interval.size();
    double worst = 0;
    for (double d : interval) worst = std::max(worst, std::fabs(d - half));
    figures.intervals = static_cast<int>(interval.size());
    figures.half_period_ps = half * 1e12;
    figures.edge_spacing_pct = 100.0 * worst / half;

    // both-low time in each half-cycle between successive sampling edges
    const double low = 0.1 * vdd;
    std::vector<double> both_low(interval.size(), 0.0);
    for (size_t i = 1; i < time.size(); ++i) {
        const double a = std::max(time[i - 1], sampling.front().t);
        const double b = std::min(time[i], sampling.back().t);
        if (b <= a) continue;
        const double span = time[i] - time[i - 1];
        // split the step where either phase crosses the 10% level
        std::vector<double> cuts{a, b};
        for (const auto* phase : {&phase1, &phase2}) {
            const double v0 = (*phase)[i - 1] - low, v1 = (*phase)[i] - low;
            if ((v0 < 0) != (v1 < 0) && v1 != v0) {
                const double t = time[i - 1] + span * (-v0) / (v1 - v0);
                if (t > a && t < b) cuts.push_back(t);
            }
        }
        std::sort(cuts.begin(), cuts.end());
        for (size_t c = 1; c < cuts.size(); ++c) {
            const double middle = 0.5 * (cuts[c - 1] + cuts[c]);
            const double w = (middle - time[i - 1]) / span;
            const double v1 = phase1[i - 1] + w * (phase1[i] - phase1[i - 1]);
            const double v2 = phase2[i - 1] + w * (phase2[i] - phase2[i - 1]);
            if (v1 >= low || v2 >= low) continue;
            auto bin = std::upper_bound(sampling.begin(), sampling.end(), middle,
                                        [](double t, const Event& e) { return t < e.t; }) -
                       sampling.begin() - 1;
            both_low[static_cast<size_t>(bin)] += cuts[c] - cuts[c - 1];
        }
    }
    figures.gap_ps = *std::min_element(both_low.begin(), both_low.end()) * 1e12;
    return figures;
}

std::vector<BandPoint> read_band_points(const std::string& path)
{
    const Table table = read_table(path);
    const auto& band = table.column("band");
    const auto& vctrl = table.column("vctrl");
    const auto& frequency = table.column("f_mhz");
    std::vector<BandPoint> points;
    for (size_t i = 0; i < band.size(); ++i) {
        if (band[i] != std::floor(band[i]) || band[i] < 0)
            throw MeasureError(path + ": band " + std::to_string(band[i]) + " is no code");
        if (!(frequency[i] > 0)) throw MeasureError(path + ": band without oscillation");
        points.push_back({static_cast<int>(band[i]), vctrl[i], frequency[i]});
    }
    return points;
}

TuningFigures tuning_figures(const std::vector<BandPoint>& points)
{
    std::map<int, std::vector<BandPoint>> bands;
    for (const auto& p : points) bands[p.band].push_back(p);
    for (int code = 0; code < band_count; ++code)
        if (!bands.count(code)) throw MeasureError("band " + std::to_string(code) + " is missing");
    if (bands.size() != static_cast<size_t>(band_count)) throw MeasureError("a band code above " + std::to_string(band_count - 1));
    const int first = 0, last = band_count - 1;

    struct Span {
        double low, high, gain;
    };
    std::map<int, Span> spans;
    for (auto& [code, list] : bands) {
        if (list.size() < 2) throw MeasureError("band " + std::to_string(code) + " has one point");
        std::sort(list.begin(), list.end(), [](const BandPoint& a, const BandPoint& b) { return a.vctrl < b.vctrl; });
        for (size_t i = 1; i < list.size(); ++i)
            if (list[i].frequency_mhz <= list[i - 1].frequency_mhz)
                throw MeasureError("band " + std::to_string(code) + " does not rise with vctrl");
        spans[code] = {list.front().frequency_mhz, list.back().frequency_mhz,
                       (list.back().frequency_mhz - list.front().frequency_mhz) /
                           (list.back().vctrl - list.front().vctrl)};
    }

    TuningFigures figures;
    figures.f_low_mhz = spans[first].low;
    figures.f_high_mhz = spans[last].high;
    figures.overlap_pct = 1e9;
    double nearest = 1e9;
    for (int code = first; code < last; ++code) {
        const Span& lower = spans[code];
        const Span& upper = spans[code + 1];
        const double overlap = 100.0 * (lower.high - upper.low) / (lower.high - lower.low);
        if (overlap < figures.overlap_pct) {
            figures.overlap_pct = overlap;
            figures.worst_band = code;
        }
    }
    for (const auto& [code, span] : spans) {
        const double centre = 0.5 * (span.low + span.high);
        if (std::fabs(centre - 300.0) < nearest) {
            nearest = std::fabs(centre - 300.0);
            figures.gain_mhz_per_v = span.gain;
        }
    }
    return figures;
}

double spur_dbc(const std::vector<double>& time, const std::vector<double>& vctrl, double fref,
                double kvco_hz_per_v, int periods)
{
    if (periods < 1) throw MeasureError("a spur window needs at least one reference period");
    if (!(fref > 0)) throw MeasureError("the reference frequency must be positive");
    if (time.size() != vctrl.size() || time.size() < 2) throw MeasureError("spur data too short");
    const double stop = time.back();
    const double start = stop - periods / fref;
    if (start < time.front()) throw MeasureError("spur window lies outside the data");

    // integrals over the window of v, v*t, t, t*t, v*cos and v*sin, by trapezoids
    double s_v = 0, s_vt = 0, s_t = 0, s_tt = 0, s_cos = 0, s_sin = 0, c_t = 0, s_t_sin = 0;
    for (size_t i = 1; i < time.size(); ++i) {
        if (time[i] <= start) continue;
        const double a = std::max(time[i - 1], start);
        const double b = time[i];
        const double span = time[i] - time[i - 1];
        auto v = [&](double t) { return vctrl[i - 1] + (vctrl[i] - vctrl[i - 1]) * (t - time[i - 1]) / span; };
        const double h = 0.5 * (b - a);
        const double ta = a - start, tb = b - start;
        const double wa = 2 * pi * fref * a, wb = 2 * pi * fref * b;
        s_v += h * (v(a) + v(b));
        s_vt += h * (v(a) * ta + v(b) * tb);
        s_t += h * (ta + tb);
        s_tt += h * (ta * ta + tb * tb);
        s_cos += h * (v(a) * std::cos(wa) + v(b) * std::cos(wb));
        s_sin += h * (v(a) * std::sin(wa) + v(b) * std::sin(wb));
        c_t += h * (ta * std::cos(wa) + tb * std::cos(wb));
        s_t_sin += h * (ta * std::sin(wa) + tb * std::sin(wb));
    }
    const double window = stop - start;

    // remove the straight-line drift of an open loop before taking the fundamental
    const double slope = (s_vt - s_t * s_v / window) / (s_tt - s_t * s_t / window);
    const double in_phase = s_cos - slope * c_t;
    const double quadrature = s_sin - slope * s_t_sin;
    const double amplitude = 2.0 / window * std::hypot(in_phase, quadrature);
    const double modulation_index = kvco_hz_per_v * amplitude / fref;
    return 20.0 * std::log10(std::max(modulation_index / 2.0, 1e-30));
}

}  // namespace alyramp
