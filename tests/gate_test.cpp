#include "gate.hpp"
#include "check.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <unistd.h>
#include <utility>
#include <vector>

using namespace alyramp;

namespace {

using checks::check;
std::string folder;

void equal(long value, long expected, const std::string& what)
{
    if (value != expected) std::printf("     %s: %ld, expected %ld\n", what.c_str(), value, expected);
    check(value == expected, what);
}

void throws(const std::function<void()>& body, const std::string& what)
{
    checks::throws<MeasureError>(body, what);
}

// synthetic gate waveforms: a 300 MHz pulse train on in, gate_en toggles, and out decided per pulse
constexpr double vdd = 1.8;
constexpr double period = 3.333e-9;
constexpr double high = 1.3e-9;
constexpr double edge = 50e-12;
constexpr double delay = 0.3e-9;
constexpr double step = 10e-12;

struct Train {
    std::vector<double> rises, falls;
    bool gate_start_high;
    std::vector<double> toggles;

    bool gate_high(double t) const
    {
        bool level = gate_start_high;
        for (double at : toggles)
            if (at <= t) level = !level;
        return level;
    }
};

using Decide = std::function<bool(int, const Train&)>;

std::vector<double> levels(std::vector<std::pair<double, double>> steps, double start_level,
                           const std::vector<double>& grid)
{
    std::sort(steps.begin(), steps.end());
    std::vector<std::pair<double, double>> points = {{grid.front(), start_level}};
    double level = start_level;
    for (const auto& [at, next] : steps) {
        points.push_back({at - edge / 2, level});
        points.push_back({at + edge / 2, next});
        level = next;
    }
    points.push_back({grid.back() + 1e-9, level});

    std::vector<double> wave;
    size_t segment = 0;
    for (double t : grid) {
        while (points[segment + 1].first < t) ++segment;
        const auto [t0, v0] = points[segment];
        const auto [t1, v1] = points[segment + 1];
        wave.push_back(t1 == t0 ? v0 : v0 + (v1 - v0) * (t - t0) / (t1 - t0));
    }
    return wave;
}

std::string write_case(const std::string& name, double first_rise, int pulses, bool gate_start_high,
                       const std::vector<double>& toggles, const Decide& decide,
                       const std::map<int, double>& widths = {})
{
    Train train{{}, {}, gate_start_high, toggles};
    for (int k = 0; k < pulses; ++k) {
        train.rises.push_back(first_rise + k * period);
        train.falls.push_back(train.rises.back() + high);
    }
    const double end = train.rises.back() + period - 0.2e-9;
    std::vector<double> grid;
    for (int k = 0; k < static_cast<int>(end / step); ++k) grid.push_back(k * step);

    std::vector<std::pair<double, double>> in_steps, gate_steps, out_steps;
    for (int k = 0; k < pulses; ++k) {
        in_steps.push_back({train.rises[k], vdd});
        in_steps.push_back({train.falls[k], 0.0});
    }
    double level = gate_start_high ? vdd : 0.0;
    for (double at : toggles) {
        level = vdd - level;
        gate_steps.push_back({at, level});
    }
    for (int k = 0; k < pulses; ++k) {
        if (!decide(k, train)) continue;
        const double width = widths.count(k) ? widths.at(k) : high;
        out_steps.push_back({train.rises[k] + delay, vdd});
        out_steps.push_back({train.rises[k] + delay + width, 0.0});
    }

    const auto in = levels(in_steps, 0.0, grid);
    const auto gate = levels(gate_steps, gate_start_high ? vdd : 0.0, grid);
    const auto out = levels(out_steps, 0.0, grid);
    const std::string path = folder + "/" + name;
    FILE* file = std::fopen(path.c_str(), "w");
    std::fprintf(file, " time                 v(in)                v(gate_en)           v(out)\n");
    for (size_t k = 0; k < grid.size(); ++k)
        std::fprintf(file, "%.12e %.12e %.12e %.12e\n", grid[k], in[k], gate[k], out[k]);
    std::fclose(file);
    return path;
}

GateFigures judge(const std::string& path)
{
    return gate_figures(read_gate_waves(path, "v(in)", "v(gate_en)", "v(out)"), vdd);
}

// 20 pulses from 1 ns, gate_en falling inside pulse 5 and rising in the low time after pulse 12
const std::vector<double> toggles = {1e-9 + 5 * period + 0.6e-9, 1e-9 + 12 * period + high + 1e-9};

bool rule(int k, const Train& train)
{
    return k > 0 && train.gate_high(train.falls[k - 1]);
}

int mismatches(const std::string& name, const Decide& decide, const std::vector<double>& gate_toggles = toggles,
               const std::map<int, double>& widths = {})
{
    return judge(write_case(name, 1e-9, 20, true, gate_toggles, decide, widths)).mismatches;
}

struct Run {
    int status;
    std::string output;
};

Run alymeas(const std::string& arguments)
{
    const std::string command = std::string(ALYMEAS) + " " + arguments + " 2>/dev/null";
    FILE* pipe = popen(command.c_str(), "r");
    Run run{-1, ""};
    if (!pipe) return run;
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe)) run.output += buffer;
    const int status = pclose(pipe);
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return run;
}

Run gate_command(const std::string& files, const std::string& supply = "1.8")
{
    return alymeas("gate " + supply + " 'v(in)' 'v(gate_en)' 'v(out)' " + files);
}

std::vector<std::string> lines_of(const std::string& path)
{
    std::ifstream file(path);
    std::vector<std::string> lines;
    for (std::string line; std::getline(file, line);) lines.push_back(line);
    return lines;
}

std::string write_lines(const std::string& name, const std::vector<std::string>& lines)
{
    const std::string path = folder + "/" + name;
    std::ofstream file(path);
    for (const auto& line : lines) file << line << '\n';
    return path;
}

void test_rule_followed()
{
    // pulses 1 to 5 and 14 to 19 pass, 6 to 13 are blocked, pulse 0 is not judged
    const GateFigures figures = judge(write_case("rule.dat", 1e-9, 20, true, toggles, rule));
    equal(figures.mismatches, 0, "rule followed, mismatches");
    equal(figures.expected_passes, 11, "rule followed, expected passes");
    equal(figures.expected_blocks, 8, "rule followed, expected blocks");
}

void test_rule_broken()
{
    equal(mismatches("on.dat", [](int, const Train&) { return true; }), 8, "gate tied on");
    equal(mismatches("inverted.dat", [](int k, const Train& train) { return k > 0 && !rule(k, train); }), 19,
          "gate sense inverted");

    const Decide late = [](int k, const Train& train) {
        return k > 0 && train.gate_high(train.falls[std::max(k - 2, 0)]);
    };
    equal(mismatches("late.dat", late), 2, "gate taking effect a cycle late");

    const Decide early = [](int k, const Train& train) { return train.gate_high(train.rises[k] - 0.2e-9); };
    equal(mismatches("early.dat", early), 1, "gate sampled at the pulse's own rise");

    equal(mismatches("cut.dat", rule, toggles, {{3, high / 2}}), 1, "pulse 3 cut to half its width");
    equal(mismatches("wide.dat", rule, toggles, {{3, 1.15 * high}}), 1, "pulse 3 widened by 15%");
    equal(mismatches("narrow.dat", rule, toggles, {{3, 0.93 * high}}), 0, "pulse 3 narrowed by 7%");
}

void test_aperture()
{
    // gate_en falls 50 ps after pulse 7 ends, so pulse 8 may pass or not
    const std::vector<double> near = {1e-9 + 7 * period + high + 50e-12, 1e-9 + 12 * period + high + 1e-9};
    const Decide passes = [](int k, const Train& train) { return k > 0 && (k == 8 || rule(k, train)); };
    const Decide blocks = [](int k, const Train& train) { return k > 0 && k != 8 && rule(k, train); };
    const Decide pass9 = [blocks](int k, const Train& train) { return k == 9 || blocks(k, train); };
    equal(mismatches("pass8.dat", passes, near), 0, "pulse 8 passed inside the aperture");
    equal(mismatches("block8.dat", blocks, near), 0, "pulse 8 blocked inside the aperture");
    equal(mismatches("pass9.dat", pass9, near), 1, "pulse 9 passed outside the aperture");

    // the aperture reaches 300 ps after the fall but only 100 ps before it
    const std::vector<double> after = {1e-9 + 7 * period + high + 200e-12, 1e-9 + 12 * period + high + 1e-9};
    const std::vector<double> before = {1e-9 + 7 * period + high - 200e-12, 1e-9 + 12 * period + high + 1e-9};
    equal(mismatches("after_pass8.dat", passes, after), 0, "pulse 8 passed, gate_en falling 200 ps after");
    equal(mismatches("after_block8.dat", blocks, after), 0, "pulse 8 blocked, gate_en falling 200 ps after");
    equal(mismatches("before_pass8.dat", passes, before), 1, "pulse 8 passed, gate_en falling 200 ps before");
    equal(mismatches("before_block8.dat", blocks, before), 0, "pulse 8 blocked, gate_en falling 200 ps before");
}

void test_idle_start()
{
    const std::vector<double> late_toggle = {250e-9 + 10 * period + 0.6e-9};
    const Decide first = [](int k, const Train& train) { return k == 0 || rule(k, train); };
    equal(judge(write_case("idle_rule.dat", 250e-9, 16, false, late_toggle, rule)).mismatches, 0,
          "idle start, first pulse blocked");
    equal(judge(write_case("idle_first.dat", 250e-9, 16, false, late_toggle, first)).mismatches, 1,
          "idle start, first pulse passed");
}

void test_files_add_up()
{
    const std::string on = write_case("sum_on.dat", 1e-9, 20, true, toggles, [](int, const Train&) { return true; });
    const std::string followed = write_case("sum_rule.dat", 1e-9, 20, true, toggles, rule);

    const Run twice = gate_command(on + " " + on);
    check(twice.status == 0 && twice.output.find("gate_mismatches = 16\n") != std::string::npos,
          "the same file twice adds up to 16");
    check(twice.output.find("gate_judged = 38\n") != std::string::npos, "judged pulses of two files");

    const Run on_first = gate_command(on + " " + followed);
    const Run on_last = gate_command(followed + " " + on);
    check(on_first.status == 0 && on_first.output.find("gate_mismatches = 8\n") != std::string::npos,
          "8 and 0 mismatches, gate tied on first");
    check(on_last.status == 0 && on_last.output.find("gate_mismatches = 8\n") != std::string::npos,
          "8 and 0 mismatches, gate tied on last");
}

void test_bad_input()
{
    const std::string good = write_case("good.dat", 1e-9, 20, true, toggles, rule);
    const auto lines = lines_of(good);

    const Run run = gate_command(good);
    check(run.status == 0 && run.output.rfind("gate_mismatches = 0\n", 0) == 0, "a good file passes");
    equal(gate_command(good + ".none").status, 1, "a missing file");
    equal(gate_command(write_lines("empty.dat", {})).status, 1, "an empty file");

    auto garbled = lines;
    garbled[500][garbled[500].find('e')] = 'x';
    equal(gate_command(write_lines("garbled.dat", garbled)).status, 1, "a garbled number");

    auto short_line = lines;
    std::istringstream fields(lines[500]);
    std::string a, b, c;
    fields >> a >> b >> c;
    short_line[500] = a + " " + b + " " + c;
    equal(gate_command(write_lines("short.dat", short_line)).status, 1, "a line of three columns");

    auto header = lines;
    header[0].replace(header[0].find("v(out)"), 6, "v(phi1)");
    equal(gate_command(write_lines("header.dat", header)).status, 1, "no v(out) column");

    auto no_time = lines;
    no_time[0].replace(no_time[0].find("time"), 4, "when");
    equal(gate_command(write_lines("no_time.dat", no_time)).status, 1, "a first column other than time");

    auto repeated = lines;
    repeated[501] = repeated[500];
    equal(gate_command(write_lines("repeated.dat", repeated)).status, 1, "a repeated time point");

    equal(gate_command(write_lines("truncated.dat", {lines.begin(), lines.begin() + 50})).status, 1,
          "a file cut to 49 points");
    const auto columns = [](const std::string& path) { read_gate_waves(path, "v(in)", "v(gate_en)", "v(out)"); };
    throws([&] { columns(write_lines("points99.dat", {lines.begin(), lines.begin() + 100})); }, "reading 99 points");
    // data ending 200 ps after the last fall of in, with out still high, leaves that pulse unjudged
    const auto ending = judge(write_lines("ending.dat", {lines.begin(), lines.begin() + 6584}));
    check(ending.mismatches == 0 && ending.expected_passes == 10, "a last pulse cut by the end of the data");

    bool read = true;
    try {
        columns(write_lines("points100.dat", {lines.begin(), lines.begin() + 101}));
    } catch (const MeasureError&) {
        read = false;
    }
    check(read, "reading 100 points");

    const std::string always = write_case("always.dat", 1e-9, 20, true, {}, [](int, const Train&) { return true; });
    equal(gate_command(always).status, 1, "no blocked pulse expected");
    throws([&] { judge(always); }, "judging a file with no block expected");

    const std::string pause = write_case("pause.dat", 50e-9, 20, true, {50e-9 + 5 * period + 0.6e-9}, rule);
    equal(gate_command(pause).status, 1, "in low for 50 ns, neither running nor idle");

    equal(gate_command(good, "vdd").status, 1, "a supply that is no number");
    equal(gate_command("").status, 2, "no file");
}

void test_python_random()
{
    PythonRandom words(20261);
    const std::vector<long> first = {words.bits(32), words.bits(32), words.bits(32)};
    check(first == std::vector<long>{1933288507, 2705059001, 1004446824}, "first words of seed 20261");

    PythonRandom fractions(20261);
    check(fractions.fraction() == 0.4501288058595405, "first fraction of seed 20261");
    check(fractions.fraction() == 0.23386600517820455, "second fraction of seed 20261");

    PythonRandom draws(20261);
    std::vector<int> order = {0, 1, 2, 3, 4, 5, 6, 7, 8, 9};
    for (int i = 9; i > 0; --i) std::swap(order[i], order[draws.below(i + 1)]);
    check(order == std::vector<int>{6, 8, 2, 9, 4, 0, 5, 1, 3, 7}, "shuffle of ten");
    equal(draws.below(2), 1, "choice of two after the shuffle");
    check(draws.uniform(-60e-12, 60e-12) == -1.8576419872238358e-11, "uniform draw after the choice");
}

void test_toggles()
{
    const auto times = gate_toggle_times();
    equal(static_cast<long>(times.size()), 32, "toggle count");
    check(times.at(0) == 2.528269279228397e-08 && times.at(1) == 3.121699081310256e-08 &&
              times.at(2) == 4.1898847847936206e-08,
          "first three toggles");

    // eight toggles of each kind, two or three cycles apart
    int rise = 0, fall = 0, inside_high = 0, inside_low = 0, spacing = 0;
    int last_cycle = -1;
    for (double at : times) {
        const int cycle = static_cast<int>((at - 0.58e-9 + 100e-12) / (10e-9 / 3));
        const double phase = at - 0.58e-9 - cycle * (10e-9 / 3);
        if (std::abs(phase) <= 60e-12) ++rise;
        else if (std::abs(phase - 1.33e-9) <= 60e-12) ++fall;
        else if (phase > 150e-12 && phase < 1.33e-9 - 150e-12) ++inside_high;
        else if (phase > 1.33e-9 + 150e-12 && phase < 10e-9 / 3 - 150e-12) ++inside_low;
        if (last_cycle >= 0 && (cycle - last_cycle == 2 || cycle - last_cycle == 3)) ++spacing;
        last_cycle = cycle;
    }
    check(rise == 8 && fall == 8 && inside_high == 8 && inside_low == 8, "eight toggles of each kind");
    equal(spacing, 31, "toggles two or three cycles apart");

    const std::string source = gate_toggle_source();
    check(source.rfind("venable enable_source 0 pwl(\n+ 0 0 25.2327n 0 25.3327n {vdd} 31.1670n {vdd}", 0) == 0,
          "source starts with the first two toggles");
    check(source.size() > 2 && source.compare(source.size() - 2, 2, ")\n") == 0, "source closes its pwl");

    const std::string deck = "title\n* gate enable\nvenable enable_source 0 pwl(0 0 1n {vdd}\n+ 2n 0)\nxenable a b\n";
    const std::string updated = with_gate_toggles(deck);
    check(updated == "title\n* gate enable\n" + source + "xenable a b\n", "old venable source replaced");
    check(with_gate_toggles(updated) == updated, "replacing twice changes nothing");
    throws([&] { with_gate_toggles("title\nvdd vdd 0 1.8\n"); }, "a deck without venable");
    throws([&] { with_gate_toggles(deck + deck); }, "a deck with two venable sources");
}

}  // namespace

int main()
{
    folder = (std::filesystem::temp_directory_path() / ("gate_test." + std::to_string(getpid()))).string();
    std::filesystem::create_directories(folder);

    const std::vector<std::pair<const char*, void (*)()>> tests = {
        {"rule followed", test_rule_followed},
        {"rule broken", test_rule_broken},
        {"aperture", test_aperture},
        {"idle start", test_idle_start},
        {"files add up", test_files_add_up},
        {"bad input", test_bad_input},
        {"python random", test_python_random},
        {"toggles", test_toggles},
    };
    return checks::run("gate", tests, [] { std::filesystem::remove_all(folder); });
}
