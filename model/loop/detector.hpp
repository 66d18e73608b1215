#pragma once

#include <limits>

namespace nakar::loop {

// tri-state PFD: an edge sets its output after the clock-to-output delay, and both reset one overlap after
// the second is set
class Detector {
public:
    static constexpr double never = std::numeric_limits<double>::infinity();

    Detector(double delay, double overlap) : delay_(delay), overlap_(overlap) {}

    void reference_edge(double time) { arm(up_at_, up_, time); }
    void feedback_edge(double time) { arm(down_at_, down_, time); }
    void disable()
    {
        up_ = down_ = false;
        up_at_ = down_at_ = reset_at_ = never;
    }

    double next_event() const
    {
        double next = reset_at_;
        if (up_at_ < next)
            next = up_at_;
        if (down_at_ < next)
            next = down_at_;
        return next;
    }

    // applies whatever falls due at this time
    void act(double time)
    {
        if (reset_at_ <= time) {
            up_ = down_ = false;
            reset_at_ = never;
        }
        if (up_at_ <= time) {
            up_ = true;
            up_at_ = never;
        }
        if (down_at_ <= time) {
            down_ = true;
            down_at_ = never;
        }
        if (up_ && down_ && reset_at_ == never)
            reset_at_ = time + overlap_;
    }

    bool up() const { return up_; }
    bool down() const { return down_; }

private:
    // a flip-flop already set, or one waiting to be, ignores the edge
    void arm(double& at, bool state, double time)
    {
        if (!state && at == never && reset_at_ == never)
            at = time + delay_;
    }

    double delay_, overlap_;
    bool up_ = false, down_ = false;
    double up_at_ = never, down_at_ = never, reset_at_ = never;
};

}
