#pragma once

#include "parameters.hpp"

#include <complex>
#include <string>
#include <vector>

namespace nakar::loop {

// the linear loop at one operating point
struct LoopPoint {
    double icp_a;
    double kvco_hz_per_v;
    double r_ohm;
    double c1_f;
    double c2_f;
    int ratio;
    double reference_hz;
    double delay_s;
};

struct LoopFigures {
    double crossover_hz;
    double phase_margin_deg;
    double peaking_db;
};

std::complex<double> filter_impedance(const LoopPoint& point, double f);
std::complex<double> open_loop(const LoopPoint& point, double f);
double open_loop_phase_deg(const LoopPoint& point, double f);
LoopFigures loop_figures(const LoopPoint& point);

// the band whose control voltage for the carrier lies nearest the hold level, at the reference trim code and I3
struct LockPoint {
    int band;
    double vctrl;
};
LockPoint lock_point(const Parameters& p, double reference_hz);

// the linear loop of a band at a control voltage, with the band's pump code
LoopPoint operating_point(const Parameters& p, int band, double vctrl, double reference_hz);

// the half-period sampling lag of the pump, the detector's clock-to-output and the divider latency
double loop_delay(const Parameters& p, double reference_hz);

// one noise source: its one-sided phase spectrum at the output, rad^2/Hz, at each offset
struct NoiseSource {
    std::string name;
    std::vector<double> output;
};

struct NoiseBudget {
    std::vector<double> offset_hz;
    std::vector<NoiseSource> sources;
};

struct NoiseInputs {
    std::vector<double> noise_offset_hz;
    std::vector<double> pump_noise_a2_per_hz;
    double duty;
    double temperature_k;
    double reference_source_dbc_per_hz;
    double reference_jitter_s2_per_hz;
    double divider_jitter_s2_per_hz;
};

NoiseBudget noise_budget(const LoopPoint& point, const NoiseInputs& inputs, const PhaseNoiseTable& oscillator,
                         double from_hz, double to_hz, int points_per_decade);

// rms jitter of a one-sided phase spectrum over the budget's offsets, in seconds
double integrated_jitter(const std::vector<double>& offset_hz, const std::vector<double>& spectrum,
                         double carrier_hz);

}
