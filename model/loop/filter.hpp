#pragma once

namespace nakar::loop {

// R in series with C1, both across C2 and the vctrl load
class Filter {
public:
    Filter(double r, double c1, double c2);

    void set(double vctrl, double v_c1);
    void advance(double current, double seconds);
    double vctrl_after(double current, double seconds) const;

    double vctrl() const { return vctrl_; }
    double v_c1() const { return v_c1_; }
    double r() const { return r_; }
    double c1() const { return c1_; }
    double c2() const { return c2_; }
    double tau() const { return tau_; }

private:
    void solve(double current, double seconds, double& vctrl, double& v_c1) const;

    double r_, c1_, c2_, tau_;
    double vctrl_ = 0, v_c1_ = 0;
};

}
