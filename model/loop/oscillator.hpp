#pragma once

#include "parameters.hpp"

namespace nakar::loop {

struct OscillatorCodes {
    int band = 16;
    int trim = 16;
    Tail tail = Tail::i3;
};

// f(vctrl) per band at I3 and the reference trim code, plus the trim and tail shift of the trim table.
// The I1 to I2 step comes from the settled step table where the parameters hold one, interpolated in code
// and vctrl and held at its ends. A trim decision outside its control voltages is an error.
class Oscillator {
public:
    explicit Oscillator(const Parameters& parameters);

    double frequency(const OscillatorCodes& codes, double vctrl) const;
    double gain(const OscillatorCodes& codes, double vctrl) const;
    double band_frequency(int band, double vctrl) const;
    double trim_shift(int trim, Tail tail, double vctrl) const;
    double tail_step(double trim, double vctrl) const;
    void require_step_table(double vctrl) const;

    // control voltage at which the band reaches the frequency, by bisection over the supply
    bool solve_vctrl(const OscillatorCodes& codes, double frequency, double& vctrl) const;


private:
    double polynomial(int band, double vctrl) const;
    double slope(int band, double vctrl) const;

    const Parameters& p_;
};

}
