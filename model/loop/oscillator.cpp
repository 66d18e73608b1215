#include "oscillator.hpp"
#include "interpolate.hpp"

#include <cstddef>
#include <cstdio>
#include <stdexcept>
#include <string>

namespace nakar::loop {

Oscillator::Oscillator(const Parameters& parameters) : p_(parameters) {}

// Lagrange polynomial through the measured points of the band
double Oscillator::polynomial(int band, double vctrl) const
{
    const auto& x = p_.osc_vctrl_v;
    const auto& y = p_.osc_band_hz[band];
    double sum = 0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        double term = y[i];
        for (std::size_t j = 0; j < x.size(); ++j)
            if (j != i)
                term *= (vctrl - x[j]) / (x[i] - x[j]);
        sum += term;
    }
    return sum;
}

double Oscillator::slope(int band, double vctrl) const
{
    const double h = 1e-4;
    return (polynomial(band, vctrl + h) - polynomial(band, vctrl - h)) / (2 * h);
}

// outside the measured span the curve goes on along its end slope
double Oscillator::band_frequency(int band, double vctrl) const
{
    const double low = p_.osc_vctrl_v.front();
    const double high = p_.osc_vctrl_v.back();
    double f;
    if (vctrl < low)
        f = polynomial(band, low) + slope(band, low) * (vctrl - low);
    else if (vctrl > high)
        f = polynomial(band, high) + slope(band, high) * (vctrl - high);
    else
        f = polynomial(band, vctrl);
    return f;
}

// held at the end rows too, because the ripple node passes them for a moment within each pump pulse
double Oscillator::tail_step(double trim, double vctrl) const
{
    if (p_.tail_step_vctrl_v.empty())
        throw std::logic_error("the parameters hold no tail step table");
    const std::vector<double> codes(p_.tail_step_codes.begin(), p_.tail_step_codes.end());
    std::vector<double> column;
    for (const auto& row : p_.tail_step_hz)
        column.push_back(interpolate(codes, row, trim));
    return interpolate(p_.tail_step_vctrl_v, column, vctrl);
}

void Oscillator::require_step_table(double vctrl) const
{
    const auto& volts = p_.tail_step_vctrl_v;
    if (volts.empty() || (vctrl >= volts.front() && vctrl <= volts.back()))
        return;
    char message[128];
    std::snprintf(message, sizeof message, "a trim decision at vctrl %.4f V lies outside the tail step table "
                  "(%.3f to %.3f V)", vctrl, volts.front(), volts.back());
    throw std::domain_error(message);
}

double Oscillator::trim_shift(int trim, Tail tail, double vctrl) const
{
    const std::vector<double> codes(p_.tail_codes.begin(), p_.tail_codes.end());
    const double reference = interpolate(codes, p_.tail_i3_hz, p_.tail_reference_code);
    if (tail == Tail::i2 && !p_.tail_step_vctrl_v.empty())
        return interpolate(codes, p_.tail_i1_hz, trim) - reference + tail_step(trim, vctrl);
    const auto& table = tail == Tail::i1 ? p_.tail_i1_hz : tail == Tail::i2 ? p_.tail_i2_hz : p_.tail_i3_hz;
    return interpolate(codes, table, trim) - reference;
}

double Oscillator::frequency(const OscillatorCodes& codes, double vctrl) const
{
    if (codes.tail == Tail::off)
        return 0;
    return band_frequency(codes.band, vctrl) + trim_shift(codes.trim, codes.tail, vctrl);
}

double Oscillator::gain(const OscillatorCodes& codes, double vctrl) const
{
    const double h = 1e-4;
    return (frequency(codes, vctrl + h) - frequency(codes, vctrl - h)) / (2 * h);
}

bool Oscillator::solve_vctrl(const OscillatorCodes& codes, double target, double& vctrl) const
{
    double low = 0, high = 1.2;
    const double f_low = frequency(codes, low) - target;
    const double f_high = frequency(codes, high) - target;
    if (f_low * f_high > 0)
        return false;
    for (int i = 0; i < 60; ++i) {
        const double middle = (low + high) / 2;
        if ((frequency(codes, middle) - target) * f_low > 0)
            low = middle;
        else
            high = middle;
    }
    vctrl = (low + high) / 2;
    return true;
}

}
