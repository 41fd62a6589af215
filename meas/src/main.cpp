// meas: command-line front of the Luce measurement library. Prints only `name = number` lines on
// stdout; a message on stderr and a non-zero exit (1: no measurement, 2: bad command line) otherwise.
#include "luce/meas.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace luce::meas;

namespace {

const char* kUsage =
    "usage: meas COMMAND FILE ARGS [OPTIONS]   (FILE: ngspice raw, ASCII or binary, or wrdata text)\n"
    "  meas period FILE VEC [--thr V] [--falling] [--last N] [--from T] [--to T]\n"
    "      period_ps, freq_ghz, cycles: mean over the last N cycles (default: all)\n"
    "  meas tie FILE VEC [--thr V] [--falling] [--last N] [--from T] [--to T]\n"
    "      tie_pp_ps, tie_rms_ps, period_ps, cycles: TIE against the least-squares edge grid\n"
    "  meas phase FILE REF FB [--thr V] [--thr-fb V] [--last N] [--from T] [--to T] [--list]\n"
    "            [--settle TOL]\n"
    "      spe_ps (mean of fb - ref over the last N pairs, default 16; + = fb lags), lock_err_ps\n"
    "      (largest |fb - ref| of those), cycles (pairs found); --list adds err_ps_K for each pair;\n"
    "      --settle adds err_peak_ps (signed, all pairs) and settle_ns (from --from, or the data's\n"
    "      start, to the first pair after which |fb - ref| <= TOL)\n"
    "  meas spur FILE VEC --fref F [--f0 F] [--cycles M] [--harmonics H] [--method tie|fft]\n"
    "            [--dt S] [--thr V] [--from T] [--to T]\n"
    "      spur_dbc, f0_ghz, ref_cycles, and tie_fref_ps (tie) or spur_lo_dbc, spur_hi_dbc (fft)\n"
    "  meas charge FILE IVEC REF [--icp I] [--thr V] [--from T] [--to T]\n"
    "      q_mean_fc, q_peak_fc, cycles: integral of IVEC over each REF rising-edge cycle;\n"
    "      with --icp also e_mean_ps, e_peak_ps = q / Icp\n"
    "  meas avg FILE VEC [--from T] [--to T]       avg: time average of VEC (its own unit)\n"
    "  meas info FILE                              points, vectors, t_end_ns (names on stderr)\n"
    "Numbers take SPICE suffixes: f p n u m k meg g (e.g. --from 100n --fref 312.5meg).\n";

struct Usage : std::runtime_error {
    using std::runtime_error::runtime_error;
};

double number(const std::string& s) {
    char* end = nullptr;
    double x = std::strtod(s.c_str(), &end);
    if (end == s.c_str()) throw Usage("not a number: '" + s + "'");
    std::string suf(end);
    for (char& c : suf) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    static const std::map<std::string, double> scale{{"", 1},     {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9},
                                                      {"u", 1e-6}, {"m", 1e-3},  {"k", 1e3},   {"meg", 1e6},
                                                      {"g", 1e9},  {"t", 1e12}};
    auto it = scale.find(suf);
    if (it == scale.end() || !std::isfinite(x)) throw Usage("not a number: '" + s + "'");
    return x * it->second;
}

// Positional arguments and --options; flags take no value.
struct Args {
    std::vector<std::string> pos;
    std::map<std::string, std::string> opt;
    std::set<std::string> flags;
    bool has(const std::string& k) const { return opt.count(k) != 0; }
    double num(const std::string& k, double dflt) const { return has(k) ? number(opt.at(k)) : dflt; }
    std::size_t count(const std::string& k, std::size_t dflt) const {
        if (!has(k)) return dflt;
        double x = number(opt.at(k));
        if (x < 1 || x != std::floor(x)) throw Usage("--" + k + " wants a whole number of at least 1");
        return static_cast<std::size_t>(x);
    }
};

Args parse(int argc, char** argv, std::size_t npos, const std::set<std::string>& options,
           const std::set<std::string>& flags) {
    Args a;
    for (int i = 2; i < argc; ++i) {
        std::string s = argv[i];
        if (s.size() > 2 && s.compare(0, 2, "--") == 0) {
            std::string k = s.substr(2);
            if (flags.count(k)) {
                a.flags.insert(k);
            } else if (options.count(k)) {
                if (i + 1 >= argc) throw Usage("--" + k + " wants a value");
                a.opt[k] = argv[++i];
            } else {
                throw Usage("unknown option " + s);
            }
        } else {
            a.pos.push_back(s);
        }
    }
    if (a.pos.size() != npos)
        throw Usage(std::string(argv[1]) + " takes " + std::to_string(npos) + " arguments, got " +
                    std::to_string(a.pos.size()));
    return a;
}

void print(const char* name, double x) { std::printf("%s = %.9g\n", name, x); }

struct Window {
    double from, to;
};
Window window(const Args& a) {
    Window w{a.num("from", -kInf), a.num("to", kInf)};
    if (!(w.to > w.from)) throw Usage("--to must be after --from");
    return w;
}

std::vector<double> edges_of(const Trace& tr, const std::vector<double>& v, const Args& a, const char* thr_key,
                             Slope s, const Window& w) {
    double thr = a.has(thr_key) ? a.num(thr_key, 0) : a.has("thr") ? a.num("thr", 0) : midlevel(tr.time, v, w.from, w.to);
    return crossings(tr.time, v, thr, s, w.from, w.to);
}

int run(int argc, char** argv) {
    if (argc < 2) throw Usage("no command");
    const std::string cmd = argv[1];
    if (cmd == "-h" || cmd == "--help" || cmd == "help") {
        std::fputs(kUsage, stderr);
        return 0;
    }
    const std::set<std::string> win{"from", "to"};
    auto with = [&](std::set<std::string> s) {
        s.insert(win.begin(), win.end());
        return s;
    };
    if (cmd == "period" || cmd == "tie") {
        Args a = parse(argc, argv, 2, with({"thr", "last"}), {"falling"});
        Window w = window(a);
        Trace tr = read_trace(a.pos[0], {a.pos[1]});
        Slope s = a.flags.count("falling") ? Slope::falling : Slope::rising;
        std::vector<double> e = edges_of(tr, tr.values[0], a, "thr", s, w);
        std::size_t last = a.count("last", 0);
        if (cmd == "period") {
            Period p = period(e, last);
            print("period_ps", p.period * 1e12);
            print("freq_ghz", p.frequency * 1e-9);
            print("cycles", static_cast<double>(p.cycles));
        } else {
            Tie t = tie_fit(e, last);
            print("tie_pp_ps", t.pp * 1e12);
            print("tie_rms_ps", t.rms * 1e12);
            print("period_ps", t.period * 1e12);
            print("cycles", static_cast<double>(t.edges.size() - 1));
        }
        return 0;
    }
    if (cmd == "phase") {
        Args a = parse(argc, argv, 3, with({"thr", "thr-fb", "last", "settle"}), {"list"});
        Window w = window(a);
        Trace tr = read_trace(a.pos[0], {a.pos[1], a.pos[2]});
        std::vector<double> r = edges_of(tr, tr.values[0], a, "thr", Slope::rising, w);
        std::vector<double> f = edges_of(tr, tr.values[1], a, "thr-fb", Slope::rising, w);
        double tb = std::max(w.from, tr.time.front()), te = std::min(w.to, tr.time.back());
        Phase p = phase(r, f, tb, te, a.count("last", 16));
        double peak = 0, settle = 0;  // measured before anything is printed, since either may fail
        if (a.has("settle")) {
            peak = peak_error(p);
            settle = settle_time(p, a.num("settle", 0), tb);
        }
        print("spe_ps", p.spe * 1e12);
        print("lock_err_ps", p.peak * 1e12);
        print("cycles", static_cast<double>(p.error.size()));
        if (a.has("settle")) {
            print("err_peak_ps", peak * 1e12);
            print("settle_ns", settle * 1e9);
        }
        if (a.flags.count("list"))
            for (std::size_t k = 0; k < p.error.size(); ++k)
                std::printf("err_ps_%zu = %.9g\n", k, p.error[k] * 1e12);
        return 0;
    }
    if (cmd == "spur") {
        Args a = parse(argc, argv, 2, with({"thr", "fref", "f0", "cycles", "harmonics", "method", "dt"}), {});
        Window w = window(a);
        if (!a.has("fref")) throw Usage("spur wants --fref");
        const double fref = a.num("fref", 0);
        const std::string method = a.has("method") ? a.opt.at("method") : "tie";
        if (method != "tie" && method != "fft") throw Usage("--method is tie or fft");
        Trace tr = read_trace(a.pos[0], {a.pos[1]});
        std::vector<double> e = edges_of(tr, tr.values[0], a, "thr", Slope::rising, w);
        const double cycles = a.has("cycles") ? static_cast<double>(a.count("cycles", 0)) : 0.0;
        const int harmonics = static_cast<int>(a.count("harmonics", 3));
        Spur s = spur_from_edges(e, fref, cycles, harmonics);
        if (a.has("f0")) {
            double f0 = a.num("f0", 0);
            if (!(std::fabs(s.f0 / f0 - 1) <= 0.01))
                throw Error("carrier measured at " + std::to_string(s.f0 * 1e-9) + " GHz, not within 1 % of --f0 " +
                            std::to_string(f0 * 1e-9) + " GHz");
        }
        if (method == "tie") {
            print("spur_dbc", s.dbc);
            print("f0_ghz", s.f0 * 1e-9);
            print("tie_fref_ps", s.amp * 1e12);
            print("ref_cycles", s.ref_cycles);
        } else {
            double dt = a.num("dt", 1.0 / (s.f0 * 64));
            SpurFft f = spur_fft(tr.time, tr.values[0], s.f0, fref, s.ref_cycles, dt, e.back());
            print("spur_dbc", f.dbc);
            print("spur_lo_dbc", f.lower_dbc);
            print("spur_hi_dbc", f.upper_dbc);
            print("f0_ghz", s.f0 * 1e-9);
            print("ref_cycles", s.ref_cycles);
        }
        return 0;
    }
    if (cmd == "charge") {
        Args a = parse(argc, argv, 3, with({"thr", "icp"}), {});
        Window w = window(a);
        const double icp = a.num("icp", 1);
        if (!(icp > 0)) throw Usage("--icp must be positive");
        Trace tr = read_trace(a.pos[0], {a.pos[1], a.pos[2]});
        std::vector<double> r = edges_of(tr, tr.values[1], a, "thr", Slope::rising, w);
        Charge c = charge_per_cycle(tr.time, tr.values[0], r, w.from, w.to);
        print("q_mean_fc", c.mean * 1e15);
        print("q_peak_fc", c.peak * 1e15);
        print("cycles", static_cast<double>(c.q.size()));
        if (a.has("icp")) {
            print("e_mean_ps", c.mean / icp * 1e12);
            print("e_peak_ps", c.peak / icp * 1e12);
        }
        return 0;
    }
    if (cmd == "avg") {
        Args a = parse(argc, argv, 2, win, {});
        Window w = window(a);
        Trace tr = read_trace(a.pos[0], {a.pos[1]});
        print("avg", average(tr.time, tr.values[0], w.from, w.to));
        return 0;
    }
    if (cmd == "info") {
        Args a = parse(argc, argv, 1, {}, {});
        Trace tr = read_trace(a.pos[0]);
        print("points", static_cast<double>(tr.time.size()));
        print("vectors", static_cast<double>(tr.names.size()));
        print("t_end_ns", tr.time.back() * 1e9);
        for (const std::string& n : tr.names) std::fprintf(stderr, "%s\n", n.c_str());
        return 0;
    }
    throw Usage("unknown command '" + cmd + "'");
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const Usage& u) {
        std::fprintf(stderr, "meas: %s\n%s", u.what(), kUsage);
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "meas: %s\n", e.what());
        return 1;
    }
}
