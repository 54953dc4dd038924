#include "compare.hpp"

#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace alyramp {

namespace {

// the step response must start within this share of the step, or the step was not the one given
constexpr double jump_tolerance = 0.25;
constexpr int least_cycles = 10;

std::vector<std::pair<double, double>> pairs(const std::string& text, const std::string& origin, bool header,
                                             const std::string& expected_header)
{
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    if (header) {
        ++number;
        if (!std::getline(lines, line) || line != expected_header)
            throw MeasureError(origin + ": the first line is not '" + expected_header + "'");
    }
    std::vector<std::pair<double, double>> rows;
    while (std::getline(lines, line)) {
        ++number;
        if (line.empty()) continue;
        std::istringstream fields(line);
        double time = 0, error = 0;
        std::string rest;
        if (!(fields >> time >> error) || (fields >> rest) || !std::isfinite(time) || !std::isfinite(error))
            throw MeasureError(origin + ":" + std::to_string(number) + ": not two numbers");
        if (!rows.empty() && !(time > rows.back().first))
            throw MeasureError(origin + ":" + std::to_string(number) + ": time does not rise");
        rows.emplace_back(time, error);
    }
    if (rows.empty()) throw MeasureError(origin + ": no edges");
    return rows;
}

struct Response {
    std::vector<double> offset_s;
    std::vector<double> error_ps;
    double jump_ps = 0;
};

Response response(const PhaseTrace& trace, double step_s, const char* name)
{
    const auto first = std::upper_bound(trace.time_s.begin(), trace.time_s.end(), step_s);
    if (first == trace.time_s.begin()) throw MeasureError(std::string("no ") + name + " edge before the step");
    const size_t after = static_cast<size_t>(first - trace.time_s.begin());
    const double before = trace.error_ps[after - 1];
    Response result;
    for (size_t k = after; k < trace.time_s.size(); ++k) {
        result.offset_s.push_back(trace.time_s[k] - step_s);
        result.error_ps.push_back(trace.error_ps[k] - before);
    }
    if (result.error_ps.empty()) throw MeasureError(std::string("no ") + name + " edge after the step");
    result.jump_ps = result.error_ps.front();
    return result;
}

Response from_start(const PhaseTrace& trace, double start_s, const char* name)
{
    if (trace.time_s.size() < 2) throw MeasureError(std::string("fewer than two ") + name + " edges");
    const double period = trace.time_s[1] - trace.time_s[0];
    const auto first = std::lower_bound(trace.time_s.begin(), trace.time_s.end(), start_s - std::fabs(period) / 4);
    if (first == trace.time_s.end() || *first > start_s + std::fabs(period) / 4)
        throw MeasureError(std::string("no ") + name + " edge at the start");
    Response result;
    for (size_t k = static_cast<size_t>(first - trace.time_s.begin()); k < trace.time_s.size(); ++k) {
        result.offset_s.push_back(trace.time_s[k] - start_s);
        result.error_ps.push_back(trace.error_ps[k]);
    }
    result.jump_ps = result.error_ps.front();
    return result;
}

StepComparison compare_responses(const Response& ours, const Response& theirs, double size_ps)
{
    const size_t count = std::min(ours.error_ps.size(), theirs.error_ps.size());
    if (count < static_cast<size_t>(least_cycles))
        throw MeasureError("only " + std::to_string(count) + " edges in both traces, " +
                           std::to_string(least_cycles) + " needed");

    // the k-th edge must be the same reference cycle in both
    const double period = ours.offset_s.size() > 1 ? ours.offset_s[1] - ours.offset_s[0] : 0;
    StepComparison result;
    result.cycles = static_cast<int>(count);
    result.transistor_jump_ps = ours.jump_ps;
    result.model_jump_ps = theirs.jump_ps;
    double worst = -1;
    for (size_t k = 0; k < count; ++k) {
        if (std::fabs(ours.offset_s[k] - theirs.offset_s[k]) > period / 4)
            throw MeasureError("edge " + std::to_string(k + 1) + " is " + std::to_string(ours.offset_s[k] * 1e9) +
                               " ns on in the transistor trace and " + std::to_string(theirs.offset_s[k] * 1e9) +
                               " ns in the model's");
        const double difference = std::fabs(ours.error_ps[k] - theirs.error_ps[k]);
        if (difference > worst) {
            worst = difference;
            result.worst_cycle = static_cast<int>(k);
        }
    }
    result.worst_pct = 100.0 * worst / std::fabs(size_ps);
    return result;
}

}  // namespace

PhaseTrace parse_transistor_trace(const std::string& text, const std::string& origin)
{
    PhaseTrace trace;
    for (const auto& [time_us, error_ps] : pairs(text, origin, true, "time_us error_ps")) {
        trace.time_s.push_back(time_us * 1e-6);
        trace.error_ps.push_back(error_ps);
    }
    return trace;
}

PhaseTrace parse_model_trace(const std::string& text, const std::string& origin)
{
    PhaseTrace trace;
    for (const auto& [time_s, ref_minus_fb_s] : pairs(text, origin, false, "")) {
        trace.time_s.push_back(time_s);
        trace.error_ps.push_back(-ref_minus_fb_s * 1e12);
    }
    return trace;
}

PhaseTrace read_transistor_trace(const std::string& path)
{
    return parse_transistor_trace(read_text(path), path);
}

PhaseTrace read_model_trace(const std::string& path)
{
    return parse_model_trace(read_text(path), path);
}

StepComparison compare_step(const PhaseTrace& transistor, double transistor_step_s, const PhaseTrace& model,
                            double model_step_s, double step_ps)
{
    if (!(std::fabs(step_ps) > 0) || !std::isfinite(step_ps)) throw MeasureError("the step must be a nonzero number");
    const Response ours = response(transistor, transistor_step_s, "transistor");
    const Response theirs = response(model, model_step_s, "model");

    for (const auto* side : {&ours, &theirs})
        if (std::fabs(side->jump_ps + step_ps) > jump_tolerance * std::fabs(step_ps))
            throw MeasureError((side == &ours ? std::string("transistor") : std::string("model")) +
                               " error jumps by " + std::to_string(side->jump_ps) + " ps at the step, not by " +
                               std::to_string(-step_ps));

    return compare_responses(ours, theirs, step_ps);
}

StepComparison compare_start(const PhaseTrace& transistor, double transistor_start_s, const PhaseTrace& model,
                             double model_start_s, double start_error_ps)
{
    if (!(std::fabs(start_error_ps) > 0) || !std::isfinite(start_error_ps))
        throw MeasureError("the start error must be a nonzero number");
    const Response ours = from_start(transistor, transistor_start_s, "transistor");
    const Response theirs = from_start(model, model_start_s, "model");
    for (const auto* side : {&ours, &theirs})
        if (std::fabs(side->jump_ps + start_error_ps) > jump_tolerance * std::fabs(start_error_ps))
            throw MeasureError((side == &ours ? std::string("transistor") : std::string("model")) + " error starts at " +
                               std::to_string(side->jump_ps) + " ps, not near " + std::to_string(-start_error_ps));
    return compare_responses(ours, theirs, start_error_ps);
}

}  // namespace alyramp
