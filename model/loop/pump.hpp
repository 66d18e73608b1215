#pragma once

#include "parameters.hpp"

namespace nakar::loop {

class Pump {
public:
    explicit Pump(const Parameters& parameters) : p_(parameters) {}

    double up(int code, double vctrl) const;
    double down(int code, double vctrl) const;
    double mean(int code, double vctrl) const { return (up(code, vctrl) + down(code, vctrl)) / 2; }

    // current into vctrl for the detector's outputs
    double output(bool up_on, bool down_on, int code, double vctrl) const;

private:
    const Parameters& p_;
};

}
