#include "logic.hpp"

#include "Vnakar_ctrl.h"
#include "verilated.h"

namespace nakar::loop {

struct Logic::Model {
    VerilatedContext context;
    Vnakar_ctrl top{&context, "nakar_ctrl"};
};

std::vector<SerialStep> serial_frame(bool read, int address, int data, double sclk_period)
{
    const int frame = (read ? 0x8000 : 0) | (address & 0x7f) << 8 | (data & 0xff);
    const double half = sclk_period / 2;
    std::vector<SerialStep> steps;

    // mosi changes with the falling edge, the slave samples it on the rising one
    for (int bit = 15; bit >= 0; --bit) {
        const bool value = (frame >> bit & 1) != 0;
        const double start = (15 - bit) * sclk_period;
        steps.push_back({start, false, false, value, false});
        steps.push_back({start + half, false, true, value, read && bit < 8});
    }
    steps.push_back({16 * sclk_period, false, false, false, false});
    steps.push_back({16 * sclk_period + half, true, false, false, false});
    return steps;
}

double serial_frame_length(double sclk_period)
{
    return 17.5 * sclk_period;
}

Logic::Logic() : model_(std::make_unique<Model>())
{
    auto& top = model_->top;
    top.clk = 0;
    top.fb8 = 0;
    top.cmp_out = 0;
    top.sclk = 0;
    top.csn = 1;
    top.mosi = 0;
    top.rst_n = 1;
    top.eval();
    top.rst_n = 0;
    top.eval();
    top.rst_n = 1;
    top.eval();
}

Logic::~Logic()
{
    model_->top.final();
}

void Logic::set_rst_n(bool value) { model_->top.rst_n = value; }
void Logic::set_clk(bool value) { model_->top.clk = value; }
void Logic::set_fb8(bool value) { model_->top.fb8 = value; }
void Logic::set_cmp_out(bool value) { model_->top.cmp_out = value; }
void Logic::set_sclk(bool value) { model_->top.sclk = value; }
void Logic::set_csn(bool value) { model_->top.csn = value; }
void Logic::set_mosi(bool value) { model_->top.mosi = value; }
void Logic::eval() { model_->top.eval(); }

Controls Logic::controls() const
{
    const auto& top = model_->top;
    Controls c;
    c.miso = top.miso;
    c.band = top.band;
    c.cs = top.cs;
    c.tsel = top.tsel;
    c.icp = top.icp;
    c.hold = top.hold;
    c.tail_pre = top.tail_pre;
    c.gate_pre = top.gate_pre;
    c.pfd_en = top.pfd_en;
    c.cmp_sample = top.cmp_sample;
    c.cmp_sel = top.cmp_sel;
    c.lock = top.lock;
    c.cal_fail = top.cal_fail;
    return c;
}

void Logic::serial_step(const SerialStep& step)
{
    auto& top = model_->top;
    if (step.sample_miso)
        serial_data_ = serial_data_ << 1 | (top.miso ? 1 : 0);
    if (!step.csn && top.csn)
        serial_data_ = 0;
    top.csn = step.csn;
    top.sclk = step.sclk;
    top.mosi = step.mosi;
    top.eval();
}

}
