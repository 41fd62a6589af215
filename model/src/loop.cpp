// The loop, event by event. Between two events every input of the ring is constant or an
// exponential, so the ring's phase is integrated in closed form:
//
//   ring:     f(t) = f_s(band, x(dac)) + Δf·g(t − t_sw) + kvp·v + kvp2·v² + f_off(t) + f_n  (Hz)
//             f_s = a + b·x + c·x², the parabola through the file's f0, f128, f255 in the DAC's
//             axis x = dac_table[code], plus the band legs' mismatch when set (band_leg_hz);
//             f_off is piecewise linear (supply, temperature, target)
//   band:     at a band change at t_sw, Δf = (old band's f_s − new band's f_s, both at the new
//             code) + what the previous switch still had left; g = 1 for band_delay, then
//             e^(−(s − band_delay)/band_tau): the ring leaves the old band as the measured switch
//             does (G = ∫g = band_delay + band_tau once settled)
//   vprop:    Cr·dv/dt = i − v/(R + Rref),  v = vprop − vbref
//             v(s) = v∞ + (v0 − v∞)·e^(−s/τ),  v∞ = i·(R + Rref),  τ = (R + Rref)·Cr
//   phase:    θ(s) = θ0 + ∫f = θ0 + (f_s + f_n)·s + Δf·∫g + ∫f_off + kvp·∫v + kvp2·∫v²   (cycles)
//             ∫v  = v∞·s + d·τ·(1 − e1),  d = v0 − v∞,  e1 = e^(−s/τ)
//             ∫v² = v∞²·s + 2·v∞·d·τ·(1 − e1) + d²·(τ/2)·(1 − e1²)
//   divider:  fb rises div_delay after the ck edge at which θ completes N cycles, and falls
//             div_delay after the one at H = 2·⌊N/4⌋ cycles (÷2 then ÷6/7/8)
//   PFD:      up rises pfd_delay after ref, dn pfd_delay + pfd_skew after fb; both fall
//             pfd_reset after the later; open holds both low
//   pump:     i = icp_up[trim]·(up or fup) − icp_dn[trim]·(dn or fdn), × half_ratio when half;
//             up and dn here are the pump's current pulses: pfd_skew is their skew, which the
//             model bench reads from the net charge a cycle at zero phase error (PFD and pump on
//             transistors), so each cycle carries  q = icp_up·w_up − icp_dn·w_dn  as measured,
//             the pump's steering lag included
//   StrongARM: bb = fb's level at t_ref + sabb_flip_s + offset, applied to the logic 50 ps after
//             ref (its clock-to-q), retimed there on ref's falling edge
//   reference: stopped (ref_stop), it stays low; the PFD then sees fb's edges alone, so dn stays
//             high and the pump pulls vprop down until ref returns
//
// Events: ref rising and falling edges, the StrongARM's output, fb's edges, the PFD's edges and the
// offset's breakpoints. A divider threshold between two events is found by Newton's method on θ.
#include <algorithm>
#include <cmath>
#include <deque>
#include <limits>
#include <random>
#include <vector>

#include "logic.hpp"
#include "luce/model.hpp"

namespace luce::model {
namespace {

constexpr double kInf = std::numeric_limits<double>::infinity();
constexpr double kPi = 3.14159265358979323846;
constexpr double kSabbCq = 50e-12;  // StrongARM clock to q (sabb bench: 42 ps tt, 49 ps ss)

enum Event { kRefRise, kRefFall, kBbOut, kFbRise, kFbFall, kUpRise, kDnRise, kPfdReset, kBreak, kEvents };

int ratio_of(int sel) { return sel == 0 ? 12 : sel == 1 ? 14 : 16; }
int high_cycles(int n) { return 2 * (n / 4); }

// Ring curve of one band in the DAC's current x: f = a + b·x + c·x².
struct Curve {
    double a = 0, b = 0, c = 0;
    double at(double x) const { return a + x * (b + c * x); }
};

Curve curve_of(const Params& p, int band) {
    const double x1 = p.dac_table[128];
    const double f0 = p.ring_f0_hz[band], f1 = p.ring_f128_hz[band], f2 = p.ring_f255_hz[band];
    Curve k;
    k.a = f0;
    k.c = (f1 - f0 - x1 * (f2 - f0)) / (x1 * x1 - x1);
    k.b = f2 - f0 - k.c;
    return k;
}

void check_band(int band) {
    if (band < 0 || band >= kBands) throw Error("band " + std::to_string(band) + " outside 0..15");
}

// A band that a step file leaves out ('-': not run) stops the loop when it reaches it.
void check_band(const Params& p, int band) {
    check_band(band);
    for (double v : {p.ring_f0_hz[band], p.ring_f128_hz[band], p.ring_f255_hz[band], p.kvp_hz_per_v[band],
                     p.kvp2_hz_per_v2[band]})
        if (std::isnan(v))
            throw Error(p.file + ": band " + std::to_string(band) + " was not run (a '-' in its ring curve or Kvp)");
}

// Flicker FM as a bank of first-order low-passes, two a decade, whose Lorentzians add to 1/f:
// Σ (c/f_i)/(1 + (f/f_i)²) ≈ c·π/(2·ln r)/f for poles spaced by r.
class Flicker {
public:
    void init(double s_white, double fc, double t_ref) {
        poles_.clear();
        if (!(fc > 0) || !(s_white > 0)) return;
        const double r = std::sqrt(10.0);
        const double c = s_white * fc * 2 * std::log(r) / kPi;  // one-sided target S = s_white·fc/f
        for (double fi = 300; fi < 0.25 / t_ref; fi *= r) {
            Pole q;
            q.a = std::exp(-2 * kPi * fi * t_ref);
            q.b = std::sqrt(c / (2 * t_ref * fi)) * (1 - q.a);  // low-frequency PSD 2T·b²/(1−a)² = c/f_i
            poles_.push_back(q);
        }
    }
    double next(std::mt19937_64& rng) {
        double sum = 0;
        for (auto& q : poles_) {
            q.x = q.a * q.x + q.b * gauss_(rng);
            sum += q.x;
        }
        return sum;
    }

private:
    struct Pole {
        double a = 0, b = 0, x = 0;
    };
    std::vector<Pole> poles_;
    std::normal_distribution<double> gauss_;
};

}  // namespace

double ring_hz(const Params& p, int band, double x, double dv) {
    check_band(p, band);
    return curve_of(p, band).at(x) + p.kvp_hz_per_v[band] * dv + p.kvp2_hz_per_v2[band] * dv * dv;
}

double ring_mean_hz(const Params& p, const DacTable& table, int band, double acc_lsb) {
    check_band(p, band);
    const Curve k = curve_of(p, band);
    const int code = std::clamp(static_cast<int>(std::floor(acc_lsb)), 0, kCodes - 1);
    const double frac = acc_lsb - code;
    const int up = std::min(code + 1, kCodes - 1);
    return (1 - frac) * k.at(table[code]) + frac * k.at(table[up]);
}

double offset_for_target(const Params& p, int band, int code, double frac, double f_target) {
    return f_target - ring_mean_hz(p, p.dac_table, band, code + frac);
}

double band_switch_left(double delay, double tau, double s) {
    if (s < delay) return 1;
    return tau > 0 ? std::exp(-(s - delay) / tau) : 0;
}

double band_switch_integral(double delay, double tau, double s) {
    if (s <= 0) return 0;
    if (s <= delay) return s;
    return delay + (tau > 0 ? tau * (1 - std::exp(-(s - delay) / tau)) : 0);
}

// The band legs' mismatch. A leg is an nmos_lvt l=168n mirror of the l=42n nbias diode
// (ip/ring.sp: Nl0..Nl3, 25·2^k fins), its gate at the diode's vgs (0.372, 0.360, 0.374 V at tt,
// ss, ff; bias bench, schematic), so σ(I)/I = (gm/Id)·σ(Vt) with the kit's σ(Vt) = 10 mV/√nfin
// on every device (as the dacmm bench draws it). gm/Id there, from the kit at |vds| = vdd/2, which
// is near the legs' drains (ngspice dc of nmos_lvt nfin=25 l=168n, ±1 mV about that vgs; the same
// run gives the l=42n legs' 12.4 / 10.9 / 14.0 of the kit's gm/ID tables, tools/lut): 13.7 /V at
// tt, 11.8 at ss (125 °C), 15.7 at ff (−40 °C). Left out: the slvt switch in series with each
// leg (in triode, 4 fins a leg fin: its Vt moves the leg's drain, which moves the leg's current
// by gds·ΔV only) and the nbias diode's own error, which scales the legs, the base leg and the
// DAC's mirror (its gate is nbias too) alike, so a step in LSB keeps its size.
LegArray band_leg_sigma(const Params& p) {
    double gm_id = 0;
    if (p.corner == "tt") gm_id = 13.68;
    else if (p.corner == "ss") gm_id = 11.81;
    else if (p.corner == "ff") gm_id = 15.66;
    else throw Error(p.file + ": no gm/Id of the band legs at corner '" + p.corner + "' (tt, ss, ff only)");
    LegArray s{};
    for (int k = 0; k < kLegs; ++k) s[k] = gm_id * 0.010 / std::sqrt(25.0 * (1 << k));
    return s;
}

double band_leg_hz(const Params& p, const LegArray& e, int band, double x) {
    check_band(band);
    const int lo = std::max(band - 1, 0), hi = std::min(band + 1, kBands - 1);
    const double step = (curve_of(p, hi).at(x) - curve_of(p, lo).at(x)) / (hi - lo);
    double hz = 0;
    for (int k = 0; k < kLegs; ++k)
        if (band >> k & 1) hz += e[k] * (1 << k) * step;
    return hz;
}

struct Loop::Impl {
    Params p;
    Logic kind;
    Noise noise;
    std::unique_ptr<LogicPort> logic;
    LogicOut out;
    bool watch_regs = false;

    // ---- ring and DAC
    std::array<Curve, kBands> curve;
    DacTable table;
    double dac_scale = 1;
    int dac_pivot = 128;
    double f_s = 0, kvp = 0, kvp2 = 0;
    LegArray legs{};  // the band legs' relative current errors
    bool legs_set = false;
    // ---- the band switch: the ring's band, the step still to settle and when it began
    int ring_band = -1;
    double sw_hz = 0, sw_t = 0;
    int forced_band = -1;
    double forced_t = kInf;

    // ---- ring offset: a constant plus ramps, piecewise linear between breakpoints
    struct Ramp {
        double t0, t1, hz;
    };
    double off_const = 0;
    std::vector<Ramp> ramps;
    std::vector<double> breaks;

    // ---- reference
    double t_ref0 = 0;  // nominal period
    double pm_amp = 0, pm_f = 0, pm_t0 = 0;
    struct Shift {
        double t, v;
    };
    std::vector<Shift> phase_steps, freq_steps;
    double tau_next = 0;  // nominal time of the next rising edge
    long k_next = 0;      // its index
    double t_rise = 0;    // the last rising edge
    double t_rise_next = 0;
    double stop_t = kInf, restart_t = kInf;  // the reference stopped between these

    // ---- analog state
    double t = 0;       // now
    double theta = 0;   // ring cycles since the divider's last completion
    double base = 0;    // ring cycles up to that completion
    double v = 0;       // vprop − vbref
    double i = 0;       // pump current into vprop
    double f_n = 0;     // noise FM of this reference cycle
    bool running = false;
    double tau_rc = 0, r_tot = 0;

    // ---- divider, fb
    int n_cur = 16;
    bool fall_due = false;
    double th_fall = 0;
    struct FbEdge {
        double t;
        bool level;
    };
    std::deque<FbEdge> fb_hist;  // newest last
    double sabb_offset = 0;

    // ---- PFD
    bool up = false, dn = false;

    // ---- events, registers, the cycle being reported
    std::array<double, kEvents> tev;
    struct Write {
        double t;
        int addr;
        std::uint16_t data;
    };
    std::deque<Write> writes;
    Cycle cyc;
    bool cyc_open = false;
    long emitted = 0;
    bool lock_now = false;
    double lock_fell = -1;

    // ---- noise
    std::mt19937_64 rng;
    std::normal_distribution<double> gauss;
    Flicker flicker;
    double sd_white = 0, sd_vprop = 0;  // Hz per reference cycle
    double on_time = 0;                 // pump source-on time since the last reference edge

    Impl(const Params& prm, Logic k, Noise nz) : p(prm), kind(k), noise(nz), table(prm.dac_table), rng(nz.seed) {
        for (int b = 0; b < kBands; ++b) curve[b] = curve_of(p, b);
        t_ref0 = 1 / p.f_ref_hz;
        r_tot = p.r_ohm + p.rref_ohm;
        tau_rc = r_tot * p.cr_f;
        tev.fill(kInf);
        // white FM of the ring: S_φ = 2·L(f) = 2·10^(L1M/10)·(1 MHz/f)² ⇒ S_f = 2·10^(L1M/10)·(1 MHz)²,
        // held a reference cycle: σ² = S_f/(2·T)
        const double s_white = 2 * std::pow(10.0, p.ring_l1m_dbc / 10) * 1e12;
        if (noise.ring) {
            sd_white = std::sqrt(s_white / (2 * t_ref0));
            flicker.init(s_white, p.ring_fc_hz, t_ref0);
        }
        if (noise.vprop) sd_vprop = std::sqrt(p.vprop_noise_v2_hz / (2 * t_ref0));  // × kvp at use
        if (k == Logic::ctrl) {
            logic = make_ctrl();
            logic->reset();
            out = logic->out();
            apply_outputs();
            schedule_first_ref(0);
        }
    }

    // ---- the reference's edges
    double ref_adv(double tau) const {
        double adv = pm_amp * std::sin(2 * kPi * pm_f * (tau - pm_t0));
        for (const auto& s : phase_steps)
            if (tau >= s.t) adv += s.v;
        return adv;
    }
    double ref_time(double tau) const { return tau - ref_adv(tau); }
    double ref_period(double tau) const {
        double f = 1;
        for (const auto& s : freq_steps)
            if (tau >= s.t) f *= 1 + s.v;
        return t_ref0 / f;
    }
    double past_stop(double tau) const { return (tau >= stop_t && tau < restart_t) ? restart_t : tau; }
    void schedule_first_ref(double tau) {
        tau_next = past_stop(tau);
        t_rise_next = ref_time(tau_next);
        tev[kRefRise] = t_rise_next;
    }
    void reschedule_ref() {  // after a change of the reference's phase law
        if (tev[kRefRise] == kInf) return;
        tau_next = past_stop(tau_next);
        t_rise_next = std::max(ref_time(tau_next), t);
        tev[kRefRise] = t_rise_next;
    }

    // ---- the ring's offset
    double offset(double at) const {
        double o = off_const;
        for (const auto& r : ramps) {
            if (at >= r.t1)
                o += r.hz;
            else if (at > r.t0)
                o += r.hz * (at - r.t0) / (r.t1 - r.t0);
        }
        return o;
    }
    void add_break(double tb) {
        breaks.push_back(tb);
        std::sort(breaks.begin(), breaks.end());
        next_break();
    }
    void next_break() {
        tev[kBreak] = kInf;
        for (double b : breaks)
            if (b > t) {
                tev[kBreak] = b;
                break;
            }
    }

    // ---- the analog blocks
    double x_of(int code) const { return table[dac_pivot] + dac_scale * (table[code] - table[dac_pivot]); }
    double band_hz(int band, double x) const {
        return curve[band].at(x) + (legs_set ? band_leg_hz(p, legs, band, x) : 0);
    }
    double sw_left(double at) const {
        return sw_hz == 0 ? 0 : sw_hz * band_switch_left(p.band_delay_s, p.band_tau_s, at - sw_t);
    }
    double sw_cycles(double a, double b) const {  // ∫ of the switch's term from a to b
        if (sw_hz == 0) return 0;
        return sw_hz * (band_switch_integral(p.band_delay_s, p.band_tau_s, b - sw_t) -
                        band_switch_integral(p.band_delay_s, p.band_tau_s, a - sw_t));
    }
    void apply_outputs() {
        running = out.bias_en;
        const int band = (forced_band >= 0 && t >= forced_t) ? forced_band : out.band;
        check_band(p, band);
        const double x = x_of(out.dac);
        f_s = band_hz(band, x);
        if (ring_band >= 0 && band != ring_band) {
            // the old band's legs leave as the measured switch does (band_delay_s, band_tau_s)
            sw_hz = sw_left(t) + band_hz(ring_band, x) - f_s;
            sw_t = t;
        }
        ring_band = band;
        kvp = p.kvp_hz_per_v[band];
        kvp2 = p.kvp2_hz_per_v2[band];
        if (out.open) {
            up = dn = false;
            tev[kUpRise] = tev[kDnRise] = tev[kPfdReset] = kInf;
        }
        pump();
    }
    int sources_on() const { return running ? int(up || out.fup) + int(dn || out.fdn) : 0; }
    void pump() {
        const double h = out.half ? p.half_ratio : 1;
        const bool src_up = up || out.fup, src_dn = dn || out.fdn;
        i = running ? h * (src_up * p.icp_up_a[out.trim] - src_dn * p.icp_dn_a[out.trim]) : 0;
    }

    double v_at(double s) const {
        const double vi = i * r_tot;
        return vi + (v - vi) * std::exp(-s / tau_rc);
    }
    double freq(double s) const {
        if (!running) return 0;
        const double vs = v_at(s);
        return f_s + f_n + sw_left(t + s) + offset(t + s) + kvp * vs + kvp2 * vs * vs;
    }
    double dtheta(double s) const {
        if (!running || s <= 0) return 0;
        const double vi = i * r_tot, d = v - vi, e1 = std::exp(-s / tau_rc);
        const double iv = vi * s + d * tau_rc * (1 - e1);
        const double iv2 = vi * vi * s + 2 * vi * d * tau_rc * (1 - e1) + d * d * tau_rc / 2 * (1 - e1 * e1);
        const double ioff = 0.5 * (offset(t) + offset(t + s)) * s;  // linear between breakpoints
        return (f_s + f_n) * s + sw_cycles(t, t + s) + ioff + kvp * iv + kvp2 * iv2;
    }
    void advance(double t1) {
        const double s = t1 - t;
        if (s <= 0) return;
        theta += dtheta(s);
        on_time += s * sources_on();
        v = v_at(s);
        t = t1;
        // a switch settled to within e^-50 of its step is over
        if (sw_hz != 0 && t - sw_t > p.band_delay_s + 50 * p.band_tau_s) sw_hz = 0;
    }
    // s in (0, smax] at which θ reaches `target`, knowing that it does by smax
    double solve(double target, double smax) const {
        const double need = target - theta;
        double lo = 0, hi = smax;
        const double f0 = freq(0);
        double s = f0 > 0 ? std::clamp(need / f0, 0.0, smax) : 0.5 * smax;
        for (int it = 0; it < 100; ++it) {
            const double g = dtheta(s) - need;
            if (std::fabs(g) < 1e-10) break;
            (g > 0 ? hi : lo) = s;
            const double fs = freq(s);
            double sn = fs > 0 ? s - g / fs : 0.5 * (lo + hi);
            if (!(sn > lo && sn < hi)) sn = 0.5 * (lo + hi);
            s = sn;
        }
        return s;
    }

    // ---- detectors
    bool fb_level_at(double ts) const {
        for (auto it = fb_hist.rbegin(); it != fb_hist.rend(); ++it)
            if (it->t <= ts) return it->level;
        return false;
    }
    void fb_edge(bool level) {
        fb_hist.push_back({t, level});
        if (fb_hist.size() > 8) fb_hist.pop_front();
    }
    double nearest_fb_rise(double tr, double half) const {
        double best = std::numeric_limits<double>::quiet_NaN();
        for (const auto& e : fb_hist)
            if (e.level && std::fabs(e.t - tr) <= half && !(std::fabs(e.t - tr) >= std::fabs(best - tr)))
                best = e.t;
        return best;
    }
    bool pfd_busy() const { return tev[kPfdReset] != kInf; }

    // ---- event handlers
    void on_ref_rise() {
        bool wrote = false;
        if (!writes.empty() && writes.front().t <= t) {
            logic->write(true, writes.front().addr, writes.front().data);
            writes.pop_front();
            wrote = true;
        }
        logic->clk(true);
        if (wrote) logic->write(false, 0, 0);
        out = logic->out();
        track_lock(out.lock);
        apply_outputs();
        draw_noise();
        // PFD: ref sets up (tri-state; an edge during the reset pulse is lost)
        if (!out.open && !up && tev[kUpRise] == kInf && !pfd_busy()) tev[kUpRise] = t + p.pfd_delay_s;
        // StrongARM: samples fb at its flip point, q settles clock-to-q later
        tev[kBbOut] = t + std::max(kSabbCq, p.sabb_flip_s + sabb_offset + 1e-12);
        // the cycle to report
        t_rise = t;
        cyc = Cycle{};
        cyc.k = k_next;
        cyc.t = t;
        cyc.ref_adv_s = ref_adv(tau_next);
        cyc.ring_cycles = base + theta;
        cyc.ratio = n_cur;
        cyc.band = out.band;
        cyc.trim = out.trim;
        cyc.dac = out.dac;
        cyc.open = out.open;
        cyc.lock = out.lock;
        cyc.cal_fail = out.cal_fail;
        cyc.gear = out.gear;
        cyc_open = true;
        // the next edges (after a stop, the falling edge half a period after this one)
        const double tau_now = tau_next;
        tau_next += ref_period(tau_next);
        const bool stops = past_stop(tau_next) != tau_next;
        tau_next = past_stop(tau_next);
        ++k_next;
        t_rise_next = ref_time(tau_next);
        tev[kRefRise] = t_rise_next;
        tev[kRefFall] = stops ? t + 0.5 * ref_period(tau_now) : 0.5 * (t + t_rise_next);
    }
    void track_lock(bool l) {
        if (lock_now && !l) lock_fell = t;
        lock_now = l;
    }
    void on_ref_fall(const Watch& watch) {
        logic->clk(false);
        out = logic->out();
        track_lock(out.lock);
        apply_outputs();
        if (!cyc_open) return;
        cyc.err_s = nearest_fb_rise(cyc.t, t - cyc.t) - cyc.t;
        if (kind == Logic::ipath) {
            cyc.acc = logic->acc();
        } else if (watch_regs) {
            cyc.acc = logic->read(0xA);
            cyc.status = logic->read(0x8);
            cyc.count = logic->read(0xB);
            cyc.gear = (cyc.status >> 6) & 1;
            cyc.coarse = logic->coarse();
            cyc.ladder = logic->ladder();
        }
        cyc_open = false;
        ++emitted;
        if (watch) watch(cyc);
    }
    void on_bb_out() {
        const bool q = fb_level_at(t_rise + p.sabb_flip_s + sabb_offset);
        cyc.bb = q;
        logic->bb(q);
    }
    void on_divider_count() {  // θ completed n_cur cycles
        base += n_cur;
        theta -= n_cur;
        n_cur = ratio_of(out.sel);
        th_fall = high_cycles(n_cur);
        fall_due = true;
        tev[kFbRise] = t + p.div_delay_s;
    }
    void on_divider_half() {
        fall_due = false;
        tev[kFbFall] = t + p.div_delay_s;
    }
    void on_fb(bool level) {
        fb_edge(level);
        logic->fb(level);
        track_lock(logic->out().lock);  // the reference watchdog drops lock in fb's domain
        if (level && !out.open && !dn && tev[kDnRise] == kInf && !pfd_busy())
            tev[kDnRise] = t + p.pfd_delay_s + p.pfd_skew_s;
    }
    void on_pfd(Event e) {
        if (e == kUpRise) up = true;
        if (e == kDnRise) dn = true;
        if (e == kPfdReset) up = dn = false;
        if (up && dn && !pfd_busy()) tev[kPfdReset] = t + p.pfd_reset_s;
        pump();
    }
    void draw_noise() {
        f_n = 0;
        if (noise.ring) f_n += sd_white * gauss(rng) + flicker.next(rng);
        if (noise.vprop) f_n += kvp * sd_vprop * gauss(rng);
        if (noise.cp && on_time > 0) {
            // white current noise over the on-time: charge variance S_i/2·w, S_i scaled with Icp
            const double scale = (p.icp_up_a[out.trim] + p.icp_dn_a[out.trim]) / (p.icp_up_a[8] + p.icp_dn_a[8]);
            v += std::sqrt(p.cp_noise_a2_hz / 2 * on_time * scale) * gauss(rng) / p.cr_f;
        }
        on_time = 0;
    }

    // One event (or a divider threshold) up to t_limit; false when t_limit was reached first.
    bool step(double t_limit, const Watch& watch) {
        int e = 0;
        for (int k = 1; k < kEvents; ++k)
            if (tev[k] < tev[e]) e = k;
        const double te = std::min(tev[e], t_limit);
        const double th = fall_due ? th_fall : n_cur;
        if (running && theta + dtheta(te - t) >= th) {
            advance(t + solve(th, te - t));
            theta = th;
            fall_due ? on_divider_half() : on_divider_count();
            return true;
        }
        advance(te);
        if (tev[e] > t_limit) return false;
        tev[e] = kInf;
        switch (e) {
            case kRefRise: on_ref_rise(); break;
            case kRefFall: on_ref_fall(watch); break;
            case kBbOut: on_bb_out(); break;
            case kFbRise: on_fb(true); break;
            case kFbFall: on_fb(false); break;
            case kUpRise:
            case kDnRise:
            case kPfdReset: on_pfd(static_cast<Event>(e)); break;
            case kBreak:
                next_break();
                if (forced_band >= 0 && t >= forced_t && ring_band != forced_band) apply_outputs();
                break;
        }
        return true;
    }
};

Loop::Loop(const Params& p, Logic logic, Noise noise) : impl_(new Impl(p, logic, noise)) {}
Loop::~Loop() = default;

void Loop::add_offset_ramp(double t0, double t1, double hz) {
    if (!(t1 > t0)) t1 = t0 + 1e-15;
    impl_->ramps.push_back({t0, t1, hz});
    impl_->add_break(t0);
    impl_->add_break(t1);
}
void Loop::supply_step(double t, double dv_v, double rise_s) { add_offset_ramp(t, t + rise_s, impl_->p.push_hz_per_v * dv_v); }
void Loop::temperature_ramp(double t0, double t1, double dt_c) { add_offset_ramp(t0, t1, impl_->p.drift_hz_per_c * dt_c); }
void Loop::set_offset_hz(double hz) { impl_->off_const = hz; }
void Loop::set_dac_table(const DacTable& t) { impl_->table = t; }
void Loop::set_dac_scale(double scale, int pivot_code) {
    impl_->dac_scale = scale;
    impl_->dac_pivot = std::clamp(pivot_code, 0, kCodes - 1);
}
void Loop::set_sabb_offset(double s) { impl_->sabb_offset = s; }
void Loop::write_reg(double t, int addr, std::uint16_t data) {
    if (impl_->kind != Logic::ctrl) throw Error("register writes need luce_ctrl");
    impl_->writes.push_back({t, addr, data});
    std::stable_sort(impl_->writes.begin(), impl_->writes.end(), [](const auto& a, const auto& b) { return a.t < b.t; });
}
void Loop::set_ref_pm(double amp_s, double f_hz) {
    impl_->pm_amp = amp_s;
    impl_->pm_f = f_hz;
    impl_->pm_t0 = impl_->tau_next;
    impl_->reschedule_ref();
}
void Loop::ref_phase_step(double t, double s) {
    impl_->phase_steps.push_back({t, s});
    impl_->reschedule_ref();
}
void Loop::ref_freq_step(double t, double x) { impl_->freq_steps.push_back({t, x}); }
void Loop::ref_stop(double t_stop, double t_restart) {
    auto& m = *impl_;
    if (!(t_restart > t_stop) || t_stop < m.t) throw Error("ref_stop needs now <= t_stop < t_restart");
    m.stop_t = t_stop;
    m.restart_t = t_restart;
    // the falling edge due after a rising edge that is now the last before the stop
    if (m.tev[kRefRise] != kInf && m.past_stop(m.tau_next) != m.tau_next && m.tev[kRefFall] != kInf)
        m.tev[kRefFall] = std::min(m.tev[kRefFall], m.t_rise + 0.5 * m.ref_period(m.tau_next));
    m.reschedule_ref();
}
void Loop::set_band_legs(const LegArray& e) {
    impl_->legs = e;
    impl_->legs_set = true;
    impl_->apply_outputs();
}

void Loop::force_band(double t, int band) {
    check_band(band);
    impl_->forced_band = band;
    impl_->forced_t = t;
    impl_->add_break(t);
}

void Loop::start_in_lock(const LockStart& s) {
    auto& m = *impl_;
    if (m.kind != Logic::ipath) throw Error("start_in_lock needs Logic::ipath");
    check_band(m.p, s.band);
    if (s.trim < 0 || s.trim >= kTrims) throw Error("trim outside 0..15");
    const int sel = s.ratio == 12 ? 0 : s.ratio == 14 ? 1 : s.ratio == 16 ? 2 : -1;
    if (sel < 0) throw Error("ratio must be 12, 14 or 16");
    if (s.f_lock < 0 || s.f_lock > 7) throw Error("f_lock outside 0..7");
    m.logic = make_ipath(s.band, s.trim, sel);
    m.logic->reset();
    m.logic->load(s.acc, true, s.f_lock, s.hold);  // one clock edge: acc = preset, gear at F = f_lock
    m.out = m.logic->out();
    if (s.f_hz > 0) m.off_const = s.f_hz - ring_mean_hz(m.p, m.table, s.band, s.acc / 256.0);
    m.n_cur = s.ratio;
    m.t = -0.5 * m.t_ref0;
    m.v = 0;
    m.ring_band = -1;  // the ring starts in the loaded band, no switch under way
    m.sw_hz = 0;
    m.apply_outputs();
    // fb's edge at t = flip: the divider completes div_delay earlier, at the present frequency
    const double t_fb = m.p.sabb_flip_s + m.sabb_offset;
    const double t_count = t_fb - m.p.div_delay_s;
    m.theta = s.ratio - m.freq(0) * (t_count - m.t);
    m.fb_edge(false);
    m.schedule_first_ref(0);
    m.next_break();
}

void Loop::run_until(double t_end, const Watch& watch) {
    while (impl_->step(t_end, watch)) {
    }
}
void Loop::run_cycles(long n, const Watch& watch) {
    const long target = impl_->emitted + n;
    while (impl_->emitted < target) impl_->step(kInf, watch);
}
double Loop::now() const { return impl_->t; }
long Loop::ref_count() const { return impl_->k_next; }
std::uint16_t Loop::read_reg(int addr) {
    if (impl_->kind != Logic::ctrl) throw Error("register reads need luce_ctrl");
    return impl_->logic->read(addr);
}
void Loop::watch_regs(bool on) { impl_->watch_regs = on; }
bool Loop::lock_out() const { return impl_->lock_now; }
double Loop::lock_fell_at() const { return impl_->lock_fell; }
double Loop::band_step(int pair) {
    if (impl_->kind != Logic::ctrl) throw Error("the band-step table needs luce_ctrl");
    return impl_->logic->step(pair) / 256.0;
}
bool Loop::band_step_learned(int pair) {
    if (impl_->kind != Logic::ctrl) throw Error("the band-step table needs luce_ctrl");
    return impl_->logic->step_learned(pair);
}
void Loop::set_band_step(int pair, double lsb, bool learned) {
    if (impl_->kind != Logic::ctrl) throw Error("the band-step table needs luce_ctrl");
    if (!(lsb >= 0 && lsb < 256)) throw Error("a band step must lie in [0, 256) LSB");
    impl_->logic->set_step(pair, static_cast<std::uint16_t>(std::lround(lsb * 256)), learned);
}
const Params& Loop::params() const { return impl_->p; }

}  // namespace luce::model
