#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace alyramp {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    const std::vector<double>& time() const { return columns.at(0); }
};

// the whole file, or a MeasureError naming it
std::string read_text(const std::string& path);

// a finite number taking the whole token, or a MeasureError naming where it stood
double to_number(const std::string& token, const std::string& where);

// whitespace-separated fields of one line
std::vector<std::string> words_of(const std::string& line);

Table read_table(const std::string& path);
Table parse_table(const std::string& text, const std::string& origin);
// as parse_table, with a first column that may run either way (a falling sweep)
Table parse_unsorted_table(const std::string& text, const std::string& origin);

enum class Edge { rising, falling };

// level crossings, linearly interpolated; the signal must leave the band
// level +- hysteresis before the next crossing of the same sense counts
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge, double hysteresis);

double mean_over(const std::vector<double>& time, const std::vector<double>& value,
                 double start, double stop);

struct LockFigures {
    int cycles = 0;
    double residual_ps = 0;
    double phase_offset_ps = 0;
    double static_phase_error_ps = 0;
    double initial_error_ps = 0;
    double settling_ns = 0;
    double overshoot_pct = 0;
    double window_start = 0;
    double window_stop = 0;
    std::vector<double> ref_edges;
    std::vector<double> error_ps;
};

// phase error at the detector inputs: fb edge minus nearest ref edge, positive when fb lags; each of
// the last reference edges needs exactly one fb edge within half a period, and the last reference
// edge must lie within a period of data_end
LockFigures lock_figures(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                         int last_cycles, double settle_share, double data_end);

struct SettlingFigures {
    int cycles = 0;
    double start_error_ps = 0;
    double band_ps = 0;
    double settling_ns = 0;
    int settled_cycles = 0;
};

// Settling from a start error at the reference edge nearest start, which must lie within a quarter
// period of it. Every reference edge from there on needs exactly one fb edge within half a period.
// The run is settled at the first cycle after the last one whose error lies outside the band around the
// judged window's mean, and that cycle must not come after the window starts. The band is band_ps where
// that is given (above 0), else settle_share of the start error.
SettlingFigures settling_figures(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                                 const LockFigures& lock, double start, double settle_share, double band_ps = 0);

struct CorrectionFigures {
    int cycles = 0;
    double start_error_ps = 0;
    double end_error_ps = 0;
    double period_before_ps = 0;
    double period_after_ps = 0;
    double correction_pct = 0;
    double window_start = 0;
    double window_stop = 0;
    std::vector<double> ref_edges;
    std::vector<double> error_ps;
};

// The first cycles reference edges from start on, each with exactly one fb edge within half a period.
// The fb period's change from the last three periods before the start to the first five after it,
// in percent of the start error and positive when it opposes that error, so that an oscillator off
// its frequency by a steady amount changes nothing.
CorrectionFigures correction_figures(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                                     double start, int cycles);

double supply_power_mw(const std::vector<double>& time, const std::vector<double>& supply_current,
                       double vdd, double start, double stop);

struct PhaseFigures {
    int intervals = 0;
    double half_period_ps = 0;
    double edge_spacing_pct = 0;
    double gap_ps = 0;
};

// sampling edges are the falling edges of both phases at mid-supply; the gap is the time
// with both phases below 10% of the supply
PhaseFigures phase_figures(const std::vector<double>& time, const std::vector<double>& phase1,
                           const std::vector<double>& phase2, double vdd, double start);

struct RateFigures {
    int fb_periods = 0;
    int count_min = 0;
    int count_max = 0;
    double phase_mhz = 0;
    double window_start = 0;
    double window_stop = 0;
};

// The last periods fb periods that end at or before stop (a quarter period later at most), the rising
// edges of a phase counted in each, and the phase's rate from its first and last rising edges there.
RateFigures rate_figures(const std::vector<double>& fb_edges, const std::vector<double>& phase_edges, double stop,
                         int periods);

struct BandPoint {
    int band;
    double vctrl;
    double frequency_mhz;
};

struct TuningFigures {
    double f_low_mhz = 0;
    double f_high_mhz = 0;
    double overlap_pct = 0;
    int worst_band = -1;
    double gain_mhz_per_v = 0;
};

// every code of the four-bit band DAC must be there
constexpr int band_count = 16;

std::vector<BandPoint> read_band_points(const std::string& path);
TuningFigures tuning_figures(const std::vector<BandPoint>& points);

// reference spur from the control ripple: narrow-band FM sideband of kvco * amplitude at fref
double spur_dbc(const std::vector<double>& time, const std::vector<double>& vctrl, double fref,
                double kvco_hz_per_v, int periods);

}  // namespace alyramp
