// The jitter measurement: a record that loses lock fails instead of giving a figure, and the bench's
// jitter terms (each source alone) agree with its total (every source at once).
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <string>

#include "check.hpp"
#include "luce/model.hpp"
#include "runs.hpp"

namespace {

using namespace luce::model;  // NOLINT

const std::string dir = MODEL_CASES_DIR;

// A loop from reset on the made-up file, locked and settled 2 us.
void lock_made_up(Loop& loop) {
    const LockRun lk = run_to_lock(loop, 20e-6);
    CHECK(lk.locked);
    loop.run_until(loop.now() + 2e-6);
}

// The figures `name = number` that `luce_model bench FILE` prints, and its exit status.
std::map<std::string, double> bench_figures(const std::string& file, int* rc) {
    FILE* f = popen((std::string(MODEL_BIN) + " bench " + file + " 2>/dev/null").c_str(), "r");
    if (!f) throw check::Failure("cannot run the bench on " + file);
    std::map<std::string, double> fig;
    char name[128];
    double v = 0;
    char line[512];
    while (fgets(line, sizeof line, f))
        if (std::sscanf(line, "%127s = %lf", name, &v) == 2) fig[name] = v;
    *rc = pclose(f);
    return fig;
}

}  // namespace

// Same loop, same seed: held_jitter reads what output_jitter reads while lock holds.
TEST_CASE(held_jitter_equals_output_jitter_in_lock) {
    const Params p = read_params(dir + "/made_up.txt");
    Noise n;
    n.ring = true;
    n.seed = 5;
    Loop a(p, Logic::ctrl, n), b(p, Logic::ctrl, n);
    lock_made_up(a);
    lock_made_up(b);
    const double ja = output_jitter(a, 1L << 14, 10e3, 100e6), jb = held_jitter(b, 1L << 14, 10e3, 100e6);
    std::fprintf(stderr, "output_jitter %.4f ps, held_jitter %.4f ps\n", ja * 1e12, jb * 1e12);
    CHECK(std::isfinite(jb) && jb > 0);
    CHECK(ja == jb);
}

// A ring that runs off by 1 GHz (over six times the DAC's span) 1 us into the record drives the
// accumulator to its rail and the loop out of lock: the record fails, naming what went wrong.
TEST_CASE(held_jitter_fails_when_the_loop_slips) {
    const Params p = read_params(dir + "/made_up.txt");
    Loop loop(p, Logic::ctrl);
    lock_made_up(loop);
    loop.add_offset_ramp(loop.now() + 1e-6, loop.now() + 1.1e-6, -1e9);
    std::string what;
    try {
        held_jitter(loop, 1L << 14, 10e3, 100e6);
    } catch (const Error& e) {
        what = e.what();
    }
    std::fprintf(stderr, "%s\n", what.c_str());
    CHECK(what.find("jitter record:") != std::string::npos);
    CHECK(what.find("rail") != std::string::npos || what.find("lock") != std::string::npos);
}

// The bench on each committed corner's parameters: no single source's run may exceed the run with
// every source by more than 25 %, and the sources' excesses over the noiseless run, added in
// quadrature, must lie within 0.6-1.5 x the total's (the bang-bang path's gain falls with noise, so
// the terms add only roughly). Before the jitter runs were pinned to one operating point and
// required to hold lock, the tt file gave jitter_ring_ps = 1460 against jitter_ps = 19.6.
TEST_CASE(bench_jitter_terms_agree_with_the_total) {
    for (const char* c : {"tt", "ss", "ff"}) {
        int rc = 0;
        auto fig = bench_figures(dir + "/params_" + c + ".txt", &rc);
        std::fprintf(stderr, "%s: rc %d, jitter %.4f, ring %.4f, vprop %.4f, pump %.4f, dac %.4f ps\n", c, rc,
                     fig["jitter_ps"], fig["jitter_ring_ps"], fig["jitter_vprop_ps"], fig["jitter_cp_ps"],
                     fig["jitter_dac_ps"]);
        CHECK(rc == 0);
        for (const char* n : {"jitter_ps", "jitter_ring_ps", "jitter_vprop_ps", "jitter_cp_ps", "jitter_dac_ps"})
            CHECK(fig.count(n) == 1 && std::isfinite(fig[n]) && fig[n] > 0);
        const double total = fig["jitter_ps"], dac = fig["jitter_dac_ps"];
        double sum = 0;
        for (const char* n : {"jitter_ring_ps", "jitter_vprop_ps", "jitter_cp_ps"}) {
            CHECK(fig[n] <= 1.25 * total);
            sum += std::max(0.0, fig[n] * fig[n] - dac * dac);
        }
        CHECK(dac <= 1.25 * total);
        const double excess = std::sqrt(std::max(0.0, total * total - dac * dac));
        std::fprintf(stderr, "%s: excesses in quadrature %.4f ps, the total's %.4f ps\n", c, std::sqrt(sum), excess);
        CHECK(std::sqrt(sum) >= 0.6 * excess && std::sqrt(sum) <= 1.5 * excess);
    }
}
