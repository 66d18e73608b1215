#include "analysis.hpp"
#include "oscillator.hpp"
#include "pump.hpp"

#include <algorithm>
#include <cmath>
#include <numbers>
#include <stdexcept>

namespace nakar::loop {

namespace {

constexpr double boltzmann = 1.380649e-23;
constexpr double pi = std::numbers::pi;

double interpolate_log(const std::vector<double>& offset, const std::vector<double>& dbc, double f)
{
    if (f <= offset.front()) {
        const double slope = (dbc[1] - dbc[0]) / std::log10(offset[1] / offset[0]);
        return dbc[0] + slope * std::log10(f / offset[0]);
    }
    const std::size_t n = offset.size();
    if (f >= offset.back()) {
        const double slope = (dbc[n - 1] - dbc[n - 2]) / std::log10(offset[n - 1] / offset[n - 2]);
        return dbc[n - 1] + slope * std::log10(f / offset[n - 1]);
    }
    const auto upper = static_cast<std::size_t>(std::upper_bound(offset.begin(), offset.end(), f) - offset.begin());
    const std::size_t lower = upper - 1;
    const double share = std::log10(f / offset[lower]) / std::log10(offset[upper] / offset[lower]);
    return dbc[lower] + share * (dbc[upper] - dbc[lower]);
}

}

LockPoint lock_point(const Parameters& p, double reference_hz)
{
    const Oscillator oscillator(p);
    const double target = p.ratio * reference_hz;
    LockPoint best{-1, 0};
    for (int band = 0; band < band_count; ++band) {
        OscillatorCodes codes{band, p.tail_reference_code, Tail::i3};
        double vctrl;
        if (!oscillator.solve_vctrl(codes, target, vctrl))
            continue;
        if (best.band < 0 || std::fabs(vctrl - p.hold_v) < std::fabs(best.vctrl - p.hold_v))
            best = {band, vctrl};
    }
    if (best.band < 0 || best.vctrl < p.window_low_v || best.vctrl > p.window_high_v)
        throw std::domain_error("no band reaches " + std::to_string(target / 1e9) + " GHz inside the control window");
    return best;
}

LoopPoint operating_point(const Parameters& p, int band, double vctrl, double reference_hz)
{
    const Oscillator oscillator(p);
    const Pump pump(p);
    OscillatorCodes codes{band, p.tail_reference_code, Tail::i3};
    return {pump.mean(p.icp_code[band], vctrl), oscillator.gain(codes, vctrl), p.filter_r_ohm, p.filter_c1_f,
            p.filter_c2_f + p.vctrl_load_f, p.ratio, reference_hz, loop_delay(p, reference_hz)};
}

double loop_delay(const Parameters& p, double reference_hz)
{
    return 0.5 / reference_hz + p.pfd_delay_s + p.divider_delay_s;
}

std::complex<double> filter_impedance(const LoopPoint& point, double f)
{
    const std::complex<double> s(0, 2 * pi * f);
    return 1.0 / (s * point.c2_f + s * point.c1_f / (1.0 + s * point.r_ohm * point.c1_f));
}

// Icp/2pi A/rad, Z, 2pi Kvco/s rad/s/V, 1/N, and the loop delay
std::complex<double> open_loop(const LoopPoint& point, double f)
{
    const std::complex<double> s(0, 2 * pi * f);
    return point.icp_a / (2 * pi) * filter_impedance(point, f) * (2 * pi * point.kvco_hz_per_v) / s /
           static_cast<double>(point.ratio) * std::exp(-s * point.delay_s);
}

// unwrapped: two integrators, the zero, the ripple pole and the delay
double open_loop_phase_deg(const LoopPoint& point, double f)
{
    const double w = 2 * pi * f;
    const double pole = point.r_ohm * point.c1_f * point.c2_f / (point.c1_f + point.c2_f);
    const double radians = -pi + std::atan(w * point.r_ohm * point.c1_f) - std::atan(w * pole) - w * point.delay_s;
    return radians * 180 / pi;
}

LoopFigures loop_figures(const LoopPoint& point)
{
    if (!(point.icp_a > 0 && point.kvco_hz_per_v > 0))
        throw std::domain_error("the loop gain is not positive (pump current " + std::to_string(point.icp_a) +
                                " A, oscillator gain " + std::to_string(point.kvco_hz_per_v) +
                                " Hz/V), so the loop cannot lock");
    // the first fall through unity on a logarithmic scan, then bisection
    double low = 1e3;
    if (std::abs(open_loop(point, low)) <= 1)
        throw std::domain_error("the open-loop gain is below unity at 1 kHz");
    double high = low;
    while (std::abs(open_loop(point, high)) > 1) {
        low = high;
        high *= 1.01;
        if (high > 10 * point.reference_hz)
            throw std::domain_error("no unity-gain crossing below ten times the reference");
    }
    for (int i = 0; i < 100; ++i) {
        const double middle = std::sqrt(low * high);
        (std::abs(open_loop(point, middle)) > 1 ? low : high) = middle;
    }
    LoopFigures figures;
    figures.crossover_hz = std::sqrt(low * high);
    figures.phase_margin_deg = 180 + open_loop_phase_deg(point, figures.crossover_hz);

    // peaking of G/(1+G) above its unity low-frequency gain
    double peak = 0;
    for (double f = 1e3; f < point.reference_hz / 2; f *= 1.002) {
        const auto g = open_loop(point, f);
        peak = std::max(peak, std::abs(g / (1.0 + g)));
    }
    figures.peaking_db = 20 * std::log10(std::max(peak, 1.0));
    return figures;
}

NoiseBudget noise_budget(const LoopPoint& point, const NoiseInputs& inputs, const PhaseNoiseTable& oscillator,
                         double from_hz, double to_hz, int points_per_decade)
{
    NoiseBudget budget;
    const int count = static_cast<int>(std::ceil(std::log10(to_hz / from_hz) * points_per_decade));
    for (int i = 0; i <= count; ++i)
        budget.offset_hz.push_back(from_hz * std::pow(to_hz / from_hz, static_cast<double>(i) / count));

    const double n = point.ratio;
    const double reference_rad = 2 * pi * point.reference_hz;
    const double pump_scale = inputs.duty * std::pow(2 * pi / point.icp_a, 2);
    const double resistor = 4 * boltzmann * inputs.temperature_k * point.r_ohm;

    std::vector<NoiseSource> sources = {{"reference_source", {}}, {"reference_path", {}}, {"divider", {}},
                                        {"pump", {}}, {"filter_resistor", {}}};
    for (const auto& name : oscillator.sources)
        sources.push_back({"oscillator_" + name, {}});

    // the pump spectrum is interpolated on logarithms of both axes
    std::vector<double> log_pump;
    for (double value : inputs.pump_noise_a2_per_hz)
        log_pump.push_back(std::log(std::max(value, 1e-40)));

    for (double f : budget.offset_hz) {
        const auto g = open_loop(point, f);
        const double low_pass = std::norm(n * g / (1.0 + g));
        const double high_pass = std::norm(1.0 / (1.0 + g));
        const std::complex<double> s(0, 2 * pi * f);
        const auto z_c1 = 1.0 / (s * point.c1_f);
        const auto z_c2 = 1.0 / (s * point.c2_f);
        const double divider = std::norm(z_c2 / (point.r_ohm + z_c1 + z_c2));
        const double kvco_phase = std::pow(point.kvco_hz_per_v / f, 2);

        sources[0].output.push_back(2 * std::pow(10.0, inputs.reference_source_dbc_per_hz / 10) * low_pass);
        sources[1].output.push_back(reference_rad * reference_rad * inputs.reference_jitter_s2_per_hz * low_pass);
        sources[2].output.push_back(reference_rad * reference_rad * inputs.divider_jitter_s2_per_hz * low_pass);
        const double pump = std::exp(interpolate_log(inputs.noise_offset_hz, log_pump, f));
        sources[3].output.push_back(pump * pump_scale * low_pass);
        sources[4].output.push_back(resistor * divider * kvco_phase * high_pass);
        for (std::size_t k = 0; k < oscillator.sources.size(); ++k) {
            const double dbc = interpolate_log(oscillator.offset_hz, oscillator.dbc_per_hz[k], f);
            sources[5 + k].output.push_back(2 * std::pow(10.0, dbc / 10) * high_pass);
        }
    }
    budget.sources = std::move(sources);
    return budget;
}

// trapezoids in log frequency
double integrated_jitter(const std::vector<double>& offset_hz, const std::vector<double>& spectrum,
                         double carrier_hz)
{
    double variance = 0;
    for (std::size_t i = 1; i < offset_hz.size(); ++i) {
        const double step = std::log(offset_hz[i] / offset_hz[i - 1]);
        variance += 0.5 * step * (offset_hz[i] * spectrum[i] + offset_hz[i - 1] * spectrum[i - 1]);
    }
    return std::sqrt(variance) / (2 * pi * carrier_hz);
}

}
