#include "loop.hpp"
#include "logic.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace nakar::loop {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();
// events closer than this count as simultaneous
constexpr double tie = 1e-16;

// five-point Gauss-Legendre nodes and weights on [0, 1]
constexpr std::array<double, 5> gauss_node{0.04691007703066802, 0.23076534494715845, 0.5, 0.76923465505284155,
                                           0.95308992296933198};
constexpr std::array<double, 5> gauss_weight{0.11846344252809454, 0.23931433524968324, 0.28444444444444444,
                                             0.23931433524968324, 0.11846344252809454};

Codes from_controls(const Controls& c)
{
    Codes codes;
    codes.oscillator.band = c.band;
    codes.oscillator.trim = c.cs;
    codes.oscillator.tail = static_cast<Tail>(c.tsel & 3);
    codes.icp = c.icp & 7;
    codes.hold = c.hold;
    codes.pfd_enable = c.pfd_en;
    codes.cmp_sample = c.cmp_sample;
    codes.cmp_mode = static_cast<CompareMode>(c.cmp_sel & 3);
    return codes;
}

}

Loop::Loop(const Parameters& parameters, bool with_logic)
    : p_(parameters),
      oscillator_(parameters),
      pump_(parameters),
      filter_(parameters.filter_r_ohm, parameters.filter_c1_f, parameters.filter_c2_f + parameters.vctrl_load_f),
      detector_(parameters.pfd_delay_s, parameters.pfd_overlap_s),
      divider_(parameters.ratio, parameters.divider_delay_s),
      comparator_(parameters.cmp_threshold_low_v, parameters.cmp_threshold_high_v)
{
    filter_.set(p_.hold_v, p_.hold_v);
    if (with_logic) {
        logic_ = std::make_unique<Logic>();
        read_logic();
    }
    divider_.align(0);
}

Loop::~Loop() = default;

Logic& Loop::logic()
{
    if (!logic_)
        throw std::logic_error("this loop runs without the logic");
    return *logic_;
}

Controls Loop::controls() const
{
    if (!logic_)
        throw std::logic_error("this loop runs without the logic");
    return logic_->controls();
}

void Loop::set_codes(const Codes& codes)
{
    codes_ = codes;
    if (!codes_.pfd_enable)
        detector_.disable();
    apply_hold();
}

void Loop::schedule(double time, std::function<void(Loop&)> action)
{
    scheduled_.emplace(time, std::move(action));
}

double Loop::frequency() const
{
    return oscillator_.frequency(codes_.oscillator, filter_.vctrl()) + offset();
}

double Loop::offset() const
{
    const auto& codes = codes_.oscillator;
    if (codes.tail == Tail::off)
        return 0;
    const double trim = codes.tail == Tail::i2 ? conditions.trim_i2_offset_hz[codes.trim] : 0.0;
    return conditions.band_offset_hz[codes.band] + trim;
}

double Loop::current() const
{
    if (codes_.hold)
        return 0;
    return pump_.output(detector_.up(), detector_.down(), codes_.icp, filter_.vctrl());
}

// oscillator cycles over the next interval, on the filter's exact control voltage, in pieces of half the
// filter's time constant so that a fast ripple pole is still resolved
double Loop::phase_after(double seconds) const
{
    if (seconds <= 0)
        return 0;
    const double i = current();
    const double offset = this->offset();
    const int pieces = static_cast<int>(std::min(400.0, std::ceil(seconds / (0.5 * filter_.tau()))));
    const double piece = seconds / pieces;
    double cycles = 0;
    for (int n = 0; n < pieces; ++n)
        for (std::size_t k = 0; k < gauss_node.size(); ++k) {
            const double v = filter_.vctrl_after(i, (n + gauss_node[k]) * piece);
            cycles += gauss_weight[k] * (oscillator_.frequency(codes_.oscillator, v) + offset);
        }
    return std::max(cycles, 0.0) * piece;
}

// Newton on the phase integral, from the present frequency
double Loop::next_count_time() const
{
    const double remaining = divider_.next_count() - phase_;
    const double f = frequency();
    if (f <= 0)
        return never;
    if (remaining <= 0)
        return time_;
    const double i = current();
    const double offset = this->offset();
    double seconds = remaining / f;
    for (int k = 0; k < 8; ++k) {
        const double slope = oscillator_.frequency(codes_.oscillator, filter_.vctrl_after(i, seconds)) + offset;
        if (slope <= 0)
            return never;
        const double step = (phase_after(seconds) - remaining) / slope;
        seconds -= step;
        if (seconds <= 0)
            seconds = remaining / f / 2;
        if (std::fabs(step) < 1e-18)
            break;
    }
    return time_ + seconds;
}

void Loop::advance(double until)
{
    const double seconds = until - time_;
    if (seconds > 0) {
        phase_ += phase_after(seconds);
        filter_.advance(current(), seconds);
    }
    time_ = until;
    apply_hold();
}

void Loop::apply_hold()
{
    if (codes_.hold)
        filter_.set(p_.hold_v, p_.hold_v);
}

void Loop::align_feedback()
{
    const double f = frequency();
    if (f <= 0)
        throw std::logic_error("the oscillator is off");
    // the edge leaves the oscillator one divider latency before it reaches the detector
    const double lead = next_reference_ - p_.divider_delay_s - time_;
    phase_ = divider_.next_count() - f * lead;
    feedback_due_.clear();
}

void Loop::run_for(double seconds)
{
    // the noise restarts from its seed whenever the conditions change it
    const std::array<double, 3> noise{conditions.cmp_offset_v, conditions.cmp_noise_v,
                                      static_cast<double>(conditions.seed)};
    if (noise != applied_noise_) {
        comparator_.set_noise(conditions.cmp_offset_v, conditions.cmp_noise_v, conditions.seed);
        applied_noise_ = noise;
    }
    const double end = time_ + seconds;
    while (true) {
        const double count_at = next_count_time();
        const double feedback_at = feedback_due_.empty() ? never : feedback_due_.begin()->first;
        const double scheduled_at = scheduled_.empty() ? never : scheduled_.begin()->first;
        const double next = std::min({end, next_reference_, count_at, feedback_at, detector_.next_event(),
                                      scheduled_at});
        advance(std::max(next, time_));

        while (!scheduled_.empty() && scheduled_.begin()->first <= time_ + tie) {
            auto action = std::move(scheduled_.begin()->second);
            scheduled_.erase(scheduled_.begin());
            action(*this);
        }
        if (count_at <= time_ + tie) {
            phase_ = divider_.next_count();
            const bool toggles = divider_.count();
            feedback_due_.emplace(time_ + divider_.latency(), toggles);
        }
        if (detector_.next_event() <= time_ + tie)
            detector_.act(time_);
        while (!feedback_due_.empty() && feedback_due_.begin()->first <= time_ + tie) {
            const bool toggles = feedback_due_.begin()->second;
            feedback_due_.erase(feedback_due_.begin());
            feedback_edge(toggles);
        }
        if (next_reference_ <= time_ + tie)
            reference_edge();
        if (time_ >= end - tie)
            break;
    }
}

void Loop::reference_edge()
{
    last_reference_ = next_reference_;
    next_reference_ += 1.0 / conditions.reference_hz;
    if (codes_.pfd_enable)
        detector_.reference_edge(time_);
    if (recording)
        reference_times.push_back(time_);
    if (last_feedback_ >= 0 && time_ - last_feedback_ < 0.5 / conditions.reference_hz)
        last_error_ = last_feedback_ - time_;

    // ref/4 logic clock, a toggle every second edge
    if (reference_count_++ % 2 == 0)
        clock_edge(!clock_);
}

void Loop::feedback_edge(bool fb8_toggles)
{
    last_feedback_ = time_;
    if (codes_.pfd_enable)
        detector_.feedback_edge(time_);
    if (recording)
        feedback_times.push_back(time_);
    if (last_reference_ >= 0 && time_ - last_reference_ <= 0.5 / conditions.reference_hz)
        last_error_ = time_ - last_reference_;
    if (fb8_toggles && logic_) {
        logic_->set_fb8(divider_.fb8());
        logic_->eval();
        read_logic();
    }
}

// The comparator decides on the rising edge with the mode held before it, and the logic sees that
// decision one clock later.
void Loop::clock_edge(bool rising)
{
    clock_ = rising;
    if (rising) {
        if (codes_.cmp_sample)
            comparator_.track(filter_.vctrl());
        if (codes_.cmp_mode == CompareMode::trim && codes_.oscillator.tail == Tail::i2)
            oscillator_.require_step_table(filter_.vctrl());
        const bool decision = comparator_.decide(codes_.cmp_mode, filter_.vctrl());
        if (logic_) {
            logic_->set_clk(true);
            logic_->eval();
            logic_->set_cmp_out(decision);
            logic_->eval();
            read_logic();
        }
    } else if (logic_) {
        logic_->set_clk(false);
        logic_->eval();
        read_logic();
    }
}

void Loop::read_logic()
{
    const Codes next = from_controls(logic_->controls());
    if (next.oscillator.band != codes_.oscillator.band || next.oscillator.trim != codes_.oscillator.trim ||
        next.oscillator.tail != codes_.oscillator.tail || next.icp != codes_.icp || next.hold != codes_.hold ||
        next.pfd_enable != codes_.pfd_enable || next.cmp_sample != codes_.cmp_sample ||
        next.cmp_mode != codes_.cmp_mode)
        set_codes(next);
}

std::vector<Edge> Loop::paired_edges() const
{
    std::vector<Edge> result;
    const double half = 0.5 / conditions.reference_hz;
    for (double reference : reference_times) {
        const auto after = std::lower_bound(feedback_times.begin(), feedback_times.end(), reference);
        double best = never;
        if (after != feedback_times.end())
            best = *after - reference;
        if (after != feedback_times.begin() && std::fabs(*(after - 1) - reference) < std::fabs(best))
            best = *(after - 1) - reference;
        if (std::fabs(best) <= half)
            result.push_back({reference, best});
    }
    return result;
}

}
