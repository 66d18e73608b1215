#pragma once

#include <memory>
#include <vector>

namespace nakar::loop {

// every output of nakar_ctrl
struct Controls {
    bool miso = false;
    int band = 0;
    int cs = 0;
    int tsel = 0;
    int icp = 0;
    bool hold = false;
    bool tail_pre = false;
    bool gate_pre = false;
    bool pfd_en = false;
    bool cmp_sample = false;
    int cmp_sel = 0;
    bool lock = false;
    bool cal_fail = false;
};

// one pin change of a serial frame, at a time from the frame's start
struct SerialStep {
    double time = 0;
    bool csn = true;
    bool sclk = false;
    bool mosi = false;
    // the master reads miso just before this step
    bool sample_miso = false;
};

// SPI mode 0: bit 15 read, bits 14..8 address, bits 7..0 data, MSB first
std::vector<SerialStep> serial_frame(bool read, int address, int data, double sclk_period = 100e-9);

// time from a frame's start until the next frame may begin
double serial_frame_length(double sclk_period = 100e-9);

// the Verilated nakar_ctrl, driven pin by pin
class Logic {
public:
    // holds rst_n low through one evaluation, then releases it
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void set_rst_n(bool value);
    void set_clk(bool value);
    void set_fb8(bool value);
    void set_cmp_out(bool value);
    void set_sclk(bool value);
    void set_csn(bool value);
    void set_mosi(bool value);
    void eval();

    Controls controls() const;

    // applies one frame step and evaluates, collecting the miso bits of the frame in serial_data()
    void serial_step(const SerialStep& step);
    int serial_data() const { return serial_data_ & 0xff; }

private:
    struct Model;
    std::unique_ptr<Model> model_;
    int serial_data_ = 0;
};

}
