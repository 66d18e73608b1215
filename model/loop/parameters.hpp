#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace nakar::loop {

class ParameterError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

constexpr int band_count = 32;
constexpr int trim_count = 32;
constexpr int icp_count = 8;

// tail settings as tsel encodes them
enum class Tail { off = 0, i1 = 1, i2 = 2, i3 = 3 };

struct Parameters {
    int ratio = 0;
    double temperature_k = 0;

    // detector
    double pfd_delay_s = 0;
    double pfd_overlap_s = 0;

    // pump, per current code against vctrl
    std::vector<double> pump_vctrl_v;
    std::array<std::vector<double>, icp_count> pump_up_a;
    std::array<std::vector<double>, icp_count> pump_down_a;
    std::array<int, band_count> icp_code{};
    // pump noise current with both switches on, against offset
    std::vector<double> noise_offset_hz;
    std::vector<double> pump_noise_a2_per_hz;

    // filter, and what the rest of the loop hangs on vctrl
    double filter_r_ohm = 0;
    double filter_c1_f = 0;
    double filter_c2_f = 0;
    double vctrl_load_f = 0;

    // oscillator per band at I3 and the reference trim code, then per trim code at one band
    std::vector<double> osc_vctrl_v;
    std::array<std::vector<double>, band_count> osc_band_hz;
    int tail_band = 0;
    double tail_vctrl_v = 0;
    int tail_reference_code = 0;
    std::vector<int> tail_codes;
    std::vector<double> tail_i1_hz;
    std::vector<double> tail_i2_hz;
    std::vector<double> tail_i3_hz;

    // f(I2) - f(I1) from settled differential readings, a row for each control voltage; when it is given,
    // tail_i2_hz is not, and I2 is taken as I1 plus this step
    std::vector<double> tail_step_vctrl_v;
    std::vector<int> tail_step_codes;
    std::vector<std::vector<double>> tail_step_hz;

    // divider, comparator, reference path
    double divider_delay_s = 0;
    double cmp_threshold_low_v = 0;
    double cmp_threshold_high_v = 0;
    double hold_v = 0;
    double window_low_v = 0;
    double window_high_v = 0;
    double reference_jitter_s2_per_hz = 0;
    double divider_jitter_s2_per_hz = 0;
    double reference_source_dbc_per_hz = 0;

    // regulator
    double ldo_start_s = 0;

    static Parameters load(const std::string& path);
    static Parameters parse(const std::string& text, const std::string& source);
};

// phase noise of the free-running oscillator by source, one-sided L(f) in dBc/Hz
struct PhaseNoiseTable {
    std::vector<double> offset_hz;
    std::vector<std::string> sources;
    std::vector<std::vector<double>> dbc_per_hz;

    static PhaseNoiseTable load(const std::string& path);
};

}
