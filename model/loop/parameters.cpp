#include "parameters.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>

namespace nakar::loop {

namespace {

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ParameterError(path + ": cannot be read");
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return {};
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool parse_number(const std::string& word, double& value)
{
    if (word.empty())
        return false;
    char* end = nullptr;
    value = std::strtod(word.c_str(), &end);
    return end == word.c_str() + word.size() && std::isfinite(value);
}

struct Entry {
    std::vector<double> values;
    int line;
};

class Reader {
public:
    Reader(std::map<std::string, Entry> entries, std::string source)
        : entries_(std::move(entries)), source_(std::move(source))
    {
    }

    std::vector<double> list(const std::string& key, std::size_t count = 0)
    {
        const auto found = entries_.find(key);
        if (found == entries_.end())
            throw ParameterError(source_ + ": key '" + key + "' is missing");
        used_.insert(key);
        const auto& values = found->second.values;
        if (count && values.size() != count)
            fail(key, "holds " + std::to_string(values.size()) + " values, " + std::to_string(count) + " expected");
        return values;
    }

    bool has(const std::string& key) const { return entries_.count(key) > 0; }

    double number(const std::string& key) { return list(key, 1).front(); }

    double positive(const std::string& key)
    {
        const double value = number(key);
        if (value <= 0)
            fail(key, "must be positive");
        return value;
    }

    double non_negative(const std::string& key)
    {
        const double value = number(key);
        if (value < 0)
            fail(key, "must not be negative");
        return value;
    }

    std::vector<int> integers(const std::string& key, std::size_t count, int low, int high)
    {
        std::vector<int> result;
        for (double value : list(key, count)) {
            if (value != std::floor(value) || value < low || value > high)
                fail(key, "holds " + std::to_string(value) + ", not a whole number from " + std::to_string(low) +
                              " to " + std::to_string(high));
            result.push_back(static_cast<int>(value));
        }
        return result;
    }

    std::vector<double> ascending(const std::string& key)
    {
        auto values = list(key);
        if (values.size() < 2)
            fail(key, "needs at least two values");
        for (std::size_t i = 1; i < values.size(); ++i)
            if (values[i] <= values[i - 1])
                fail(key, "must rise strictly");
        return values;
    }

    void check_all_used() const
    {
        for (const auto& [key, entry] : entries_)
            if (!used_.count(key))
                throw ParameterError(source_ + ":" + std::to_string(entry.line) + ": unknown key '" + key + "'");
    }

    [[noreturn]] void fail(const std::string& key, const std::string& message) const
    {
        throw ParameterError(source_ + ":" + std::to_string(entries_.at(key).line) + ": " + key + " " + message);
    }

private:
    std::map<std::string, Entry> entries_;
    std::set<std::string> used_;
    std::string source_;
};

std::map<std::string, Entry> split_lines(const std::string& text, const std::string& source)
{
    std::map<std::string, Entry> entries;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        const std::string body = trim(line);
        if (body.empty() || body.front() == '#')
            continue;
        const auto where = source + ":" + std::to_string(number);
        const auto equals = body.find('=');
        if (equals == std::string::npos)
            throw ParameterError(where + ": not 'key = value': " + body);
        const std::string key = trim(body.substr(0, equals));
        if (key.empty() || key.find_first_of(" \t") != std::string::npos)
            throw ParameterError(where + ": bad key '" + key + "'");
        Entry entry{{}, number};
        std::istringstream words(body.substr(equals + 1));
        std::string word;
        while (words >> word) {
            double value;
            if (!parse_number(word, value))
                throw ParameterError(where + ": '" + word + "' is not a number");
            entry.values.push_back(value);
        }
        if (entry.values.empty())
            throw ParameterError(where + ": " + key + " has no value");
        if (!entries.emplace(key, entry).second)
            throw ParameterError(where + ": " + key + " given twice");
    }
    return entries;
}

}

Parameters Parameters::load(const std::string& path)
{
    return parse(read_text(path), path);
}

Parameters Parameters::parse(const std::string& text, const std::string& source)
{
    Reader in(split_lines(text, source), source);
    Parameters p;

    p.ratio = in.integers("ratio", 1, 2, 1 << 20).front();
    p.temperature_k = in.positive("temperature_k");
    p.pfd_delay_s = in.non_negative("pfd_delay_s");
    p.pfd_overlap_s = in.positive("pfd_overlap_s");

    p.pump_vctrl_v = in.ascending("pump_vctrl_v");
    for (int code = 0; code < icp_count; ++code) {
        p.pump_up_a[code] = in.list("pump_up_a_" + std::to_string(code), p.pump_vctrl_v.size());
        p.pump_down_a[code] = in.list("pump_down_a_" + std::to_string(code), p.pump_vctrl_v.size());
    }
    const auto codes = in.integers("icp_code", band_count, 0, icp_count - 1);
    std::copy(codes.begin(), codes.end(), p.icp_code.begin());
    p.noise_offset_hz = in.ascending("noise_offset_hz");
    p.pump_noise_a2_per_hz = in.list("pump_noise_a2_per_hz", p.noise_offset_hz.size());
    for (double value : p.pump_noise_a2_per_hz)
        if (value < 0)
            in.fail("pump_noise_a2_per_hz", "must not be negative");

    p.filter_r_ohm = in.positive("filter_r_ohm");
    p.filter_c1_f = in.positive("filter_c1_f");
    p.filter_c2_f = in.positive("filter_c2_f");
    p.vctrl_load_f = in.non_negative("vctrl_load_f");

    p.osc_vctrl_v = in.ascending("osc_vctrl_v");
    for (int band = 0; band < band_count; ++band)
        p.osc_band_hz[band] = in.list("osc_band_hz_" + std::to_string(band), p.osc_vctrl_v.size());

    p.tail_band = in.integers("tail_band", 1, 0, band_count - 1).front();
    p.tail_vctrl_v = in.number("tail_vctrl_v");
    p.tail_reference_code = in.integers("tail_reference_code", 1, 0, trim_count - 1).front();
    const auto trial = in.list("tail_codes");
    p.tail_codes = in.integers("tail_codes", trial.size(), 0, trim_count - 1);
    for (std::size_t i = 1; i < p.tail_codes.size(); ++i)
        if (p.tail_codes[i] <= p.tail_codes[i - 1])
            in.fail("tail_codes", "must rise strictly");
    if (p.tail_codes.size() < 2 || p.tail_codes.front() != 0 || p.tail_codes.back() != trim_count - 1)
        in.fail("tail_codes", "must span 0 to " + std::to_string(trim_count - 1));
    p.tail_i1_hz = in.list("tail_i1_hz", p.tail_codes.size());
    p.tail_i3_hz = in.list("tail_i3_hz", p.tail_codes.size());
    if (in.has("tail_step_vctrl_v")) {
        if (in.has("tail_i2_hz"))
            in.fail("tail_i2_hz", "cannot stand beside the step table tail_step_hz");
        p.tail_step_vctrl_v = in.ascending("tail_step_vctrl_v");
        const auto listed = in.list("tail_step_codes");
        p.tail_step_codes = in.integers("tail_step_codes", listed.size(), 0, trim_count - 1);
        if (p.tail_step_codes.size() < 2)
            in.fail("tail_step_codes", "needs at least two codes");
        for (std::size_t i = 1; i < p.tail_step_codes.size(); ++i)
            if (p.tail_step_codes[i] <= p.tail_step_codes[i - 1])
                in.fail("tail_step_codes", "must rise strictly");
        for (std::size_t row = 0; row < p.tail_step_vctrl_v.size(); ++row)
            p.tail_step_hz.push_back(in.list("tail_step_hz_" + std::to_string(row), p.tail_step_codes.size()));
    } else {
        p.tail_i2_hz = in.list("tail_i2_hz", p.tail_codes.size());
    }

    p.divider_delay_s = in.non_negative("divider_delay_s");
    p.cmp_threshold_low_v = in.number("cmp_threshold_low_v");
    p.cmp_threshold_high_v = in.number("cmp_threshold_high_v");
    p.hold_v = in.positive("hold_v");
    p.window_low_v = in.positive("window_low_v");
    p.window_high_v = in.positive("window_high_v");
    if (p.window_high_v <= p.window_low_v)
        in.fail("window_high_v", "must lie above window_low_v");
    p.reference_jitter_s2_per_hz = in.non_negative("reference_jitter_s2_per_hz");
    p.divider_jitter_s2_per_hz = in.non_negative("divider_jitter_s2_per_hz");
    p.reference_source_dbc_per_hz = in.number("reference_source_dbc_per_hz");
    p.ldo_start_s = in.non_negative("ldo_start_s");

    in.check_all_used();
    return p;
}

PhaseNoiseTable PhaseNoiseTable::load(const std::string& path)
{
    PhaseNoiseTable table;
    std::istringstream lines(read_text(path));
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        const std::string body = trim(line);
        if (body.empty() || body.front() == '#')
            continue;
        const auto where = path + ":" + std::to_string(number);
        std::istringstream words(body);
        std::vector<std::string> row;
        std::string word;
        while (words >> word)
            row.push_back(word);
        if (table.sources.empty()) {
            if (row.size() < 2 || row.front() != "offset_hz")
                throw ParameterError(where + ": the header must be 'offset_hz SOURCE ...'");
            table.sources.assign(row.begin() + 1, row.end());
            table.dbc_per_hz.resize(table.sources.size());
            continue;
        }
        if (row.size() != table.sources.size() + 1)
            throw ParameterError(where + ": " + std::to_string(row.size()) + " columns, " +
                                 std::to_string(table.sources.size() + 1) + " expected");
        std::vector<double> values(row.size());
        for (std::size_t i = 0; i < row.size(); ++i)
            if (!parse_number(row[i], values[i]))
                throw ParameterError(where + ": '" + row[i] + "' is not a number");
        if (values[0] <= 0 || (!table.offset_hz.empty() && values[0] <= table.offset_hz.back()))
            throw ParameterError(where + ": offsets must be positive and rise");
        table.offset_hz.push_back(values[0]);
        for (std::size_t i = 1; i < values.size(); ++i)
            table.dbc_per_hz[i - 1].push_back(values[i]);
    }
    if (table.offset_hz.size() < 2)
        throw ParameterError(path + ": fewer than two offsets");
    return table;
}

}
