// luce_model step: the loop started in lock at F = 7 from a given state, then a reference phase or
// frequency step; the phase error at the detector each reference cycle, its peak and settling.
//
// Start (as the transistor runs start): luce_ipath loaded with acc and its gear at F = 7, band,
// trim and ratio fixed, the loop closed, vprop = vbref, and fb's rising edge at the StrongARM's
// flip point of reference edge 0 (t = 0). The step acts from reference edge 1 on, which is
// printed as K = 0: --phase-step S moves the reference's edges S earlier (fb then lags by S:
// err_ps_0 ≈ S + sabb_flip_s); --freq-step X multiplies the reference frequency by 1 + X.
// settle_ns: from edge K = 0 to the first edge from which every |err − mean| ≤ 5 ps, mean = the
// run's final mean (its last 16 errors), as the agreement bench measures both runs; settle2_ns the
// same into ±2 ps, printed when reached.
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
constexpr std::size_t kFinalMean = 16;

struct StepRun {
    std::vector<double> err;  // s, K = 0..n−1
    double peak = 0, settle = 0, settle2 = 0;
    bool settled = false, settled2 = false;
};

StepRun run_step(const Params& p, const LockStart& s, bool phase, double size, long cycles, double lsb_scale) {
    Loop loop(p, Logic::ipath);
    loop.set_dac_scale(lsb_scale, s.acc >> 8);
    loop.start_in_lock(s);
    const double t_step = 0.5 / p.f_ref_hz;  // between edges 0 and 1
    if (phase)
        loop.ref_phase_step(t_step, size);
    else
        loop.ref_freq_step(t_step, size);
    meas::Phase ph;
    loop.run_cycles(cycles + 1, [&](const Cycle& c) {
        if (c.k == 0) return;
        if (std::isnan(c.err_s)) throw Error("no fb edge within half a period of reference edge " + std::to_string(c.k));
        ph.ref.push_back(c.t);
        ph.error.push_back(c.err_s);
    });
    StepRun r;
    r.err = ph.error;
    r.peak = meas::peak_error(ph);
    double mean = 0;
    for (std::size_t k = ph.error.size() - kFinalMean; k < ph.error.size(); ++k) mean += ph.error[k];
    mean /= kFinalMean;
    meas::Phase rel = ph;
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
    const Params p = read_params(argv[2]);
    LockStart start;
    bool have_start = false, have_step = false, phase = true, vary = false;
    double size = 0, lsb_scale = 1;
    long cycles = 0;
    for (int i = 3; i < argc; ++i) {
        const std::string a = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw Usage(a + " needs a value");
            return argv[++i];
        };
        if (a == "--start") start = parse_start(value()), have_start = true;
        else if (a == "--phase-step") size = parse_number(value(), a), phase = true, have_step = true;
        else if (a == "--freq-step") size = parse_number(value(), a), phase = false, have_step = true;
        else if (a == "--cycles") cycles = long(parse_number(value(), a));
        else if (a == "--lsb-scale") lsb_scale = parse_number(value(), a);
        else if (a == "--lsb-vary") vary = true;
        else throw Usage("unknown option " + a);
    }
    if (!have_start || !have_step) throw Usage("step needs --start and --phase-step or --freq-step");
    if (cycles < long(2 * kFinalMean)) throw Usage("--cycles must be at least 32");
    std::fprintf(stderr, "step: %s, band %d, acc 0x%04X, trim %d, ratio %d, %s step %g%s, %ld cycles (model)\n",
                 p.corner.c_str(), start.band, start.acc, start.trim, start.ratio, phase ? "phase" : "frequency",
                 phase ? size * 1e12 : size * 100, phase ? " ps" : " %", cycles);

    const StepRun r = run_step(p, start, phase, size, cycles, lsb_scale);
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
            const StepRun v = run_step(p, start, phase, size, cycles, lsb_scale * k);
            if (v.settled) figure(name, v.settle * 1e9);
            else std::fprintf(stderr, "step: %s: not settled within the run\n", name), ++bad;
        }
        if (bad) return 1;
    }
    return 0;
}

}  // namespace luce::model
