#pragma once

#include <string>
#include <vector>

namespace alyramp {

// phase error per reference edge, fb minus ref, positive when fb lags
struct PhaseTrace {
    std::vector<double> time_s;
    std::vector<double> error_ps;
};

// written by alymeas lock --trace: a "time_us error_ps" header, then fb minus ref
PhaseTrace read_transistor_trace(const std::string& path);
PhaseTrace parse_transistor_trace(const std::string& text, const std::string& origin);

// written by alymodel step --trace: no header, time and ref minus fb, both in seconds
PhaseTrace read_model_trace(const std::string& path);
PhaseTrace parse_model_trace(const std::string& text, const std::string& origin);

struct StepComparison {
    int cycles = 0;
    int worst_cycle = -1;
    double worst_pct = 0;
    double transistor_jump_ps = 0;
    double model_jump_ps = 0;
};

// Each trace's response is its error at the reference edges after its own step time, less its error
// at the last edge before. The step delays the reference by step_ps, so fb minus ref jumps by -step_ps
// at the first edge after it. The result is the largest difference of the two responses over the edges
// that both traces hold, as a share of the step.
StepComparison compare_step(const PhaseTrace& transistor, double transistor_step_s, const PhaseTrace& model,
                            double model_step_s, double step_ps);

// The response to a start error: fb minus ref at each reference edge from the one nearest each trace's
// own start time, where ref lags fb by start_error_ps, so both traces begin near -start_error_ps. The
// result is the largest difference of the two over the edges that both hold, as a share of that error,
// with each trace's own static offset left in.
StepComparison compare_start(const PhaseTrace& transistor, double transistor_start_s, const PhaseTrace& model,
                             double model_start_s, double start_error_ps);

}  // namespace alyramp
