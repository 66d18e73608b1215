#pragma once

namespace nakar::loop {

// fb after every ratio oscillator cycles, one latency later; fb8 toggles every fourth fb edge
class Divider {
public:
    Divider(int ratio, double latency) : ratio_(ratio), latency_(latency) {}

    int ratio() const { return ratio_; }
    double latency() const { return latency_; }

    // the oscillator phase, in cycles, at which the next fb edge leaves the last stage
    double next_count() const { return next_count_; }
    void align(double phase_cycles) { next_count_ = phase_cycles + ratio_; }

    // called as the oscillator phase passes next_count(); returns whether fb8 toggles with this edge
    bool count()
    {
        next_count_ += ratio_;
        edges_ = (edges_ + 1) % 4;
        if (edges_ == 0)
            fb8_ = !fb8_;
        return edges_ == 0;
    }

    bool fb8() const { return fb8_; }

private:
    int ratio_;
    double latency_;
    double next_count_ = 0;
    int edges_ = 0;
    bool fb8_ = false;
};

}
