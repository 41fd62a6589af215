// tools/lut: decks, measurements and tables; see lut.hpp and README.md.
#include "lut.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <sstream>

#include "wave.hpp"

namespace fs = std::filesystem;

namespace lut {

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr double kWire = 0.15e-15;  // F: wire load of a local net (specification), times cfac

std::string num(double v) {
    char b[32];
    std::snprintf(b, sizeof b, "%.6g", v);
    return b;
}

std::string header(const Options& o) {
    const Corner& c = o.corner;
    return "* corner " + c.name + ": vdd " + num(c.vdd) + " V, " + num(c.temp) +
           " C, models " + o.kit + "/models/ngspice/" + c.models + "\n"
           ".include " + models_path(o) + "\n"
           ".temp " + num(c.temp) + "\n"
           ".param vdd=" + num(c.vdd) + " cfac=" + num(c.cfac) + "\n"
           ".param cw={" + num(kWire) + "*cfac}\n";
}

const char* kWrdata =
    "set wr_vecnames\n"
    "set wr_singlescale\n"
    "option numdgt=8\n";

// An inverter of n fins a side (nmos_lvt, pmos_lvt), both bulks at their sources' rails.
std::string inverter(const std::string& tag, const std::string& in, const std::string& out,
                     const std::string& vdd, int nfin, const std::string& l) {
    return "Nn" + tag + " " + out + " " + in + " 0 0 nmos_lvt nfin=" + std::to_string(nfin) +
           " l=" + l + "\n" + "Np" + tag + " " + out + " " + in + " " + vdd + " " + vdd +
           " pmos_lvt nfin=" + std::to_string(nfin) + " l=" + l + "\n";
}

std::string wire(const std::string& node) { return "Cw_" + node + " " + node + " 0 {cw}\n"; }

}  // namespace

Corner corner_by_name(const std::string& name) {
    // Specification: tt 0.70 V 25 C; ss 0.665 V 125 C, R and C +20 %; ff 0.735 V -40 C, -20 %.
    if (name == "tt") return {"tt", "7nm_TT.pm", 0.70, 25, 1.0};
    if (name == "ss") return {"ss", "7nm_SS.pm", 0.665, 125, 1.2};
    if (name == "ff") return {"ff", "7nm_FF.pm", 0.735, -40, 0.8};
    throw Error("unknown corner '" + name + "' (tt, ss or ff)");
}

std::string models_path(const Options& o) {
    return o.pdk_root + "/" + o.kit + "/models/ngspice/" + o.corner.models;
}
std::string osdi_path(const Options& o) {
    return o.pdk_root + "/" + o.kit + "/models/osdi/bsimcmg.osdi";
}

// ---------------------------------------------------------------------------------------------
// 1. gm/ID: one DC sweep of vgs = 0 ... vdd at |vds| = vdd/2, nfin = 1, every device at once.
// NMOS: source and bulk at 0, drain at vdd/2, gate swept. PMOS: source and bulk at the swept
// node g, gate at 0, drain at g - vdd/2, so that vsg = vsweep and vsd = vdd/2.

namespace {
struct Dev {
    std::string pol, flavour, l;  // "n"/"p", "lvt"/"rvt"/"slvt", "21"/"42" (nm)
    std::string inst() const { return "n" + pol + "_" + flavour + "_" + l; }
    std::string file() const { return "gmid_" + pol + "mos_" + flavour + "_l" + l + ".tsv"; }
};
std::vector<Dev> gmid_devices() {
    std::vector<Dev> d;
    for (const char* f : {"lvt", "rvt", "slvt"})
        for (const char* p : {"n", "p"})
            for (const char* l : {"21", "42"}) d.push_back({p, f, l});
    return d;
}
constexpr double kGmidStep = 0.005;  // V; divides every corner's vdd (0.665, 0.70, 0.735)
int gmid_steps(const Corner& c) { return int(std::lround(c.vdd / kGmidStep)); }
}  // namespace

std::string gmid_deck(const Options& o) {
    std::string d =
        "* tools/lut gm/ID sweep: nfin=1, |vds| = vdd/2, |vgs| = 0 ... vdd\n" + header(o);
    d += "vsw g 0 0\nvdn dn 0 {vdd/2}\nvdp g dp {vdd/2}\n";
    std::string vecs;
    for (const auto& v : gmid_devices()) {
        std::string i = v.inst();
        if (v.pol == "n")
            d += "N" + i + " dn g 0 0 nmos_" + v.flavour + " nfin=1 l=" + v.l + "n\n";
        else
            d += "N" + i + " dp 0 g g pmos_" + v.flavour + " nfin=1 l=" + v.l + "n\n";
        for (const char* q : {"ids", "gm", "gds", "cgg"}) vecs += " @n" + i + "[" + q + "]";
    }
    d += ".control\nsave" + vecs + "\n";
    d += "dc vsw 0 " + num(o.corner.vdd) + " " + num(kGmidStep) + "\n";
    d += std::string(kWrdata) + "wrdata gmid.txt" + vecs + "\n.endc\n.end\n";
    return d;
}

std::vector<Table> gmid_tables(const Options& o, const Runner& r) {
    r.run("gmid", gmid_deck(o), {"gmid.txt"});
    Data d = parse_wrdata(read_file(r.workdir + "/gmid.txt"), "gmid.txt");
    const auto& vg = d.cols[0];
    const int steps = gmid_steps(o.corner);
    if (int(d.rows()) != steps + 1 || std::fabs(vg.front()) > 1e-9 ||
        std::fabs(vg.back() - o.corner.vdd) > 0.5 * kGmidStep)
        throw Error("gmid.txt: the sweep does not run from 0 to vdd in " + std::to_string(steps) +
                    " steps (" + std::to_string(d.rows()) + " rows)");
    std::vector<Table> out;
    for (const auto& v : gmid_devices()) {
        std::string i = "@n" + v.inst();
        const auto& ids = d.col(i + "[ids]");
        const auto& gm = d.col(i + "[gm]");
        const auto& gds = d.col(i + "[gds]");
        const auto& cgg = d.col(i + "[cgg]");
        Table t;
        t.file = v.file();
        t.title = v.pol + "mos_" + v.flavour + " l=" + v.l + "n nfin=1: DC sweep of |vgs| at " +
                  "|vds| = vdd/2 = " + num(o.corner.vdd / 2) + " V, source and bulk tied";
        t.notes = {"units: vgs V, id_per_fin A, gm S, gm_over_id 1/V, gds S, gm_over_gds V/V, "
                   "cgg F, ft Hz" +
                       std::string(v.pol == "p" ? "; PMOS: vgs is vsg, id flows source to drain"
                                                : ""),
                   "gm, gds and cgg: the device's own small-signal outputs (@N...[gm], [gds], "
                   "[cgg] of the BSIM-CMG OSDI model); ft = gm/(2 pi cgg)"};
        t.cols = {"vgs", "id_per_fin", "gm", "gm_over_id", "gds", "gm_over_gds", "cgg", "ft"};
        const double sign = v.pol == "n" ? 1.0 : -1.0;  // ids is drain to source
        for (std::size_t k = 0; k < d.rows(); ++k) {
            double id = sign * ids[k];
            if (!(id > 0) || !(gm[k] > 0) || !(gds[k] > 0) || !(cgg[k] > 0))
                throw Error("gmid.txt: " + i + " has id (of its polarity), gm, gds or cgg <= 0 "
                            "at |vgs| = " + num(vg[k]));
            t.rows.push_back({vg[k], id, gm[k], gm[k] / id, gds[k], gm[k] / gds[k], cgg[k],
                              gm[k] / (2 * kPi * cgg[k])});
        }
        out.push_back(std::move(t));
    }
    return out;
}

// ---------------------------------------------------------------------------------------------
// 2. Inverter chains: for each l and fanout F, one deck with a chain for every fin count n.
// Chain: a 10 ps source edge through 500 ohm -> two shaping stages -> the measured stage (own
// supply) -> a load stage -> a terminating inverter of F*n fins. Every stage has n fins a side
// and drives the next stage plus one inverter of (F-1)*n fins, so each sees fanout F; every net
// carries the local wire load cw = 0.15 fF * cfac.

namespace {
const int kFins[] = {1, 2, 4, 8, 16, 32, 64};
const int kFanouts[] = {1, 2, 4};
const char* kLengths[] = {"21", "42"};
constexpr double kT1 = 20e-12, kT2 = 320e-12, kTend = 620e-12, kEdge = 10e-12;
}  // namespace

static std::string chain_deck(const Options& o, const std::string& l, int fo) {
    std::string d = "* tools/lut inverter chains: nmos_lvt/pmos_lvt, l=" + l + "n, fanout " +
                    std::to_string(fo) + "\n" + header(o);
    d += "Vdd vdd 0 {vdd}\n";
    d += "Vin src 0 pwl(0 0 " + num(kT1) + " 0 " + num(kT1 + kEdge) + " {vdd} " + num(kT2) +
         " {vdd} " + num(kT2 + kEdge) + " 0)\n";
    std::string vecs, nodeset;
    for (int n : kFins) {
        std::string c = "c" + std::to_string(n) + "_";
        d += "* n = " + std::to_string(n) + "\n";
        d += "Vdut" + std::to_string(n) + " vd" + std::to_string(n) + " 0 {vdd}\n";
        d += "Rin" + std::to_string(n) + " src " + c + "0 500\n";
        for (int s = 0; s < 4; ++s) {
            std::string in = c + std::to_string(s), out = c + std::to_string(s + 1);
            std::string sup = (s == 2) ? "vd" + std::to_string(n) : "vdd";
            d += inverter(std::to_string(n) + "_" + std::to_string(s), in, out, sup, n, l + "n");
            d += wire(out);
            if (fo > 1 && s < 3) {
                std::string dm = "d" + std::to_string(n) + "_" + std::to_string(s);
                d += inverter("d" + std::to_string(n) + "_" + std::to_string(s), out, dm, "vdd",
                              (fo - 1) * n, l + "n");
                d += wire(dm);
            }
        }
        std::string dt = "t" + std::to_string(n);
        d += inverter("t" + std::to_string(n), c + "4", dt, "vdd", fo * n, l + "n");
        d += wire(dt);
        vecs += " v(" + c + "2) v(" + c + "3) i(vdut" + std::to_string(n) + ")";
        // The chain's logic state with its input low, as a start for the operating point.
        std::string m = std::to_string(n);
        nodeset += " v(" + c + "0)=0 v(" + c + "1)={vdd} v(" + c + "2)=0 v(" + c + "3)={vdd} v(" +
                   c + "4)=0 v(t" + m + ")={vdd}";
        if (fo > 1) nodeset += " v(d" + m + "_0)=0 v(d" + m + "_1)={vdd} v(d" + m + "_2)=0";
    }
    d += ".nodeset" + nodeset + "\n";
    d += ".control\nsave" + vecs + "\n";
    d += "tran 0.1p " + num(kTend) + " 0 1p\n";  // 1 ps: delays within 0.4 % of 0.1 ps steps
    d += std::string(kWrdata) + "wrdata chain.txt" + vecs + "\n.endc\n.end\n";
    return d;
}

std::vector<Table> stage_tables(const Options& o, const Runner& r) {
    const double vdd = o.corner.vdd;
    Table t;
    t.file = "stage_delay.tsv";
    t.title = "inverter chain, nmos_lvt/pmos_lvt with n fins a side, each stage driving fanout "
              "F (the next stage and an inverter of (F-1)*n fins), wire load " +
              num(kWire * o.corner.cfac * 1e15) + " fF on every net";
    t.notes = {"tphl/tplh: 50 % input to 50 % output of the third stage (two shaping stages "
               "before it); tf/tr_out: its output's 20-80 % fall and rise; q_cycle: charge from "
               "vdd into that stage for one rise and one fall; i_peak: its largest supply "
               "current; i_ring3: q_cycle/(6*tpd), its mean current toggling as one stage of a "
               "three-stage ring at this delay",
               "units: l nm, nfin per side, tpd/tphl/tplh/tf_out/tr_out ps, q_cycle fC, "
               "i_peak and i_ring3 uA"};
    t.cols = {"l_nm",   "nfin",      "fanout", "tpd_ps",    "tphl_ps", "tplh_ps",
              "tf_out_ps", "tr_out_ps", "q_cycle_fc", "i_peak_ua", "i_ring3_ua"};
    for (const char* l : kLengths)
        for (int fo : kFanouts) {
            std::string name = std::string("chain_l") + l + "_fo" + std::to_string(fo);
            r.run(name, chain_deck(o, l, fo), {"chain.txt"});
            Data d = parse_wrdata(read_file(r.workdir + "/chain.txt"), name + "/chain.txt");
            const auto& tm = d.cols[0];
            for (int n : kFins) {
                std::string c = "v(c" + std::to_string(n) + "_";
                const auto& vi = d.col(c + "2)");
                const auto& vo = d.col(c + "3)");
                const auto& is = d.col("i(vdut" + std::to_string(n) + ")");
                auto first = [&](const std::vector<double>& v, double lev, Edge e, double after) {
                    for (double x : crossings(tm, v, lev, e))
                        if (x > after) return x;
                    throw Error(name + ": n=" + std::to_string(n) + ": an edge is missing");
                };
                double h = 0.5 * vdd;
                double ti_r = first(vi, h, Edge::rise, kT1), to_f = first(vo, h, Edge::fall, ti_r);
                double ti_f = first(vi, h, Edge::fall, kT2), to_r = first(vo, h, Edge::rise, ti_f);
                if (to_f > kT2 || to_r > kTend)
                    throw Error(name + ": n=" + std::to_string(n) + ": edges out of order");
                double tphl = to_f - ti_r, tplh = to_r - ti_f, tpd = 0.5 * (tphl + tplh);
                double tf = first(vo, 0.2 * vdd, Edge::fall, ti_r) -
                            first(vo, 0.8 * vdd, Edge::fall, ti_r);
                double tr = first(vo, 0.8 * vdd, Edge::rise, ti_f) -
                            first(vo, 0.2 * vdd, Edge::rise, ti_f);
                std::vector<double> isup(is.size());
                for (std::size_t k = 0; k < is.size(); ++k) isup[k] = -is[k];  // into the stage
                double q = integral(tm, isup, tm.front(), tm.back());
                double ipk = peak(tm, isup, tm.front(), tm.back());
                if (!(tphl > 0 && tplh > 0 && tf > 0 && tr > 0 && q > 0))
                    throw Error(name + ": n=" + std::to_string(n) + ": a delay or charge <= 0");
                t.rows.push_back({std::stod(l), double(n), double(fo), tpd * 1e12, tphl * 1e12,
                                  tplh * 1e12, tf * 1e12, tr * 1e12, q * 1e15, ipk * 1e6,
                                  q / (6 * tpd) * 1e6});
            }
        }
    return {t};
}

// ---------------------------------------------------------------------------------------------
// 3. Current-starved stage: three-stage rings of nmos_lvt/pmos_lvt inverters (n fins a side)
// whose NMOS sources share one node, iint, sunk by an nmos_lvt l=42n device of 4n fins with a
// swept gate bias; PMOS sources at vdd through the ring's own supply. One deck for each (l, n)
// holds a ring for every bias. Delay per stage = period/6; the starving current is the ring's
// mean supply current over whole periods.

namespace {
const int kRingFins[] = {2, 4, 8};
const double kBias[] = {0.30, 0.325, 0.35, 0.40, 0.45, -1};  // V; -1: vdd
// Load on each ring node besides the next stage and its wire: none, or 5 fF (times cfac) as
// a stand-in for what a ring drives (buffer, divider, band legs).
const double kRingLoads[] = {0, 5e-15};
struct RingRun {
    double end, tmax, settle;  // s: simulated time, largest time step, time left out
};
RingRun ring_run(double cl) {
    return cl > 0 ? RingRun{4e-9, 2e-12, 0.5e-9} : RingRun{1e-9, 1e-12, 0.25e-9};
}
constexpr int kMinPeriods = 3;      // whole periods measured after settling, at least
constexpr double kSettled = 0.01;   // the two halves' mean periods agree to 1 %
}  // namespace

static std::string ring_deck(const Options& o, const std::string& l, int n, double cl) {
    std::string d = "* tools/lut current-starved three-stage rings: nmos_lvt/pmos_lvt nfin=" +
                    std::to_string(n) + ", l=" + l + "n, sink nmos_lvt nfin=" +
                    std::to_string(4 * n) + " l=42n, load " + num(cl * 1e15) +
                    " fF*cfac a node\n" + header(o);
    std::string vecs, ic;
    for (std::size_t k = 0; k < std::size(kBias); ++k) {
        std::string s = std::to_string(k);
        std::string vb = kBias[k] < 0 ? "{vdd}" : num(kBias[k]);
        d += "Vr" + s + " vr" + s + " 0 {vdd}\nVb" + s + " g" + s + " 0 " + vb + "\n";
        d += "Ns" + s + " i" + s + " g" + s + " 0 0 nmos_lvt nfin=" + std::to_string(4 * n) +
             " l=42n\n" + wire("i" + s);
        for (int j = 0; j < 3; ++j) {
            std::string in = "r" + s + "_" + std::to_string(j);
            std::string out = "r" + s + "_" + std::to_string((j + 1) % 3);
            std::string tag = s + "_" + std::to_string(j);
            d += "Nn" + tag + " " + out + " " + in + " i" + s + " 0 nmos_lvt nfin=" +
                 std::to_string(n) + " l=" + l + "n\n";
            d += "Np" + tag + " " + out + " " + in + " vr" + s + " vr" + s + " pmos_lvt nfin=" +
                 std::to_string(n) + " l=" + l + "n\n";
            d += wire(out);
            if (cl > 0) d += "Cl_" + out + " " + out + " 0 {" + num(cl) + "*cfac}\n";
        }
        // Held apart for the operating point so that the ring starts away from its balance.
        ic += " v(r" + s + "_0)=0 v(r" + s + "_1)={vdd} v(r" + s + "_2)=0";
        vecs += " v(r" + s + "_0) v(i" + s + ") i(vr" + s + ")";
    }
    d += ".ic" + ic + "\n";
    d += ".control\nsave" + vecs + "\n";
    RingRun rr = ring_run(cl);
    d += "tran 0.1p " + num(rr.end) + " 0 " + num(rr.tmax) + "\n";
    d += std::string(kWrdata) + "wrdata ring.txt" + vecs + "\n.endc\n.end\n";
    return d;
}

// One ring of a deck's output: {vbias, i_starve, v_iint, v_low, f, tpd} in table units.
static std::vector<double> ring_row(const Data& d, std::size_t k, double vb, double vdd,
                                    double settle, const std::string& name) {
    const std::string s = std::to_string(k);
    const auto& tm = d.cols[0];
    const auto& v = d.col("v(r" + s + "_0)");
    const auto& vi = d.col("v(i" + s + ")");
    const auto& is = d.col("i(vr" + s + ")");
    double lo = 1e9, hi = -1e9;
    for (std::size_t m = 0; m < tm.size(); ++m)
        if (tm[m] >= settle) {
            lo = std::min(lo, v[m]);
            hi = std::max(hi, v[m]);
        }
    std::vector<double> up;
    for (double x : crossings(tm, v, 0.5 * (lo + hi), Edge::rise))
        if (x >= settle) up.push_back(x);
    const std::string at = name + ": ring at vbias " + num(vb);
    if (up.size() < kMinPeriods + 1 || hi - lo < 0.5 * vdd)
        throw Error(at + " does not oscillate: " + std::to_string(up.size()) +
                    " rising edges after settling, swing " + num(hi - lo) + " V");
    double t0 = up.front(), t1 = up.back();
    double per = (t1 - t0) / double(up.size() - 1);
    std::size_t h = (up.size() - 1) / 2;  // periods of the first and of the last h edges
    double p1 = (up[h] - up[0]) / double(h);
    double p2 = (up.back() - up[up.size() - 1 - h]) / double(h);
    if (std::fabs(p1 - p2) > kSettled * per)
        throw Error(at + " has not settled: period " + num(p1 * 1e12) + " ps, then " +
                    num(p2 * 1e12) + " ps");
    std::vector<double> isup(is.size());
    for (std::size_t m = 0; m < is.size(); ++m) isup[m] = -is[m];  // into the ring
    return {vb, mean(tm, isup, t0, t1) * 1e6, mean(tm, vi, t0, t1), lo, 1e-9 / per,
            per / 6 * 1e12};
}

std::vector<Table> starved_tables(const Options& o, const Runner& r) {
    Table t;
    t.file = "stage_delay_starved.tsv";
    t.title = "current-starved stage: three-stage ring of nmos_lvt/pmos_lvt inverters (n fins a "
              "side, fanout 1, wire load " + num(kWire * o.corner.cfac * 1e15) +
              " fF a net, plus c_load, an ideal capacitor scaled by cfac), NMOS sources on one "
              "node iint sunk by nmos_lvt nfin=4n l=42n at gate bias vbias; PMOS sources at vdd";
    t.notes = {"tpd: period/6; i_starve: the ring's mean supply current over whole periods "
               "(= the sink's); v_iint: mean of iint; v_low: lowest ring-node voltage",
               "units: l nm, nfin per side, c_load fF, vbias V, i_starve uA, v_iint V, v_low V, "
               "f_ghz GHz, tpd ps"};
    t.cols = {"l_nm",   "nfin",   "c_load_ff", "vbias", "i_starve_ua",
              "v_iint", "v_low", "f_ghz",     "tpd_ps"};
    for (double cl : kRingLoads)
        for (const char* l : kLengths)
            for (int n : kRingFins) {
                std::string name = std::string("ring_l") + l + "_n" + std::to_string(n) + "_c" +
                                   num(cl * 1e15);
                r.run(name, ring_deck(o, l, n, cl), {"ring.txt"});
                Data d = parse_wrdata(read_file(r.workdir + "/ring.txt"), name + "/ring.txt");
                for (std::size_t k = 0; k < std::size(kBias); ++k) {
                    double vb = kBias[k] < 0 ? o.corner.vdd : kBias[k];
                    auto m = ring_row(d, k, vb, o.corner.vdd, ring_run(cl).settle, name);
                    std::vector<double> row = {std::stod(l), double(n), cl * o.corner.cfac * 1e15};
                    row.insert(row.end(), m.begin(), m.end());
                    t.rows.push_back(row);
                }
            }
    return {t};
}

// ---------------------------------------------------------------------------------------------

void write_tables(const Options& o, const std::vector<Table>& tables) {
    if (tables.empty()) throw Error("no table to write");
    for (const auto& t : tables) {
        if (t.rows.empty()) throw Error(t.file + ": empty table, nothing written");
        for (const auto& row : t.rows) {
            if (row.size() != t.cols.size()) throw Error(t.file + ": a row of the wrong width");
            for (double v : row)
                if (!std::isfinite(v)) throw Error(t.file + ": a value that is not finite");
        }
    }
    std::string dir = o.out + "/" + o.corner.name;
    fs::create_directories(dir);
    const Corner& c = o.corner;
    for (const auto& t : tables) {
        std::ostringstream s;
        s << "# generated by tools/lut; do not edit. corner " << c.name << ", models $PDK_ROOT/"
          << o.kit << "/models/ngspice/" << c.models << " (BSIM-CMG OSDI), vdd " << num(c.vdd)
          << " V, " << num(c.temp) << " C; made by: " << o.command << "\n";
        s << "# simulator: " << o.simulator << "\n";
        s << "# " << t.title << "\n";
        for (const auto& n : t.notes) s << "# " << n << "\n";
        for (std::size_t k = 0; k < t.cols.size(); ++k) s << (k ? "\t" : "") << t.cols[k];
        s << "\n";
        for (const auto& row : t.rows) {
            for (std::size_t k = 0; k < row.size(); ++k) s << (k ? "\t" : "") << num(row[k]);
            s << "\n";
        }
        write_file(dir + "/" + t.file + ".tmp", s.str());
    }
    for (const auto& t : tables) fs::rename(dir + "/" + t.file + ".tmp", dir + "/" + t.file);
}

void run(const Options& opts) {
    Options o = opts;
    if (o.pdk_root.empty()) throw Error("PDK_ROOT is not set (give --pdk-root or set PDK_ROOT)");
    Runner r;
    r.ngspice = o.ngspice;
    r.osdi = osdi_path(o);
    r.workdir = o.work.empty() ? o.out + "/" + o.corner.name + "/work" : o.work;
    o.simulator = r.check_available();
    // This run's tables from an earlier run go first, so that a failed run leaves none.
    std::string dir = o.out + "/" + o.corner.name;
    if (o.gmid)
        for (const auto& v : gmid_devices()) fs::remove(dir + "/" + v.file());
    if (o.stage) fs::remove(dir + "/stage_delay.tsv");
    if (o.starved) fs::remove(dir + "/stage_delay_starved.tsv");
    std::vector<Table> all;
    auto add = [&](std::vector<Table> v) {
        for (auto& t : v) all.push_back(std::move(t));
    };
    if (o.gmid) add(gmid_tables(o, r));
    if (o.stage) add(stage_tables(o, r));
    if (o.starved) add(starved_tables(o, r));
    write_tables(o, all);
}

}  // namespace lut
