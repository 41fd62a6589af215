// luce_ctrl, Verilated with its default parameters: the whole control logic of the IP.
#include <verilated.h>

#include <string>

#include "Vluce_ctrl.h"
#include "Vluce_ctrl___024root.h"
#include "logic.hpp"
#include "luce/model.hpp"

namespace luce::model {
namespace {

constexpr int kRegAcc = 0xA;

class Ctrl final : public LogicPort {
public:
    Ctrl() : ctx_(new VerilatedContext), top_(new Vluce_ctrl(ctx_.get())) {}
    ~Ctrl() override { top_->final(); }

    void reset() override {
        top_->clk = 0;
        top_->fb = 0;
        top_->bb = 0;
        top_->reg_we = 0;
        top_->reg_addr = 0;
        top_->reg_wdata = 0;
        // Verilator starts every signal at 0, so rst_n = 0 alone is no falling edge (design review
        // H8), and luce_ctrl's blocks sit on its synchronised reset, also 0 from the start: they
        // would keep Verilator's zeros until the first edge of ref. So the synchroniser is first
        // clocked high with rst_n high (two edges of ref), then rst_n falls: the synchroniser and,
        // through it, every block reset asynchronously, as in the product; rst_n rises again and
        // the reset is released on the next two edges of ref, which the loop then drives.
        top_->rst_n = 1;
        top_->eval();
        for (int i = 0; i < 2; ++i) {
            top_->clk = 1;
            top_->eval();
            top_->clk = 0;
            top_->eval();
        }
        top_->rst_n = 0;
        top_->eval();
        top_->rst_n = 1;
        top_->eval();
    }
    void clk(bool level) override {
        top_->clk = level;
        top_->eval();
    }
    void fb(bool level) override {
        top_->fb = level;
        top_->eval();
    }
    void bb(bool level) override {
        top_->bb = level;
        top_->eval();
    }
    void write(bool we, int addr, std::uint16_t data) override {
        top_->reg_we = we;
        if (we) {
            top_->reg_addr = addr;
            top_->reg_wdata = data;
        }
        top_->eval();
    }
    LogicOut out() const override {
        LogicOut o;
        o.bias_en = top_->bias_en;
        o.open = top_->open;
        o.fup = top_->fup;
        o.fdn = top_->fdn;
        o.half = top_->half;
        o.trim = top_->trim;
        o.band = top_->band;
        o.sel = top_->sel;
        o.dac = top_->dac;
        o.lock = top_->lock;
        o.cal_fail = top_->cal_fail;
        return o;
    }
    std::uint16_t read(int addr) override {
        const auto keep = top_->reg_addr;
        top_->reg_addr = addr;
        top_->eval();
        const std::uint16_t v = top_->reg_rdata;
        top_->reg_addr = keep;
        top_->eval();
        return v;
    }
    std::uint16_t acc() override { return read(kRegAcc); }
    void load(std::uint16_t, bool, int, bool) override { throw Error("luce_ctrl loads its accumulator itself"); }
    // Internal state, as Verilator keeps it in the model's root (no public signals: with them,
    // Verilator 5.046 deadlocks when two models are destroyed); a renamed signal fails the build.
    bool coarse() override { return top_->rootp->luce_ctrl__DOT__coarse; }
    int ladder() override { return top_->rootp->luce_ctrl__DOT__u_ipath__DOT__u_acc__DOT__dn; }
    std::uint16_t step(int pair) override { return top_->rootp->luce_ctrl__DOT__u_seq__DOT__step_tab[check(pair)]; }
    bool step_learned(int pair) override { return top_->rootp->luce_ctrl__DOT__u_seq__DOT__step_ok >> check(pair) & 1; }
    void set_step(int pair, std::uint16_t v, bool learned) override {
        auto* r = top_->rootp;
        r->luce_ctrl__DOT__u_seq__DOT__step_tab[check(pair)] = v;
        const auto bit = static_cast<decltype(r->luce_ctrl__DOT__u_seq__DOT__step_ok)>(1u << pair);
        r->luce_ctrl__DOT__u_seq__DOT__step_ok = learned ? (r->luce_ctrl__DOT__u_seq__DOT__step_ok | bit)
                                                         : (r->luce_ctrl__DOT__u_seq__DOT__step_ok & ~bit);
        top_->eval();
    }

private:
    static int check(int pair) {
        if (pair < 0 || pair >= kBands - 1) throw Error("band pair " + std::to_string(pair) + " outside 0..14");
        return pair;
    }
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vluce_ctrl> top_;
};

}  // namespace

std::unique_ptr<LogicPort> make_ctrl() { return std::make_unique<Ctrl>(); }

}  // namespace luce::model
