// Runs shared by the bench command and the logic bench: lock from reset, relock after a register
// write, the jitter transfer by reference phase modulation, and the output phase's jitter.
#pragma once

#include <string>
#include <vector>

#include "luce/model.hpp"

namespace luce::model {

// luce_ctrl's register map (doc/registers.md)
enum Reg { kRatio = 0x0, kBandOvr = 0x1, kTrimOvr = 0x2, kDacOvr = 0x3, kFLock = 0x4, kCmd = 0x5,
           kStatus = 0x8, kBandTrim = 0x9, kAcc = 0xA, kCount = 0xB, kReach = 0xC, kTrimDiff = 0xD };
int sel_of_ratio(int n);  // 12 → 0, 14 → 1, 16 → 2

struct LockRun {
    bool locked = false, cal_fail = false;
    double t_lock = 0;     // when the lock flag rose (s, run time)
    Cycle last;            // the last cycle seen
};
// Runs until the lock flag rises after t_after (and after it was seen low, when need_drop), or
// cal_fail, or t_max. `watch` sees every cycle.
LockRun run_to_lock(Loop& loop, double t_max, bool need_drop = false, const Loop::Watch& watch = {});

// Output phase advance of a cycle at ratio n: ring_cycles/(n·f_ref) − t (s; positive: early).
double out_adv(const Cycle& c, double f_ref);

struct Transfer {
    std::vector<double> f_hz, mag_db, phase_deg;
    double bw_hz = 0, peaking_db = 0;
};
// Jitter transfer by reference phase modulation of amplitude amp_s at `points` frequencies
// log-spaced over [f_lo, f_hi], each a whole number of periods in a whole number of reference
// cycles (at least 100), settled over at least 400 cycles and read over at least `meas_cycles`;
// the output phase's response read by correlation. bw: the first −3 dB crossing.
Transfer jitter_transfer(Loop& loop, double amp_s, double f_lo, double f_hi, int points, long meas_cycles = 1200);

// rms of the output phase over [f1, f2] from a record of n cycles (n a power of 2, Welch with
// segments of n/2).
double output_jitter(Loop& loop, long n, double f1, double f2);

// output_jitter of a locked loop (Logic::ctrl): the record must hold lock. Throws Error, naming the
// cycle, when in the record the lock flag falls, the band changes or the accumulator reaches a
// rail: a phase slip or a recalibration is not jitter, and a figure of such a record would be
// meaningless. Leaves the loop's watch_regs on.
double held_jitter(Loop& loop, long n, double f1, double f2);

}  // namespace luce::model
