// Luce loop model: the clock multiplier simulated edge by edge. Reference and feedback edges are
// the events; the ring's phase is integrated exactly between them; the pump, the detectors, the
// divider and the DAC are the numbers of a parameter file measured on the corner's transistors;
// the logic is the product RTL compiled by Verilator. Times in s, frequencies in Hz, SI units.
// Every function throws luce::model::Error on input it cannot use.
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>

namespace luce::model {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr int kBands = 16;
constexpr int kTrims = 16;
constexpr int kCodes = 256;
constexpr int kRingCodes = 32;  // the codes at which the model bench runs the ring for its DAC axis
using BandArray = std::array<double, kBands>;
using DacTable = std::array<double, kCodes>;
using RingCodes = std::array<double, kRingCodes>;

// ---- Parameter file (doc/model.md: the keys, their counts and units) ----------------------------

struct Params {
    std::string file;  // where it was read, for messages
    std::string corner;
    int format = 1;    // params_format: 1 (no key: the DC table is the DAC axis, bands switch at
                       // once) or 2 (the ring's DAC axis and the band switching time)
    double vdd_v = 0, temp_c = 0, f_ref_hz = 0;
    BandArray ring_f0_hz{}, ring_f128_hz{}, ring_f255_hz{};
    // dac_table: the model's DAC axis, what moves the ring at each code (0 at code 0, 1 at 255).
    // Format 2: from the ring's own frequencies at dac_ring_codes (band dac_ring_band), with the
    // DAC's DC table (dac_dc_table) for its shape between them; format 1: the DC table itself.
    DacTable dac_table{}, dac_dc_table{};
    double dac_ring_band = 0;
    RingCodes dac_ring_codes{}, dac_ring_hz{};
    // A band switch: the ring keeps the old band's frequency for band_delay_s, then settles to the
    // new band's with time constant band_tau_s (format 1: both 0, the switch at once).
    double band_delay_s = 0, band_tau_s = 0;
    BandArray kvp_hz_per_v{}, kvp2_hz_per_v2{};
    double push_hz_per_v = 0, drift_hz_per_c = 0, div_delay_s = 0;
    std::array<double, kTrims> icp_up_a{}, icp_dn_a{};
    double half_ratio = 0, pfd_delay_s = 0, pfd_reset_s = 0, pfd_skew_s = 0;
    double r_ohm = 0, cr_f = 0, rref_ohm = 0;
    double sabb_flip_s = 0, sabb_sigma_s = 0;
    double ring_l1m_dbc = 0, ring_fc_hz = 0, vprop_noise_v2_hz = 0, cp_noise_a2_hz = 0;
};

// What a command reads of a parameter file. Need::all: every key (the logic bench, the tests).
// Need::bench (luce_model bench): every key but push_hz_per_v, drift_hz_per_c and sabb_sigma_s,
// which only the logic bench reads and which a file may leave out. Need::step (luce_model step):
// the keys that a run started in lock reads (corner, vdd_v, temp_c, f_ref_hz, the ring's three
// curves and Kvp, dac_table, div_delay_s, the pump's, the PFD's, r_ohm, cr_f, rref_ohm and
// sabb_flip_s); a per-band key may hold '-' for a band not run (the agree bench's file), and the
// loop then throws when it reaches that band.
enum class Need { all, bench, step };

// Reads a parameter file. A missing file, a missing (for `need`), repeated or unknown key, a wrong
// count, a value that is not a finite number, or a '-' outside a per-band key or where `need` reads
// every band throws Error naming the file, the line and the key. A key of format 2 without
// `params_format = 2`, or a format-2 file whose DAC axis does not meet its ring frequencies, throws
// too. A key left out keeps 0; a band written '-' is NaN.
Params read_params(const std::string& path, Need need = Need::all);

// Reads a DAC table alone: the `dac_table = ...` line of a file (its other keys ignored), or a
// file of exactly 256 numbers. A wrong count or a value that is not a number throws Error.
DacTable read_dac_table(const std::string& path);

// Ring frequency at band b, DAC axis value x (dac_table's, 0..1) and dv = vprop − vbref: the
// parabola through (0, f0), (x128, f128), (1, f255) in x, x128 = dac_table[128], plus
// kvp·dv + kvp2·dv².
double ring_hz(const Params& p, int band, double x, double dv = 0);

// Mean ring frequency at band b with the accumulator at acc (8.8): the delta-sigma dithers between
// codes acc>>8 and acc>>8 + 1 with the fraction's density.
double ring_mean_hz(const Params& p, const DacTable& table, int band, double acc_lsb);

// ---- The ring's band legs (design review E2) ------------------------------------------------------
// The ring's binary band legs (ip/ring.sp: Nl0..Nl3, nmos_lvt l=42n of 10, 20, 40, 80 fins from
// nbias, each behind its slvt switch) add 1, 2, 4 and 8 band steps of current. Their mismatch is
// a relative current error e[k] of leg 2^k; the parameter file's curves are the nominal ring.
constexpr int kLegs = 4;
using LegArray = std::array<double, kLegs>;

// σ of each leg's relative current error at the corner's operating point (tt, ss or ff; another
// corner throws Error): σ(I)/I = (gm/Id)·σ(Vt), σ(Vt) = 10 mV/√nfin (loop.cpp: the source).
LegArray band_leg_sigma(const Params& p);

// The ring's frequency error at band b and DAC current x (the table's value) from the legs'
// errors e: each leg that band b switches on adds e[k]·2^k band steps of current, one band step
// being the local step of the curves, (f(b + 1, x) − f(b − 1, x))/2 (one-sided at 0 and 15).
double band_leg_hz(const Params& p, const LegArray& e, int band, double x);

// ---- The loop ------------------------------------------------------------------------------------

enum class Logic {
    ctrl,   // luce_ctrl: calibration from reset, lock detection, registers
    ipath,  // luce_ipath alone: started in lock by start_in_lock, band and trim fixed
};

struct Noise {
    bool ring = false;   // ring phase noise: white FM from ring_l1m_dbc, flicker FM below ring_fc_hz
    bool vprop = false;  // vprop_noise_v2_hz through kvp
    bool cp = false;     // cp_noise_a2_hz while the pump is on
    std::uint64_t seed = 1;
};

// One reference cycle, reported half a period after its rising edge.
struct Cycle {
    long k = 0;             // reference edge index from the run's start
    double t = 0;           // rising edge time
    double ref_adv_s = 0;   // the reference's phase advance at this edge (modulation and steps)
    double err_s = 0;       // fb − ref at the detector, nearest fb edge (positive: fb lags); NaN if none
    double ring_cycles = 0; // ring (ck) cycles from t = 0 to t: the output's phase
    bool bb = false;        // the StrongARM's decision at this edge (1: fb early)
    int ratio = 16;         // divider modulus N used now
    int band = 0, trim = 0, dac = 0;
    bool open = true, lock = false, cal_fail = false, gear = false;
    bool coarse = false;    // luce_ctrl, when watch_regs: the lock detector stepped F down from
                            // f_fine to f_lock (a band step)
    int ladder = 0;         // luce_ctrl, when watch_regs: the integral gear's steps down in lock
    std::uint16_t acc = 0;  // accumulator (luce_ipath: its port; luce_ctrl: when watch_regs)
    std::uint16_t status = 0, count = 0;  // luce_ctrl's STATUS and COUNT, when watch_regs
};

// Start in lock for the step command (Logic::ipath): luce_ipath loaded with acc and its gear at
// F = f_lock, loop closed, vprop = vbref, fb's edge on the StrongARM's flip point at t = 0.
// f_hz > 0 shifts the ring curve so that the mean frequency at (band, acc) is f_hz.
struct LockStart {
    int band = 0, trim = 8, ratio = 16;
    std::uint16_t acc = 0x8000;
    int f_lock = 7;
    double f_hz = 0;
    bool hold = false;  // accumulator frozen after the load: the proportional path alone
};

class Loop {
public:
    Loop(const Params& p, Logic logic, Noise noise = {});
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    // ---- knobs: times are from the run's start --------------------------------------------------
    // Ring frequency offset, piecewise linear: `hz` reached at t, linear from the previous point
    // of the same call series, held after the last. Several series add.
    void add_offset_ramp(double t0, double t1, double hz);       // 0 before t0, hz from t1 on
    void supply_step(double t, double dv_v, double rise_s = 1e-9);   // push_hz_per_v · dv
    void temperature_ramp(double t0, double t1, double dt_c);        // drift_hz_per_c · dT
    void set_offset_hz(double hz);                                   // a constant offset
    void set_dac_table(const DacTable& t);                           // replaces the DAC's table
    void set_dac_scale(double scale, int pivot_code);                // DAC LSB × scale about a code
    void set_sabb_offset(double s);                                  // added to sabb_flip_s
    void write_reg(double t, int addr, std::uint16_t data);          // at the first rising edge ≥ t
    void set_ref_pm(double amp_s, double f_hz);  // ref edges advanced by a·sin(2πf(t − t1)), t1 the next edge
    void ref_phase_step(double t, double s);                         // ref edges from t on S earlier
    void ref_freq_step(double t, double x);                          // f_ref·(1 + x) from t on
    // The reference stops after its last rising edge before t_stop (held low from half a period
    // later) and runs again from t_restart (its next rising edge there, then every period).
    void ref_stop(double t_stop, double t_restart);
    void set_band_legs(const LegArray& e);                           // the legs' relative errors
    // The ring's band forced to `band` from the first event at or after t (the logic's band output
    // then ignored by the ring): a model instrument for tests of the band switch.
    void force_band(double t, int band);

    void start_in_lock(const LockStart& s);                          // Logic::ipath only

    // ---- running ----------------------------------------------------------------------------------
    using Watch = std::function<void(const Cycle&)>;
    void run_until(double t_end, const Watch& watch = {});
    void run_cycles(long n, const Watch& watch = {});
    double now() const;
    long ref_count() const;                    // reference rising edges so far
    std::uint16_t read_reg(int addr);          // luce_ctrl's register (Logic::ctrl)
    void watch_regs(bool on);                  // fill Cycle::acc, status, count, gear, coarse each cycle (ctrl)
    bool lock_out() const;                     // the logic's lock output now (either clock's edge)
    double lock_fell_at() const;               // when lock_out last fell (s; −1: never)
    // luce_seq's band-step table (luce_ctrl): step[pair] between bands pair and pair + 1, LSB
    double band_step(int pair);
    bool band_step_learned(int pair);
    void set_band_step(int pair, double lsb, bool learned);   // as if calibration or a lock window wrote it
    const Params& params() const;

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
};

// The frequency offset that puts the target f_target at `frac` LSB above DAC code `code` of
// band b (frac in [0, 1)): what the logic bench adds to place a target between codes.
double offset_for_target(const Params& p, int band, int code, double frac, double f_target);

// A band switch's weight over time: the fraction g(s) of the old band's frequency step still
// left s after the logic's band output changed (1 up to band_delay_s, then e^(−(s − delay)/tau);
// 0 after the delay when tau = 0), and its integral G(s) = ∫0..s g (delay + tau once settled).
double band_switch_left(double delay, double tau, double s);
double band_switch_integral(double delay, double tau, double s);

}  // namespace luce::model
