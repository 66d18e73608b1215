#include "interpolate.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "parameters.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <exception>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace nakar::loop;

namespace {

constexpr double reset_s = 100e-9;
constexpr double cold_limit_s = 40e-6;
constexpr double timeout_s = 100e-6;
constexpr double sample_s = 20e-9;
constexpr double bias_wait_s = 3e-6;

// 13 clk cycles after a change of tsel, seen at 20 ns samples
constexpr double precharge_least_s = 90e-9;
constexpr double precharge_most_s = 140e-9;

// re-centring thresholds, with room for the settling after the last window test
constexpr double centre_low_v = 0.45 - 0.01;
constexpr double centre_high_v = 0.75 + 0.01;

// one-LSB signal of the trim on vctrl, and the comparator error allowed against it
constexpr double lsb_signal_v = 1.8e-3;
constexpr double cmp_budget_v = lsb_signal_v / 4;

constexpr int lock_state = 19;
constexpr int window_cycles = 256;
constexpr int acquire_cycles = 100;

// registers
constexpr int reg_state = 0x00;
constexpr int reg_flags = 0x01;
constexpr int reg_trim_result = 0x04;
constexpr int reg_retries = 0x05;
constexpr int reg_relocks = 0x07;
constexpr int reg_cs_offset = 0x14;
constexpr int reg_override = 0x20;
constexpr int reg_band_manual = 0x21;
constexpr int reg_cs_manual = 0x22;
constexpr int reg_tsel_manual = 0x23;
constexpr int reg_icp_manual = 0x24;

constexpr int flag_lock = 0x01;
constexpr int flag_cal_fail = 0x02;
constexpr int flag_recentre = 0x04;
constexpr int flag_sign = 0x08;
constexpr int flag_lost_lock = 0x40;
constexpr int flag_trimmed = 0x80;

constexpr double nan = std::numeric_limits<double>::quiet_NaN();

// code where f(I2) - f(I1) of the tail tables changes sign, NaN if it never does
double trim_zero(const Parameters& p)
{
    const std::vector<double> codes(p.tail_codes.begin(), p.tail_codes.end());
    auto difference = [&](double code) {
        return interpolate(codes, p.tail_i2_hz, code) - interpolate(codes, p.tail_i1_hz, code);
    };
    for (int code = 0; code < trim_count - 1; ++code) {
        const double here = difference(code);
        const double next = difference(code + 1);
        if (here < 0 && next >= 0)
            return code + here / (here - next);
    }
    return nan;
}

// known zeros, both slopes and a table without a zero
void check_trim_zero()
{
    Parameters p;
    p.tail_codes = {0, 31};
    p.tail_i1_hz = {16.0e9, 16.0e9};
    p.tail_i2_hz = {16.0e9 - 10.25e6, 16.0e9 + 20.75e6};
    const double rising = trim_zero(p);
    p.tail_i2_hz = {16.0e9 + 10.25e6, 16.0e9 - 20.75e6};
    const double falling = trim_zero(p);
    p.tail_i2_hz = {16.0e9 - 1e6, 16.0e9 - 2e6};
    const double none = trim_zero(p);
    if (std::fabs(rising - 10.25) > 1e-9 || std::isfinite(falling) || std::isfinite(none))
        throw std::logic_error("trim_zero fails its own check");
}

// one row of the trim figure table
struct CornerFigures {
    std::string corner;
    double signal_v = 0;
    double cmp_error_v = 0;
};

double millivolts(const std::string& text, const std::string& where)
{
    std::size_t used = 0;
    double value = nan;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value) || value <= 0)
        throw std::runtime_error(where + ": '" + text + "' is not a positive number of mV");
    return value * 1e-3;
}

// the rows of tt, slow and fast, in that order, whatever their order in the file
std::vector<CornerFigures> read_corners(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    const std::vector<std::string> names{"tt", "slow", "fast"};
    const std::vector<std::string> header{"corner", "signal_mv", "cmp_error_mv"};
    std::vector<CornerFigures> rows(names.size());
    std::vector<bool> seen(names.size(), false);
    bool has_header = false;
    std::string line;
    for (int number = 1; std::getline(file, line); ++number) {
        const std::string where = path + " line " + std::to_string(number);
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;)
            words.push_back(word);
        if (words.empty() || words.front().front() == '#')
            continue;

        if (!has_header) {
            if (words != header)
                throw std::runtime_error(where + ": the header must read 'corner signal_mv cmp_error_mv'");
            has_header = true;
            continue;
        }
        if (words.size() != header.size())
            throw std::runtime_error(where + ": " + std::to_string(words.size()) + " fields, not 3");
        const auto name = std::find(names.begin(), names.end(), words[0]);
        if (name == names.end())
            throw std::runtime_error(where + ": unknown corner " + words[0]);
        const std::size_t index = name - names.begin();
        if (seen[index])
            throw std::runtime_error(where + ": corner " + words[0] + " repeated");
        rows[index] = {words[0], millivolts(words[1], where), millivolts(words[2], where)};
        seen[index] = true;
    }
    if (!has_header)
        throw std::runtime_error(path + " holds no header");
    for (std::size_t i = 0; i < names.size(); ++i)
        if (!seen[i])
            throw std::runtime_error(path + " has no row for " + names[i]);
    return rows;
}

// a table of known figures in another order, and every garbled table, which must be refused
void check_read_corners(const std::filesystem::path& cases)
{
    const auto known = read_corners((cases / "known.txt").string());
    const std::vector<CornerFigures> expected{{"tt", 1.25e-3, 7e-3}, {"slow", 0.5e-3, 12e-3}, {"fast", 3.5e-3, 0.25e-3}};
    for (std::size_t i = 0; i < expected.size(); ++i)
        if (known[i].corner != expected[i].corner || std::fabs(known[i].signal_v - expected[i].signal_v) > 1e-12 ||
            std::fabs(known[i].cmp_error_v - expected[i].cmp_error_v) > 1e-12)
            throw std::logic_error("read_corners misreads known.txt at " + expected[i].corner);

    int refused = 0;
    for (const auto& entry : std::filesystem::directory_iterator(cases / "bad")) {
        bool threw = false;
        try {
            read_corners(entry.path().string());
        } catch (const std::runtime_error&) {
            threw = true;
        }
        if (!threw)
            throw std::logic_error("read_corners accepts " + entry.path().string());
        ++refused;
    }
    if (refused == 0)
        throw std::logic_error("no garbled corner tables in " + (cases / "bad").string());
}

// watches the controls of a run and counts broken rules
class Monitor {
public:
    std::vector<std::string> faults;
    double bias_end = -1;
    double loop_closed_at = -1;
    int searched_band = -1;
    double lock_rise = -1;
    double tail_final_at = -1;
    double band_final_at = -1;
    int trim_band_steps = 0;
    int readings_after_band_step = 0;
    bool codes_may_change = false;

    // a restart through the register port, still to come, begins with the bias wait again
    void restart()
    {
        in_bias_ = false;
        awaiting_bias_ = true;
    }

    void sample(double time, const Controls& c, double vctrl)
    {
        if (c.hold == c.pfd_en)
            fault(time, "hold and pfd_en agree");
        if (c.lock && (c.cmp_sel != 3 || c.cmp_sample))
            fault(time, "comparator active in lock");
        if (c.hold && c.cmp_sel != 3)
            fault(time, "comparator active with vctrl held");
        if (has_last_ && c.tsel != last_.tsel)
            tail_changed_ = time;
        if (has_last_ && c.band != last_.band)
            band_changed_ = time;
        if (has_last_ && c.lock && !last_.lock) {
            lock_rise = time;
            tail_final_at = tail_changed_;
            band_final_at = band_changed_;
        }
        if (tail_changed_ >= 0 && !c.tail_pre && time - tail_changed_ < precharge_least_s)
            fault(time, "tail precharge too short");
        if (awaiting_bias_ && c.tail_pre && (!has_last_ || !last_.tail_pre)) {
            awaiting_bias_ = false;
            in_bias_ = true;
        }
        if (!in_bias_ && !awaiting_bias_ && c.tail_pre && time - tail_changed_ > precharge_most_s)
            fault(time, "tail precharge too long");
        if (has_last_ && last_.lock && c.lock && (c.band != last_.band || c.cs != last_.cs) && !codes_may_change)
            fault(time, "codes changed in lock");
        if (c.cmp_sample && (vctrl < centre_low_v || vctrl > centre_high_v))
            fault(time, "vctrl sampled outside the thresholds");
        if (c.gate_pre && !(in_bias_ && c.tail_pre))
            fault(time, "gate precharge outside the bias wait");
        if (in_bias_ && c.tail_pre && !c.gate_pre)
            fault(time, "gate precharge missing in the bias wait");
        if (in_bias_ && !c.tail_pre) {
            in_bias_ = false;
            if (bias_end < 0)
                bias_end = time;
        }
        if (loop_closed_at < 0 && c.pfd_en) {
            loop_closed_at = time;
            searched_band = c.band;
        }
        if (has_last_ && c.band != last_.band && (c.tsel == 1 || c.tsel == 2)) {
            ++trim_band_steps;
            readings_after_band_step = 0;
        }
        if (has_last_ && c.tsel == 2 && last_.tsel != 2)
            ++readings_after_band_step;
        last_ = c;
        has_last_ = true;
    }

private:
    void fault(double time, const std::string& what)
    {
        if (faults.size() < 4) {
            char text[96];
            std::snprintf(text, sizeof text, "%s at %.2f us", what.c_str(), time * 1e6);
            faults.emplace_back(text);
        }
    }

    Controls last_;
    bool has_last_ = false;
    double tail_changed_ = -1;
    double band_changed_ = -1;
    bool in_bias_ = true;
    bool awaiting_bias_ = false;
};

class Run {
public:
    Run(const Parameters& p, double reference_hz) : loop(p, true)
    {
        loop.conditions.reference_hz = reference_hz;
        loop.logic().set_rst_n(false);
        loop.logic().eval();
        loop.run_for(reset_s);
        loop.logic().set_rst_n(true);
        loop.logic().eval();
        start = loop.time();
    }

    Loop loop;
    Monitor monitor;
    double start = 0;
    std::function<void(Run&)> on_sample;

    double since_reset() const { return loop.time() - start; }

    void run(double seconds)
    {
        const double end = loop.time() + seconds;
        while (loop.time() < end - 1e-15) {
            loop.run_for(std::min(sample_s, end - loop.time()));
            monitor.sample(since_reset(), loop.controls(), loop.vctrl());
            if (on_sample)
                on_sample(*this);
        }
    }

    // the lock time from reset, or a negative value at the time-out
    double run_to_lock(double limit = timeout_s)
    {
        while (since_reset() < limit) {
            run(sample_s);
            if (loop.controls().lock)
                return since_reset();
        }
        return -1;
    }

    bool run_until(const std::function<bool(const Controls&)>& done, double limit)
    {
        const double end = loop.time() + limit;
        while (loop.time() < end) {
            run(sample_s);
            if (done(loop.controls()))
                return true;
        }
        return false;
    }

    int frame(bool read, int address, int data)
    {
        const double begin = loop.time() + 10e-9;
        for (const auto& step : serial_frame(read, address, data))
            loop.schedule(begin + step.time, [step](Loop& l) { l.logic().serial_step(step); });
        run(serial_frame_length() + 50e-9);
        return loop.logic().serial_data();
    }

    int read(int address) { return frame(true, address, 0); }
    void write(int address, int value) { frame(false, address, value); }
};

class Bench {
public:
    explicit Bench(const Parameters& p) : base(p), zero(trim_zero(p)) {}

    const Parameters& base;
    const double zero;
    int cases = 0;
    std::vector<std::string> missed;

    void report(const std::string& name, const std::vector<std::string>& failures, const std::string& detail)
    {
        ++cases;
        std::string line = "case " + name + ": " + (failures.empty() ? "pass" : "FAIL");
        for (const auto& f : failures)
            line += "; " + f;
        std::printf("%s (%s)\n", line.c_str(), detail.c_str());
        if (!failures.empty())
            missed.push_back(name);
    }
};

template <typename... Values>
std::string format(const char* pattern, Values... values)
{
    char text[200];
    std::snprintf(text, sizeof text, pattern, values...);
    return text;
}

// what every calibrated start must show once locked
void check_locked(Run& run, double lock_s, double zero, bool expect_fail, std::vector<std::string>& failures,
                  bool check_code = true)
{
    if (lock_s < 0) {
        failures.push_back("no lock within 100 us");
        return;
    }
    const Controls c = run.loop.controls();
    if (lock_s > cold_limit_s)
        failures.push_back(format("lock at %.2f us, later than 40 us", lock_s * 1e6));
    if (c.cal_fail != expect_fail)
        failures.push_back(expect_fail ? "cal_fail not flagged" : "cal_fail flagged");
    if (check_code && !expect_fail && !(std::fabs(c.cs - zero) <= 1))
        failures.push_back(format("C_S code %d, zero of f(I2) - f(I1) at %.2f", c.cs, zero));
    if (c.tsel != 3)
        failures.push_back("tail not at I3");
    if (!c.pfd_en || c.hold)
        failures.push_back("loop not closed");

    // two whole count windows with the final tail setting, after the last band step's acquisition
    const double clk_s = 4 / run.loop.conditions.reference_hz;
    const double final_s = std::max(run.monitor.tail_final_at, run.monitor.band_final_at + acquire_cycles * clk_s);
    if (run.monitor.lock_rise - final_s < 2 * window_cycles * clk_s - sample_s)
        failures.push_back(format("lock %.2f us after the final codes, less than two count windows",
                                  (run.monitor.lock_rise - final_s) * 1e6));

    // the count has settled, vctrl is where the last window test left it
    run.run(1e-6);
    const double vctrl = run.loop.vctrl();
    if (vctrl < centre_low_v || vctrl > centre_high_v)
        failures.push_back(format("vctrl %.3f V outside the re-centring thresholds", vctrl));
    if (!run.loop.controls().lock)
        failures.push_back("lock dropped");
    for (const auto& f : run.monitor.faults)
        failures.push_back(f);
}

// a time in us, or words for a measure that never happened
std::string microseconds(double seconds)
{
    return seconds < 0 ? std::string("none") : format("%.2f us", seconds * 1e6);
}

std::string locked_detail(Run& run, double lock_s)
{
    const Controls c = run.loop.controls();
    return "lock " + microseconds(lock_s) +
           format(", band %d, C_S %d, vctrl %.3f V", c.band, c.cs, run.loop.vctrl());
}

void cold_start(Bench& bench, const std::string& name, double reference_hz)
{
    Run run(bench.base, reference_hz);
    const double lock_s = run.run_to_lock();
    std::vector<std::string> failures;
    check_locked(run, lock_s, bench.zero, false, failures);
    const int flags = run.read(reg_flags);
    if ((flags & (flag_lock | flag_trimmed)) != (flag_lock | flag_trimmed))
        failures.push_back(format("flags register 0x%02x", flags));
    if (run.read(reg_state) != lock_state)
        failures.push_back("state register not at lock");

    // the bias wait must cover 3 us at the fastest clock
    if (run.monitor.bias_end < bias_wait_s)
        failures.push_back(format("bias wait %.2f us", run.monitor.bias_end * 1e6));
    bench.report(name, failures,
                 locked_detail(run, lock_s) + format(", bias wait %.2f us", run.monitor.bias_end * 1e6));
}

// every band moves up until the target lies 0.9 of a count below band 17 at mid window, so the count of
// band 17 reads 128 or 129 and the search may keep band 17, where the loop locks below 0.45 V
void band_edge(Bench& bench)
{
    const double target = bench.base.ratio * 500e6;
    const double count_hz = target / 128;
    Run run(bench.base, 500e6);
    const double offset = target + 0.9 * count_hz - run.loop.oscillator().band_frequency(17, bench.base.hold_v);
    for (auto& band_offset : run.loop.conditions.band_offset_hz)
        band_offset = offset;

    const double lock_s = run.run_to_lock();
    std::vector<std::string> failures;
    check_locked(run, lock_s, bench.zero, false, failures);
    if (run.monitor.searched_band != 17 && run.monitor.searched_band != 18)
        failures.push_back(format("search chose band %d, not 17 or 18", run.monitor.searched_band));
    bench.report("band_edge_one_count", failures,
                 locked_detail(run, lock_s) + format(", search chose band %d", run.monitor.searched_band));
}

// every band moves until the target sits in band 0 or band 31 at the given vctrl. Band 0 is never a trial
// code, so it takes the extra window. In band 31 at mid window the I1 state and a trial take vctrl below
// 0.45 V with no slower band to step to, so cal_fail must be flagged with C_S at its register default and
// the loop locked.
void range_end(Bench& bench, const std::string& name, int band, double vctrl, bool expect_fail)
{
    const double target = bench.base.ratio * 500e6;
    Run run(bench.base, 500e6);
    const double offset = target - run.loop.oscillator().band_frequency(band, vctrl);
    for (auto& band_offset : run.loop.conditions.band_offset_hz)
        band_offset = offset;
    const double lock_s = run.run_to_lock();
    std::vector<std::string> failures;
    check_locked(run, lock_s, bench.zero, expect_fail, failures);
    if (run.loop.controls().band != band)
        failures.push_back(format("ended on band %d", run.loop.controls().band));
    if (expect_fail) {
        const int flags = run.read(reg_flags);
        if ((flags & flag_recentre) == 0 || run.loop.controls().cs != 16)
            failures.push_back(format("flags 0x%02x, C_S %d", flags, run.loop.controls().cs));
    }
    bench.report(name, failures,
                 locked_detail(run, lock_s) + format(", search chose band %d", run.monitor.searched_band));
}

void noisy_comparator(Bench& bench)
{
    Run run(bench.base, 500e6);
    run.loop.conditions.cmp_offset_v = 0.75 * cmp_budget_v;
    run.loop.conditions.cmp_noise_v = 0.25 * cmp_budget_v / 3;
    run.loop.conditions.seed = 7;
    const double lock_s = run.run_to_lock();
    std::vector<std::string> failures;
    check_locked(run, lock_s, bench.zero, false, failures);
    bench.report("noisy_comparator", failures,
                 locked_detail(run, lock_s) + format(", offset %.3f mV, noise %.3f mV rms, seed 7",
                                                     run.loop.conditions.cmp_offset_v * 1e3,
                                                     run.loop.conditions.cmp_noise_v * 1e3));
}

// f(I2) - f(I1) scaled about the tail tables' own zero
Parameters scaled_difference(const Parameters& base, double scale)
{
    Parameters p = base;
    for (std::size_t i = 0; i < p.tail_i2_hz.size(); ++i)
        p.tail_i2_hz[i] = p.tail_i1_hz[i] + scale * (base.tail_i2_hz[i] - base.tail_i1_hz[i]);
    return p;
}

// the I1 to I2 step is six times larger and every band 20 MHz lower, so that vctrl at I1 sits inside a
// threshold that the I2 state crosses
void discarded_reading(Bench& bench)
{
    const Parameters p = scaled_difference(bench.base, 6);
    Run run(p, 500e6);
    for (auto& offset : run.loop.conditions.band_offset_hz)
        offset = -20e6;
    const double lock_s = run.run_to_lock();
    std::vector<std::string> failures;
    check_locked(run, lock_s, trim_zero(p), false, failures);
    const int retries = run.read(reg_retries) & 3;
    if (retries == 0)
        failures.push_back("no reading was discarded");
    bench.report("discarded_reading", failures, locked_detail(run, lock_s) + format(", %d retries", retries));
}


// tail tables on every code, shifted by a number of codes
Parameters dense_tail(const Parameters& base, double shift, double slope_scale)
{
    Parameters p = base;
    const std::vector<double> codes(base.tail_codes.begin(), base.tail_codes.end());
    p.tail_codes.clear();
    p.tail_i1_hz.clear();
    p.tail_i2_hz.clear();
    p.tail_i3_hz.clear();
    const double reference = interpolate(codes, base.tail_i3_hz, base.tail_reference_code);
    for (int code = 0; code < trim_count; ++code) {
        const double at = code - shift;
        const double i1 = interpolate(codes, base.tail_i1_hz, at);
        const double i2 = interpolate(codes, base.tail_i2_hz, at);
        const double i3 = interpolate(codes, base.tail_i3_hz, at);
        p.tail_codes.push_back(code);
        p.tail_i1_hz.push_back(reference + slope_scale * (i1 - reference));
        p.tail_i2_hz.push_back(reference + slope_scale * (i1 - reference) + (i2 - i1));
        p.tail_i3_hz.push_back(reference + slope_scale * (i3 - reference));
    }
    return p;
}

// df/dC_S at three times the sweep's, near the 9.7 MHz per LSB of the fast corner, so that a trial of
// eight codes moves vctrl past a threshold
void trial_leaves_window(Bench& bench)
{
    const Parameters p = dense_tail(bench.base, 0, 3);
    Run run(p, 500e6);
    const double lock_s = run.run_to_lock();
    std::vector<std::string> failures;
    check_locked(run, lock_s, trim_zero(p), false, failures);
    if (run.monitor.trim_band_steps == 0)
        failures.push_back("no band step inside the trim");
    bench.report("trial_leaves_window", failures,
                 locked_detail(run, lock_s) + format(", %d band steps inside the trim", run.monitor.trim_band_steps));
}

// the zero of f(I2) - f(I1) moves six codes with every band step inside the trim, as it follows vctrl. The
// step comes after the first decision, where a restart keeps the whole bracket, so the search must decide
// every bit again to end within one code of it.
void band_step_restarts_search(Bench& bench)
{
    Parameters p = dense_tail(bench.base, 0, 1);
    const Parameters original = p;
    Run run(p, 500e6);
    int shift = 0;
    int last_band = -1;
    run.on_sample = [&](Run& r) {
        const Controls c = r.loop.controls();
        if (last_band >= 0 && c.band != last_band && (c.tsel == 1 || c.tsel == 2)) {
            shift += c.band > last_band ? 6 : -6;
            const Parameters moved = dense_tail(original, shift, 1);
            p.tail_i1_hz = moved.tail_i1_hz;
            p.tail_i2_hz = moved.tail_i2_hz;
            p.tail_i3_hz = moved.tail_i3_hz;
        }
        last_band = c.band;
    };
    const double lock_s = run.run_to_lock();
    run.on_sample = nullptr;
    std::vector<std::string> failures;
    const double zero = trim_zero(p);
    check_locked(run, lock_s, zero, false, failures);
    const int restarts = run.read(reg_retries) >> 4 & 3;
    if (restarts == 0 || shift == 0)
        failures.push_back("no band step inside the trim");
    if (run.monitor.readings_after_band_step < 5)
        failures.push_back(format("%d readings after the last band step", run.monitor.readings_after_band_step));
    bench.report("band_step_restarts_search", failures,
                 locked_detail(run, lock_s) +
                     format(", zero moved to %.2f, %d restarts, %d readings after the last band step", zero,
                            restarts, run.monitor.readings_after_band_step));
}

// Three readings discarded at the first decision and two restarts forced by re-centring, at the slowest
// reference. A restart costs one reading more than its search had left wherever it comes, and here each
// comes after the one-code step before the final reading, so the restarted search keeps a step of 1.
// Each disturbance shifts every band from its moment on, far enough to take vctrl 60 mV past the nearer
// threshold, and one band step brings it back inside.
void worst_sequence(Bench& bench)
{
    Run run(bench.base, 487.5e6);
    int readings = 0, decisions = 0, discards = 0, restarts = 0, band_steps = 0, readings_since_restart = 0;
    double shift_hz = 0;
    Controls last = run.loop.controls();
    int band_at_reading = -1;

    auto disturb = [&](Run& r) {
        const double v = r.loop.vctrl();
        const double move = v > 0.6 ? centre_high_v + 0.05 - v : centre_low_v - 0.05 - v;
        const double gain = r.loop.oscillator().gain(r.loop.codes().oscillator, v);
        shift_hz -= move * gain;
        for (auto& offset : r.loop.conditions.band_offset_hz)
            offset = shift_hz;
    };

    run.on_sample = [&](Run& r) {
        const Controls c = r.loop.controls();
        if (c.tsel == 2 && last.tsel == 1) {
            ++readings;
            ++readings_since_restart;
            band_at_reading = c.band;
            if (decisions == 0 && discards < 3)
                disturb(r);
        }
        if (c.tsel == 1 && last.tsel == 2) {
            if (c.band != band_at_reading) {
                ++discards;
                ++band_steps;
                if (decisions != 0) {
                    ++restarts;
                    decisions = 0;
                    readings_since_restart = 0;
                }
            } else if (c.cs != last.cs) {
                ++decisions;
                if (std::abs(c.cs - last.cs) == 1 && restarts < 2)
                    disturb(r);
            }
        } else if (c.tsel == 1 && last.tsel == 1 && c.band != last.band) {
            ++band_steps;
            if (decisions != 0) {
                ++restarts;
                decisions = 0;
                readings_since_restart = 0;
            }
        }
        last = c;
    };
    const double lock_s = run.run_to_lock();
    run.on_sample = nullptr;

    std::vector<std::string> failures;
    check_locked(run, lock_s, bench.zero, false, failures);
    const int counts = run.read(reg_retries);
    if ((counts & 3) != 3 || (counts >> 4 & 3) != 2 || discards != 3 || restarts != 2)
        failures.push_back(format("%d retries and %d restarts in the register, %d discards and %d restarts seen",
                                  counts & 3, counts >> 4 & 3, discards, restarts));
    if (readings_since_restart != 2)
        failures.push_back(format("%d readings after the last restart, not the 2 of a step of 1", readings_since_restart));
    bench.report("worst_sequence_487_5", failures,
                 locked_detail(run, lock_s) +
                     format(", %d readings, %d band steps inside the trim, %d readings after the last restart",
                            readings, band_steps, readings_since_restart));
}

// every band moves once the tail is back at I3, so that vctrl settles 50 mV past the nearer threshold and
// the final re-centring steps the band, after which the lock windows must begin again
void final_band_step(Bench& bench)
{
    Run run(bench.base, 500e6);
    const double target = bench.base.ratio * 500e6;
    double moved_at = -1;
    Controls last = run.loop.controls();
    run.on_sample = [&](Run& r) {
        const Controls c = r.loop.controls();
        if (c.tsel == 3 && (last.tsel == 1 || last.tsel == 2) && moved_at < 0) {
            const auto codes = r.loop.codes().oscillator;
            double v = bench.base.hold_v;
            r.loop.oscillator().solve_vctrl(codes, target, v);
            const double move = v > 0.6 ? centre_high_v + 0.04 - v : centre_low_v - 0.04 - v;
            const double gain = r.loop.oscillator().gain(codes, v);
            for (auto& offset : r.loop.conditions.band_offset_hz)
                offset = -move * gain;
            moved_at = r.since_reset();
        }
        last = c;
    };
    const double lock_s = run.run_to_lock();
    run.on_sample = nullptr;

    std::vector<std::string> failures;
    check_locked(run, lock_s, bench.zero, false, failures);
    if (moved_at < 0 || !(run.monitor.band_final_at > run.monitor.tail_final_at))
        failures.push_back("no band step in the final re-centring");
    bench.report("final_band_step", failures,
                 locked_detail(run, lock_s) +
                     format(", band step %.2f us after the tail's return to I3, lock %.2f us after it",
                            (run.monitor.band_final_at - run.monitor.tail_final_at) * 1e6,
                            (run.monitor.lock_rise - run.monitor.band_final_at) * 1e6));
}

// f(I2) - f(I1) made linear in the code through the tables' own zero
Parameters linear_difference(const Parameters& base, double zero, double hz_per_code)
{
    Parameters p = dense_tail(base, 0, 1);
    for (int code = 0; code < trim_count; ++code)
        p.tail_i2_hz[code] = p.tail_i1_hz[code] + hz_per_code * (code - zero);
    return p;
}

// A cold start with a corner's one-code signal and a comparator that errs by that corner's worst figure,
// three quarters of it as offset of the given sign and the rest as three sigma of noise. The trim must end
// within one code of the zero, or flag cal_fail and keep the last good code. Where the signal is below
// four times the error, it may also end where the comparator's offset puts the zero, which is the
// comparator's and the oscillator's miss, not the logic's.
void comparator_corner(Bench& bench, const CornerFigures& figures, double sign)
{
    const double reference = 500e6;
    const Oscillator oscillator(bench.base);
    const double target = bench.base.ratio * reference;
    int band = 0;
    for (int b = 1; b < band_count; ++b)
        if (std::fabs(oscillator.band_frequency(b, bench.base.hold_v) - target) <
            std::fabs(oscillator.band_frequency(band, bench.base.hold_v) - target))
            band = b;
    const double gain = oscillator.gain({band, static_cast<int>(std::lround(bench.zero)), Tail::i1}, bench.base.hold_v);

    const Parameters p = linear_difference(bench.base, bench.zero, figures.signal_v * gain);
    const double zero = trim_zero(p);
    Run run(p, reference);
    const double offset = sign * 0.75 * figures.cmp_error_v;
    const double noise = 0.25 * figures.cmp_error_v / 3;
    run.loop.conditions.cmp_offset_v = offset;
    run.loop.conditions.cmp_noise_v = noise;
    run.loop.conditions.seed = 11;
    const double lock_s = run.run_to_lock();

    std::vector<std::string> failures;
    const Controls c = run.loop.controls();
    const double apparent = zero + offset / figures.signal_v;
    const double spread = 1 + 3 * noise / figures.signal_v;
    std::string outcome;
    if (lock_s < 0) {
        outcome = "no lock";
    } else if (c.cal_fail) {
        outcome = "cal_fail flagged";
        if (c.cs != 16)
            failures.push_back(format("C_S %d, not the last good code 16", c.cs));
    } else if (std::fabs(c.cs - zero) <= 1) {
        outcome = "within one code of the zero";
    } else if (figures.signal_v < 4 * figures.cmp_error_v && std::fabs(c.cs - apparent) <= spread) {
        outcome = format("%.1f codes from the zero, where the offset puts it (signal below four times the error)",
                         c.cs - zero);
    } else {
        outcome = "trim off the zero";
        failures.push_back(format("C_S %d, zero at %.2f, offset puts it at %.2f", c.cs, zero, apparent));
    }
    check_locked(run, lock_s, zero, c.cal_fail, failures, false);
    bench.report(format("comparator_%s_%s", figures.corner.c_str(), sign > 0 ? "positive" : "negative"), failures,
                 outcome + ", " + locked_detail(run, lock_s) +
                     format(", signal %.2f mV a code at %.0f MHz/V, offset %+.2f mV, noise %.2f mV rms, zero %.2f",
                            figures.signal_v * 1e3, gain * 1e-6, offset * 1e3, noise * 1e3, zero));
}

// f(I2) - f(I1) of one sign at every code
Parameters one_sign(const Parameters& base, double difference_hz)
{
    Parameters p = base;
    for (std::size_t i = 0; i < p.tail_i2_hz.size(); ++i)
        p.tail_i2_hz[i] = p.tail_i1_hz[i] + difference_hz;
    return p;
}

void cannot_succeed(Bench& bench, const std::string& name, double difference_hz)
{
    const Parameters p = one_sign(bench.base, difference_hz);
    Run run(p, 500e6);
    const double lock_s = run.run_to_lock();
    std::vector<std::string> failures;
    check_locked(run, lock_s, nan, true, failures);
    if (run.loop.controls().cs != 16)
        failures.push_back("C_S not at the register default 16");
    const int flags = run.read(reg_flags);
    if ((flags & (flag_cal_fail | flag_sign | flag_trimmed)) != (flag_cal_fail | flag_sign))
        failures.push_back(format("flags register 0x%02x", flags));
    bench.report(name, failures, locked_detail(run, lock_s) + format(", flags 0x%02x", flags));
}

// calibrated once, then calibrated again through the register port where the sign never changes
void cannot_succeed_keeps_last_good(Bench& bench)
{
    Parameters p = bench.base;
    Run run(p, 500e6);
    std::vector<std::string> failures;
    const double first_s = run.run_to_lock();
    const int trimmed = run.loop.controls().cs;
    if (first_s < 0 || run.loop.controls().cal_fail)
        failures.push_back("first calibration failed");

    p = one_sign(bench.base, -3e6);
    run.monitor.restart();
    run.write(0x25, 1);
    const double restart_at = run.since_reset();
    if (!run.run_until([](const Controls& c) { return !c.lock; }, 1e-6))
        failures.push_back("lock not cleared by the restart");
    const double lock_s = run.run_to_lock(restart_at + timeout_s);
    check_locked(run, lock_s < 0 ? lock_s : lock_s - restart_at, nan, true, failures);
    if (run.loop.controls().cs != trimmed)
        failures.push_back(format("C_S %d, not the last good code %d", run.loop.controls().cs, trimmed));
    bench.report("cannot_succeed_keeps_last_good", failures,
                 locked_detail(run, lock_s < 0 ? lock_s : lock_s - restart_at) + format(", first trim %d", trimmed));
}

// the reference jumps from 500 to 512.5 MHz in lock, beyond what the band can follow
void loss_of_lock(Bench& bench)
{
    Run run(bench.base, 500e6);
    std::vector<std::string> failures;
    if (run.run_to_lock() < 0)
        failures.push_back("no first lock");
    run.run(2e-6);
    const int first_band = run.loop.controls().band;

    run.loop.conditions.reference_hz = 512.5e6;
    const double step_at = run.since_reset();
    double lost_s = -1;
    if (run.run_until([](const Controls& c) { return !c.lock; }, 12e-6))
        lost_s = run.since_reset() - step_at;
    else
        failures.push_back("loss of lock not detected within 12 us");

    const double relock_at = run.since_reset();
    const double lock_s = run.run_to_lock(relock_at + timeout_s);
    check_locked(run, lock_s < 0 ? lock_s : lock_s - relock_at, bench.zero, false, failures);
    if (run.loop.controls().band == first_band)
        failures.push_back("band unchanged after relock");
    const int flags = run.read(reg_flags);
    const int relocks = run.read(reg_relocks);
    if (!(flags & flag_lost_lock) || relocks != 1)
        failures.push_back(format("flags 0x%02x, %d relocks", flags, relocks));
    bench.report("loss_of_lock_relock", failures,
                 "lock lost " + microseconds(lost_s) + " after the step, relocked " +
                     microseconds(lock_s < 0 ? lock_s : lock_s - relock_at) +
                     format(" later, band %d to %d", first_band, run.loop.controls().band));
}

// in lock the reference steps from 500 to 507 MHz, which the band cannot follow, and the loop slips
// about half a count a window short of the target, so every window reads within one count
void loss_near_target(Bench& bench)
{
    Run run(bench.base, 500e6);
    std::vector<std::string> failures;
    if (run.run_to_lock() < 0)
        failures.push_back("no first lock");
    run.run(2e-6);
    const int first_band = run.loop.controls().band;

    const double reference = 507e6;
    run.loop.conditions.reference_hz = reference;
    const double step_at = run.since_reset();
    run.run(1e-6);
    double sum = 0;
    int samples = 0;
    run.on_sample = [&](Run& r) {
        sum += r.loop.frequency();
        ++samples;
    };
    run.run(4e-6);
    run.on_sample = nullptr;
    const double error = (sum / samples / (run.loop.parameters().ratio * reference) - 1) * 128;
    if (std::fabs(error) >= 1)
        failures.push_back(format("%.2f counts a window off, not within one", error));

    double lost_s = -1;
    if (run.run_until([](const Controls& c) { return !c.lock; }, 25e-6))
        lost_s = run.since_reset() - step_at;
    else
        failures.push_back("loss of lock not detected within 30 us");

    const double relock_at = run.since_reset();
    const double lock_s = run.run_to_lock(relock_at + timeout_s);
    check_locked(run, lock_s < 0 ? lock_s : lock_s - relock_at, bench.zero, false, failures);
    bench.report("loss_near_target", failures,
                 format("%.2f counts a window off, lock lost ", error) + microseconds(lost_s) +
                     " after the step, relocked " + microseconds(lock_s < 0 ? lock_s : lock_s - relock_at) +
                     format(" later, band %d to %d", first_band, run.loop.controls().band));
}

// the register offset is added to the search result and saturates
void code_offset(Bench& bench)
{
    std::vector<std::string> failures;
    std::string detail;
    for (const int offset : {-3, 20}) {
        Run run(bench.base, 500e6);
        run.write(reg_cs_offset, offset & 0xff);
        if (run.run_to_lock() < 0) {
            failures.push_back("no lock");
            continue;
        }
        const int result = run.read(reg_trim_result);
        const int expected = std::clamp(result + offset, 0, trim_count - 1);
        const int cs = run.loop.controls().cs;
        if (!(std::fabs(result - bench.zero) <= 1))
            failures.push_back(format("search result %d", result));
        if (cs != expected)
            failures.push_back(format("offset %d gave C_S %d, not %d", offset, cs, expected));
        detail += (detail.empty() ? "" : ", ") + format("offset %+d: result %d, C_S %d", offset, result, cs);
    }
    bench.report("code_offset", failures, detail);
}

// manual codes and the loop-open test hold, over the register port in lock
void manual_override(Bench& bench)
{
    Run run(bench.base, 500e6);
    std::vector<std::string> failures;
    if (run.run_to_lock() < 0)
        failures.push_back("no lock");
    run.monitor.codes_may_change = true;
    const Controls locked = run.loop.controls();
    if (locked.icp != bench.base.icp_code[locked.band])
        failures.push_back(format("icp %d, not the table's %d for band %d", locked.icp,
                                  bench.base.icp_code[locked.band], locked.band));

    run.write(reg_band_manual, 5);
    run.write(reg_cs_manual, 7);
    run.write(reg_tsel_manual, 1);
    run.write(reg_icp_manual, 6);
    run.write(reg_override, 0x0f);
    run.run(100e-9);
    Controls c = run.loop.controls();
    if (c.band != 5 || c.cs != 7 || c.tsel != 1 || c.icp != 6)
        failures.push_back(format("override gave band %d, C_S %d, tsel %d, icp %d", c.band, c.cs, c.tsel, c.icp));

    run.write(reg_override, 0x1f);
    run.run(100e-9);
    c = run.loop.controls();
    if (!c.hold || c.pfd_en)
        failures.push_back("loop-open hold not applied");

    run.write(reg_override, 0x00);
    run.run(100e-9);
    c = run.loop.controls();
    if (c.band != locked.band || c.cs != locked.cs || c.tsel != 3 || c.hold || !c.pfd_en)
        failures.push_back("codes not returned to the sequencer");
    if (!run.run_until([](const Controls& now) { return now.lock; }, 10e-6))
        failures.push_back("no lock within 10 us of the release");
    for (const auto& f : run.monitor.faults)
        failures.push_back(f);
    bench.report("manual_override", failures, "band 5, C_S 7, tsel 01, icp 6, then the loop held open");
}

// every writable register takes a pattern and reads it back
void serial_port(Bench& bench)
{
    Run run(bench.base, 500e6);
    std::vector<std::string> failures;
    const std::vector<std::pair<int, int>> patterns = {
        {0x10, 0xa5}, {0x11, 0x5a}, {0x12, 0x3c}, {0x13, 0xc3}, {0x14, 0x81}, {0x15, 0x13}, {0x16, 0x96},
        {0x17, 0x07}, {0x20, 0x00}, {0x21, 0x0b}, {0x22, 0x14}, {0x23, 0x02}, {0x24, 0x05}};
    for (const auto& [address, value] : patterns)
        run.write(address, value);
    for (const auto& [address, value] : patterns) {
        const int got = run.read(address);
        if (got != value)
            failures.push_back(format("register 0x%02x read 0x%02x, 0x%02x written", address, got, value));
    }
    if (run.read(0x7f) != 0)
        failures.push_back("unused address not zero");
    bench.report("serial_port", failures, format("%zu registers written and read back", patterns.size()));
}

}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: logic_bench PARAMS CASES\n");
        return 2;
    }
    try {
        check_trim_zero();
        const std::filesystem::path cases = argv[2];
        check_read_corners(cases);
        const auto corners = read_corners((cases / "corners.txt").string());
        const Parameters p = Parameters::load(argv[1]);
        Bench bench(p);
        if (!std::isfinite(bench.zero)) {
            std::fprintf(stderr, "logic_bench: f(I2) - f(I1) of %s never rises through zero\n", argv[1]);
            return 1;
        }
        cold_start(bench, "cold_487_5", 487.5e6);
        cold_start(bench, "cold_500", 500e6);
        cold_start(bench, "cold_512_5", 512.5e6);
        band_edge(bench);
        range_end(bench, "range_end_band_0", 0, 0.6, false);
        range_end(bench, "range_end_band_31", 31, 0.7, false);
        range_end(bench, "range_end_band_31_no_step", 31, 0.6, true);
        noisy_comparator(bench);
        discarded_reading(bench);
        trial_leaves_window(bench);
        band_step_restarts_search(bench);
        worst_sequence(bench);
        final_band_step(bench);
        for (const auto& figures : corners)
            for (const double sign : {1.0, -1.0})
                comparator_corner(bench, figures, sign);
        cannot_succeed(bench, "cannot_succeed_high", -3e6);
        cannot_succeed(bench, "cannot_succeed_low", 3e6);
        cannot_succeed_keeps_last_good(bench);
        loss_of_lock(bench);
        loss_near_target(bench);
        code_offset(bench);
        manual_override(bench);
        serial_port(bench);

        // no ngspice runs here, so the cost is this process's own time
        std::printf("cpu_s = %.2f\n", static_cast<double>(std::clock()) / CLOCKS_PER_SEC);
        std::printf("time_steps = 0\n");
        std::printf("cases = %d\n", bench.cases);
        std::printf("failed_cases = %zu\n", bench.missed.size());
        for (const auto& name : bench.missed)
            std::printf("missed: %s\n", name.c_str());
    } catch (const std::exception& e) {
        std::fprintf(stderr, "logic_bench: %s\n", e.what());
        return 1;
    }
    return 0;
}
