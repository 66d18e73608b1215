#pragma once

#include <cstddef>
#include <iosfwd>
#include <limits>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace nakar::measure {

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// waveform written by ngspice wrdata with wr_singlescale and wr_vecnames
class Waveform {
public:
    static Waveform load(const std::string& path);
    static Waveform parse(const std::string& text, const std::string& source);

    const std::string& source() const { return source_; }
    const std::vector<std::string>& names() const { return names_; }
    const std::vector<double>& time() const { return columns_.front(); }
    std::size_t samples() const { return columns_.front().size(); }
    double start() const { return time().front(); }
    double stop() const { return time().back(); }

    // a vector name from the header, or two of them as A-B
    std::vector<double> signal(const std::string& spec) const;

private:
    std::optional<std::size_t> find(const std::string& name) const;

    std::string source_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();
};

std::vector<double> rising_crossings(const std::vector<double>& time, const std::vector<double>& value,
                                     double threshold, const Window& window = {});
double interpolate(const std::vector<double>& time, const std::vector<double>& value, double at);
double average(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

struct FrequencyResult {
    double frequency_hz;
    int cycles;
    double period_spread_s;
};

FrequencyResult measure_frequency(const Waveform& wave, const std::string& signal, double threshold,
                                  const Window& window);

struct RatioResult {
    int ratio_min;
    int ratio_max;
    int slow_cycles;
};

RatioResult measure_ratio(const Waveform& wave, const std::string& fast, const std::string& slow,
                          double threshold_fast, double threshold_slow, const Window& window);

// reference edges at least half a period inside the record, each with its nearest feedback edge.
// The error stays empty where no feedback edge lies within half a period.
struct ReferenceEdge {
    std::size_t index;
    double time;
    double period;
    std::optional<double> error;
};

struct EdgeTiming {
    std::vector<double> reference;
    std::vector<ReferenceEdge> usable;
};

EdgeTiming pair_edges(const Waveform& wave, const std::string& reference, const std::string& feedback,
                      double threshold, double from);

struct PhaseResult {
    double last_max_s;
    double last_mean_s;
    double first_s;
    int reference_edges;
};

PhaseResult measure_phase(const Waveform& wave, const std::string& reference, const std::string& feedback,
                          double threshold, double from, int last);

struct CorrectionSetup {
    std::string reference;
    std::string feedback;
    std::string control;
    std::string capacitor;
    double pump_current_a = 0.0;
    double c1_f = 0.0;
    double c2_f = 0.0;
    double from_s = 0.0;
    int cycles = 0;
    double threshold = 0.0;
    // the settled phase error, at which the pump's net charge is zero
    double offset_s = 0.0;
};

struct CorrectionResult {
    double ratio;
    double measured_v;
    double predicted_v;
    double error_sum_s;
};

CorrectionResult measure_correction(const Waveform& wave, const CorrectionSetup& setup);

struct Supply {
    std::string label;
    double volts;
    std::string current;
};

Supply parse_supply(const std::string& text);

struct PowerResult {
    std::vector<std::pair<std::string, double>> supplies_mw;
    double total_mw;
};

PowerResult measure_power(const Waveform& wave, const std::vector<Supply>& supplies, const Window& window);

// two runs from one shared start, one stepped and one held: their frequency difference over a window as the
// least-squares slope of their phase difference, taken at the held run's crossings, and over each half of the window
struct SlopeResult {
    double difference_hz;
    double first_half_hz;
    double second_half_hz;
    double held_hz;
    int crossings;
    int slips;
};

SlopeResult measure_slope(const Waveform& stepped, const Waveform& held, const std::string& signal, double threshold,
                          const Window& window);

// the nakar_measure command line, without the program name
int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}
