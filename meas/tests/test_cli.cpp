// The `meas` command: only `name = number` lines on stdout, the right figures, and a non-zero exit
// with a message for every input it cannot measure.
#include <sys/wait.h>

#include <cstdio>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

#include "check.hpp"
#include "synth.hpp"

namespace {

constexpr double ps = 1e-12;

struct Run {
    int code = -1;
    std::string out, err;
    std::map<std::string, double> fig;
};

// Runs `meas ARGS` (ARGS split at spaces, each word passed as it is); every stdout line must be
// `name = number`.
Run meas(const synth::Scratch& sc, const std::string& args) {
    Run r;
    std::string errfile = sc.file("stderr.txt");
    std::remove(errfile.c_str());
    std::string cmd = std::string("'") + MEAS_BIN + "'";
    std::istringstream words(args);
    for (std::string w; words >> w;) cmd += " '" + w + "'";
    cmd += " 2>'" + errfile + "'";
    FILE* p = popen(cmd.c_str(), "r");
    if (!p) throw check::Failure("cannot run " + cmd);
    char buf[512];
    while (std::fgets(buf, sizeof buf, p)) r.out += buf;
    int st = pclose(p);
    r.code = WIFEXITED(st) ? WEXITSTATUS(st) : -1;
    std::ifstream e(errfile);
    std::stringstream ss;
    ss << e.rdbuf();
    r.err = ss.str();
    static const std::regex line(R"(([a-z][a-z0-9_]*) = (-?[0-9][0-9.]*(e[-+][0-9]+)?))");
    std::istringstream is(r.out);
    std::string l;
    while (std::getline(is, l)) {
        std::smatch m;
        if (!std::regex_match(l, m, line)) throw check::Failure("meas " + args + ": stdout line '" + l + "' is not `name = number`");
        r.fig[m[1]] = std::stod(m[2]);
    }
    return r;
}

double fig(const Run& r, const std::string& name) {
    auto it = r.fig.find(name);
    if (it == r.fig.end()) throw check::Failure("no figure " + name + " in:\n" + r.out + r.err);
    return it->second;
}

void expect_fail(const Run& r, int code, const std::string& part) {
    if (r.code != code || !r.out.empty() || r.err.find(part) == std::string::npos)
        throw check::Failure("expected exit " + std::to_string(code) + " with '" + part + "' on stderr, got exit " +
                             std::to_string(r.code) + ", stdout '" + r.out + "', stderr '" + r.err + "'");
}

// ck: 5 GHz; ref: 312.5 MHz; fb: ref + lag; i(vdd): −1 µA (a constant drawn current); 20 reference cycles.
synth::Data clocks(double lag) {
    const double tref = 3.2e-9;
    synth::Data d;
    d.names = {"v(xdut.ck)", "v(ref)", "v(xdut.fb)", "i(vdd)"};
    d.time = synth::grid(20 * tref, 1 * ps);
    d.cols.push_back(synth::clock(d.time, synth::edges(320, 200 * ps, 60 * ps), 100 * ps, 20 * ps));
    d.cols.push_back(synth::clock(d.time, synth::edges(20, tref, 100 * ps), tref / 2, 20 * ps));
    d.cols.push_back(synth::clock(d.time, synth::edges(20, tref, 100 * ps + lag), tref / 2, 20 * ps));
    d.cols.emplace_back(d.time.size(), -1e-6);
    return d;
}

// The same 20 reference cycles as clocks(), with every figure different. One variant of four
// (v = 0..3) swaps the order or the sign of the unequal values that a worst is picked from.
//   v(xdut.ck): 320 edges; of the last 11 (`--last 10`), edge 3 and 7 are 5·s ps late and edge 5
//     10·s ps early (s = +1, −1 by variant; zero sum and zero moment about the middle, so the fitted
//     grid stays the ideal one): tie_pp 15 ps, tie_rms sqrt(150/11) ps, period 200 ps.
//   v(xdut.fb): lag 2 ps, except head lags at ref edges 1..3 and lags a, b at ref edges 7 and 15.
//   i(vcp): in each reference cycle k an up pulse (+100 µA) then a down pulse (−100 µA), of net
//     0.3 fC, except qa at k = 3 and qb at k = 6.
struct Variant {
    double s, head[3], a, b;  // TIE sign; phase errors (ps)
    double qa, qb;            // charges (fC)
};
const Variant kVariants[4] = {{1, {-50, 30, -8}, 9, -12, 0.9, -1.2},
                              {-1, {30, -50, 8}, -12, 9, -1.2, 0.9},
                              {1, {-30, 50, -8}, 12, -9, 1.2, -0.9},
                              {-1, {50, -30, 8}, -9, 12, -0.9, 1.2}};

synth::Data patterned(const Variant& v) {
    const double tref = 3.2e-9;
    synth::Data d;
    d.names = {"v(xdut.ck)", "v(ref)", "v(xdut.fb)", "i(vcp)"};
    d.time = synth::grid(20 * tref, 1 * ps);
    std::vector<double> extra(320, 0.0);
    extra[309 + 3] = 5 * ps * v.s;
    extra[309 + 7] = 5 * ps * v.s;
    extra[309 + 5] = -10 * ps * v.s;
    d.cols.push_back(synth::clock(d.time, synth::edges(320, 200 * ps, 60 * ps, extra), 100 * ps, 20 * ps));
    std::vector<double> ref = synth::edges(20, tref, 100 * ps), lag(20, 2 * ps);
    for (int k = 0; k < 3; ++k) lag[1 + k] = v.head[k] * ps;
    lag[7] = v.a * ps;
    lag[15] = v.b * ps;
    d.cols.push_back(synth::clock(d.time, ref, tref / 2, 20 * ps));
    d.cols.push_back(synth::clock(d.time, synth::edges(20, tref, 100 * ps, lag), tref / 2, 20 * ps));
    // Pulses with 2 ps ramps and whole-picosecond flats (0.1 fC at 100 µA is 1 ps), on the 1 ps
    // grid: the trapezoids integrate them exactly.
    std::vector<std::pair<double, double>> bp{{-1, 0}};
    auto pulse = [&](double at, double amp, double area_fc) {
        double flat = std::round(std::fabs(area_fc) * 10) * ps - 2 * ps;
        bp.push_back({at, 0});
        bp.push_back({at + 2 * ps, amp});
        bp.push_back({at + 2 * ps + flat, amp});
        bp.push_back({at + 4 * ps + flat, 0});
    };
    for (int k = 0; k < 20; ++k) {
        double net = k == 3 ? v.qa : k == 6 ? v.qb : 0.3;
        double up = std::max(1.0, 0.7 + net), dn = up - net;
        pulse(ref[k] + 200 * ps, 100e-6, up);
        pulse(ref[k] + 400 * ps, -100e-6, dn);
    }
    bp.push_back({1, 0});
    std::vector<double> i(d.time.size());
    std::size_t j = 1;
    for (std::size_t k = 0; k < d.time.size(); ++k) {
        while (bp[j].first < d.time[k]) ++j;
        auto a = bp[j - 1], b = bp[j];
        i[k] = a.second + (b.second - a.second) * (d.time[k] - a.first) / (b.first - a.first);
    }
    d.cols.push_back(i);
    return d;
}

}  // namespace

TEST_CASE(cli_figures_differ_both_orders) {
    // Every figure of tie, phase (with --settle) and charge (with --icp) differs from the others,
    // so that a factor of 2, a swapped figure, edge or sign shows; each worst is picked from
    // unequal values in both orders and both signs.
    synth::Scratch sc("cli_differ");
    for (int n = 0; n < 4; ++n) {
        const Variant& v = kVariants[n];
        const std::string f = sc.file("p.raw");
        synth::write(f, n % 2 ? synth::raw_ascii(patterned(v)) : synth::raw_binary(patterned(v)));
        Run r = meas(sc, "tie " + f + " xdut.ck --last 10");
        CHECK(r.code == 0 && r.fig.size() == 4);
        CHECK_NEAR(fig(r, "tie_pp_ps"), 15, 1e-6);
        CHECK_NEAR(fig(r, "tie_rms_ps"), std::sqrt(150.0 / 11), 1e-6);  // 3.693 ps
        CHECK_NEAR(fig(r, "period_ps"), 200, 1e-6);
        CHECK_NEAR(fig(r, "cycles"), 10, 0);
        // Falling edges are the rising ones 100 ps later, displaced alike.
        r = meas(sc, "tie " + f + " xdut.ck --last 10 --falling");
        CHECK_NEAR(fig(r, "tie_pp_ps"), 15, 1e-6);
        // Phase: 19 pairs (ref edges 1..19); the last 16 are ref edges 4..19: fourteen of 2 ps, a and b.
        r = meas(sc, "phase " + f + " ref xdut.fb --settle 10p --list");
        CHECK(r.code == 0 && r.fig.size() == 5 + 19);
        const double spe = (14 * 2 + v.a + v.b) / 16;  // 1.5625 or 1.9375 ps
        CHECK_NEAR(fig(r, "spe_ps"), spe, 1e-6);
        CHECK_NEAR(fig(r, "lock_err_ps"), 12, 1e-6);
        CHECK_NEAR(fig(r, "cycles"), 19, 0);
        CHECK_NEAR(fig(r, "err_peak_ps"), n < 2 ? -50 : 50, 1e-6);
        // Settled (within 10 ps) from the pair after the last error beyond it: b at ref edge 15
        // (ref edge 16, 51.3 ns) when |b| = 12, else a at ref edge 7 (ref edge 8, 25.7 ns).
        CHECK_NEAR(fig(r, "settle_ns"), std::fabs(v.b) > 10 ? 51.3 : 25.7, 1e-9);
        CHECK_NEAR(fig(r, "err_ps_0"), v.head[0], 1e-6);  // ref edge 1
        CHECK_NEAR(fig(r, "err_ps_6"), v.a, 1e-6);        // ref edge 7
        // Swapped inputs: every error changes sign.
        r = meas(sc, "phase " + f + " xdut.fb ref --settle 10p");
        CHECK_NEAR(fig(r, "spe_ps"), -spe, 1e-6);
        CHECK_NEAR(fig(r, "lock_err_ps"), 12, 1e-6);
        CHECK_NEAR(fig(r, "err_peak_ps"), n < 2 ? 50 : -50, 1e-6);
        // Charge: 19 whole cycles (ref edges 0..19), seventeen of 0.3 fC, qa and qb.
        r = meas(sc, "charge " + f + " i(vcp) ref --icp 100u");
        CHECK(r.code == 0 && r.fig.size() == 5);
        const double qmean = (17 * 0.3 + v.qa + v.qb) / 19;  // 0.2526 or 0.2842 fC
        const double qpeak = n < 2 ? -1.2 : 1.2;
        CHECK_NEAR(fig(r, "q_mean_fc"), qmean, 1e-9);
        CHECK_NEAR(fig(r, "q_peak_fc"), qpeak, 1e-9);
        CHECK_NEAR(fig(r, "e_mean_ps"), qmean * 10, 1e-6);  // q / 100 µA: 1 fC is 10 ps
        CHECK_NEAR(fig(r, "e_peak_ps"), qpeak * 10, 1e-6);
        CHECK_NEAR(fig(r, "cycles"), 19, 0);
        // From the fifth ref edge (12.9 ns): cycles 4..18, where only qb (cycle 6) stands out.
        r = meas(sc, "charge " + f + " i(vcp) ref --icp 100u --from 12.8n");
        CHECK_NEAR(fig(r, "e_peak_ps"), v.qb * 10, 1e-6);
        CHECK_NEAR(fig(r, "e_mean_ps"), (14 * 0.3 + v.qb) / 15 * 10, 1e-6);
    }
}

TEST_CASE(cli_phase_fb_rate_fails) {
    // fb at twice the reference rate read the lag of every other edge (here 5 ps; 0 in phase) by the
    // nearest edge alone; at half the rate, or with a missing edge, a ref edge paired with a
    // neighbour's fb edge.
    synth::Scratch sc("cli_rate");
    const double tref = 3.2e-9;
    for (int c = 0; c < 3; ++c) {
        synth::Data d;
        d.names = {"v(ref)", "v(fb)"};
        d.time = synth::grid(20 * tref, 1 * ps);
        d.cols.push_back(synth::clock(d.time, synth::edges(20, tref, 100 * ps), tref / 2, 20 * ps));
        std::vector<double> fb = c == 0 ? synth::edges(40, tref / 2, 105 * ps)
                                 : c == 1 ? synth::edges(10, 2 * tref, 100 * ps)
                                          : synth::edges(20, tref, 100 * ps);
        if (c == 2) fb.erase(fb.begin() + 12);
        d.cols.push_back(synth::clock(d.time, fb, c == 0 ? tref / 4 : tref / 2, 20 * ps));
        synth::write(sc.file("f.raw"), synth::raw_binary(d));
        expect_fail(meas(sc, "phase " + sc.file("f.raw") + " ref fb"), 1,
                    c == 0 ? "2 feedback edges in the reference period around the reference edge at 3.3"
                    : c == 1 ? "0 feedback edges in the reference period around the reference edge at 3.3"
                             : "0 feedback edges in the reference period around the reference edge at 38.5");
    }
}

TEST_CASE(cli_period_and_tie) {
    synth::Scratch sc("cli_period");
    synth::write(sc.file("c.raw"), synth::raw_binary(clocks(7 * ps)));
    Run r = meas(sc, sc.file("c.raw") + " xdut.ck --last 20");  // file before command: refused
    expect_fail(r, 2, "unknown command");
    r = meas(sc, "period " + sc.file("c.raw") + " xdut.ck --last 20");
    CHECK(r.code == 0 && r.fig.size() == 3);
    CHECK_NEAR(fig(r, "period_ps"), 200, 1e-6);
    CHECK_NEAR(fig(r, "freq_ghz"), 5, 1e-8);
    CHECK_NEAR(fig(r, "cycles"), 20, 0);
    r = meas(sc, "period " + sc.file("c.raw") + " v(ref) --falling --from 10n");
    CHECK_NEAR(fig(r, "period_ps"), 3200, 1e-6);
    r = meas(sc, "tie " + sc.file("c.raw") + " xdut.ck --thr 0.3");
    CHECK(r.code == 0);
    CHECK(fig(r, "tie_pp_ps") < 1e-6);
    CHECK_NEAR(fig(r, "period_ps"), 200, 1e-6);
    CHECK_NEAR(fig(r, "cycles"), 319, 0);  // 320 rising edges, 60 ps ... 63.86 ns
}

TEST_CASE(cli_phase_sign) {
    synth::Scratch sc("cli_phase");
    for (double lag : {7.0, -4.0}) {
        synth::write(sc.file("c.raw"), synth::raw_ascii(clocks(lag * ps)));
        Run r = meas(sc, "phase " + sc.file("c.raw") + " ref xdut.fb");
        CHECK(r.code == 0 && r.fig.size() == 3);
        CHECK_NEAR(fig(r, "spe_ps"), lag, 1e-6);
        CHECK_NEAR(fig(r, "lock_err_ps"), std::fabs(lag), 1e-6);
        CHECK_NEAR(fig(r, "cycles"), 19, 0);  // 20 edges less the first (0.1 ns: under half a cycle from the start)
        // Swapping the two clocks swaps the sign.
        r = meas(sc, "phase " + sc.file("c.raw") + " xdut.fb ref --last 8 --list");
        CHECK_NEAR(fig(r, "spe_ps"), -lag, 1e-6);
        CHECK_NEAR(fig(r, "err_ps_17"), -lag, 1e-6);
    }
    Run r = meas(sc, "phase " + sc.file("c.raw") + " ref xdut.fb --last 20");
    expect_fail(r, 1, "too few reference cycles");
    // With --settle: a constant −4 ps is inside ±5 ps from the first pair (ref edge 3.3 ns), not inside ±3 ps.
    r = meas(sc, "phase " + sc.file("c.raw") + " ref xdut.fb --settle 5p");
    CHECK(r.code == 0 && r.fig.size() == 5);
    CHECK_NEAR(fig(r, "err_peak_ps"), -4, 1e-6);
    CHECK_NEAR(fig(r, "settle_ns"), 3.3, 1e-9);
    expect_fail(meas(sc, "phase " + sc.file("c.raw") + " ref xdut.fb --settle 3p"), 1, "not settled");
    expect_fail(meas(sc, "charge " + sc.file("c.raw") + " i(vdd) ref --icp -1u"), 2, "--icp must be positive");
}

TEST_CASE(cli_spur_both_methods) {
    synth::Scratch sc("cli_spur");
    const double f0 = 5e9, fref = 312.5e6;
    synth::Data d;
    d.names = {"v(ck)"};
    d.time = synth::grid(20 / fref, 0.5 * ps);
    d.cols.push_back(synth::pm_clock(d.time, f0, fref, {synth::beta_for(-40)}));
    synth::write(sc.file("s.raw"), synth::raw_binary(d));
    Run r = meas(sc, "spur " + sc.file("s.raw") + " ck --f0 5e9 --fref 312.5meg");
    CHECK(r.code == 0);
    CHECK_NEAR(fig(r, "spur_dbc"), -40, 0.05);
    CHECK_NEAR(fig(r, "f0_ghz"), 5, 1e-6);
    CHECK_NEAR(fig(r, "tie_fref_ps"), synth::beta_for(-40) / (2 * synth::kPi * f0) / ps, 1e-3);
    CHECK_NEAR(fig(r, "ref_cycles"), 19, 0);
    r = meas(sc, "spur " + sc.file("s.raw") + " ck --fref 312.5meg --method fft --cycles 16");
    CHECK(r.code == 0);
    CHECK_NEAR(fig(r, "spur_dbc"), -40, 0.1);
    CHECK_NEAR(fig(r, "spur_lo_dbc"), -40, 0.1);
    CHECK_NEAR(fig(r, "spur_hi_dbc"), -40, 0.1);
    expect_fail(meas(sc, "spur " + sc.file("s.raw") + " ck --f0 4.375g --fref 312.5meg"), 1, "not within 1 % of --f0");
    expect_fail(meas(sc, "spur " + sc.file("s.raw") + " ck"), 2, "spur wants --fref");
    expect_fail(meas(sc, "spur " + sc.file("s.raw") + " ck --fref 312.5meg --method guess"), 2, "--method is tie or fft");
}

TEST_CASE(cli_charge_avg_info) {
    synth::Scratch sc("cli_charge");
    synth::write(sc.file("c.raw"), synth::raw_binary(clocks(7 * ps)));
    Run r = meas(sc, "charge " + sc.file("c.raw") + " i(vdd) ref --icp 100u --from 10n");
    CHECK(r.code == 0);
    CHECK_NEAR(fig(r, "q_mean_fc"), -3.2, 1e-9);  // −1 µA over 3.2 ns
    CHECK_NEAR(fig(r, "q_peak_fc"), -3.2, 1e-9);
    CHECK_NEAR(fig(r, "e_mean_ps"), -32, 1e-6);
    CHECK_NEAR(fig(r, "cycles"), 15, 0);  // ref edges 12.9, 16.1 ... 60.9 ns: 15 whole cycles after 10 ns
    r = meas(sc, "avg " + sc.file("c.raw") + " v(xdut.ck) --from 10n --to 20n");
    CHECK_NEAR(fig(r, "avg"), 0.35, 1e-9);
    r = meas(sc, "info " + sc.file("c.raw"));
    CHECK_NEAR(fig(r, "points"), 64001, 0);
    CHECK_NEAR(fig(r, "vectors"), 4, 0);
    CHECK(r.err.find("v(xdut.fb)") != std::string::npos);
}

TEST_CASE(cli_reads_ngspice_files) {
    synth::Scratch sc("cli_ngspice");
    const std::string dir = MEAS_CASES_DIR;
    for (const char* f : {"clocks_ascii_raw.txt", "clocks_binary_raw.dat", "clocks_wrdata.txt"}) {
        Run r = meas(sc, std::string("period ") + dir + "/" + f + " v(ck)");
        CHECK(r.code == 0);
        CHECK_NEAR(fig(r, "period_ps"), 200, 1e-3);
        r = meas(sc, std::string("phase ") + dir + "/" + f + " ref fb --last 2");
        CHECK_NEAR(fig(r, "spe_ps"), 7, 1e-3);
    }
    Run r = meas(sc, "charge " + dir + "/clocks_binary_raw.dat vck#branch ref");
    CHECK(r.code == 0 && fig(r, "cycles") == 2);  // ref edges at 0.41, 1.21, 2.01 ns
}

TEST_CASE(cli_fails_cleanly) {
    synth::Scratch sc("cli_fail");
    synth::Data d = clocks(7 * ps);
    synth::write(sc.file("c.raw"), synth::raw_binary(d));
    const std::string c = sc.file("c.raw");
    expect_fail(meas(sc, "period /nonexistent/luce.raw ck"), 1, "cannot open");
    expect_fail(meas(sc, "period " + c + " v(nothere)"), 1, "no vector 'v(nothere)'");
    expect_fail(meas(sc, "period " + c + " ref --last 40"), 1, "too few edges");
    expect_fail(meas(sc, "period " + c + " i(vdd)"), 1, "constant");
    expect_fail(meas(sc, "charge " + c + " i(vdd) ref --from 60n"), 1, "no whole reference cycle");
    // Truncated and garbled files.
    std::string b = synth::raw_binary(d);
    synth::write(sc.file("t.raw"), b.substr(0, b.size() - 100));
    expect_fail(meas(sc, "period " + sc.file("t.raw") + " xdut.ck"), 1, "truncated binary data");
    std::string a = synth::raw_ascii(d);
    a[a.size() / 2] = '#';
    synth::write(sc.file("g.raw"), a);
    expect_fail(meas(sc, "period " + sc.file("g.raw") + " xdut.ck"), 1, "garbled");
    synth::write(sc.file("g.txt"), "0 0.1\n1e-12 0.2\n2e-12 zero\n");
    expect_fail(meas(sc, "period " + sc.file("g.txt") + " 1"), 1, "garbled number 'zero'");
    // Command-line mistakes: exit 2.
    expect_fail(meas(sc, ""), 2, "no command");
    expect_fail(meas(sc, "period " + c), 2, "takes 2 arguments");
    expect_fail(meas(sc, "period " + c + " xdut.ck --thr"), 2, "--thr wants a value");
    expect_fail(meas(sc, "period " + c + " xdut.ck --thr half"), 2, "not a number");
    expect_fail(meas(sc, "period " + c + " xdut.ck --last 2.5"), 2, "whole number");
    expect_fail(meas(sc, "period " + c + " xdut.ck --bogus 1"), 2, "unknown option --bogus");
    expect_fail(meas(sc, "period " + c + " xdut.ck --from 5n --to 2n"), 2, "--to must be after --from");
}
