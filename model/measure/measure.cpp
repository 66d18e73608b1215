#include "measure.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <numbers>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <ostream>
#include <set>
#include <sstream>

namespace nakar::measure {

namespace {

[[noreturn]] void fail(const std::string& message)
{
    throw MeasureError(message);
}

std::string number_text(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    return buffer;
}

std::string ps_text(double seconds)
{
    return number_text(seconds * 1e12) + " ps";
}

bool is_space(char c)
{
    return c == ' ' || c == '\t' || c == '\r' || c == '\v' || c == '\f';
}

// strtod stops at the whitespace after a token, so it can read straight from the buffer
bool read_number(const char* begin, const char* end, double& value)
{
    if (begin == end)
        return false;
    char* stop = nullptr;
    value = std::strtod(begin, &stop);
    return stop == end && std::isfinite(value);
}

bool parse_number(const std::string& text, double& value)
{
    return read_number(text.c_str(), text.c_str() + text.size(), value);
}

std::string from_text(double from)
{
    return std::isfinite(from) ? " from " + number_text(from) + " s" : "";
}

std::string window_text(const Window& window)
{
    std::string text = from_text(window.from);
    if (std::isfinite(window.to))
        text += " to " + number_text(window.to) + " s";
    return text.empty() ? " in the whole record" : text;
}

void check_window(const Window& window)
{
    if (window.from >= window.to)
        fail("window" + window_text(window) + " is empty");
}

}

Waveform Waveform::load(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        fail(path + ": cannot open the file");
    std::string text((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    if (file.bad())
        fail(path + ": read error");
    return parse(text, path);
}

Waveform Waveform::parse(const std::string& text, const std::string& source)
{
    Waveform wave;
    wave.source_ = source;

    const char* cursor = text.c_str();
    const char* const end = cursor + text.size();
    std::size_t line_number = 0;
    std::vector<std::pair<const char*, const char*>> fields;

    while (cursor < end) {
        const char* line_end = std::find(cursor, end, '\n');
        ++line_number;

        fields.clear();
        for (const char* p = cursor; p < line_end;) {
            while (p < line_end && is_space(*p))
                ++p;
            if (p == line_end)
                break;
            const char* token = p;
            while (p < line_end && !is_space(*p))
                ++p;
            fields.emplace_back(token, p);
        }
        cursor = line_end + 1;

        if (fields.empty())
            continue;

        // header
        if (wave.names_.empty()) {
            double ignored = 0.0;
            if (read_number(fields.front().first, fields.front().second, ignored))
                fail(source + ": line " + std::to_string(line_number) +
                     ": the first line holds numbers, not vector names (was wr_vecnames set?)");
            std::set<std::string> seen;
            for (const auto& [first, last] : fields) {
                std::string name(first, last);
                if (!seen.insert(name).second)
                    fail(source + ": line " + std::to_string(line_number) + ": vector name '" + name +
                         "' appears twice in the header (was wr_singlescale set?)");
                wave.names_.push_back(std::move(name));
            }
            if (wave.names_.size() < 2)
                fail(source + ": the header names no vector besides the scale");
            wave.columns_.resize(wave.names_.size());
            continue;
        }

        // data row
        if (fields.size() != wave.names_.size())
            fail(source + ": line " + std::to_string(line_number) + ": " + std::to_string(fields.size()) +
                 " fields where the header names " + std::to_string(wave.names_.size()));
        for (std::size_t column = 0; column < fields.size(); ++column) {
            double value = 0.0;
            if (!read_number(fields[column].first, fields[column].second, value))
                fail(source + ": line " + std::to_string(line_number) + ": field " + std::to_string(column + 1) +
                     " ('" + std::string(fields[column].first, fields[column].second) +
                     "') is not a finite number");
            wave.columns_[column].push_back(value);
        }
        const auto& time = wave.columns_.front();
        if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
            fail(source + ": line " + std::to_string(line_number) + ": time " + number_text(time.back()) +
                 " s does not increase from " + number_text(time[time.size() - 2]) + " s");
    }

    if (wave.names_.empty())
        fail(source + ": the file is empty");
    if (wave.columns_.front().size() < 2)
        fail(source + ": " + std::to_string(wave.columns_.front().size()) +
             " data rows, at least 2 are needed");
    return wave;
}

std::optional<std::size_t> Waveform::find(const std::string& name) const
{
    auto match = std::find(names_.begin(), names_.end(), name);
    if (match == names_.end())
        return std::nullopt;
    return static_cast<std::size_t>(match - names_.begin());
}

std::vector<double> Waveform::signal(const std::string& spec) const
{
    if (auto column = find(spec))
        return columns_[*column];

    // node names may hold a dash themselves, so every split is tried and exactly one must fit
    std::vector<std::pair<std::size_t, std::size_t>> splits;
    for (auto dash = spec.find('-'); dash != std::string::npos; dash = spec.find('-', dash + 1)) {
        auto plus = find(spec.substr(0, dash));
        auto minus = find(spec.substr(dash + 1));
        if (plus && minus)
            splits.emplace_back(*plus, *minus);
    }
    if (splits.empty())
        fail(source_ + ": no vector '" + spec + "' in the header");
    if (splits.size() > 1)
        fail(source_ + ": '" + spec + "' splits into header names in more than one way");

    const auto& plus = columns_[splits.front().first];
    const auto& minus = columns_[splits.front().second];
    std::vector<double> difference(plus.size());
    for (std::size_t i = 0; i < plus.size(); ++i)
        difference[i] = plus[i] - minus[i];
    return difference;
}

std::vector<double> rising_crossings(const std::vector<double>& time, const std::vector<double>& value,
                                     double threshold, const Window& window)
{
    std::vector<double> crossings;
    for (std::size_t i = 1; i < value.size(); ++i) {
        if (!(value[i - 1] < threshold && value[i] >= threshold))
            continue;
        double fraction = (threshold - value[i - 1]) / (value[i] - value[i - 1]);
        double at = time[i - 1] + fraction * (time[i] - time[i - 1]);
        if (at >= window.from && at <= window.to)
            crossings.push_back(at);
    }
    return crossings;
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    if (time.empty() || at < time.front() || at > time.back())
        fail("time " + number_text(at) + " s lies outside the record");
    auto upper = std::lower_bound(time.begin(), time.end(), at);
    auto i = static_cast<std::size_t>(upper - time.begin());
    if (time[i] == at)
        return value[i];
    double fraction = (at - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

double average(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    if (!(from < to))
        fail("averaging window from " + number_text(from) + " s to " + number_text(to) + " s is empty");

    double integral = 0.0;
    double last_time = from;
    double last_value = interpolate(time, value, from);
    for (auto i = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), from) - time.begin());
         i < time.size() && time[i] < to; ++i) {
        integral += 0.5 * (last_value + value[i]) * (time[i] - last_time);
        last_time = time[i];
        last_value = value[i];
    }
    integral += 0.5 * (last_value + interpolate(time, value, to)) * (to - last_time);
    return integral / (to - from);
}

FrequencyResult measure_frequency(const Waveform& wave, const std::string& signal, double threshold,
                                  const Window& window)
{
    check_window(window);
    auto edges = rising_crossings(wave.time(), wave.signal(signal), threshold, window);
    if (edges.size() < 3)
        fail("freq: " + std::to_string(edges.size()) + " rising crossings of " + signal + " through " +
             number_text(threshold) + " V" + window_text(window) + ", at least 3 are needed for 2 whole cycles");

    double shortest = edges[1] - edges[0];
    double longest = shortest;
    for (std::size_t i = 2; i < edges.size(); ++i) {
        shortest = std::min(shortest, edges[i] - edges[i - 1]);
        longest = std::max(longest, edges[i] - edges[i - 1]);
    }

    FrequencyResult result;
    result.cycles = static_cast<int>(edges.size() - 1);
    result.frequency_hz = result.cycles / (edges.back() - edges.front());
    result.period_spread_s = longest - shortest;
    return result;
}

RatioResult measure_ratio(const Waveform& wave, const std::string& fast, const std::string& slow,
                          double threshold_fast, double threshold_slow, const Window& window)
{
    check_window(window);
    auto slow_edges = rising_crossings(wave.time(), wave.signal(slow), threshold_slow, window);
    // fast edges over the whole record, because a moved slow edge at the window's end may look past it
    auto fast_edges = rising_crossings(wave.time(), wave.signal(fast), threshold_fast);
    if (slow_edges.size() < 4)
        fail("ratio: " + std::to_string(slow_edges.size()) + " rising crossings of " + slow + " through " +
             number_text(threshold_slow) + " V" + window_text(window) +
             ", at least 4 are needed for 3 whole cycles");
    if (fast_edges.empty())
        fail("ratio: no rising crossing of " + fast + " through " + number_text(threshold_fast) + " V" +
             window_text(window));

    // A divider's output edge keeps a fixed delay after the input edge that caused it, and that delay can put
    // it within femtoseconds of another input edge, where supply ripple alone flips the count between 31 and 33.
    // Each slow edge is therefore moved by the same share of a fast period, so that on average it falls midway
    // between two fast edges; a missed or extra fast cycle still moves the count by one.
    double sine = 0.0;
    double cosine = 0.0;
    for (double edge : slow_edges) {
        auto next = std::upper_bound(fast_edges.begin(), fast_edges.end(), edge);
        if (next == fast_edges.begin() || next == fast_edges.end())
            continue;
        double share = (edge - *std::prev(next)) / (*next - *std::prev(next));
        sine += std::sin(2.0 * std::numbers::pi * share);
        cosine += std::cos(2.0 * std::numbers::pi * share);
    }
    double mean_share = std::atan2(sine, cosine) / (2.0 * std::numbers::pi);
    if (mean_share < 0.0)
        mean_share += 1.0;
    double mean_period = fast_edges.size() > 1
                             ? (fast_edges.back() - fast_edges.front()) / static_cast<double>(fast_edges.size() - 1)
                             : 0.0;
    std::vector<double> bounds;
    for (double edge : slow_edges)
        bounds.push_back(edge + (0.5 - mean_share) * mean_period);

    RatioResult result{};
    result.slow_cycles = static_cast<int>(bounds.size() - 1);
    for (std::size_t k = 0; k + 1 < bounds.size(); ++k) {
        auto first = std::lower_bound(fast_edges.begin(), fast_edges.end(), bounds[k]);
        auto last = std::lower_bound(fast_edges.begin(), fast_edges.end(), bounds[k + 1]);
        int count = static_cast<int>(last - first);
        result.ratio_min = k == 0 ? count : std::min(result.ratio_min, count);
        result.ratio_max = k == 0 ? count : std::max(result.ratio_max, count);
    }
    return result;
}

EdgeTiming pair_edges(const Waveform& wave, const std::string& reference, const std::string& feedback,
                      double threshold, double from)
{
    EdgeTiming timing;
    timing.reference = rising_crossings(wave.time(), wave.signal(reference), threshold);
    auto feedback_edges = rising_crossings(wave.time(), wave.signal(feedback), threshold);
    const auto& edges = timing.reference;
    if (edges.size() < 2)
        return timing;

    for (std::size_t j = 0; j < edges.size(); ++j) {
        if (edges[j] < from)
            continue;
        double period = j + 1 < edges.size() ? edges[j + 1] - edges[j] : edges[j] - edges[j - 1];

        // an edge near either end of the record could lose its partner to the cut
        if (edges[j] - 0.5 * period < wave.start() || edges[j] + 0.5 * period > wave.stop())
            continue;

        ReferenceEdge edge{j, edges[j], period, std::nullopt};
        auto after = std::lower_bound(feedback_edges.begin(), feedback_edges.end(), edges[j]);
        std::optional<double> nearest;
        if (after != feedback_edges.end())
            nearest = *after - edges[j];
        if (after != feedback_edges.begin()) {
            double before = *std::prev(after) - edges[j];
            if (!nearest || std::abs(before) < std::abs(*nearest))
                nearest = before;
        }
        if (nearest && std::abs(*nearest) <= 0.5 * period)
            edge.error = nearest;
        timing.usable.push_back(edge);
    }
    return timing;
}

namespace {

double paired_error(const ReferenceEdge& edge, const std::string& feedback)
{
    if (!edge.error)
        fail("no rising edge of " + feedback + " within half a reference period (" + ps_text(0.5 * edge.period) +
             ") of the reference edge at " + number_text(edge.time) + " s");
    return *edge.error;
}

}

PhaseResult measure_phase(const Waveform& wave, const std::string& reference, const std::string& feedback,
                          double threshold, double from, int last)
{
    if (last < 1)
        fail("phase: --last must be at least 1");
    auto timing = pair_edges(wave, reference, feedback, threshold, from);
    const auto& edges = timing.usable;
    if (edges.size() < static_cast<std::size_t>(last))
        fail("phase: " + std::to_string(edges.size()) + " reference edges of " + reference + " through " +
             number_text(threshold) + " V" + from_text(from) + ", --last asks for " + std::to_string(last));

    PhaseResult result{};
    result.reference_edges = static_cast<int>(edges.size());
    result.first_s = paired_error(edges.front(), feedback);

    double sum = 0.0;
    for (auto edge = edges.end() - last; edge != edges.end(); ++edge) {
        double error = paired_error(*edge, feedback);
        result.last_max_s = std::max(result.last_max_s, std::abs(error));
        sum += error;
    }
    result.last_mean_s = sum / last;
    return result;
}

CorrectionResult measure_correction(const Waveform& wave, const CorrectionSetup& setup)
{
    if (!(setup.pump_current_a > 0.0))
        fail("correction: --icp must be a positive current");
    if (!(setup.c1_f > 0.0) || !(setup.c2_f > 0.0))
        fail("correction: --c1 and --c2 must be positive capacitances");
    if (setup.cycles < 1)
        fail("correction: --cycles must be at least 1");

    auto timing = pair_edges(wave, setup.reference, setup.feedback, setup.threshold, setup.from_s);
    const auto& edges = timing.usable;
    const auto& reference = timing.reference;
    auto cycles = static_cast<std::size_t>(setup.cycles);
    if (edges.size() < cycles)
        fail("correction: " + std::to_string(edges.size()) + " reference edges of " + setup.reference +
             " through " + number_text(setup.threshold) + " V" + from_text(setup.from_s) + ", --cycles asks for " +
             std::to_string(cycles));

    double error_sum = 0.0;
    for (std::size_t k = 0; k < cycles; ++k)
        error_sum += paired_error(edges[k], setup.feedback) - setup.offset_s;

    // sample in mid-period, where the pump is off and its charge has landed
    const auto& first = edges.front();
    const auto& last = edges[cycles - 1];
    double before = first.index > 0 ? 0.5 * (reference[first.index - 1] + first.time) : first.time - 0.5 * first.period;
    double after = last.index + 1 < reference.size() ? 0.5 * (last.time + reference[last.index + 1])
                                                     : last.time + 0.5 * last.period;
    if (before < wave.start() || after > wave.stop())
        fail("correction: the mid-period samples at " + number_text(before) + " s and " + number_text(after) +
             " s do not both lie in the record");

    auto control = wave.signal(setup.control);
    auto capacitor = wave.signal(setup.capacitor);
    double total = setup.c1_f + setup.c2_f;
    auto charge_voltage = [&](double at) {
        return (setup.c1_f * interpolate(wave.time(), capacitor, at) +
                setup.c2_f * interpolate(wave.time(), control, at)) / total;
    };

    CorrectionResult result{};
    result.error_sum_s = error_sum;
    result.measured_v = charge_voltage(after) - charge_voltage(before);
    result.predicted_v = setup.pump_current_a * error_sum / total;
    if (std::abs(result.predicted_v) < 1e-4)
        fail("correction: predicted change of " + number_text(result.predicted_v) +
             " V is below 1e-4 V, too small to decide the sign (phase error sum " + ps_text(error_sum) + ")");
    result.ratio = result.measured_v / result.predicted_v;
    return result;
}

Supply parse_supply(const std::string& text)
{
    auto equals = text.find('=');
    auto colon = equals == std::string::npos ? std::string::npos : text.find(':', equals + 1);
    if (colon == std::string::npos)
        fail("--supply '" + text + "' is not LABEL=VOLTS:NAME");

    Supply supply;
    supply.label = text.substr(0, equals);
    supply.current = text.substr(colon + 1);
    if (supply.label.empty() || supply.current.empty())
        fail("--supply '" + text + "' is not LABEL=VOLTS:NAME");
    for (char c : supply.label)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
            fail("--supply label '" + supply.label + "' may hold only letters, digits and underscores");
    if (!parse_number(text.substr(equals + 1, colon - equals - 1), supply.volts))
        fail("--supply '" + text + "': '" + text.substr(equals + 1, colon - equals - 1) + "' is not a voltage");
    return supply;
}

PowerResult measure_power(const Waveform& wave, const std::vector<Supply>& supplies, const Window& window)
{
    if (supplies.empty())
        fail("power: no --supply given");
    check_window(window);

    double from = std::isfinite(window.from) ? window.from : wave.start();
    double to = std::isfinite(window.to) ? window.to : wave.stop();
    if (from < wave.start() || to > wave.stop())
        fail("power: window" + window_text(window) + " reaches outside the record (" + number_text(wave.start()) +
             " s to " + number_text(wave.stop()) + " s)");
    const auto& time = wave.time();
    auto inside = std::upper_bound(time.begin(), time.end(), to) - std::lower_bound(time.begin(), time.end(), from);
    if (inside < 2)
        fail("power: " + std::to_string(inside) + " samples" + window_text(window) + ", at least 2 are needed");

    PowerResult result{};
    std::set<std::string> labels;
    for (const auto& supply : supplies) {
        if (!labels.insert(supply.label).second)
            fail("power: supply label '" + supply.label + "' given twice");

        // ngspice reports a source that delivers current as a negative current
        double milliwatts = -supply.volts * average(time, wave.signal(supply.current), from, to) * 1e3;
        result.supplies_mw.emplace_back(supply.label, milliwatts);
        result.total_mw += milliwatts;
    }
    return result;
}

namespace {

// least-squares slope of y against x, with x taken about its mean for precision
double fitted_slope(const std::vector<double>& x, const std::vector<double>& y, std::size_t begin, std::size_t end)
{
    double count = static_cast<double>(end - begin);
    double mean_x = 0.0;
    double mean_y = 0.0;
    for (std::size_t i = begin; i < end; ++i) {
        mean_x += x[i];
        mean_y += y[i];
    }
    mean_x /= count;
    mean_y /= count;
    double moment = 0.0;
    double spread = 0.0;
    for (std::size_t i = begin; i < end; ++i) {
        moment += (x[i] - mean_x) * (y[i] - mean_y);
        spread += (x[i] - mean_x) * (x[i] - mean_x);
    }
    return moment / spread;
}

}

SlopeResult measure_slope(const Waveform& stepped, const Waveform& held, const std::string& signal, double threshold,
                          const Window& window)
{
    constexpr std::size_t least_per_half = 4;
    if (!std::isfinite(window.from) || !std::isfinite(window.to))
        fail("slope: --from and --to are required");
    check_window(window);

    auto held_edges = rising_crossings(held.time(), held.signal(signal), threshold, window);
    auto stepped_edges = rising_crossings(stepped.time(), stepped.signal(signal), threshold);
    double middle = 0.5 * (window.from + window.to);
    auto split = static_cast<std::size_t>(std::lower_bound(held_edges.begin(), held_edges.end(), middle) -
                                          held_edges.begin());
    if (split < least_per_half || held_edges.size() - split < least_per_half)
        fail("slope: " + std::to_string(split) + " and " + std::to_string(held_edges.size() - split) +
             " rising crossings of " + signal + " through " + number_text(threshold) + " V in the halves of the window" +
             window_text(window) + " in " + held.source() + ", at least " + std::to_string(least_per_half) +
             " a half are needed");

    // the stepped run's phase in cycles at each held crossing, less the held run's own count
    std::vector<double> difference;
    int slips = 0;
    for (std::size_t k = 0; k < held_edges.size(); ++k) {
        double at = held_edges[k];
        auto after = std::upper_bound(stepped_edges.begin(), stepped_edges.end(), at);
        if (after == stepped_edges.begin() || after == stepped_edges.end())
            fail("slope: " + stepped.source() + " has no rising crossing of " + signal + " on both sides of " +
                 number_text(at) + " s");
        auto index = static_cast<std::size_t>(after - stepped_edges.begin()) - 1;
        double phase = static_cast<double>(index) + (at - stepped_edges[index]) / (*after - stepped_edges[index]);
        double value = phase - static_cast<double>(k);
        if (!difference.empty()) {
            // a whole cycle between neighbours is a crossing one run has and the other lacks
            double turns = std::round(value - difference.back());
            if (turns != 0.0) {
                ++slips;
                value -= turns;
            }
            if (std::abs(value - difference.back()) > 0.25)
                fail("slope: the phase of " + stepped.source() + " against " + held.source() +
                     " moves by more than a quarter cycle in one cycle near " + number_text(at) + " s");
        }
        difference.push_back(value);
    }

    SlopeResult result{};
    result.difference_hz = fitted_slope(held_edges, difference, 0, held_edges.size());
    result.first_half_hz = fitted_slope(held_edges, difference, 0, split);
    result.second_half_hz = fitted_slope(held_edges, difference, split, held_edges.size());
    result.held_hz = static_cast<double>(held_edges.size() - 1) / (held_edges.back() - held_edges.front());
    result.crossings = static_cast<int>(held_edges.size());
    result.slips = slips;
    return result;
}

namespace {

const char* const usage_text =
    "usage: nakar_measure COMMAND FILE [options]\n"
    "  freq FILE SIGNAL [--threshold V] [--from T] [--to T]\n"
    "  ratio FILE FAST SLOW [--threshold-fast V] [--threshold-slow V] [--from T] [--to T]\n"
    "  phase FILE REF FB [--threshold V] [--from T] [--last N]\n"
    "  correction FILE REF FB VCTRL VC1 --icp A --c1 F --c2 F --from T --cycles N [--threshold V] [--offset S]\n"
    "  power FILE --supply LABEL=VOLTS:NAME [--supply ...] [--from T] [--to T]\n"
    "  edges FILE SIGNAL --count N [--threshold V] [--from T]\n"
    "  extremes FILE SIGNAL [SIGNAL ...] [--from T] [--to T]\n"
    "  slope STEPPED HELD SIGNAL --from T --to T [--threshold V]\n"
    "A differential signal is written A-B with two vector names from the header.\n";

class Arguments {
public:
    Arguments(const std::vector<std::string>& args, std::size_t positional_count,
              std::set<std::string> allowed)
        : command_(args.front())
    {
        for (std::size_t i = 1; i < args.size(); ++i) {
            if (args[i].rfind("--", 0) != 0) {
                positional_.push_back(args[i]);
                continue;
            }
            std::string name = args[i].substr(2);
            if (!allowed.count(name))
                fail(command_ + ": unknown option " + args[i]);
            if (i + 1 >= args.size())
                fail(command_ + ": option " + args[i] + " needs a value");
            options_.emplace_back(name, args[++i]);
        }
        if (positional_.size() != positional_count)
            fail(command_ + ": expected " + std::to_string(positional_count) + " arguments (FILE and signals), got " +
                 std::to_string(positional_.size()));
    }

    const std::string& positional(std::size_t index) const { return positional_[index]; }

    std::vector<std::string> all(const std::string& name) const
    {
        std::vector<std::string> values;
        for (const auto& [key, value] : options_)
            if (key == name)
                values.push_back(value);
        return values;
    }

    std::optional<std::string> text(const std::string& name) const
    {
        auto values = all(name);
        if (values.size() > 1)
            fail(command_ + ": option --" + name + " given more than once");
        if (values.empty())
            return std::nullopt;
        return values.front();
    }

    std::optional<double> number(const std::string& name) const
    {
        auto value = text(name);
        if (!value)
            return std::nullopt;
        double parsed = 0.0;
        if (!parse_number(*value, parsed))
            fail(command_ + ": --" + name + " '" + *value + "' is not a number");
        return parsed;
    }

    double number(const std::string& name, double fallback) const { return number(name).value_or(fallback); }

    double required_number(const std::string& name) const
    {
        auto value = number(name);
        if (!value)
            fail(command_ + ": option --" + name + " is required");
        return *value;
    }

    std::optional<int> count(const std::string& name) const
    {
        auto value = text(name);
        if (!value)
            return std::nullopt;
        bool digits = !value->empty() && value->size() < 10 &&
                      std::all_of(value->begin(), value->end(), [](char c) { return c >= '0' && c <= '9'; });
        if (!digits || std::stoi(*value) < 1)
            fail(command_ + ": --" + name + " '" + *value + "' is not a positive whole number");
        return std::stoi(*value);
    }

    Window window() const
    {
        Window result;
        result.from = number("from", result.from);
        result.to = number("to", result.to);
        return result;
    }

private:
    std::string command_;
    std::vector<std::string> positional_;
    std::vector<std::pair<std::string, std::string>> options_;
};

void print(std::ostream& out, const std::string& name, double value)
{
    out << name << " = " << number_text(value) << '\n';
}

void print(std::ostream& out, const std::string& name, int value)
{
    out << name << " = " << value << '\n';
}

void dispatch(const std::vector<std::string>& args, std::ostream& out)
{
    const std::string& command = args.front();

    if (command == "freq") {
        Arguments arguments(args, 2, {"threshold", "from", "to"});
        auto window = arguments.window();
        auto wave = Waveform::load(arguments.positional(0));
        auto result = measure_frequency(wave, arguments.positional(1), arguments.number("threshold", 0.0), window);
        print(out, "freq_hz", result.frequency_hz);
        print(out, "cycles", result.cycles);
        print(out, "period_spread_s", result.period_spread_s);
        return;
    }

    if (command == "ratio") {
        Arguments arguments(args, 3, {"threshold-fast", "threshold-slow", "from", "to"});
        auto window = arguments.window();
        auto wave = Waveform::load(arguments.positional(0));
        auto result = measure_ratio(wave, arguments.positional(1), arguments.positional(2),
                                    arguments.number("threshold-fast", 0.0),
                                    arguments.number("threshold-slow", 0.0), window);
        print(out, "ratio_min", result.ratio_min);
        print(out, "ratio_max", result.ratio_max);
        print(out, "slow_cycles", result.slow_cycles);
        return;
    }

    if (command == "phase") {
        Arguments arguments(args, 3, {"threshold", "from", "last"});
        double threshold = arguments.number("threshold", 0.0);
        double from = arguments.number("from", -std::numeric_limits<double>::infinity());
        int last = arguments.count("last").value_or(20);
        auto wave = Waveform::load(arguments.positional(0));
        auto result = measure_phase(wave, arguments.positional(1), arguments.positional(2), threshold, from, last);
        print(out, "phase_error_last_max_ps", result.last_max_s * 1e12);
        print(out, "phase_error_last_mean_ps", result.last_mean_s * 1e12);
        print(out, "phase_error_first_ps", result.first_s * 1e12);
        print(out, "ref_edges", result.reference_edges);
        return;
    }

    if (command == "correction") {
        Arguments arguments(args, 5, {"icp", "c1", "c2", "from", "cycles", "threshold", "offset"});
        CorrectionSetup setup;
        setup.reference = arguments.positional(1);
        setup.feedback = arguments.positional(2);
        setup.control = arguments.positional(3);
        setup.capacitor = arguments.positional(4);
        setup.pump_current_a = arguments.required_number("icp");
        setup.c1_f = arguments.required_number("c1");
        setup.c2_f = arguments.required_number("c2");
        setup.from_s = arguments.required_number("from");
        auto cycles = arguments.count("cycles");
        if (!cycles)
            fail("correction: option --cycles is required");
        setup.cycles = *cycles;
        setup.threshold = arguments.number("threshold", 0.0);
        setup.offset_s = arguments.number("offset", 0.0);
        auto wave = Waveform::load(arguments.positional(0));
        auto result = measure_correction(wave, setup);
        print(out, "correction_ratio", result.ratio);
        print(out, "dv_measured_v", result.measured_v);
        print(out, "dv_predicted_v", result.predicted_v);
        print(out, "phase_error_sum_ps", result.error_sum_s * 1e12);
        return;
    }

    if (command == "power") {
        Arguments arguments(args, 1, {"supply", "from", "to"});
        auto window = arguments.window();
        std::vector<Supply> supplies;
        for (const auto& text : arguments.all("supply"))
            supplies.push_back(parse_supply(text));
        auto wave = Waveform::load(arguments.positional(0));
        auto result = measure_power(wave, supplies, window);
        for (const auto& [label, milliwatts] : result.supplies_mw)
            print(out, "power_" + label + "_mw", milliwatts);
        print(out, "power_mw", result.total_mw);
        return;
    }

    if (command == "edges") {
        Arguments arguments(args, 2, {"threshold", "from", "count"});
        auto window = arguments.window();
        auto count = arguments.count("count");
        if (!count)
            fail("edges: option --count is required");
        auto wave = Waveform::load(arguments.positional(0));
        auto edges = rising_crossings(wave.time(), wave.signal(arguments.positional(1)),
                                      arguments.number("threshold", 0.0), window);
        if (edges.size() < static_cast<std::size_t>(*count))
            fail("edges: " + std::to_string(edges.size()) + " rising crossings, " + std::to_string(*count) +
                 " asked for");
        for (int k = 0; k < *count; ++k)
            print(out, "edge_" + std::to_string(k + 1) + "_s", edges[k]);
        return;
    }

    if (command == "extremes") {
        // FILE and every signal are positional, each option takes one value
        std::size_t positional = 0;
        for (std::size_t i = 1; i < args.size(); ++i) {
            if (args[i].rfind("--", 0) == 0)
                ++i;
            else
                ++positional;
        }
        if (positional < 2)
            fail("extremes: expected FILE and at least one signal");
        Arguments arguments(args, positional, {"from", "to"});
        auto window = arguments.window();
        auto wave = Waveform::load(arguments.positional(0));
        const auto& time = wave.time();
        for (std::size_t k = 1; k < positional; ++k) {
            auto value = wave.signal(arguments.positional(k));
            double high = -std::numeric_limits<double>::infinity();
            double low = std::numeric_limits<double>::infinity();
            for (std::size_t i = 0; i < time.size(); ++i) {
                if (time[i] < window.from || time[i] > window.to)
                    continue;
                high = std::max(high, value[i]);
                low = std::min(low, value[i]);
            }
            if (!(high >= low))
                fail("extremes: no sample of " + arguments.positional(k) + " inside the window");
            print(out, "max_" + std::to_string(k), high);
            print(out, "min_" + std::to_string(k), low);
        }
        return;
    }

    if (command == "slope") {
        Arguments arguments(args, 3, {"threshold", "from", "to"});
        auto window = arguments.window();
        double threshold = arguments.number("threshold", 0.0);
        auto stepped = Waveform::load(arguments.positional(0));
        auto held = Waveform::load(arguments.positional(1));
        auto result = measure_slope(stepped, held, arguments.positional(2), threshold, window);
        print(out, "slope_hz", result.difference_hz);
        print(out, "first_half_hz", result.first_half_hz);
        print(out, "second_half_hz", result.second_half_hz);
        print(out, "held_hz", result.held_hz);
        print(out, "crossings", result.crossings);
        print(out, "slips", result.slips);
        return;
    }

    fail("unknown command '" + command + "'\n" + usage_text);
}

}

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.empty()) {
        err << usage_text;
        return 2;
    }
    if (args.front() == "help" || args.front() == "--help" || args.front() == "-h") {
        out << usage_text;
        return 0;
    }

    // figures are held back until every one of them is known, so a failure never leaves a partial list
    std::ostringstream figures;
    try {
        dispatch(args, figures);
    } catch (const std::exception& error) {
        err << "nakar_measure: error: " << error.what() << '\n';
        return 1;
    }
    out << figures.str();
    return 0;
}

}
