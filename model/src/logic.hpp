// The logic as the loop sees it: the Verilated RTL behind one small interface, so that the loop's
// code reads the same with luce_ctrl (calibration, lock, registers) or luce_ipath alone (step runs).
#pragma once

#include <cstdint>
#include <memory>

namespace luce::model {

// The outputs that act on the analog blocks, read after each evaluation.
struct LogicOut {
    bool bias_en = false, open = true, fup = false, fdn = false, half = false;
    bool lock = false, cal_fail = false, gear = false;
    int trim = 8, band = 0, sel = 2, dac = 128;
};

class LogicPort {
public:
    virtual ~LogicPort() = default;
    virtual void reset() = 0;                 // rst_n high, low, high (a real falling edge), clk and fb low
    virtual void clk(bool level) = 0;         // set ref's level and evaluate
    virtual void fb(bool level) = 0;          // set fb's level and evaluate (its counter's domain)
    virtual void bb(bool level) = 0;          // StrongARM's q
    virtual void write(bool we, int addr, std::uint16_t data) = 0;  // register port, held to the next edge
    virtual LogicOut out() const = 0;
    virtual std::uint16_t read(int addr) = 0;  // register at addr (combinational read)
    virtual std::uint16_t acc() = 0;           // the accumulator
    // luce_ipath alone: load acc with its gear at F = f_lock on one clock edge; hold freezes it after
    virtual void load(std::uint16_t acc, bool gear, int f_lock, bool hold) = 0;
    // luce_ctrl: the lock detector's coarse (F stepped down from f_fine to f_lock), and luce_seq's
    // band-step table (8.8 LSB) with its learned bits; luce_ipath has no coarse and throws for the table
    virtual bool coarse() = 0;
    // luce_ctrl: the integral gear's ladder in lock (steps of two below f_fine); luce_ipath has none
    virtual int ladder() { return 0; }
    virtual std::uint16_t step(int pair) = 0;
    virtual bool step_learned(int pair) = 0;
    virtual void set_step(int pair, std::uint16_t v, bool learned) = 0;
};

std::unique_ptr<LogicPort> make_ctrl();                                   // Verilated luce_ctrl
std::unique_ptr<LogicPort> make_ipath(int band, int trim, int sel);       // Verilated luce_ipath

}  // namespace luce::model
