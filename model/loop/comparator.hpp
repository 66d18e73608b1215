#pragma once

#include <random>

namespace nakar::loop {

enum class CompareMode { trim = 0, window_low = 1, window_high = 2, idle = 3 };

// clocked comparator: vctrl against the measured window thresholds, or against the value held when sample
// fell, where its own offset cancels and only the noise and any offset of the conditions are left
class Comparator {
public:
    Comparator(double low, double high) : low_(low), high_(high) {}

    void set_noise(double offset, double sigma, unsigned seed)
    {
        offset_ = offset;
        sigma_ = sigma > 0 ? sigma : 0.0;
        random_.seed(seed);
        noise_.reset();
    }

    void track(double vctrl) { held_ = vctrl; }

    bool decide(CompareMode mode, double vctrl)
    {
        const double error = offset_ + (sigma_ > 0 ? sigma_ * noise_(random_) : 0.0);
        switch (mode) {
        case CompareMode::trim:
            out_ = vctrl + error > held_;
            break;
        case CompareMode::window_low:
            out_ = vctrl + error > low_;
            break;
        case CompareMode::window_high:
            out_ = vctrl + error > high_;
            break;
        case CompareMode::idle:
            break;
        }
        return out_;
    }

    bool out() const { return out_; }
    double held() const { return held_; }

private:
    double low_, high_;
    double offset_ = 0, sigma_ = 0;
    std::normal_distribution<double> noise_{0.0, 1.0};
    std::mt19937 random_{1};
    double held_ = 0;
    bool out_ = false;
};

}
