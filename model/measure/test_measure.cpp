#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <filesystem>
#include <map>
#include <numbers>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace {

int passed = 0;
int failed = 0;
std::string cases_dir = "tests/cases/measure";
std::string scratch_dir = "build/measure/scratch";

using Columns = std::vector<std::pair<std::string, std::vector<double>>>;

struct Outcome {
    int status = 0;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;

    double figure(const std::string& name) const
    {
        auto match = figures.find(name);
        return match == figures.end() ? std::nan("") : match->second;
    }
};

Outcome measure(const std::vector<std::string>& args)
{
    std::ostringstream out;
    std::ostringstream err;
    Outcome outcome;
    outcome.status = nakar::measure::run(args, out, err);
    outcome.out = out.str();
    outcome.err = err.str();

    std::istringstream lines(outcome.out);
    std::string line;
    while (std::getline(lines, line)) {
        char name[128];
        double value = 0.0;
        if (std::sscanf(line.c_str(), "%127s = %lf", name, &value) == 2)
            outcome.figures[name] = value;
    }
    return outcome;
}

void record(bool good, const std::string& name, const std::string& detail)
{
    if (good)
        ++passed;
    else
        ++failed;
    std::printf("%s  %s  %s\n", good ? "pass" : "FAIL", name.c_str(), detail.c_str());
}

std::string brief(const std::string& text)
{
    auto line = text.substr(0, text.find('\n'));
    return line.size() > 160 ? line.substr(0, 160) + "..." : line;
}

// a figure within an absolute tolerance
void expect(const Outcome& outcome, const std::string& test, const std::string& figure, double expected,
            double tolerance)
{
    double value = outcome.figure(figure);
    bool good = outcome.status == 0 && std::abs(value - expected) <= tolerance;
    char detail[512];
    std::snprintf(detail, sizeof detail, "%s = %.10g, expected %.10g +- %.3g%s%s", figure.c_str(), value, expected,
                  tolerance, outcome.status == 0 ? "" : ", error: ", brief(outcome.err).c_str());
    record(good, test, detail);
}

void expect_relative(const Outcome& outcome, const std::string& test, const std::string& figure, double expected,
                     double tolerance)
{
    expect(outcome, test, figure, expected, std::abs(expected) * tolerance);
}

// a failure that prints no figure and names its cause
void expect_failure(const Outcome& outcome, const std::string& test, const std::string& cause)
{
    bool good = outcome.status != 0 && outcome.out.empty() && outcome.err.find(cause) != std::string::npos;
    std::string detail = outcome.status == 0 ? "no failure, printed: " + brief(outcome.out)
                                             : "exit " + std::to_string(outcome.status) + ": " + brief(outcome.err);
    record(good, test, detail);
}

std::string case_file(const std::string& name)
{
    return cases_dir + "/" + name;
}

std::string write_wave(const std::string& name, const std::vector<double>& time, const Columns& columns)
{
    auto path = scratch_dir + "/" + name;
    FILE* file = std::fopen(path.c_str(), "w");
    if (!file) {
        record(false, name, "cannot write " + path);
        return path;
    }
    std::fprintf(file, " %-24s", "time");
    for (const auto& column : columns)
        std::fprintf(file, " %-24s", column.first.c_str());
    std::fprintf(file, "\n");
    for (std::size_t i = 0; i < time.size(); ++i) {
        std::fprintf(file, " % .15e", time[i]);
        for (const auto& column : columns)
            std::fprintf(file, " % .15e", column.second[i]);
        std::fprintf(file, "\n");
    }
    std::fclose(file);
    return path;
}

std::string write_text(const std::string& name, const std::string& text)
{
    auto path = scratch_dir + "/" + name;
    FILE* file = std::fopen(path.c_str(), "w");
    if (file) {
        std::fputs(text.c_str(), file);
        std::fclose(file);
    }
    return path;
}

std::vector<double> grid(double stop, double step)
{
    auto count = static_cast<std::size_t>(std::llround(stop / step));
    std::vector<double> time(count + 1);
    for (std::size_t i = 0; i <= count; ++i)
        time[i] = static_cast<double>(i) * step;
    return time;
}

std::vector<double> periodic(double first, double period, int count)
{
    std::vector<double> starts;
    for (int k = 0; k < count; ++k)
        starts.push_back(first + k * period);
    return starts;
}

// trapezoid pulses with linear ramps of length rise, the fall starting width after each start.
// The rising mid-level crossing is at start + rise/2.
std::vector<double> pulses(const std::vector<double>& time, const std::vector<double>& starts, double width,
                           double rise, double low, double high)
{
    std::vector<double> value(time.size(), low);
    for (std::size_t i = 0; i < time.size(); ++i) {
        auto next = std::upper_bound(starts.begin(), starts.end(), time[i]);
        if (next == starts.begin())
            continue;
        double local = time[i] - *std::prev(next);
        if (local < rise)
            value[i] = low + (high - low) * local / rise;
        else if (local < width)
            value[i] = high;
        else if (local < width + rise)
            value[i] = high - (high - low) * (local - width) / rise;
    }
    return value;
}

class Noise {
public:
    explicit Noise(std::uint64_t seed) : state_(seed) {}

    double gaussian()
    {
        double radius = std::sqrt(-2.0 * std::log(uniform()));
        return radius * std::cos(2.0 * std::numbers::pi * uniform());
    }

private:
    double uniform()
    {
        state_ ^= state_ << 13;
        state_ ^= state_ >> 7;
        state_ ^= state_ << 17;
        return (static_cast<double>(state_ >> 11) + 0.5) * 0x1.0p-53;
    }

    std::uint64_t state_;
};

std::vector<double> with_noise(std::vector<double> value, double sigma, Noise& noise)
{
    for (auto& sample : value)
        sample += sigma * noise.gaussian();
    return value;
}

// frequency

void test_frequency_sine()
{
    const double f = 16e9;
    auto time = grid(2.5e-9, 0.7e-12);
    std::vector<double> plus(time.size());
    std::vector<double> minus(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) {
        double swing = 0.3 * std::sin(2.0 * std::numbers::pi * f * time[i] + 0.4);
        plus[i] = 0.6 + swing;
        minus[i] = 0.6 - swing;
    }
    auto path = write_wave("sine_16g.dat", time, {{"v(out_p)", plus}, {"v(out_n)", minus}});

    auto outcome = measure({"freq", path, "v(out_p)-v(out_n)"});
    expect_relative(outcome, "freq differential 16 GHz sine", "freq_hz", f, 1e-6);
    expect(outcome, "freq differential 16 GHz sine", "cycles", 39, 0);
    expect(outcome, "freq differential 16 GHz sine", "period_spread_s", 0.0, 1e-15);

    outcome = measure({"freq", path, "v(out_p)", "--threshold", "0.6"});
    expect_relative(outcome, "freq single-ended 16 GHz sine at 0.6 V", "freq_hz", f, 1e-6);
}

void test_frequency_noisy_sine()
{
    const double f = 16e9;
    Noise noise(0x5eed1234abcdULL);
    auto time = grid(12.5e-9, 0.7e-12);
    std::vector<double> value(time.size());
    for (std::size_t i = 0; i < time.size(); ++i)
        value[i] = 0.6 + 0.3 * std::sin(2.0 * std::numbers::pi * f * time[i] + 0.4);
    auto path = write_wave("sine_16g_noise.dat", time, {{"v(out)", with_noise(value, 2e-3, noise)}});

    auto outcome = measure({"freq", path, "v(out)", "--threshold", "0.6"});
    expect_relative(outcome, "freq 16 GHz sine with 2 mV noise", "freq_hz", f, 1e-4);
    expect(outcome, "freq 16 GHz sine with 2 mV noise", "cycles", 199, 0);
    expect(outcome, "freq 16 GHz sine with 2 mV noise spread", "period_spread_s", 0.5e-12, 0.5e-12);
    char detail[96];
    std::snprintf(detail, sizeof detail, "period_spread_s = %.6g, above 1e-15", outcome.figure("period_spread_s"));
    record(outcome.figure("period_spread_s") > 1e-15, "freq 16 GHz sine with 2 mV noise spread shows the noise", detail);
}

void test_frequency_clock_duty()
{
    auto time = grid(20e-9, 1e-12);
    auto clock = pulses(time, periodic(0.3e-9, 2e-9, 10), 0.6e-9, 20e-12, 0.0, 1.2);
    auto path = write_wave("clock_duty30.dat", time, {{"v(clk)", clock}});

    auto outcome = measure({"freq", path, "v(clk)", "--threshold", "0.6"});
    expect_relative(outcome, "freq 500 MHz clock with 30% duty", "freq_hz", 500e6, 1e-6);
    expect(outcome, "freq 500 MHz clock with 30% duty", "cycles", 9, 0);

    outcome = measure({"freq", path, "v(clk)", "--threshold", "0.6", "--from", "2.5e-9", "--to", "12.5e-9"});
    expect(outcome, "freq window keeps whole cycles inside", "cycles", 4, 0);
    expect_relative(outcome, "freq window keeps whole cycles inside", "freq_hz", 500e6, 1e-6);

    outcome = measure({"freq", path, "v(clk)"});
    expect_failure(outcome, "freq single-ended clock at the default 0 V threshold fails", "rising crossings");
}

void test_frequency_hand_written()
{
    auto outcome = measure({"freq", case_file("clock.dat"), "v(ref)", "--threshold", "0.6"});
    expect_relative(outcome, "freq hand-written 1 GHz clock", "freq_hz", 1e9, 1e-9);
    expect(outcome, "freq hand-written 1 GHz clock", "cycles", 4, 0);

    outcome = measure({"freq", case_file("clock.dat"), "v(ref)", "--threshold", "0.6", "--to", "2.4e-9"});
    expect(outcome, "freq exactly 2 whole cycles pass", "cycles", 2, 0);

    outcome = measure({"freq", case_file("clock.dat"), "v(ref)", "--threshold", "0.6", "--to", "2e-9"});
    expect_failure(outcome, "freq with 1 whole cycle fails", "at least 3");
}

void test_edges()
{
    auto time = grid(20e-9, 1e-12);
    auto clock = pulses(time, periodic(0.3e-9, 2e-9, 10), 0.6e-9, 20e-12, 0.0, 1.2);
    auto path = write_wave("edges_duty30.dat", time, {{"v(clk)", clock}});

    // the ramp is 20 ps, so each edge crosses mid-swing 10 ps after it starts
    auto outcome = measure({"edges", path, "v(clk)", "--threshold", "0.6", "--from", "3e-9", "--count", "2"});
    expect(outcome, "edges first rising edge after 3 ns", "edge_1_s", 4.31e-9, 1e-15);
    expect(outcome, "edges second rising edge after 3 ns", "edge_2_s", 6.31e-9, 1e-15);

    outcome = measure({"edges", path, "v(clk)", "--threshold", "0.6", "--from", "15e-9", "--count", "4"});
    expect_failure(outcome, "edges with fewer crossings than asked fails", "asked for");

    outcome = measure({"edges", path, "v(clk)", "--threshold", "0.6"});
    expect_failure(outcome, "edges without --count fails", "--count is required");
}

void test_extremes()
{
    auto time = grid(2e-9, 1e-12);
    std::vector<double> high(time.size());
    std::vector<double> low(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) {
        double phase = 2.0 * std::numbers::pi * 16e9 * time[i];
        high[i] = 2.5 + 0.55 * std::sin(phase);
        low[i] = 1.7 - 0.30 * std::sin(phase);
    }
    auto path = write_wave("extremes.dat", time, {{"v(c)", high}, {"v(b)", low}});

    // collector to base peaks where the two swing apart, at 2.5 + 0.55 - (1.7 - 0.30)
    auto outcome = measure({"extremes", path, "v(c)-v(b)", "v(b)-v(c)"});
    expect(outcome, "extremes collector above base", "max_1", 1.65, 1e-4);
    expect(outcome, "extremes collector above base, least", "min_1", -0.05, 1e-4);
    expect(outcome, "extremes base above collector, order swapped", "max_2", 0.05, 1e-4);
    expect(outcome, "extremes base above collector, order swapped, least", "min_2", -1.65, 1e-4);

    outcome = measure({"extremes", path, "v(c)", "--from", "3e-9"});
    expect_failure(outcome, "extremes with an empty window fails", "inside the window");

    outcome = measure({"extremes", path, "v(e)"});
    expect_failure(outcome, "extremes of an unknown vector fails", "v(e)");

    outcome = measure({"extremes", path, "--from", "1e-9"});
    expect_failure(outcome, "extremes without a signal fails", "at least one signal");
}

// phase

std::vector<double> reference_starts(int count)
{
    return periodic(0.5e-9, 2e-9, count);
}

std::vector<double> shifted(std::vector<double> starts, const std::vector<double>& offsets)
{
    for (std::size_t k = 0; k < starts.size(); ++k)
        starts[k] += offsets[k % offsets.size()];
    return starts;
}

void test_phase_sign()
{
    auto time = grid(50e-9, 1e-12);
    auto starts = reference_starts(25);
    auto reference = pulses(time, starts, 1e-9, 20e-12, 0.0, 1.2);

    auto lag = write_wave("phase_lag.dat", time,
                          {{"v(ref)", reference}, {"v(fb)", pulses(time, shifted(starts, {37e-12}), 1e-9, 20e-12, 0.0, 1.2)}});
    auto outcome = measure({"phase", lag, "v(ref)", "v(fb)", "--threshold", "0.6"});
    expect(outcome, "phase fb lagging 37 ps", "phase_error_last_mean_ps", 37.0, 1e-3);
    expect(outcome, "phase fb lagging 37 ps", "phase_error_last_max_ps", 37.0, 1e-3);
    expect(outcome, "phase fb lagging 37 ps", "phase_error_first_ps", 37.0, 1e-3);
    expect(outcome, "phase fb lagging 37 ps", "ref_edges", 24, 0);

    auto lead = write_wave("phase_lead.dat", time,
                           {{"v(ref)", reference}, {"v(fb)", pulses(time, shifted(starts, {-37e-12}), 1e-9, 20e-12, 0.0, 1.2)}});
    outcome = measure({"phase", lead, "v(ref)", "v(fb)", "--threshold", "0.6"});
    expect(outcome, "phase fb leading 37 ps", "phase_error_last_mean_ps", -37.0, 1e-3);
    expect(outcome, "phase fb leading 37 ps", "phase_error_last_max_ps", 37.0, 1e-3);
    expect(outcome, "phase fb leading 37 ps", "phase_error_first_ps", -37.0, 1e-3);

    // falling edges of this 30% duty clock would read -363 ps
    auto duty = write_wave("phase_duty30.dat", time,
                           {{"v(ref)", reference}, {"v(fb)", pulses(time, shifted(starts, {37e-12}), 0.6e-9, 20e-12, 0.0, 1.2)}});
    outcome = measure({"phase", duty, "v(ref)", "v(fb)", "--threshold", "0.6"});
    expect(outcome, "phase 30% duty fb lagging 37 ps", "phase_error_last_mean_ps", 37.0, 1e-3);
    expect(outcome, "phase 30% duty fb lagging 37 ps", "phase_error_first_ps", 37.0, 1e-3);
    outcome = measure({"freq", duty, "v(fb)", "--threshold", "0.6"});
    expect_relative(outcome, "freq 30% duty fb", "freq_hz", 500e6, 1e-6);

    outcome = measure({"phase", lag, "v(ref)", "v(fb)", "--threshold", "0.6", "--last", "30"});
    expect_failure(outcome, "phase with fewer reference edges than --last fails", "--last asks for 30");
}

void test_phase_worst()
{
    auto time = grid(50e-9, 1e-12);
    auto starts = reference_starts(25);
    auto reference = pulses(time, starts, 1e-9, 20e-12, 0.0, 1.2);

    // edge 0 lies within half a period of the record start, so edge 1 is the first one measured
    std::vector<double> largest_first(25, 30e-12);
    largest_first[1] = 90e-12;
    const double tail[] = {-50e-12, 10e-12, 20e-12, -5e-12, 45e-12};
    for (int k = 0; k < 5; ++k)
        largest_first[20 + k] = tail[k];
    std::vector<double> largest_last = largest_first;
    std::reverse(largest_last.begin() + 20, largest_last.end());

    for (const auto& [label, offsets] : {std::pair{"first", largest_first}, std::pair{"last", largest_last}}) {
        auto path = write_wave(std::string("phase_worst_") + label + ".dat", time,
                               {{"v(ref)", reference}, {"v(fb)", pulses(time, shifted(starts, offsets), 1e-9, 20e-12, 0.0, 1.2)}});
        auto outcome = measure({"phase", path, "v(ref)", "v(fb)", "--threshold", "0.6", "--last", "5"});
        std::string test = std::string("phase worst-of with the largest error ") + label;
        expect(outcome, test, "phase_error_last_max_ps", 50.0, 1e-3);
        expect(outcome, test, "phase_error_last_mean_ps", 4.0, 1e-3);
        expect(outcome, test, "phase_error_first_ps", 90.0, 1e-3);
    }
}

void test_phase_noise()
{
    Noise noise(0x0dd5eedULL);
    auto time = grid(50e-9, 1e-12);
    auto starts = reference_starts(25);
    auto reference = with_noise(pulses(time, starts, 1e-9, 20e-12, 0.0, 1.2), 2e-3, noise);
    auto feedback = with_noise(pulses(time, shifted(starts, {37e-12}), 1e-9, 20e-12, 0.0, 1.2), 2e-3, noise);
    auto path = write_wave("phase_noise.dat", time, {{"v(ref)", reference}, {"v(fb)", feedback}});

    auto outcome = measure({"phase", path, "v(ref)", "v(fb)", "--threshold", "0.6"});
    expect(outcome, "phase 37 ps lag with 2 mV noise", "phase_error_last_mean_ps", 37.0, 0.05);
    expect(outcome, "phase 37 ps lag with 2 mV noise", "phase_error_last_max_ps", 37.1, 0.15);
}

void test_phase_pairing()
{
    auto time = grid(50e-9, 1e-12);
    auto starts = reference_starts(25);
    auto reference = pulses(time, starts, 1e-9, 20e-12, 0.0, 1.2);

    auto flat = write_wave("phase_flat_fb.dat", time, {{"v(ref)", reference}, {"v(fb)", std::vector<double>(time.size(), 0.0)}});
    auto outcome = measure({"phase", flat, "v(ref)", "v(fb)", "--threshold", "0.6"});
    expect_failure(outcome, "phase with a dead fb fails", "no rising edge of v(fb)");

    auto half = write_wave("phase_half_rate_fb.dat", time,
                           {{"v(ref)", reference}, {"v(fb)", pulses(time, periodic(0.537e-9, 4e-9, 13), 2e-9, 20e-12, 0.0, 1.2)}});
    outcome = measure({"phase", half, "v(ref)", "v(fb)", "--threshold", "0.6"});
    expect_failure(outcome, "phase with fb at half rate fails", "within half a reference period");

    outcome = measure({"phase", case_file("clock.dat"), "v(ref)", "v(fb)", "--threshold", "0.6", "--last", "3"});
    expect(outcome, "phase hand-written clock", "phase_error_last_mean_ps", 125.0 / 3.0, 1e-6);
    expect(outcome, "phase hand-written clock", "ref_edges", 4, 0);

    outcome = measure({"phase", case_file("clock.dat"), "v(ref)", "v(fb)", "--threshold", "0.6", "--last", "5"});
    expect_failure(outcome, "phase hand-written clock with --last 5 fails", "reference edges");
}

// divide ratio

void test_ratio()
{
    auto time = grid(10e-9, 1e-12);
    auto slow = pulses(time, periodic(0.2e-9, 2e-9, 5), 1e-9, 20e-12, 0.0, 1.2);
    auto fast_starts = periodic(7e-12, 62.5e-12, 160);

    auto write_pair = [&](const std::string& name, const std::vector<double>& starts) {
        auto plus = pulses(time, starts, 30e-12, 10e-12, 0.8, 1.2);
        std::vector<double> minus(plus.size());
        for (std::size_t i = 0; i < plus.size(); ++i)
            minus[i] = 2.0 - plus[i];
        return write_wave(name, time, {{"v(vco_p)", plus}, {"v(vco_n)", minus}, {"v(div)", slow}});
    };

    auto path = write_pair("ratio_32.dat", fast_starts);
    auto outcome = measure({"ratio", path, "v(vco_p)-v(vco_n)", "v(div)", "--threshold-slow", "0.6"});
    expect(outcome, "ratio 16 GHz against 500 MHz", "ratio_min", 32, 0);
    expect(outcome, "ratio 16 GHz against 500 MHz", "ratio_max", 32, 0);
    expect(outcome, "ratio 16 GHz against 500 MHz", "slow_cycles", 4, 0);

    // fast pulse 80 sits in the third slow cycle
    auto dropped = fast_starts;
    dropped.erase(dropped.begin() + 80);
    path = write_pair("ratio_dropped.dat", dropped);
    outcome = measure({"ratio", path, "v(vco_p)-v(vco_n)", "v(div)", "--threshold-slow", "0.6"});
    expect(outcome, "ratio with one fast edge dropped", "ratio_min", 31, 0);
    expect(outcome, "ratio with one fast edge dropped", "ratio_max", 32, 0);

    outcome = measure({"ratio", path, "v(vco_p)-v(vco_n)", "v(div)", "--threshold-slow", "0.6", "--to", "6.5e-9"});
    expect(outcome, "ratio with exactly 3 slow cycles passes", "slow_cycles", 3, 0);

    outcome = measure({"ratio", path, "v(vco_p)-v(vco_n)", "v(div)", "--threshold-slow", "0.6", "--to", "6e-9"});
    expect_failure(outcome, "ratio with 2 slow cycles fails", "at least 4");

    // slow edges on top of fast edges, 0.1 ps early and late in turn, as a divider's delay can place them
    std::vector<double> aligned;
    for (int k = 0; k < 4; ++k)
        aligned.push_back(fast_starts[32 * k + 20] + 5e-12 - 10e-12 + (k % 2 == 0 ? -0.1e-12 : 0.1e-12));
    auto on_edge = pulses(time, aligned, 1e-9, 20e-12, 0.0, 1.2);
    auto plus = pulses(time, fast_starts, 30e-12, 10e-12, 0.8, 1.2);
    std::vector<double> minus(plus.size());
    for (std::size_t i = 0; i < plus.size(); ++i)
        minus[i] = 2.0 - plus[i];
    path = write_wave("ratio_on_edge.dat", time, {{"v(vco_p)", plus}, {"v(vco_n)", minus}, {"v(div)", on_edge}});
    outcome = measure({"ratio", path, "v(vco_p)-v(vco_n)", "v(div)", "--threshold-slow", "0.6"});
    expect(outcome, "ratio with slow edges on fast edges", "ratio_min", 32, 0);
    expect(outcome, "ratio with slow edges on fast edges", "ratio_max", 32, 0);

    auto skipped = fast_starts;
    skipped.erase(skipped.begin() + 60);
    plus = pulses(time, skipped, 30e-12, 10e-12, 0.8, 1.2);
    for (std::size_t i = 0; i < plus.size(); ++i)
        minus[i] = 2.0 - plus[i];
    path = write_wave("ratio_on_edge_dropped.dat", time, {{"v(vco_p)", plus}, {"v(vco_n)", minus}, {"v(div)", on_edge}});
    outcome = measure({"ratio", path, "v(vco_p)-v(vco_n)", "v(div)", "--threshold-slow", "0.6"});
    expect(outcome, "ratio with slow edges on fast edges and one fast edge dropped", "ratio_min", 31, 0);
    expect(outcome, "ratio with slow edges on fast edges and one fast edge dropped", "ratio_max", 32, 0);

    // slow edges just past the middle of a fast period, and a window that ends right after the last one
    std::vector<double> late;
    for (int k = 0; k < 4; ++k)
        late.push_back(fast_starts[32 * k + 20] + 5e-12 - 10e-12 + 0.53 * 62.5e-12);
    auto past_middle = pulses(time, late, 1e-9, 20e-12, 0.0, 1.2);
    plus = pulses(time, fast_starts, 30e-12, 10e-12, 0.8, 1.2);
    for (std::size_t i = 0; i < plus.size(); ++i)
        minus[i] = 2.0 - plus[i];
    path = write_wave("ratio_past_middle.dat", time,
                      {{"v(vco_p)", plus}, {"v(vco_n)", minus}, {"v(div)", past_middle}});
    char end[32];
    std::snprintf(end, sizeof end, "%.9g", late.back() + 10e-12 + 5e-12);
    outcome = measure({"ratio", path, "v(vco_p)-v(vco_n)", "v(div)", "--threshold-slow", "0.6", "--to", end});
    expect(outcome, "ratio with slow edges past mid-period, window ending at the last", "ratio_min", 32, 0);
    expect(outcome, "ratio with slow edges past mid-period, window ending at the last", "ratio_max", 32, 0);
}

// correction

struct Filter {
    double pump_current = 200e-6;
    double c1 = 20e-12;
    double c2 = 2e-12;
    double r = 2e3;
};

// integrates the pump charge of each phase error into the filter. Both capacitors take the same
// resistor current in each step, so the charge C1*vc1 + C2*vctrl moves only by the pump charge.
std::string write_loop(const std::string& name, const std::vector<double>& errors, double pump_sign)
{
    const Filter filter;
    const double step = 1e-12;
    const double rise = 20e-12;
    auto time = grid(26e-9, step);
    auto starts = reference_starts(static_cast<int>(errors.size()));
    auto feedback_starts = shifted(starts, errors);

    std::vector<double> control(time.size());
    std::vector<double> capacitor(time.size());
    double vctrl = 0.62;
    double vc1 = 0.60;
    for (std::size_t i = 0; i < time.size(); ++i) {
        control[i] = vctrl;
        capacitor[i] = vc1;
        if (i + 1 == time.size())
            break;

        double charge = 0.0;
        for (std::size_t k = 0; k < starts.size(); ++k) {
            double open = std::min(starts[k], feedback_starts[k]) + rise / 2;
            double close = std::max(starts[k], feedback_starts[k]) + rise / 2;
            double overlap = std::min(close, time[i + 1]) - std::max(open, time[i]);
            if (overlap > 0)
                charge += pump_sign * (errors[k] > 0 ? 1.0 : -1.0) * filter.pump_current * overlap;
        }
        double resistor = (vctrl - vc1) / filter.r * step;
        vctrl += (charge - resistor) / filter.c2;
        vc1 += resistor / filter.c1;
    }

    return write_wave(name, time,
                      {{"v(xdut.ref)", pulses(time, starts, 1e-9, rise, 0.0, 1.2)},
                       {"v(xdut.fb)", pulses(time, feedback_starts, 1e-9, rise, 0.0, 1.2)},
                       {"v(xdut.vctrl)", control},
                       {"v(xdut.vc1)", capacitor}});
}

Outcome correction(const std::string& path, const std::string& control, const std::string& capacitor,
                   const std::string& cycles = "10")
{
    return measure({"correction", path, "v(xdut.ref)", "v(xdut.fb)", control, capacitor, "--icp", "200e-6", "--c1",
                    "20e-12", "--c2", "2e-12", "--from", "1e-9", "--cycles", cycles, "--threshold", "0.6"});
}

void test_correction()
{
    const std::vector<double> errors = {30e-12, 25e-12, 40e-12, 20e-12, 35e-12, 30e-12, 45e-12,
                                        15e-12, 30e-12, 25e-12, 50e-12, 30e-12, 20e-12};
    const double sum = 315e-12;
    const double predicted = 200e-6 * sum / 22e-12;

    auto path = write_loop("correction_up.dat", errors, 1.0);
    auto outcome = correction(path, "v(xdut.vctrl)", "v(xdut.vc1)");
    expect(outcome, "correction from a known pump charge", "correction_ratio", 1.0, 1e-4);
    expect(outcome, "correction from a known pump charge", "phase_error_sum_ps", 315.0, 1e-3);
    expect(outcome, "correction from a known pump charge", "dv_predicted_v", predicted, 1e-9);
    expect(outcome, "correction from a known pump charge", "dv_measured_v", predicted, 1e-6);

    // an offset of the lock point is taken off every error before the sum, ten edges of 10 ps
    auto shifted = measure({"correction", path, "v(xdut.ref)", "v(xdut.fb)", "v(xdut.vctrl)", "v(xdut.vc1)", "--icp",
                            "200e-6", "--c1", "20e-12", "--c2", "2e-12", "--from", "1e-9", "--cycles", "10",
                            "--threshold", "0.6", "--offset", "10e-12"});
    expect(shifted, "correction with a 10 ps lock offset", "phase_error_sum_ps", 215.0, 1e-3);
    expect(shifted, "correction with a 10 ps lock offset", "correction_ratio", 315.0 / 215.0, 1e-3);
    shifted = measure({"correction", path, "v(xdut.ref)", "v(xdut.fb)", "v(xdut.vctrl)", "v(xdut.vc1)", "--icp",
                       "200e-6", "--c1", "20e-12", "--c2", "2e-12", "--from", "1e-9", "--cycles", "10",
                       "--threshold", "0.6", "--offset", "-10e-12"});
    expect(shifted, "correction with a -10 ps lock offset", "phase_error_sum_ps", 415.0, 1e-3);
    expect(shifted, "correction with a -10 ps lock offset", "correction_ratio", 315.0 / 415.0, 1e-3);

    outcome = correction(path, "v(xdut.vc1)", "v(xdut.vctrl)");
    bool off = outcome.status == 0 && std::abs(outcome.figure("correction_ratio") - 1.0) > 0.05;
    char detail[96];
    std::snprintf(detail, sizeof detail, "correction_ratio = %.6g, away from 1", outcome.figure("correction_ratio"));
    record(off, "correction with vctrl and vc1 swapped is not 1", detail);

    path = write_loop("correction_reversed_pump.dat", errors, -1.0);
    outcome = correction(path, "v(xdut.vctrl)", "v(xdut.vc1)");
    expect(outcome, "correction with the pump sign swapped", "correction_ratio", -1.0, 1e-4);

    std::vector<double> leading(errors.size());
    std::transform(errors.begin(), errors.end(), leading.begin(), [](double e) { return -e; });
    path = write_loop("correction_down.dat", leading, 1.0);
    outcome = correction(path, "v(xdut.vctrl)", "v(xdut.vc1)");
    expect(outcome, "correction with fb leading", "correction_ratio", 1.0, 1e-4);
    expect(outcome, "correction with fb leading", "dv_predicted_v", -predicted, 1e-9);

    path = write_loop("correction_undecided.dat", std::vector<double>(errors.size(), 0.1e-12), 1.0);
    outcome = correction(path, "v(xdut.vctrl)", "v(xdut.vc1)");
    expect_failure(outcome, "correction below 1e-4 V is undecided", "too small to decide");

    outcome = correction(path, "v(xdut.vctrl)", "v(xdut.vc1)", "20");
    expect_failure(outcome, "correction with too few reference edges fails", "--cycles asks for 20");

    outcome = measure({"correction", path, "v(xdut.ref)", "v(xdut.fb)", "v(xdut.vctrl)", "v(xdut.vc1)", "--c1",
                       "20e-12", "--c2", "2e-12", "--from", "1e-9", "--cycles", "10"});
    expect_failure(outcome, "correction without --icp fails", "--icp is required");
}

// power

void test_power()
{
    // coarse steps outside the pulse and fine ones across it, so a plain sample mean goes wrong
    std::vector<double> time;
    for (int ps = 0; ps < 2000; ps += 500)
        time.push_back(ps * 1e-12);
    for (int ps = 2000; ps < 4000; ps += 10)
        time.push_back(ps * 1e-12);
    for (int ps = 4000; ps <= 10000; ps += 500)
        time.push_back(ps * 1e-12);

    std::vector<double> high(time.size());
    std::vector<double> low(time.size(), -25e-3);
    for (std::size_t i = 0; i < time.size(); ++i) {
        double ns = time[i] * 1e9;
        high[i] = -10e-3 - 20e-3 * std::max(0.0, 1.0 - std::abs(ns - 3.0));
    }
    auto path = write_wave("power.dat", time, {{"i(vvdd33)", high}, {"i(vvdd12)", low}});

    // 3.3 V at a mean of 12 mA over 10 ns, 1.2 V at 25 mA
    auto outcome = measure({"power", path, "--supply", "vdd33=3.3:i(vvdd33)", "--supply", "vdd12=1.2:i(vvdd12)"});
    expect(outcome, "power 3.3 V rail listed first", "power_vdd33_mw", 39.6, 1e-9);
    expect(outcome, "power 1.2 V rail listed second", "power_vdd12_mw", 30.0, 1e-9);
    expect(outcome, "power total, 3.3 V rail first", "power_mw", 69.6, 1e-9);

    outcome = measure({"power", path, "--supply", "vdd12=1.2:i(vvdd12)", "--supply", "vdd33=3.3:i(vvdd33)"});
    expect(outcome, "power 3.3 V rail listed second", "power_vdd33_mw", 39.6, 1e-9);
    expect(outcome, "power 1.2 V rail listed first", "power_vdd12_mw", 30.0, 1e-9);
    expect(outcome, "power total, 1.2 V rail first", "power_mw", 69.6, 1e-9);

    // a window that starts and ends between samples sees 14 mA over 5 ns on the 3.3 V rail
    outcome = measure({"power", path, "--supply", "vdd33=3.3:i(vvdd33)", "--supply", "vdd12=1.2:i(vvdd12)",
                       "--from", "0.5e-9", "--to", "5.5e-9"});
    expect(outcome, "power in a window", "power_vdd33_mw", 46.2, 1e-9);
    expect(outcome, "power in a window", "power_mw", 76.2, 1e-9);

    outcome = measure({"power", path, "--supply", "vdd33=3.3:i(vvdd33)", "--to", "20e-9"});
    expect_failure(outcome, "power window past the record fails", "outside the record");
    outcome = measure({"power", path, "--supply", "vdd33:3.3"});
    expect_failure(outcome, "power with a malformed supply fails", "LABEL=VOLTS:NAME");
    outcome = measure({"power", path, "--supply", "vdd33=3.3:i(vvdd)"});
    expect_failure(outcome, "power with an unknown current fails", "no vector 'i(vvdd)'");
    outcome = measure({"power", path, "--supply", "vdd=3.3:i(vvdd33)", "--supply", "vdd=1.2:i(vvdd12)"});
    expect_failure(outcome, "power with a label given twice fails", "given twice");
    outcome = measure({"power", path});
    expect_failure(outcome, "power without a supply fails", "no --supply");
}

// phase slope

// a differential tone from one shared start: f0 until the first change, then f0 plus each step from its time on
std::string write_tone(const std::string& name, double step, const std::vector<std::pair<double, double>>& changes,
                       Noise* noise = nullptr)
{
    const double f0 = 16e9;
    auto time = grid(16e-9, step);
    std::vector<double> plus(time.size());
    std::vector<double> minus(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) {
        double cycles = f0 * time[i];
        for (const auto& [from, shift] : changes)
            if (time[i] > from)
                cycles += shift * (time[i] - from);
        double swing = 0.3 * std::sin(2.0 * std::numbers::pi * cycles + 0.3);
        plus[i] = 2.5 + swing;
        minus[i] = 2.5 - swing;
    }
    if (noise) {
        plus = with_noise(plus, 2e-3, *noise);
        minus = with_noise(minus, 2e-3, *noise);
    }
    return write_wave(name, time, {{"v(tankp)", plus}, {"v(tankn)", minus}});
}

Outcome slope(const std::string& stepped, const std::string& held, const std::string& from = "6e-9",
              const std::string& to = "15e-9")
{
    return measure({"slope", stepped, held, "v(tankp)-v(tankn)", "--from", from, "--to", to});
}

void test_slope_sign()
{
    // the held run on a 1 ps grid, the stepped runs on 0.9 ps, as two runs never share their time points
    auto held = write_tone("slope_held.dat", 1e-12, {});
    auto up = write_tone("slope_up.dat", 0.9e-12, {{2e-9, 5e6}});
    auto down = write_tone("slope_down.dat", 0.9e-12, {{2e-9, -5e6}});

    auto outcome = slope(up, held);
    expect(outcome, "slope of a step up by 5 MHz", "slope_hz", 5e6, 20e3);
    expect(outcome, "slope of a step up by 5 MHz, first half", "first_half_hz", 5e6, 40e3);
    expect(outcome, "slope of a step up by 5 MHz, second half", "second_half_hz", 5e6, 40e3);
    expect(outcome, "slope of a step up by 5 MHz, held frequency", "held_hz", 16e9, 1e5);
    expect(outcome, "slope of a step up by 5 MHz, no slips", "slips", 0, 0);

    outcome = slope(down, held);
    expect(outcome, "slope of a step down by 5 MHz", "slope_hz", -5e6, 20e3);

    outcome = slope(held, up);
    expect(outcome, "slope with the runs given the other way round", "slope_hz", -5e6, 20e3);
    expect(outcome, "slope with the runs given the other way round, held frequency", "held_hz", 16.005e9, 1e5);

    outcome = slope(held, held);
    expect(outcome, "slope of a run against itself", "slope_hz", 0.0, 1.0);
}

void test_slope_unequal()
{
    auto held = write_tone("slope_held.dat", 1e-12, {});
    auto small = write_tone("slope_small.dat", 0.9e-12, {{2e-9, 2e6}});
    auto large = write_tone("slope_large.dat", 0.9e-12, {{2e-9, 7e6}});
    expect(slope(small, held), "slope of a 2 MHz step", "slope_hz", 2e6, 20e3);
    expect(slope(large, held), "slope of a 7 MHz step", "slope_hz", 7e6, 20e3);

    // 3 MHz in the first half of the window and 5 MHz in the second, then the other order; the halves meet at 10.5 ns
    auto rising = write_tone("slope_rising.dat", 0.9e-12, {{2e-9, 3e6}, {10.5e-9, 2e6}});
    auto outcome = slope(rising, held);
    expect(outcome, "slope rising within the window, first half", "first_half_hz", 3e6, 40e3);
    expect(outcome, "slope rising within the window, second half", "second_half_hz", 5e6, 40e3);
    auto falling = write_tone("slope_falling.dat", 0.9e-12, {{2e-9, 5e6}, {10.5e-9, -2e6}});
    outcome = slope(falling, held);
    expect(outcome, "slope falling within the window, first half", "first_half_hz", 5e6, 40e3);
    expect(outcome, "slope falling within the window, second half", "second_half_hz", 3e6, 40e3);
}

void test_slope_noise()
{
    Noise noise(0x51de5eedULL);
    auto held = write_tone("slope_held_noise.dat", 1e-12, {}, &noise);
    auto up = write_tone("slope_up_noise.dat", 1e-12, {{2e-9, 4e6}}, &noise);
    auto outcome = slope(up, held);
    expect(outcome, "slope of a 4 MHz step with 2 mV noise", "slope_hz", 4e6, 0.2e6);
    expect(outcome, "slope of a 4 MHz step with 2 mV noise, no slips", "slips", 0, 0);
}

void test_slope_failures()
{
    auto held = write_tone("slope_held.dat", 1e-12, {});
    auto up = write_tone("slope_up.dat", 0.9e-12, {{2e-9, 5e6}});
    expect_failure(slope(case_file("no_such_file.dat"), held), "slope with a missing stepped file fails",
                   "cannot open");
    expect_failure(slope(up, case_file("no_such_file.dat")), "slope with a missing held file fails", "cannot open");
    expect_failure(slope(case_file("tone_garbled.dat"), held), "slope with a garbled line fails",
                   "line 6: field 3 ('2.4l3e+00') is not a finite number");
    expect_failure(slope(up, case_file("tone_short.dat"), "0", "1e-9"), "slope of a file with few crossings fails",
                   "at least 4 a half");
    expect_failure(slope(up, held, "6e-9", "6.4e-9"), "slope over a window with few crossings fails",
                   "at least 4 a half");
    expect_failure(slope(up, held, "6e-9", "17e-9"), "slope past the stepped run's end fails", "on both sides");
    expect_failure(measure({"slope", up, held, "v(tankp)-v(tankn)", "--from", "6e-9"}),
                   "slope without a window end fails", "--from and --to are required");
    expect_failure(measure({"slope", up, held, "v(tankp)", "--from", "6e-9", "--to", "15e-9"}),
                   "slope at a threshold the signal never crosses fails", "rising crossings");

    // a step of a quarter of the carrier cannot be unwrapped from one crossing to the next
    auto far = write_tone("slope_far.dat", 0.9e-12, {{2e-9, 5e9}});
    expect_failure(slope(far, held), "slope of runs a quarter cycle apart a period fails", "quarter cycle");
}

// malformed input

void test_input_failures()
{
    expect_failure(measure({"freq", case_file("no_such_file.dat"), "v(ref)", "--threshold", "0.6"}),
                   "missing file fails", "cannot open");
    expect_failure(measure({"freq", case_file("empty.dat"), "v(ref)", "--threshold", "0.6"}), "empty file fails",
                   "empty");
    expect_failure(measure({"freq", case_file("header_only.dat"), "v(ref)", "--threshold", "0.6"}),
                   "header without rows fails", "data rows");
    expect_failure(measure({"freq", case_file("clock.dat"), "v(clk)", "--threshold", "0.6"}),
                   "unknown vector fails", "no vector 'v(clk)'");
    expect_failure(measure({"freq", case_file("clock.dat"), "v(ref)-v(clk)"}), "unknown half of a pair fails",
                   "no vector");
    expect_failure(measure({"freq", case_file("garbled.dat"), "v(ref)", "--threshold", "0.6"}),
                   "garbled number fails", "line 12: field 2 ('1.2O0000000e+00') is not a finite number");
    expect_failure(measure({"freq", case_file("short_row.dat"), "v(ref)", "--threshold", "0.6"}),
                   "short row fails", "line 12: 2 fields");
    expect_failure(measure({"freq", case_file("time_backwards.dat"), "v(ref)", "--threshold", "0.6"}),
                   "time going back fails", "does not increase");

    const std::string header = "time v(ref)\n";
    auto path = write_text("repeated_time.dat", header + "0 0\n1e-9 1\n1e-9 0\n2e-9 1\n");
    expect_failure(measure({"freq", path, "v(ref)"}), "repeated time fails", "does not increase");
    path = write_text("nan.dat", header + "0 0\n1e-9 nan\n2e-9 1\n");
    expect_failure(measure({"freq", path, "v(ref)"}), "nan field fails", "not a finite number");
    path = write_text("long_row.dat", header + "0 0\n1e-9 1 2\n2e-9 1\n");
    expect_failure(measure({"freq", path, "v(ref)"}), "long row fails", "3 fields");
    path = write_text("no_header.dat", "0 0\n1e-9 1\n2e-9 0\n");
    expect_failure(measure({"freq", path, "v(ref)"}), "missing header fails", "wr_vecnames");
    path = write_text("twice.dat", "time v(a) time v(b)\n0 0 0 0\n1e-9 1 1e-9 1\n");
    expect_failure(measure({"freq", path, "v(a)"}), "repeated vector name fails", "wr_singlescale");

    expect_failure(measure({"jitter", case_file("clock.dat"), "v(ref)"}), "unknown command fails", "unknown command");
    expect_failure(measure({"freq", case_file("clock.dat"), "v(ref)", "--threshhold", "0.6"}),
                   "unknown option fails", "unknown option");
    expect_failure(measure({"freq", case_file("clock.dat"), "v(ref)", "--threshold"}), "option without value fails",
                   "needs a value");
    expect_failure(measure({"freq", case_file("clock.dat"), "v(ref)", "--threshold", "0.6V"}),
                   "non-numeric option fails", "not a number");
    expect_failure(measure({"freq", case_file("clock.dat")}), "missing signal fails", "expected 2 arguments");
    expect_failure(measure({"phase", case_file("clock.dat"), "v(ref)", "v(fb)", "--last", "0"}),
                   "zero --last fails", "positive whole number");
    expect_failure(measure({}), "no command fails", "usage");
}

}

int main(int argc, char** argv)
{
    if (argc > 1)
        cases_dir = argv[1];
    if (argc > 2)
        scratch_dir = argv[2];
    std::error_code error;
    std::filesystem::create_directories(scratch_dir, error);
    if (error) {
        std::printf("cannot create %s: %s\n0 passed, 1 failed\n", scratch_dir.c_str(), error.message().c_str());
        return 1;
    }

    test_frequency_sine();
    test_frequency_noisy_sine();
    test_frequency_clock_duty();
    test_frequency_hand_written();
    test_edges();
    test_extremes();
    test_phase_sign();
    test_phase_worst();
    test_phase_noise();
    test_phase_pairing();
    test_ratio();
    test_correction();
    test_power();
    test_slope_sign();
    test_slope_unequal();
    test_slope_noise();
    test_slope_failures();
    test_input_failures();

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
