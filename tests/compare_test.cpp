#include "compare.hpp"
#include "measure.hpp"
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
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

constexpr double period = 20e-9;
constexpr int edges = 40;
constexpr int step_edge = 10;
constexpr double step_ps = 1000;

// fb minus ref at edge k: a drifting error before the step, then the decaying step response
double transistor_error(int k)
{
    if (k < step_edge) return 40 - 3.0 * k;
    return 40 - 3.0 * (step_edge - 1) - step_ps * std::pow(0.8, k - step_edge);
}

double transistor_time(int k) { return 5e-9 + k * period; }
double transistor_step() { return transistor_time(step_edge) - period / 2; }

// the model runs on its own time base with no static error
constexpr double model_shift = 3e-9;
double model_time(int k) { return transistor_time(k) + model_shift; }
double model_step() { return transistor_step() + model_shift; }

std::string transistor_text(const std::function<double(int)>& error, int count = edges)
{
    std::ostringstream text;
    text.precision(12);
    text << "time_us error_ps\n";
    for (int k = 0; k < count; ++k) text << transistor_time(k) * 1e6 << ' ' << error(k) << '\n';
    return text.str();
}

// alymodel writes ref minus fb in seconds
std::string model_text(const std::function<double(int)>& error, int count = edges, int skip = -1)
{
    std::ostringstream text;
    text.precision(12);
    for (int k = 0; k < count; ++k)
        if (k != skip) text << model_time(k) << ' ' << -error(k) * 1e-12 << '\n';
    return text.str();
}

double model_error(int k)
{
    if (k < step_edge) return 0;
    return -step_ps * std::pow(0.8, k - step_edge);
}

StepComparison run(const std::string& transistor, const std::string& model, double step = step_ps)
{
    return compare_step(parse_transistor_trace(transistor, "transistor"), transistor_step(),
                        parse_model_trace(model, "model"), model_step(), step);
}

void test_agreement()
{
    const auto result = run(transistor_text(transistor_error), model_text(model_error));
    near(result.worst_pct, 0, 1e-6, "same response, other time base and static error");
    check(result.cycles == edges - step_edge, "every edge after the step is compared");
    near(result.transistor_jump_ps, -step_ps, 1e-6, "transistor jump");
    near(result.model_jump_ps, -step_ps, 1e-9, "model jump, sign turned to fb minus ref");
}

void test_known_difference()
{
    auto bumped = [](int k) { return model_error(k) + (k == step_edge + 3 ? 50 : 0); };
    const auto result = run(transistor_text(transistor_error), model_text(bumped));
    near(result.worst_pct, 5, 1e-6, "a 50 ps bump on a 1 ns step");
    check(result.worst_cycle == 3, "the bump is the fourth edge after the step");

    // a tail twice as large on the model
    auto doubled = [](int k) { return k <= step_edge ? model_error(k) : 2 * model_error(k); };
    near(run(transistor_text(transistor_error), model_text(doubled)).worst_pct, 80, 1e-6,
         "model tail doubled, 800 ps off at the second edge");
}

void test_worst_in_both_orders()
{
    auto early_large = [](int k) {
        return model_error(k) + (k == step_edge + 2 ? 70 : 0) + (k == step_edge + 20 ? -30 : 0);
    };
    auto late_large = [](int k) {
        return model_error(k) + (k == step_edge + 2 ? 30 : 0) + (k == step_edge + 20 ? -70 : 0);
    };
    const auto early = run(transistor_text(transistor_error), model_text(early_large));
    const auto late = run(transistor_text(transistor_error), model_text(late_large));
    near(early.worst_pct, 7, 1e-6, "larger difference first");
    check(early.worst_cycle == 2, "larger difference first, its edge");
    near(late.worst_pct, 7, 1e-6, "larger difference last, below the transistors");
    check(late.worst_cycle == 20, "larger difference last, its edge");
}

void test_wrong_step()
{
    const auto transistor = transistor_text(transistor_error);
    const auto model = model_text(model_error);
    throws([&] { run(transistor, model, 2 * step_ps); }, "a step given twice too large");
    throws([&] { run(transistor, model, -step_ps); }, "a step given with the wrong sign");
    throws([&] { run(transistor, model, 0); }, "a zero step");

    // the model trace written as fb minus ref
    std::ostringstream flipped;
    flipped.precision(12);
    for (int k = 0; k < edges; ++k) flipped << model_time(k) << ' ' << model_error(k) * 1e-12 << '\n';
    throws([&] { run(transistor, flipped.str()); }, "a model trace of the other sign");
}

void test_swapped_traces()
{
    const auto transistor = transistor_text(transistor_error);
    const auto model = model_text(model_error);
    throws([&] { run(model, transistor); }, "model and transistor traces swapped");
    throws([&] { parse_transistor_trace(model, "model"); }, "a model trace read as the transistors'");
    throws([&] { parse_model_trace(transistor, "transistor"); }, "a transistor trace read as the model's");
}

void test_garbled()
{
    const auto transistor = transistor_text(transistor_error);
    const auto model = model_text(model_error);
    throws([&] { parse_model_trace("", "empty"); }, "an empty model trace");
    throws([&] { parse_transistor_trace("time_us error_ps\n", "header only"); }, "a transistor trace with no edges");
    throws([&] { parse_model_trace(model + "1e-6 x\n", "model"); }, "a word for a number");
    throws([&] { parse_model_trace(model + "1e-6 2e-12 3\n", "model"); }, "a line of three fields");
    throws([&] { parse_model_trace(model + "1e-6 nan\n", "model"); }, "a line with nan");
    throws([&] { parse_model_trace(model + "1e-9 0\n", "model"); }, "time that goes back");
    throws([&] { read_model_trace("no/such/trace.txt"); }, "a missing model trace");
    throws([&] { read_transistor_trace("no/such/trace.txt"); }, "a missing transistor trace");
}

void test_short_and_misaligned()
{
    const auto transistor = transistor_text(transistor_error);
    throws([&] { run(transistor_text(transistor_error, step_edge + 5), model_text(model_error)); },
           "five transistor edges after the step");
    throws([&] { run(transistor, model_text(model_error, step_edge)); }, "no model edge after the step");
    throws([&] { run(transistor, model_text(model_error, edges, step_edge + 4)); },
           "a model edge missing after the step");
    throws([&] {
        compare_step(parse_transistor_trace(transistor, "transistor"), transistor_time(0) - 1e-9,
                     parse_model_trace(model_text(model_error), "model"), model_step(), step_ps);
    }, "a step before the first edge");
}

// the response to 1 ns of start error from edge 8, with a 20 ps static error on transistors
constexpr int start_edge = 8;
double start_response(int k) { return k < start_edge ? 0 : -1000 * std::pow(0.8, k - start_edge); }

StepComparison run_start(const std::function<double(int)>& transistor, const std::function<double(int)>& model,
                         double error_ps = 1000)
{
    return compare_start(parse_transistor_trace(transistor_text(transistor), "transistor"),
                         transistor_time(start_edge), parse_model_trace(model_text(model), "model"),
                         model_time(start_edge), error_ps);
}

void test_start_response()
{
    const auto offset = [](int k) { return start_response(k) + (k < start_edge ? 0 : 20); };
    const auto agreed = run_start(offset, start_response);
    near(agreed.worst_pct, 2, 1e-6, "the static error alone is 2% of 1 ns");
    check(agreed.cycles == edges - start_edge, "every edge from the start is compared");
    near(agreed.transistor_jump_ps, -980, 1e-6, "the transistor trace starts at the start error");

    const auto model_bump = [](int k) { return start_response(k) - (k == start_edge + 4 ? 50 : 0); };
    const auto low = run_start(offset, model_bump);
    near(low.worst_pct, 7, 1e-6, "a 50 ps bump against the static error");
    check(low.worst_cycle == 4, "the bump's edge from the start");

    const auto first = [&](int k) { return offset(k) + (k == start_edge + 3 ? 40 : k == start_edge + 7 ? 60 : 0); };
    const auto last = [&](int k) { return offset(k) + (k == start_edge + 3 ? 60 : k == start_edge + 7 ? 40 : 0); };
    check(run_start(first, start_response).worst_cycle == 7, "the larger difference last");
    check(run_start(last, start_response).worst_cycle == 3, "the larger difference first");
    near(run_start(last, start_response).worst_pct, 8, 1e-6, "the larger difference is the figure");
}

void test_start_fails()
{
    throws([] { run_start(start_response, start_response, -1000); }, "a start error of the wrong sign");
    throws([] { run_start(start_response, start_response, 2000); }, "a start error twice too large");
    throws([] { run_start(start_response, start_response, 0); }, "no start error");
    throws([] {
        compare_start(parse_transistor_trace(transistor_text(start_response), "transistor"),
                      transistor_time(start_edge) + period / 2, parse_model_trace(model_text(start_response), "model"),
                      model_time(start_edge), 1000);
    }, "a start between edges");
    throws([] {
        compare_start(parse_transistor_trace(transistor_text(start_response, start_edge + 5), "transistor"),
                      transistor_time(start_edge), parse_model_trace(model_text(start_response), "model"),
                      model_time(start_edge), 1000);
    }, "five transistor edges from the start");
}

}  // namespace

int main()
{
    const std::vector<std::pair<const char*, void (*)()>> tests = {
        {"agreement", test_agreement},
        {"known difference", test_known_difference},
        {"worst in both orders", test_worst_in_both_orders},
        {"wrong step", test_wrong_step},
        {"swapped traces", test_swapped_traces},
        {"garbled", test_garbled},
        {"short and misaligned", test_short_and_misaligned},
        {"start response", test_start_response},
        {"start fails", test_start_fails},
    };
    return checks::run("compare", tests);
}
