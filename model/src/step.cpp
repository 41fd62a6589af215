// luce_model step: the loop started in lock at F = 7 from a given state, then a reference phase or
// frequency step, or a phase step and later a frequency step; the phase error at the detector
// each reference cycle, its peak and settling.
//
// Start (as the transistor runs start): luce_ipath loaded with acc and its gear at F = 7, band,
// trim and ratio fixed, the loop closed, vprop = vbref, and fb's rising edge at the StrongARM's
// flip point of reference edge 0 (t = 0). The step acts from reference edge 1 on, which is
// printed as K = 0: --phase-step S moves the reference's edges S earlier (fb then lags by S:
// err_ps_0 ≈ S + sabb_flip_s); --freq-step X multiplies the reference frequency by 1 + X, edge 1
// on time and the next ones at the new period. With both, --freq-from K puts the frequency step
// at printed index K (edge K + 1 on time, the next ones at the new period) after the phase step
// (the agree bench's one transistor run holds both).
// settle_ns: from edge K = 0 to the first edge from which every |err − mean| ≤ 5 ps, mean = the
// settling part's final mean (its last --final errors, 16 unless given; the settling part is the
// errors before the frequency step when both are given, else all), as the agreement bench measures
// both runs; settle2_ns the same into ±2 ps, printed when reached.
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "cli.hpp"
#include "luce/meas.hpp"
#include "luce/model.hpp"

namespace luce::model {
namespace {

constexpr double kSettleTol = 5e-12;
constexpr double kSettleTol2 = 2e-12;  // design review R10 also reads ±2 ps

struct StepRun {
    std::vector<double> err;  // s, K = 0..n−1
    double peak = 0, settle = 0, settle2 = 0;
    bool settled = false, settled2 = false;
};

struct StepPlan {
    double phase = 0, freq = 0;   // the steps (s, relative); 0: none
    bool has_phase = false, has_freq = false;
    long freq_from = 0;           // printed index of the frequency step's first edge (on time)
    long cycles = 0;
    std::size_t final_mean = 16;  // errors in the final mean
};

StepRun run_step(const Params& p, const LockStart& s, const StepPlan& plan, double lsb_scale) {
    Loop loop(p, Logic::ipath);
    loop.set_dac_scale(lsb_scale, s.acc >> 8);
    loop.start_in_lock(s);
    const double t_ref = 1 / p.f_ref_hz;
    if (plan.has_phase) loop.ref_phase_step(0.5 * t_ref, plan.phase);  // between edges 0 and 1
    // in the reference's own (unstepped) time: between edges K and K + 1, so edge K + 1 is on time
    if (plan.has_freq) loop.ref_freq_step((plan.freq_from + 0.5) * t_ref, plan.freq);
    meas::Phase ph;
    loop.run_cycles(plan.cycles + 1, [&](const Cycle& c) {
        if (c.k == 0) return;
        if (std::isnan(c.err_s)) throw Error("no fb edge within half a period of reference edge " + std::to_string(c.k));
        ph.ref.push_back(c.t);
        ph.error.push_back(c.err_s);
    });
    StepRun r;
    r.err = ph.error;
    r.peak = meas::peak_error(ph);
    // the settling part: the errors before the frequency step when both steps are given
    meas::Phase rel = ph;
    if (plan.has_phase && plan.has_freq) {
        rel.ref.resize(plan.freq_from);
        rel.error.resize(plan.freq_from);
    }
    double mean = 0;
    for (std::size_t k = rel.error.size() - plan.final_mean; k < rel.error.size(); ++k) mean += rel.error[k];
    mean /= plan.final_mean;
    for (auto& e : rel.error) e -= mean;
    try {
        r.settle = meas::settle_time(rel, kSettleTol, ph.ref.front());
        r.settled = true;
    } catch (const meas::Error&) {
        r.settled = false;
    }
    try {
        r.settle2 = meas::settle_time(rel, kSettleTol2, ph.ref.front());
        r.settled2 = true;
    } catch (const meas::Error&) {
        r.settled2 = false;
    }
    return r;
}

LockStart parse_start(const std::string& spec) {
    std::map<std::string, std::string> kv;
    std::stringstream ss(spec);
    for (std::string item; std::getline(ss, item, ',');) {
        const auto eq = item.find('=');
        if (eq == std::string::npos) throw Usage("--start: '" + item + "' is not key=value");
        kv[item.substr(0, eq)] = item.substr(eq + 1);
    }
    LockStart s;
    for (const auto& [k, v] : kv) {
        if (k == "band") s.band = int(parse_number(v, "band"));
        else if (k == "trim") s.trim = int(parse_number(v, "trim"));
        else if (k == "ratio") s.ratio = int(parse_number(v, "ratio"));
        else if (k == "f_hz") s.f_hz = parse_number(v, "f_hz");
        else if (k == "acc") {
            const long a = std::stol(v, nullptr, 0);
            if (a < 0 || a > 0xFFFF) throw Usage("--start: acc outside 0..0xFFFF");
            s.acc = std::uint16_t(a);
        } else throw Usage("--start: unknown key '" + k + "'");
    }
    for (const char* need : {"band", "acc", "trim"})
        if (!kv.count(need)) throw Usage(std::string("--start needs ") + need);
    return s;
}

}  // namespace

int step_command(int argc, char** argv) {
    const Params p = read_params(argv[2], Need::step);
    LockStart start;
    StepPlan plan;
    bool have_start = false, vary = false, have_from = false;
    double lsb_scale = 1;
    for (int i = 3; i < argc; ++i) {
        const std::string a = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw Usage(a + " needs a value");
            return argv[++i];
        };
        if (a == "--start") start = parse_start(value()), have_start = true;
        else if (a == "--phase-step") plan.phase = parse_number(value(), a), plan.has_phase = true;
        else if (a == "--freq-step") plan.freq = parse_number(value(), a), plan.has_freq = true;
        else if (a == "--freq-from") plan.freq_from = long(parse_number(value(), a)), have_from = true;
        else if (a == "--cycles") plan.cycles = long(parse_number(value(), a));
        else if (a == "--final") plan.final_mean = std::size_t(parse_number(value(), a));
        else if (a == "--lsb-scale") lsb_scale = parse_number(value(), a);
        else if (a == "--lsb-vary") vary = true;
        else throw Usage("unknown option " + a);
    }
    if (!have_start || !(plan.has_phase || plan.has_freq)) throw Usage("step needs --start and --phase-step or --freq-step");
    if (plan.final_mean < 1) throw Usage("--final must be at least 1");
    const bool both = plan.has_phase && plan.has_freq;
    if (both != have_from) throw Usage("--freq-from goes with both --phase-step and --freq-step, and only then");
    const long part = both ? plan.freq_from : plan.cycles;
    if (part < long(2 * plan.final_mean))
        throw Usage("the settling part (--cycles, or --freq-from with both steps) must be at least twice --final");
    if (both && plan.freq_from >= plan.cycles) throw Usage("--freq-from must lie inside --cycles");
    std::fprintf(stderr, "step: %s, band %d, acc 0x%04X, trim %d, ratio %d,%s%s, %ld cycles, final mean of %zu (model)\n",
                 p.corner.c_str(), start.band, start.acc, start.trim, start.ratio,
                 plan.has_phase ? (" phase step " + std::to_string(plan.phase * 1e12) + " ps").c_str() : "",
                 plan.has_freq ? (" frequency step " + std::to_string(plan.freq * 100) + " % from K = " +
                                  std::to_string(plan.freq_from)).c_str() : "",
                 plan.cycles, plan.final_mean);

    const StepRun r = run_step(p, start, plan, lsb_scale);
    for (std::size_t k = 0; k < r.err.size(); ++k) figure("err_ps_" + std::to_string(k), r.err[k] * 1e12);
    figure("peak_ps", r.peak * 1e12);
    if (!r.settled) {
        std::fprintf(stderr, "step: the error is still outside +-5 ps of its final mean at the last cycle\n");
        return 1;
    }
    figure("settle_ns", r.settle * 1e9);
    if (r.settled2) figure("settle2_ns", r.settle2 * 1e9);
    else std::fprintf(stderr, "step: not within +-2 ps of the final mean by the last cycle (no settle2_ns)\n");
    if (vary) {  // design review B2: the DAC LSB moved by ±5 %
        int bad = 0;
        for (const auto& [name, k] : {std::pair<const char*, double>{"settle_ns_lsb_m5", 0.95}, {"settle_ns_lsb_p5", 1.05}}) {
            const StepRun v = run_step(p, start, plan, lsb_scale * k);
            if (v.settled) figure(name, v.settle * 1e9);
            else std::fprintf(stderr, "step: %s: not settled within the run\n", name), ++bad;
        }
        if (bad) return 1;
    }
    return 0;
}

}  // namespace luce::model
