// luce_ipath alone, Verilated: the integral path of the transistor step runs, with band, trim and
// ratio fixed and the loop closed (hold = 0), as benches/loop.py drives it through d_cosim.
#include <verilated.h>

#include "Vluce_ipath.h"
#include "logic.hpp"
#include "luce/model.hpp"

namespace luce::model {
namespace {

class Ipath final : public LogicPort {
public:
    Ipath(int band, int trim, int sel) : ctx_(new VerilatedContext), top_(new Vluce_ipath(ctx_.get())) {
        fixed_.band = band;
        fixed_.trim = trim;
        fixed_.sel = sel;
        fixed_.bias_en = true;
        fixed_.open = false;
        top_->f_lock = 7;
        top_->fine = 0;  // no lock detector here: after the gear shift F stays at f_lock
        top_->f_fine = 9;
    }
    ~Ipath() override { top_->final(); }

    void reset() override {
        top_->clk = 0;
        top_->bb = 0;
        top_->hold = 0;
        top_->load = 0;
        top_->regear = 0;
        top_->preset_gear = 0;
        // Verilator starts every input at 0, so rst_n = 0 alone is no falling edge and the
        // asynchronous reset would never assert (design review H8): raise it, lower it, raise it.
        top_->rst_n = 1;
        top_->eval();
        top_->rst_n = 0;
        top_->eval();
        top_->rst_n = 1;
        top_->eval();
    }
    void clk(bool level) override {
        top_->clk = level;
        top_->eval();
    }
    void fb(bool) override {}  // luce_ipath has no counter
    void bb(bool level) override {
        top_->bb = level;
        top_->eval();
    }
    void write(bool we, int, std::uint16_t) override {
        if (we) throw Error("luce_ipath has no registers");
    }
    LogicOut out() const override {
        LogicOut o = fixed_;
        o.dac = top_->dac;
        o.gear = top_->gear;
        return o;
    }
    std::uint16_t read(int) override { throw Error("luce_ipath has no registers"); }
    std::uint16_t acc() override { return top_->acc; }
    void load(std::uint16_t acc, bool gear, int f_lock, bool hold) override {
        top_->f_lock = f_lock;
        top_->preset = acc;
        top_->preset_gear = gear;
        top_->load = 1;
        clk(true);
        top_->load = 0;
        top_->hold = hold;
        clk(false);
    }
    bool coarse() override { return false; }  // no lock detector here
    std::uint16_t step(int) override { throw Error("luce_ipath has no band-step table"); }
    bool step_learned(int) override { throw Error("luce_ipath has no band-step table"); }
    void set_step(int, std::uint16_t, bool) override { throw Error("luce_ipath has no band-step table"); }

private:
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vluce_ipath> top_;
    LogicOut fixed_;
};

}  // namespace

std::unique_ptr<LogicPort> make_ipath(int band, int trim, int sel) {
    return std::make_unique<Ipath>(band, trim, sel);
}

}  // namespace luce::model
