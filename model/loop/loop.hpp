#pragma once

#include "comparator.hpp"
#include "detector.hpp"
#include "divider.hpp"
#include "filter.hpp"
#include "oscillator.hpp"
#include "parameters.hpp"
#include "pump.hpp"

#include <array>
#include <functional>
#include <map>
#include <memory>
#include <vector>

namespace nakar::loop {

class Logic;
struct Controls;

// what a bench may change between calls
struct Conditions {
    double reference_hz = 500e6;
    double cmp_offset_v = 0;
    double cmp_noise_v = 0;
    unsigned seed = 1;
    std::array<double, band_count> band_offset_hz{};
    // added to the frequency at I2 for each trim code
    std::array<double, trim_count> trim_i2_offset_hz{};
};

// the codes and controls that reach the analog blocks
struct Codes {
    OscillatorCodes oscillator;
    int icp = 3;
    bool hold = false;
    bool pfd_enable = true;
    bool cmp_sample = false;
    CompareMode cmp_mode = CompareMode::idle;
};

struct Edge {
    double reference;
    double error;
};

class Loop {
public:
    Loop(const Parameters& parameters, bool with_logic);
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    Conditions conditions;

    void run_for(double seconds);
    void schedule(double time, std::function<void(Loop&)> action);

    double time() const { return time_; }
    double vctrl() const { return filter_.vctrl(); }
    double frequency() const;
    double phase_error() const { return last_error_; }
    const Codes& codes() const { return codes_; }

    // with the logic
    bool has_logic() const { return logic_ != nullptr; }
    Logic& logic();
    Controls controls() const;

    // without the logic, or to preset a run
    void set_codes(const Codes& codes);
    void set_filter(double vctrl, double v_c1) { filter_.set(vctrl, v_c1); }
    // the next feedback edge lands on the next reference edge at the present frequency
    void align_feedback();
    // moves every later reference edge by the given time, earlier for a positive value
    void advance_reference(double seconds) { next_reference_ -= seconds; }

    // edge times at the detector while recording, and each reference edge with its nearest feedback edge
    bool recording = false;
    std::vector<double> reference_times;
    std::vector<double> feedback_times;
    std::vector<Edge> paired_edges() const;

    const Parameters& parameters() const { return p_; }
    const Oscillator& oscillator() const { return oscillator_; }
    const Pump& pump() const { return pump_; }
    const Filter& filter() const { return filter_; }

private:
    double current() const;
    double offset() const;
    double phase_after(double seconds) const;
    double next_count_time() const;
    void advance(double until);
    void reference_edge();
    void feedback_edge(bool fb8_toggles);
    void clock_edge(bool rising);
    void read_logic();
    void apply_hold();

    const Parameters& p_;
    Oscillator oscillator_;
    Pump pump_;
    Filter filter_;
    Detector detector_;
    Divider divider_;
    Comparator comparator_;
    std::unique_ptr<Logic> logic_;
    Codes codes_;

    double time_ = 0;
    double phase_ = 0;
    double next_reference_ = 0;
    double last_reference_ = -1;
    double last_feedback_ = -1;
    double last_error_ = 0;
    int reference_count_ = 0;
    bool clock_ = false;
    std::array<double, 3> applied_noise_{-1, -1, -1};
    // feedback edges on their way through the divider: arrival time and whether fb8 toggles with them
    std::multimap<double, bool> feedback_due_;
    std::multimap<double, std::function<void(Loop&)>> scheduled_;
};

}
