#include "analysis.hpp"
#include "logic.hpp"
#include "oscillator.hpp"
#include "loop.hpp"
#include "parameters.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

using namespace nakar::loop;

namespace {

const char* const usage_text =
    "usage: nakar_model MODE PARAMS [--key value ...]\n"
    "  loop PARAMS [--reference-hz F]\n"
    "  cold PARAMS [--cmp-noise-v V] [--seed N] [--timeout-us T] [--trace FILE]\n"
    "  jitter PARAMS --phase-noise FILE [--table FILE] [--reference-hz F]\n"
    "  step PARAMS --phase-step-s S --cycles N --out FILE [--band B] [--reference-hz F] [--settle-cycles N]\n";

// the regulator and bias share of the cold-start budget
constexpr double regulator_allowance_s = 3e-6;
constexpr double reset_s = 100e-9;
constexpr double jitter_from_hz = 10e3;
constexpr double jitter_to_hz = 100e6;

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

class Options {
public:
    Options(const std::vector<std::string>& args, std::size_t first, const std::vector<std::string>& known)
    {
        for (std::size_t i = first; i < args.size(); i += 2) {
            const std::string& key = args[i];
            if (key.rfind("--", 0) != 0 || i + 1 >= args.size())
                throw UsageError("expected --key value, got '" + key + "'");
            const std::string name = key.substr(2);
            if (std::find(known.begin(), known.end(), name) == known.end())
                throw UsageError("unknown option " + key);
            if (!values_.emplace(name, args[i + 1]).second)
                throw UsageError("option " + key + " given twice");
        }
    }

    std::optional<std::string> text(const std::string& name) const
    {
        const auto found = values_.find(name);
        if (found == values_.end())
            return std::nullopt;
        return found->second;
    }

    std::string required(const std::string& name) const
    {
        const auto value = text(name);
        if (!value)
            throw UsageError("option --" + name + " is required");
        return *value;
    }

    double number(const std::string& name, double fallback) const
    {
        const auto value = text(name);
        return value ? parse(name, *value) : fallback;
    }

    double required_number(const std::string& name) const { return parse(name, required(name)); }

private:
    static double parse(const std::string& name, const std::string& value)
    {
        char* end = nullptr;
        const double result = std::strtod(value.c_str(), &end);
        if (value.empty() || end != value.c_str() + value.size() || !std::isfinite(result))
            throw UsageError("--" + name + " '" + value + "' is not a number");
        return result;
    }

    std::map<std::string, std::string> values_;
};

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

int loop_mode(const Parameters& p, const Options& options)
{
    const double reference = options.number("reference-hz", 500e6);
    const auto lock = lock_point(p, reference);
    const auto point = operating_point(p, lock.band, lock.vctrl, reference);
    const auto figures = loop_figures(point);
    std::printf("# band %d locks at vctrl %.4f V, Kvco %.1f MHz/V, Icp %.1f uA (code %d), loop delay %.3f ns\n",
                lock.band, lock.vctrl, point.kvco_hz_per_v / 1e6, point.icp_a * 1e6, p.icp_code[lock.band],
                point.delay_s * 1e9);
    print("bandwidth_mhz", figures.crossover_hz / 1e6);
    print("phase_margin_deg", figures.phase_margin_deg);
    print("peaking_db", figures.peaking_db);
    print("lock_band", lock.band);
    print("lock_vctrl_v", lock.vctrl);
    print("kvco_mhz_per_v", point.kvco_hz_per_v / 1e6);
    print("icp_ua", point.icp_a * 1e6);

    // every band where it would carry the carrier, held between the re-centring thresholds, because the logic
    // moves to the next band when vctrl settles outside them
    const Oscillator oscillator(p);
    double worst_margin = 1e9;
    for (int band = 0; band < band_count; ++band) {
        double vctrl;
        OscillatorCodes codes{band, p.tail_reference_code, Tail::i3};
        if (!oscillator.solve_vctrl(codes, p.ratio * reference, vctrl))
            vctrl = oscillator.frequency(codes, p.hold_v) > p.ratio * reference ? p.cmp_threshold_low_v
                                                                                : p.cmp_threshold_high_v;
        vctrl = std::clamp(vctrl, p.cmp_threshold_low_v, p.cmp_threshold_high_v);
        const auto band_figures = loop_figures(operating_point(p, band, vctrl, reference));
        worst_margin = std::min(worst_margin, band_figures.phase_margin_deg);
        print("crossover_band_" + std::to_string(band) + "_mhz", band_figures.crossover_hz / 1e6);
    }
    print("phase_margin_worst_band_deg", worst_margin);
    return 0;
}

struct ColdStart {
    double lock_s = -1;
    double bias_wait_s = -1;
    bool cal_fail = false;
    int band = -1;
    int trim = -1;
    double vctrl = 0;
    double kvco_hz_per_v = 0;
};

ColdStart cold_start(const Parameters& p, double reference, const Options& options, std::ostream* trace = nullptr)
{
    Loop loop(p, true);
    loop.conditions.reference_hz = reference;
    loop.conditions.cmp_noise_v = options.number("cmp-noise-v", 0);
    loop.conditions.seed = static_cast<unsigned>(options.number("seed", 1));
    const double timeout = options.number("timeout-us", 100) * 1e-6;

    loop.logic().set_rst_n(false);
    loop.run_for(reset_s);
    loop.logic().set_rst_n(true);
    loop.logic().eval();

    ColdStart result;
    const double step = 10e-9;
    if (trace)
        *trace << "time_s vctrl_v frequency_hz band cs tsel lock\n";
    while (loop.time() < reset_s + timeout) {
        loop.run_for(step);
        const Controls controls = loop.controls();
        if (trace) {
            char line[128];
            std::snprintf(line, sizeof line, "%.4e %.6f %.6e %d %d %d %d\n", loop.time() - reset_s, loop.vctrl(),
                          loop.frequency(), controls.band, controls.cs, controls.tsel, controls.lock ? 1 : 0);
            *trace << line;
        }
        if (result.bias_wait_s < 0 && !controls.tail_pre)
            result.bias_wait_s = loop.time() - reset_s;
        if (controls.lock) {
            result.lock_s = loop.time() - reset_s;
            result.cal_fail = controls.cal_fail;
            result.band = controls.band;
            result.trim = controls.cs;
            result.vctrl = loop.vctrl();
            result.kvco_hz_per_v = Oscillator(p).gain({controls.band, controls.cs, Tail::i3}, result.vctrl);
            break;
        }
    }
    return result;
}

int cold_mode(const Parameters& p, const Options& options)
{
    double worst = 0;
    bool ok = true;
    int cal_failures = 0;
    const std::vector<std::pair<std::string, double>> references = {
        {"487_5", 487.5e6}, {"500", 500e6}, {"512_5", 512.5e6}};
    double excess = 0;
    std::ofstream trace;
    if (const auto path = options.text("trace")) {
        trace.open(*path);
        if (!trace)
            throw std::runtime_error("cannot write " + *path);
    }
    for (const auto& [label, reference] : references) {
        // the trace follows the nominal reference
        const bool traced = trace.is_open() && reference == 500e6;
        const auto result = cold_start(p, reference, options, traced ? &trace : nullptr);
        if (traced && !trace)
            throw std::runtime_error("cannot write " + *options.text("trace"));
        if (result.lock_s < 0) {
            std::fprintf(stderr, "nakar_model cold: no lock at %s MHz within the time-out\n", label.c_str());
            ok = false;
            continue;
        }
        std::printf("# %s MHz: lock at %.3f us in band %d, C_S code %d, bias wait %.3f us%s\n", label.c_str(),
                    result.lock_s * 1e6, result.band, result.trim, result.bias_wait_s * 1e6,
                    result.cal_fail ? ", calibration failure flagged" : "");
        if (result.cal_fail)
            ++cal_failures;
        else
            print("cold_lock_" + label + "_us", result.lock_s * 1e6);
        print("cal_fail_" + label, result.cal_fail ? 1 : 0);
        print("cold_band_" + label, result.band);
        print("cold_trim_" + label, result.trim);
        print("cold_vctrl_" + label + "_v", result.vctrl);
        print("cold_kvco_" + label + "_mhz_per_v", result.kvco_hz_per_v / 1e6);
        worst = std::max(worst, result.lock_s);
        if (result.bias_wait_s >= 0)
            excess = std::max(excess, p.ldo_start_s - result.bias_wait_s);
    }
    print("ldo_start_us", p.ldo_start_s * 1e6);
    if (!ok)
        return 1;
    print("cal_failures", cal_failures);
    if (p.ldo_start_s > regulator_allowance_s) {
        std::fprintf(stderr, "nakar_model cold: the regulator starts in %.3f us, above the %.1f us allowed\n",
                     p.ldo_start_s * 1e6, regulator_allowance_s * 1e6);
        return 3;
    }
    // the row is a cold start with a working trim, so a lock after a failed calibration is not one
    if (cal_failures > 0) {
        std::printf("# cold_lock_us is not printed: the calibration failed at %d of %zu references\n", cal_failures,
                    references.size());
        return 0;
    }
    print("cold_lock_us", (worst + std::max(excess, 0.0)) * 1e6);
    return 0;
}

int jitter_mode(const Parameters& p, const Options& options)
{
    const double reference = options.number("reference-hz", 500e6);
    const auto table = PhaseNoiseTable::load(options.required("phase-noise"));
    const auto lock = lock_point(p, reference);
    const auto point = operating_point(p, lock.band, lock.vctrl, reference);
    const NoiseInputs inputs{p.noise_offset_hz,
                             p.pump_noise_a2_per_hz,
                             p.pfd_overlap_s * reference,
                             p.temperature_k,
                             p.reference_source_dbc_per_hz,
                             p.reference_jitter_s2_per_hz,
                             p.divider_jitter_s2_per_hz};
    const auto budget = noise_budget(point, inputs, table, jitter_from_hz, jitter_to_hz, 50);
    const double carrier = p.ratio * reference;

    std::vector<double> total(budget.offset_hz.size(), 0.0);
    for (const auto& source : budget.sources) {
        for (std::size_t i = 0; i < total.size(); ++i)
            total[i] += source.output[i];
        print("jitter_" + source.name + "_ps", integrated_jitter(budget.offset_hz, source.output, carrier) * 1e12);
    }
    print("jitter_rms_ps", integrated_jitter(budget.offset_hz, total, carrier) * 1e12);

    if (const auto path = options.text("table")) {
        std::ofstream out(*path);
        if (!out)
            throw std::runtime_error("cannot write " + *path);
        out << "offset_hz";
        for (const auto& source : budget.sources)
            out << ' ' << source.name;
        out << " total\n";
        for (std::size_t i = 0; i < total.size(); ++i) {
            char line[64];
            std::snprintf(line, sizeof line, "%.6e", budget.offset_hz[i]);
            out << line;
            for (const auto& source : budget.sources) {
                std::snprintf(line, sizeof line, " %.3f", 10 * std::log10(source.output[i] / 2 + 1e-300));
                out << line;
            }
            std::snprintf(line, sizeof line, " %.3f\n", 10 * std::log10(total[i] / 2 + 1e-300));
            out << line;
        }
        if (!out)
            throw std::runtime_error("cannot write " + *path);
    }
    return 0;
}

// In lock at the band's control voltage, the reference edges then move earlier by the step, so that the first
// feedback edge after it lags by the step.
int step_mode(const Parameters& p, const Options& options)
{
    const double reference = options.number("reference-hz", 500e6);
    const double step = options.required_number("phase-step-s");
    const double cycles = options.required_number("cycles");
    const double settle = options.number("settle-cycles", 2000);
    if (cycles < 1 || cycles != std::floor(cycles) || settle < 0 || settle != std::floor(settle))
        throw UsageError("--cycles and --settle-cycles must be whole numbers, --cycles at least 1");
    const std::string path = options.required("out");

    auto lock = lock_point(p, reference);
    if (const auto band = options.text("band")) {
        lock.band = static_cast<int>(options.required_number("band"));
        if (lock.band < 0 || lock.band >= band_count)
            throw UsageError("--band must lie from 0 to 31");
        OscillatorCodes codes{lock.band, p.tail_reference_code, Tail::i3};
        if (!Oscillator(p).solve_vctrl(codes, p.ratio * reference, lock.vctrl))
            throw std::domain_error("band " + *band + " cannot reach the carrier");
    }

    Loop loop(p, false);
    loop.conditions.reference_hz = reference;
    Codes codes;
    codes.oscillator = {lock.band, p.tail_reference_code, Tail::i3};
    codes.icp = p.icp_code[lock.band];
    codes.pfd_enable = true;
    loop.set_codes(codes);
    loop.set_filter(lock.vctrl, lock.vctrl);
    loop.align_feedback();

    const double period = 1 / reference;
    loop.run_for((settle + 0.5) * period);
    const double static_error = loop.phase_error();
    loop.advance_reference(step);
    loop.recording = true;
    const double start = loop.time();
    loop.run_for(cycles * period);

    const auto edges = loop.paired_edges();
    if (edges.size() + 1 < cycles)
        throw std::runtime_error("only " + std::to_string(edges.size()) + " reference edges found a feedback edge");
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write " + path);
    out << "# cycle time_s error_s, feedback minus reference\n";
    for (std::size_t k = 0; k < edges.size(); ++k) {
        char line[96];
        std::snprintf(line, sizeof line, "%zu %.9e %.6e\n", k, edges[k].reference - start, edges[k].error);
        out << line;
    }
    if (!out)
        throw std::runtime_error("cannot write " + path);
    print("step_band", lock.band);
    print("step_vctrl_v", lock.vctrl);
    print("static_error_ps", static_error * 1e12);
    print("step_cycles", static_cast<double>(edges.size()));
    return 0;
}

}

int main(int argc, char** argv)
{
    const std::vector<std::string> args(argv + 1, argv + argc);
    try {
        if (args.size() < 2) {
            std::fputs(usage_text, stderr);
            return 2;
        }
        const std::string& mode = args[0];
        std::vector<std::string> known;
        if (mode == "loop")
            known = {"reference-hz"};
        else if (mode == "cold")
            known = {"cmp-noise-v", "seed", "timeout-us", "trace"};
        else if (mode == "jitter")
            known = {"phase-noise", "table", "reference-hz"};
        else if (mode == "step")
            known = {"phase-step-s", "cycles", "out", "band", "reference-hz", "settle-cycles"};
        else
            throw UsageError("unknown mode '" + mode + "'");
        const Options options(args, 2, known);
        const Parameters p = Parameters::load(args[1]);
        if (mode == "loop")
            return loop_mode(p, options);
        if (mode == "cold")
            return cold_mode(p, options);
        if (mode == "jitter")
            return jitter_mode(p, options);
        return step_mode(p, options);
    } catch (const UsageError& error) {
        std::fprintf(stderr, "nakar_model: %s\n%s", error.what(), usage_text);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "nakar_model: %s\n", error.what());
        return 1;
    }
}
