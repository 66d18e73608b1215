#include "filter.hpp"

#include <cmath>
#include <stdexcept>

namespace nakar::loop {

Filter::Filter(double r, double c1, double c2)
    : r_(r), c1_(c1), c2_(c2), tau_(r * c1 * c2 / (c1 + c2))
{
    if (!(r > 0 && c1 > 0 && c2 > 0))
        throw std::invalid_argument("filter values must be positive");
}

void Filter::set(double vctrl, double v_c1)
{
    vctrl_ = vctrl;
    v_c1_ = v_c1;
}

// Charge grows linearly with the current, and the voltage across R relaxes to I R C1 / (C1 + C2) with tau.
void Filter::solve(double current, double seconds, double& vctrl, double& v_c1) const
{
    const double total = c1_ + c2_;
    const double charge = c1_ * v_c1_ + c2_ * vctrl_ + current * seconds;
    const double settled = current * r_ * c1_ / total;
    const double across = settled + (vctrl_ - v_c1_ - settled) * std::exp(-seconds / tau_);
    vctrl = (charge + c1_ * across) / total;
    v_c1 = (charge - c2_ * across) / total;
}

void Filter::advance(double current, double seconds)
{
    solve(current, seconds, vctrl_, v_c1_);
}

double Filter::vctrl_after(double current, double seconds) const
{
    double vctrl, v_c1;
    solve(current, seconds, vctrl, v_c1);
    return vctrl;
}

}
