#pragma once

#include <algorithm>
#include <cstddef>
#include <vector>

namespace nakar::loop {

// piecewise linear, held at the end values
inline double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    const auto upper = static_cast<std::size_t>(std::upper_bound(x.begin(), x.end(), at) - x.begin());
    const std::size_t lower = upper - 1;
    const double share = (at - x[lower]) / (x[upper] - x[lower]);
    return y[lower] + share * (y[upper] - y[lower]);
}

}
