#include "analysis.hpp"
#include "detector.hpp"
#include "filter.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "oscillator.hpp"
#include "parameters.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <memory>
#include <numbers>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace nakar::loop;

namespace {

constexpr double pi = std::numbers::pi;

std::string cases;
std::string scratch;
int passed = 0;
int failed = 0;

void check(const std::string& name, bool ok, const std::string& detail)
{
    std::printf("%s: %s (%s)\n", ok ? "pass" : "FAIL", name.c_str(), detail.c_str());
    (ok ? passed : failed)++;
}

std::string text(double value)
{
    char buffer[48];
    std::snprintf(buffer, sizeof buffer, "%.5g", value);
    return buffer;
}

std::string read(const std::string& path)
{
    std::ifstream file(path);
    std::ostringstream content;
    content << file.rdbuf();
    return content.str();
}

std::string write(const std::string& name, const std::string& content)
{
    const std::string path = scratch + "/" + name;
    std::ofstream(path) << content;
    return path;
}

bool fails_to_load(const std::string& path)
{
    try {
        Parameters::load(path);
    } catch (const ParameterError&) {
        return true;
    }
    return false;
}

Parameters typical()
{
    return Parameters::load(cases + "/typical.params");
}

// a flat pump without mismatch, a linear oscillator, no delays and a vanishing ripple capacitor
Parameters ideal(double icp, double kvco, double r, double c1)
{
    Parameters p = typical();
    for (int code = 0; code < icp_count; ++code) {
        p.pump_up_a[code].assign(p.pump_vctrl_v.size(), icp);
        p.pump_down_a[code].assign(p.pump_vctrl_v.size(), icp);
    }
    for (int band = 0; band < band_count; ++band)
        for (std::size_t i = 0; i < p.osc_vctrl_v.size(); ++i)
            p.osc_band_hz[band][i] = 16e9 + (band - 18) * -100e6 + kvco * (p.osc_vctrl_v[i] - 0.6);
    p.filter_r_ohm = r;
    p.filter_c1_f = c1;
    p.filter_c2_f = c1 * 1e-4;
    p.vctrl_load_f = 0;
    p.pfd_delay_s = 0;
    p.divider_delay_s = 0;
    p.pfd_overlap_s = 1e-12;
    return p;
}

// phase error after a reference step, fixed codes, from lock
std::vector<Edge> step_response(const Parameters& p, double step, int cycles)
{
    const auto lock = lock_point(p, 500e6);
    Loop loop(p, false);
    Codes codes;
    codes.oscillator = {lock.band, p.tail_reference_code, Tail::i3};
    codes.icp = p.icp_code[lock.band];
    loop.set_codes(codes);
    loop.set_filter(lock.vctrl, lock.vctrl);
    loop.align_feedback();
    loop.run_for(20.5e-9);
    loop.advance_reference(step);
    loop.recording = true;
    loop.run_for(cycles * 2e-9);
    return loop.paired_edges();
}

void test_second_order_step()
{
    // zeta 0.7 at fn 0.5 MHz: wn^2 = Icp Kvco / (N C1), 2 zeta wn = wn^2 R C1
    const double icp = 100e-6, kvco = 500e6, n = 32;
    const double wn = 2 * pi * 0.5e6;
    const double c1 = icp * kvco / (n * wn * wn);
    const double zeta = 0.7;
    const double r = 2 * zeta / (wn * c1);
    const double step = 50e-12;
    const auto edges = step_response(ideal(icp, kvco, r, c1), step, 2000);

    const auto closed = [&](double t, double scale) {
        const double w = wn * std::sqrt(scale);
        const double z = zeta * std::sqrt(scale);
        const double wd = w * std::sqrt(1 - z * z);
        return step * std::exp(-z * w * t) * (std::cos(wd * t) - z * w / wd * std::sin(wd * t));
    };
    double worst = 0, worst_doubled = 0;
    for (const auto& edge : edges) {
        const double t = edge.reference - edges.front().reference;
        worst = std::max(worst, std::fabs(edge.error - closed(t, 1)));
        worst_doubled = std::max(worst_doubled, std::fabs(edge.error - closed(t, 2)));
    }
    check("second-order step response against its closed form", edges.size() > 1900 && worst < 0.03 * step,
          "largest difference " + text(100 * worst / step) + " % of the step over " + std::to_string(edges.size()) +
              " cycles");
    check("the same comparison with the pump current doubled is rejected", worst_doubled > 0.1 * step,
          text(100 * worst_doubled / step) + " % of the step");
}

void test_crossover_closed_form()
{
    const double icp = 400e-6, kvco = 534e6, r = 4.36e3, c1 = 36.5e-12;
    LoopPoint point{icp, kvco, r, c1, c1 * 1e-6, 32, 500e6, 0};
    const double k = icp * kvco / (32 * c1);
    const double a = k * k * r * r * c1 * c1;
    const double wc = std::sqrt((a + std::sqrt(a * a + 4 * k * k)) / 2);
    const double margin = std::atan(wc * r * c1) * 180 / pi;
    const auto figures = loop_figures(point);
    const double fc = wc / (2 * pi);
    check("crossover of a type-2 loop against its closed form",
          std::fabs(figures.crossover_hz / fc - 1) < 0.002 && std::fabs(figures.phase_margin_deg - margin) < 0.1,
          text(figures.crossover_hz / 1e6) + " MHz and " + text(figures.phase_margin_deg) + " deg, closed form " +
              text(fc / 1e6) + " MHz and " + text(margin) + " deg");

    point.delay_s = 1.5e-9;
    const auto delayed = loop_figures(point);
    const double lost = 360 * delayed.crossover_hz * 1.5e-9;
    check("a 1.5 ns loop delay costs 360 fc Td degrees",
          std::fabs(figures.phase_margin_deg - delayed.phase_margin_deg - lost) < 0.05,
          text(figures.phase_margin_deg - delayed.phase_margin_deg) + " deg lost, " + text(lost) + " expected");

    point.delay_s = 0;
    point.icp_a = 2 * icp;
    const auto doubled = loop_figures(point);
    check("doubling the pump current moves the crossover", doubled.crossover_hz > 1.5 * figures.crossover_hz,
          text(doubled.crossover_hz / 1e6) + " MHz");
}

void test_wrong_sign()
{
    Parameters p = typical();
    for (auto& band : p.osc_band_hz)
        std::swap(band.front(), band.back());
    bool flagged = false;
    std::string message;
    try {
        const auto lock = lock_point(p, 500e6);
        loop_figures(operating_point(p, lock.band, lock.vctrl, 500e6));
    } catch (const std::domain_error& error) {
        flagged = true;
        message = error.what();
    }
    check("a reversed oscillator gain is flagged by the analysis", flagged, message);

    const auto edges = step_response(p, 10e-12, 500);
    const double last = edges.empty() ? 0 : std::fabs(edges.back().error);
    check("a reversed oscillator gain does not lock", edges.size() < 450 || last > 100e-12,
          std::to_string(edges.size()) + " paired edges, last error " + text(last * 1e12) + " ps");

    Parameters pump = typical();
    for (int code = 0; code < icp_count; ++code)
        for (auto& current : pump.pump_up_a[code])
            current = -current;
    for (int code = 0; code < icp_count; ++code)
        for (auto& current : pump.pump_down_a[code])
            current = -current;
    flagged = false;
    try {
        const auto lock = lock_point(pump, 500e6);
        loop_figures(operating_point(pump, lock.band, lock.vctrl, 500e6));
    } catch (const std::domain_error& error) {
        flagged = true;
        message = error.what();
    }
    check("a reversed pump is flagged by the analysis", flagged, message);

    const auto pump_edges = step_response(pump, 10e-12, 500);
    const double pump_last = pump_edges.empty() ? 0 : std::fabs(pump_edges.back().error);
    check("a reversed pump does not lock", pump_edges.size() < 450 || pump_last > 100e-12,
          std::to_string(pump_edges.size()) + " paired edges, last error " + text(pump_last * 1e12) + " ps");

    const auto good = step_response(typical(), 10e-12, 500);
    const double good_last = good.empty() ? 1 : std::fabs(good.back().error);
    check("the typical loop locks after the same step", good.size() >= 499 && good_last < 3e-12,
          "last error " + text(good_last * 1e12) + " ps");
}

void test_parameter_files()
{
    const std::string base = read(cases + "/typical.params");
    check("the typical file loads", !fails_to_load(cases + "/typical.params"), "typical.params");
    check("a missing file fails", fails_to_load(scratch + "/no_such.params"), "no_such.params");
    check("a garbled line fails", fails_to_load(cases + "/garbled.params"), "garbled.params");

    std::istringstream lines(base);
    std::string line, dropped, doubled, extra, short_list, word;
    bool removed = false;
    while (std::getline(lines, line)) {
        if (!removed && line.rfind("filter_r_ohm", 0) == 0) {
            removed = true;
        } else {
            dropped += line + "\n";
        }
        doubled += line + "\n";
        if (line.rfind("hold_v", 0) == 0)
            doubled += line + "\n";
        short_list += (line.rfind("osc_vctrl_v", 0) == 0 ? std::string("osc_vctrl_v = 0.35 0.6") : line) + "\n";
    }
    extra = base + "filter_r2_ohm = 1000\n";
    check("a missing key fails", fails_to_load(write("missing.params", dropped)), "filter_r_ohm left out");
    check("a key given twice fails", fails_to_load(write("twice.params", doubled)), "hold_v twice");
    check("an unknown key fails", fails_to_load(write("unknown.params", extra)), "filter_r2_ohm");
    check("a list of the wrong length fails", fails_to_load(write("short.params", short_list)),
          "two control voltages for three frequencies");
    check("a number with trailing text fails",
          fails_to_load(write("trailing.params", base + "ldo_start_s = 4.0e-6us\n")), "4.0e-6us");

    bool table_failed = false;
    try {
        PhaseNoiseTable::load(write("garbled_noise.txt", "offset_hz tank\n1e4 -80\n1e5 minus\n"));
    } catch (const ParameterError&) {
        table_failed = true;
    }
    check("a garbled phase-noise table fails", table_failed, "a word among the numbers");
}

// the closed form against fourth-order Runge-Kutta at 0.1 ps
void test_filter_exact()
{
    const double r = 4.36e3, c1 = 36.5e-12, c2 = 1.62e-12, current = 400e-6, span = 10e-9;
    Filter filter(r, c1, c2);
    filter.set(0.6, 0.5);
    filter.advance(current, span);

    double v2 = 0.6, v1 = 0.5;
    const int steps = 100000;
    const double h = span / steps;
    const auto slope = [&](double a, double b, double& da, double& db) {
        const double through = (a - b) / r;
        da = (current - through) / c2;
        db = through / c1;
    };
    for (int i = 0; i < steps; ++i) {
        double k1a, k1b, k2a, k2b, k3a, k3b, k4a, k4b;
        slope(v2, v1, k1a, k1b);
        slope(v2 + h / 2 * k1a, v1 + h / 2 * k1b, k2a, k2b);
        slope(v2 + h / 2 * k2a, v1 + h / 2 * k2b, k3a, k3b);
        slope(v2 + h * k3a, v1 + h * k3b, k4a, k4b);
        v2 += h / 6 * (k1a + 2 * k2a + 2 * k3a + k4a);
        v1 += h / 6 * (k1b + 2 * k2b + 2 * k3b + k4b);
    }
    const double error = std::max(std::fabs(filter.vctrl() - v2), std::fabs(filter.v_c1() - v1));
    check("exact filter update against a fine-step integration", error < 1e-6,
          "vctrl " + text(filter.vctrl()) + " V against " + text(v2) + " V, C1 " + text(filter.v_c1()) +
              " V against " + text(v1) + " V");

    Filter doubled(r, c1, c2);
    doubled.set(0.6, 0.5);
    doubled.advance(2 * current, span);
    check("the same comparison with the current doubled is rejected", std::fabs(doubled.vctrl() - v2) > 1e-3,
          text(doubled.vctrl()) + " V");
}

void test_detector()
{
    Detector detector(50e-12, 300e-12);
    detector.reference_edge(0);
    detector.feedback_edge(100e-12);
    std::vector<std::pair<double, int>> trace;
    while (detector.next_event() < 1e-9) {
        const double t = detector.next_event();
        detector.act(t);
        trace.push_back({t, (detector.up() ? 1 : 0) + (detector.down() ? 2 : 0)});
    }
    const bool ok = trace.size() == 3 && std::fabs(trace[0].first - 50e-12) < 1e-15 && trace[0].second == 1 &&
                    std::fabs(trace[1].first - 150e-12) < 1e-15 && trace[1].second == 3 &&
                    std::fabs(trace[2].first - 450e-12) < 1e-15 && trace[2].second == 0;
    check("detector: up leads by the phase difference, both reset one overlap after down", ok,
          std::to_string(trace.size()) + " transitions");

    Detector late(50e-12, 300e-12);
    late.feedback_edge(0);
    late.reference_edge(100e-12);
    late.act(late.next_event());
    check("detector: a leading feedback edge sets down first", late.down() && !late.up(), "fb before ref");
}

void test_jitter_integral()
{
    std::vector<double> offset, flat;
    for (int i = 0; i <= 200; ++i) {
        offset.push_back(1e4 * std::pow(10.0, i / 50.0));
        flat.push_back(1e-12);
    }
    const double expected = std::sqrt(1e-12 * (1e8 - 1e4)) / (2 * pi * 16e9);
    const double got = integrated_jitter(offset, flat, 16e9);
    check("integrated jitter of a flat spectrum", std::fabs(got / expected - 1) < 0.005,
          text(got * 1e15) + " fs against " + text(expected * 1e15) + " fs");
}

void test_cold_start()
{
    const Parameters p = typical();
    for (double reference : {487.5e6, 512.5e6}) {
        Loop loop(p, true);
        loop.conditions.reference_hz = reference;
        loop.logic().set_rst_n(false);
        loop.run_for(100e-9);
        loop.logic().set_rst_n(true);
        double locked = -1;
        while (loop.time() < 60e-6 && locked < 0) {
            loop.run_for(10e-9);
            if (loop.controls().lock)
                locked = loop.time();
        }
        const double target = p.ratio * reference;
        const bool near = std::fabs(loop.frequency() / target - 1) < 1e-4;
        const int trim = loop.controls().cs;
        check("cold start at " + text(reference / 1e6) + " MHz locks, with the trim at the zero of f(I2) - f(I1)",
              locked > 0 && near && (trim == 21 || trim == 22) && !loop.controls().cal_fail,
              "lock at " + text(locked * 1e6) + " us, band " + std::to_string(loop.controls().band) + ", C_S code " +
                  std::to_string(trim) + ", vctrl " + text(loop.vctrl()) + " V");
    }
}


// the file's table: zero at code 21 at 0.35 V and at 22 at 0.85 V, 0.96 MHz per code
void test_step_table()
{
    const Parameters p = Parameters::load(cases + "/step_table.params");
    const Oscillator oscillator(p);
    const struct {
        double code, vctrl, expected;
    } points[] = {{21, 0.35, 0}, {21, 0.85, -0.96e6}, {21, 0.6, -0.48e6}, {20, 0.35, -0.96e6},
                  {22, 0.85, 0}, {19.5, 0.475, -1.68e6}, {23, 0.6, 1.44e6}};
    for (const auto& point : points) {
        const double got = oscillator.tail_step(point.code, point.vctrl);
        check("step table at code " + text(point.code) + " and " + text(point.vctrl) + " V",
              std::fabs(got - point.expected) < 1e3, text(got / 1e6) + " MHz, " + text(point.expected / 1e6) +
                                                         " MHz expected");
    }

    // held at the end codes, so the sign outside the read codes is that of the nearest end
    check("below the table's codes the step keeps the lowest code's value",
          std::fabs(oscillator.tail_step(5, 0.35) + 1.92e6) < 1e3 && std::fabs(oscillator.tail_step(0, 0.85) + 2.88e6) < 1e3,
          text(oscillator.tail_step(5, 0.35) / 1e6) + " and " + text(oscillator.tail_step(0, 0.85) / 1e6) + " MHz");
    check("above the table's codes the step keeps the highest code's value",
          std::fabs(oscillator.tail_step(31, 0.6) - 1.44e6) < 1e3, text(oscillator.tail_step(31, 0.6) / 1e6) + " MHz");

    const OscillatorCodes i1{18, 20, Tail::i1}, i2{18, 20, Tail::i2};
    const double step = oscillator.frequency(i2, 0.5) - oscillator.frequency(i1, 0.5);
    check("f(I2) is f(I1) plus the table's step", std::fabs(step - oscillator.tail_step(20, 0.5)) < 1,
          text(step / 1e6) + " MHz");

    check("past the table's control voltages the step keeps the end row's value",
          std::fabs(oscillator.tail_step(21, 0.2) - 0) < 1e3 && std::fabs(oscillator.tail_step(21, 1.0) + 0.96e6) < 1e3,
          text(oscillator.tail_step(21, 0.2) / 1e6) + " and " + text(oscillator.tail_step(21, 1.0) / 1e6) + " MHz");

    for (double vctrl : {0.3499, 0.86, -1.0}) {
        bool failed = false;
        std::string message;
        try {
            oscillator.require_step_table(vctrl);
        } catch (const std::domain_error& error) {
            failed = true;
            message = error.what();
        }
        check("a trim decision at " + text(vctrl) + " V outside the table fails", failed, message);
    }
    bool inside = true;
    try {
        oscillator.require_step_table(0.35);
        oscillator.require_step_table(0.85);
        Oscillator(typical()).require_step_table(0.1);
    } catch (const std::domain_error&) {
        inside = false;
    }
    check("a trim decision at the table's ends, or without a table, passes", inside, "0.35, 0.85 V, and 0.1 V");
}

std::string replaced(const std::string& base, const std::string& key, const std::string& line)
{
    std::istringstream lines(base);
    std::string out, current;
    while (std::getline(lines, current))
        out += (current.rfind(key + " ", 0) == 0 ? line : current) + "\n";
    return out;
}

void test_step_table_files()
{
    const std::string base = read(cases + "/step_table.params");
    const auto i2 = read(cases + "/typical.params");
    std::string i2_line;
    std::istringstream lines(i2);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind("tail_i2_hz", 0) == 0)
            i2_line = line;
    const std::vector<std::pair<std::string, std::string>> cases_ = {
        {"both the step table and tail_i2_hz", base + i2_line + "\n"},
        {"a step row missing", replaced(base, "tail_step_hz_1", "")},
        {"a step row of the wrong length", replaced(base, "tail_step_hz_0", "tail_step_hz_0 = -1.92e6 0")},
        {"a third step row for two control voltages", base + "tail_step_hz_2 = 1 2 3\n"},
        {"codes that do not rise", replaced(base, "tail_step_codes", "tail_step_codes = 21 19 23")},
        {"a code outside the bank", replaced(base, "tail_step_codes", "tail_step_codes = 19 21 32")},
        {"one control voltage", replaced(base, "tail_step_vctrl_v", "tail_step_vctrl_v = 0.35")},
        {"a word in a step row", replaced(base, "tail_step_hz_1", "tail_step_hz_1 = -2.88e6 minus 0.96e6")},
        {"a step table without tail_i2_hz or its control voltages",
         replaced(base, "tail_step_vctrl_v", "")},
    };
    check("the step table file loads", !fails_to_load(cases + "/step_table.params"), "step_table.params");
    int index = 0;
    for (const auto& [name, content] : cases_)
        check(name + " fails", fails_to_load(write("step_" + std::to_string(index++) + ".params", content)), name);
}

// the binary's cold mode on a step table of one sign: the loop still locks, with the calibration failure flagged
// at every reference, and no cold-start figure
void test_cold_mode_without_trim()
{
    // a regulator within its allowance, so that only the trim decides whether cold_lock_us is printed
    const std::string base = replaced(read(cases + "/step_table.params"), "ldo_start_s", "ldo_start_s = 2.0e-6");
    std::string one_sign = replaced(base, "tail_step_hz_0", "tail_step_hz_0 = 2e6 3e6 4e6");
    one_sign = replaced(one_sign, "tail_step_hz_1", "tail_step_hz_1 = 2e6 3e6 4e6");
    const std::string path = write("one_sign.params", one_sign);
    const std::string command = "build/bin/nakar_model cold " + path + " 2>&1";
    std::unique_ptr<FILE, int (*)(FILE*)> pipe(popen(command.c_str(), "r"), pclose);
    std::string output;
    char buffer[256];
    while (pipe && std::fgets(buffer, sizeof buffer, pipe.get()))
        output += buffer;
    const bool counted = output.find("\ncal_failures = 3\n") != std::string::npos;
    check("cold mode on a one-sign step table counts three calibration failures", counted,
          counted ? "cal_failures = 3" : "output:\n" + output);
    check("and prints no cold_lock_us, with the reason", output.find("cold_lock_us =") == std::string::npos &&
                                                              output.find("# cold_lock_us is not printed") != std::string::npos,
          "");

    const std::string good = write("good_steps.params", base);
    const std::string good_command = "build/bin/nakar_model cold " + good + " 2>&1";
    std::unique_ptr<FILE, int (*)(FILE*)> good_pipe(popen(good_command.c_str(), "r"), pclose);
    std::string good_output;
    while (good_pipe && std::fgets(buffer, sizeof buffer, good_pipe.get()))
        good_output += buffer;
    const bool trimmed = good_output.find("cold_trim_500 = 21\n") != std::string::npos ||
                         good_output.find("cold_trim_500 = 22\n") != std::string::npos;
    const bool locked = good_output.find("\ncal_failures = 0\n") != std::string::npos &&
                        good_output.find("\ncold_lock_us = ") != std::string::npos && trimmed;
    check("cold mode on the step table trims to its zero and prints cold_lock_us", locked,
          locked ? "C_S code 21 or 22 at 500 MHz" : "output:\n" + good_output);
}

}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: test_model CASES SCRATCH\n");
        return 2;
    }
    cases = argv[1];
    scratch = argv[2];
    std::filesystem::create_directories(scratch);

    const std::vector<std::function<void()>> tests = {
        test_second_order_step, test_crossover_closed_form, test_wrong_sign, test_parameter_files,
        test_filter_exact,      test_detector,              test_jitter_integral, test_cold_start,
        test_step_table,        test_step_table_files,      test_cold_mode_without_trim};
    for (const auto& test : tests) {
        try {
            test();
        } catch (const std::exception& error) {
            check("test stopped", false, error.what());
        }
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
