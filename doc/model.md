# Luce loop model: parameters and commands

The loop model (`model/`, C++) simulates Luce event by event: reference and feedback edges are the
events, the logic is `luce_ctrl` compiled by Verilator, and every analog block is a few numbers
measured on its transistors at one corner. `benches/model.py` measures them through the corner's
netlist and writes them to a parameter file; the model reads only that file.

## Parameter file

Plain text, one `key = value ...` a line; `#` starts a comment; a list is values separated by
spaces. Every key below is required, each with exactly the number of values given, but where a
command reads less (below); an unknown key, a missing key, a wrong count or a value that is not a
finite number stops the model with a message that names the file, the line and the key. Units
are SI (Hz, s, V, A, Ω, F).

What each reader needs (`model/src/params.cpp`, `Need`): the logic bench, every key; `luce_model
bench`, every key but `push_hz_per_v`, `drift_hz_per_c` and `sabb_sigma_s`, which only the logic
bench reads (the model bench's own file leaves them out; `benches/model.py --write-params` writes
them); `luce_model step`, the keys that a run started in lock reads (`corner`, `vdd_v`, `temp_c`,
`f_ref_hz`, the ring's three curves, `dac_table`, `kvp_hz_per_v`, `kvp2_hz_per_v2`,
`div_delay_s`, the pump's, the PFD's, `r_ohm`, `cr_f`, `rref_ohm`, `sabb_flip_s`), and in the
per-band keys (the ring's curves and Kvp) a band not run may be written `-` (the agree bench's
step file measures one band); the loop stops, naming the band, if it ever reaches such a band. A
`-` in any other key, or where the reader needs every band, stops it too.

Two formats are read. Format 2 (`params_format = 2`, what the model bench writes) holds every key
of both tables below. Format 1 (no `params_format`: files written before it, and the agree
bench's step file, whose ring was not run at the carries) holds the first table's keys only; the model then takes the DC table as its
DAC axis and switches bands at once. A key of the second table in a file without
`params_format = 2`, a `params_format` other than 2, or a format-2 file whose DAC axis does not
meet its ring frequencies (below) stops the model, naming the file, the line and the key.

| key | values | meaning |
|---|---|---|
| `corner` | 1 word | corner name (tt, ss, ff, or a crossing's name) |
| `vdd_v`, `temp_c` | 1 each | supply and temperature of the runs |
| `f_ref_hz` | 1 | reference frequency (312.5e6) |
| `ring_f0_hz` | 16 | ring frequency (at the buffer's input, ck) for band b at DAC code 0, vprop = vbref |
| `ring_f128_hz` | 16 | the same at DAC code 128 |
| `ring_f255_hz` | 16 | the same at DAC code 255 |
| `dac_table` | 256 | the model's DAC axis, what moves the ring at each code (0 at code 0, 1 at 255). Format 2: from the ring's own frequencies (`dac_ring_hz`, below); format 1: the DAC's DC table |
| `kvp_hz_per_v` | 16 | ring frequency slope with vprop at vbref (±10 mV), each band (bands not run are interpolated by the writer) |
| `kvp2_hz_per_v2` | 16 | curvature: f(vbref + dv) = f + kvp·dv + kvp2·dv² from vbref ± 0.1 V |
| `push_hz_per_v` | 1 | supply pushing at the 5 GHz point, inside the specification's supply (0.665–0.735 V): the corner's supply moved 35 mV each way that stays inside it (tt both ways, ss upward, ff downward), as the ring bench does; with two sides, the larger in size; a comment above the key gives each side's figure |
| `drift_hz_per_c` | 1 | temperature drift at the 5 GHz point over 10 °C inside −40…125 °C (upward where it fits) |
| `div_delay_s` | 1 | delay from the ring's ck rising edge that completes N cycles to fb's rising edge at the detector |
| `icp_up_a`, `icp_dn_a` | 16 each | pump up and down currents for trim codes 0..15, at vprop = vbref, half = 0 |
| `half_ratio` | 1 | pump current with half = 1 over the current with half = 0 (code 8) |
| `pfd_delay_s` | 1 | ref's rising edge at the PFD to up's rising edge (fb to dn alike) |
| `pfd_reset_s` | 1 | width of the up and dn overlap when both edges arrive together (reset delay) |
| `pfd_skew_s` | 1 | the skew of the pump's current pulses (dn's minus up's) that gives the pump's measured net charge at zero phase error: the model bench's `pump_charge` run (the PFD driving the pump at trim 8, fb − ref = 0, 0, ±10 ps) reads that charge `cp_q0_fc`; the PFD's own output skew is printed apart as `pfd_skew_ps` |
| `r_ohm`, `cr_f`, `rref_ohm` | 1 each | pump resistor, ripple capacitor (corner's rfac and cfac applied), vbref's output resistance |
| `sabb_flip_s` | 1 | fb − ref skew at which the StrongARM decides 50/50 (positive: fb later) |
| `sabb_sigma_s` | 1 | σ of that flip point over the mismatch seeds |
| `ring_l1m_dbc` | 1 | ring phase noise at 1 MHz offset from the 1/f² region at the 5 GHz point (ISF and .noise; an estimate) |
| `ring_fc_hz` | 1 | 1/f³ corner of the ring's phase noise (flicker; an estimate) |
| `vprop_noise_v2_hz` | 1 | one-sided noise PSD at vprop with the pump idle (R, vbref and the idle pump), white below R·Cr's pole |
| `cp_noise_a2_hz` | 1 | one-sided noise current PSD of the pump's output while it is on (trim 8) |

Format 2 adds (design review H1, H4, H9):

| key | values | meaning |
|---|---|---|
| `params_format` | 1 | 2 |
| `dac_dc_table` | 256 | DAC output current at each code over its current at code 255, less that at 0 (0 at code 0, 1 at 255), from the DAC's own DC sweep at the ring's mean iint at the 5 GHz point |
| `dac_ring_band` | 1 | the band at which the ring was run for the axis (the 5 GHz point's) |
| `dac_ring_codes` | 32 | the codes run: 0, each thermometer carry of the 4 + 4 DAC ±1 code (15 and 16, 31 and 32, … 239 and 240; 127 and 128 among them) and 255, ascending |
| `dac_ring_hz` | 32 | the ring core's frequency at those codes, at `dac_ring_band`, band pins driven by kit INVx1s, vprop at vbref through the pump's resistor |
| `band_delay_s`, `band_tau_s` | 1 each | a band switch on transistors: the ring keeps the old band's frequency for `band_delay_s` after the logic's edge, then settles to the new band's with time constant `band_tau_s` |

**The carry table.** The DAC's DC table steps one LSB at every carry, but in the ring, whose iint
ripples at three times its frequency, a carry can step several LSB (design review H1: 3–4.9 LSB at
tt before the DAC's output was isolated); the model has to see that (H4). The model bench therefore
runs the ring core itself at `dac_ring_band` at each code of `dac_ring_codes`, each carry's two
codes from one start (the same iint), so that what is left of the start moves both alike and drops
out of the step (at tt, 127 against 128 read the same step within 0.05 MHz over 3 and 8 periods
measured, 2 and 6 dropped: a trial of this tree's model bench code on 2026-12-23, schematic). The
axis then is: at each ring code the x at which the ring's own parabola, through its codes 0, 128
and 255 at x = 0, `dac_dc_table[128]` and 1, meets the ring's frequency; between two ring codes
the DC table's shape, scaled to meet both (`benches/model.py` ring_axis). The reader checks that
parabola at every ring code against `dac_ring_hz` (within 1e-6), so a garbled axis or ring
frequency stops the model. The axis is taken at one band and serves every band. The bench prints
each carry's step in LSB of the mean of the other 30 steps around it (16 codes either side), the
axis's and the DC table's, and `model_dac_step_max_lsb` with `model_dac_step_max_code` (the lower
code of the pair), the largest step the model's table holds.

**The switching transient.** On transistors a band switch takes time (the band pin's driver and
the leg's switch): the model bench runs the ring core at the 5 GHz point with band bit 3's kit
INVx1 input stepped (18 ps edge) 8 periods after the start, band b → b xor 8, 2.5 ns on. Bit 3
switches the largest leg and is the slowest pin: at tt, before the ring's local band drivers, T
read 71.8 ps for it (band 9 → 1) and 25.6–31.8 ps for bit 0 (9 → 8, 8 → 9); with them (ip/ring.sp
of the ring and DAC's isolation) 242.2 ps for bit 3 (8 → 0, a first-order settling: td 3.6 ps,
tau 238.6 ps) and 158.3 and 162.7 ps for bit 0 (8 → 9, 9 → 8), each pin crossing vdd/2 within
7–9 ps of its input's edge (trial runs of this bench's band_switch on 2026-12-23, schematic), so
the model takes the slowest for every switch.
The ring's rising ck edges give two lines, the old band's (4 edges before the step) and the new
band's (the last 4); where they cross, less the input's edge, is T, the lateness of an instant
switch that costs the same phase (`band_switch_ps`); the delay td and tau = T − td of the model's
weight g (1 for td, then e^(−(s − td)/tau)) are fitted to the edges between by least squares
(`benches/model.py` switch_fit; edges 200 ps apart tell a delay from a short tau only to a few ps).
The pin's own crossing of vdd/2 is printed as `band_switch_pin_ps`.

The parameter files of the logic bench (`tests/cases/model/params_CORNER.txt`) were written by
`benches/model.py --write-params` at each corner; their first lines say so and name the run.
Every ring-core deck of the model bench drives the band pins through kit INVx1s, one a pin, its
input at the rail, as the logic drives them (design review H2), so the model's ring table sits
where the ring runs as the logic drives it.

## Commands

`build/model/luce_model` (built by `make`):

| command | prints |
|---|---|
| `luce_model bench PARAMS` | `lock_us` for each ratio 12, 14, 16 from reset; over every ratio, target position and modulation (below): `peaking_db`, the worst, with `peaking_ratio`, `peaking_acc_lsb` (the held accumulator mean of that run) and `peaking_amp_ps`; `bw_mhz`, the bandwidth of least margin to 5–12 MHz, with `bw_min_mhz` and `bw_max_mhz`, each with its `_ratio`, `_acc_lsb` and `_amp_ps`; `land_err_max_lsb`, the largest distance of a run's held mean from its wanted one; `relock_us` of the worst of the writes 16 → 12 → 14 → 16; `jitter_ps` at 5 GHz and each source's term (`jitter_ring_ps`, `jitter_vprop_ps`, `jitter_cp_ps`, `jitter_dac_ps`), all estimates |
| `luce_model step PARAMS --start STATE --phase-step S \| --freq-step X --cycles N` | the phase error fb − ref at the detector for each reference cycle after the step, `err_ps_K = value` |
| `luce_model step PARAMS --start STATE --phase-step S --freq-step X --freq-from K --cycles N` | the same with the frequency step after the phase step: edge K + 1 (printed index K) on time, the next ones at the new period (the agree bench's one transistor run) |

Figures are printed as `name = number`, one a line, on stdout; anything else goes to stderr.

The step command also prints `peak_ps` (the error of largest magnitude, signed), `settle_ns` and,
when reached, `settle2_ns` (of the errors before the frequency step when both steps are given,
against their last `--final M` errors' mean, 16 unless given);
with `--lsb-vary` it adds `settle_ns_lsb_m5` and `settle_ns_lsb_p5` (see below). The bench prints
`lock_us` once for each ratio, in the order 12, 14, 16, and every other figure once. Its
independent runs go to LUCE_MODEL_THREADS threads (1 when unset, so that signoff's workers fill
the cores; each run has its own Verilated context).

## How the model works

The model is a C++17 library (`model/include/luce/model.hpp`, class `luce::model::Loop`) and the
command `luce_model` on it. Reference and feedback edges are its events; between two events every
input of the ring is constant or an exponential, so the ring's phase is integrated in closed form
and no time step is taken. The equations, once each (`model/src/loop.cpp` states them again beside
the code):

| block | model |
|---|---|
| ring | f = f_s(band, x) + Δf·g(t − t_sw) + kvp·v + kvp2·v² + f_off(t) + f_n, where x = `dac_table[code]` (the DAC axis) and f_s is the parabola in x through (0, `ring_f0_hz`), (x128, `ring_f128_hz`), (1, `ring_f255_hz`) of the band; v = vprop − vbref; f_off a piecewise-linear offset (supply, temperature, target placement); f_n the injected noise |
| band switch | at a change of the logic's band at t_sw, Δf = the old band's f_s less the new band's (both at the code then) plus what a previous switch still had left; g = 1 for `band_delay_s`, then e^(−(s − `band_delay_s`)/`band_tau_s`) (0 with tau 0), integrated exactly: ∫g = delay + tau once settled |
| vprop | Cr·dv/dt = i − v/(R + Rref): v(s) = v∞ + (v0 − v∞)·e^(−s/τ), v∞ = i·(R + Rref), τ = (R + Rref)·Cr |
| phase | θ(s) = θ0 + (f_s + f_n)·s + ∫f_off + kvp·∫v + kvp2·∫v², each integral exact for the exponential |
| divider | a counter of ring cycles: fb rises `div_delay_s` after the ck edge at which θ completes N cycles and falls `div_delay_s` after the one at 2·⌊N/4⌋ (÷2 then ÷6/7/8); N follows `sel` from the next count on; a divider threshold between two events is found by Newton's method on θ |
| PFD | tri-state: up rises `pfd_delay_s` after ref, dn `pfd_delay_s` + `pfd_skew_s` after fb; both fall `pfd_reset_s` after the later of the two; an edge during the reset is lost; `open` holds both low |
| pump | i = `icp_up_a[trim]`·(up or fup) − `icp_dn_a[trim]`·(dn or fdn), × `half_ratio` when half; zero while `bias_en` is low (the ring then stands still) |
| StrongARM | bb = fb's level at t_ref + `sabb_flip_s` + offset (the level, so a far-off fb samples as the divider's duty gives it), reaching the logic 50 ps after ref (its clock to q), where luce_accum retimes it on ref's falling edge |
| DAC and logic | the Verilated RTL: `luce_ctrl` with its default parameters (all of `rtl/`), or `luce_ipath` alone for the step command; the DAC code acts on the ring at ref's rising edge through the table. The code is the dithered delta-sigma's (luce_dsm), whose LFSR and error register reload at the accumulator's load, so a step run from its load dithers as the transistor loop, run from reset, does from the same load (design review H8; the ctest case ipath_replays_icarus_from_the_load compares the two code for code). Each reset raises rst_n before lowering it, since Verilator starts every input at 0 and the asynchronous reset needs a falling edge |

A proportional pulse of charge Q moves the ring by kvp·Q·(R + Rref) cycles, so one cycle's error
e is corrected by G·e with G = kvp·Icp·(R + Rref)/f: the model's own test
(`transfer_matches_proportional_path`, accumulator held) holds the jitter transfer to
H(z) = G·z⁻¹/(1 − (1 − G)·z⁻¹) within 0.1 dB from 0.5 to 50 MHz, and `phase_step_first_kick_is_g`
holds G after a phase step within 2 % of that formula (both on the made-up test parameters).

**Noise** (estimates from simulated sensitivities and device noise, never a transistor noise
simulation). The ring's phase noise L(f) = `ring_l1m_dbc`·(1 MHz/f)²·(1 + `ring_fc_hz`/f) is
injected as white frequency noise S_f = 2·10^(L/10)·(1 MHz)² Hz²/Hz, held over each reference
cycle with σ² = S_f/(2T) (its phase, sampled each cycle, is then the sampled Wiener process:
`ring_noise_matches_its_psd` checks the output PSD over 60–100 MHz within 8 %), plus flicker
frequency noise S_f·fc/f from a bank of first-order low-passes, two a decade from 300 Hz; vprop
noise as white frequency noise kvp²·`vprop_noise_v2_hz`; the pump's noise as a charge of variance
`cp_noise_a2_hz`/2 × (source-on time) a cycle into Cr, scaled with the trim's current. Each source
has its own fixed seed. The output phase is sampled once a reference cycle, so the ring's noise
above f_ref/2 folds into the band (a few % high at 100 MHz).

**Bench.** For each ratio the IP starts from reset (t = 0; the ratio written 10 ns later, after
the logic's reset synchroniser) and runs noiseless: `lock_us` is when the lock flag rises (band
search, reach, trim, acquisition and the lock detector included). Two microseconds after lock the
accumulator's mean over 1024 reference cycles is the held mean (lock and band must hold over
them). A bang-bang path's gain depends on the error it sees and on where the target lands within
an LSB (on a whole code a plain first-order delta-sigma idles: design review H3), and the committed
figures used to come from wherever calibration landed (H5); so the transfer is run at four target
positions a ratio: the held mean on a whole code (the code below the landing from reset), ¼ and ½
LSB above it, and at 128.0, where the code dithers across the 127/128 carry. A constant ring
frequency offset places each: from the landing, the offset moves the ring's mean at the landed
mean onto the wanted one (the DAC axis's mean between codes), again from each new landing, up to
four runs from reset, stopping within 0.02 LSB; each run's held mean is logged, and a transfer run
whose held mean lies over 0.08 LSB off the wanted one fails the command. At each position the
transfer is measured three times, each in its own run from reset with that offset, two
microseconds after lock: the reference phase-modulated by 0.5, 2 and 10 ps at 25 frequencies
log-spaced over 0.5–50 MHz, each m whole periods in P reference cycles with m and P coprime and
P ≥ 100 (so that no pattern of the loop's own shorter than P cycles, such as a bang-bang limit
cycle, has a line at the tone), 400 cycles settled and at least 4800 read (76 800 at 0.5 ps, so
that the loop's own dither weighs on each fit as at 2 ps); the output's phase (ring
cycles/(N·f_ref) − t at each reference edge) and the reference's are each fitted by least squares
to a line plus the tone, and H is their ratio. That is 36 transfers (3 ratios × 4 positions × 3
amplitudes), each with a −3 dB crossing in 0.5–50 MHz or the command fails. `peaking_db` is the
largest |H| in dB over all 36, `bw_min_mhz` and `bw_max_mhz` the least and greatest first −3 dB
crossing (interpolated in log f), and `bw_mhz` whichever of the two has the smaller margin to the
specification's 5–12 MHz; stderr gives every run's held mean, bandwidth and peaking and every
transfer. At 0.5 ps the transfer above about 8 MHz moves by a dB or more from one record length to
another with the plain delta-sigma (the tone is then of the size of the loop's own dither); the
bandwidth is still taken over every amplitude, as the specification's row holds at each. Being
noiseless, the bang-bang detector sees the smallest errors and its integral path its
highest gain. `relock_us` is the longest of the three relocks after the
writes 16 → 12 → 14 → 16, each written 2 µs after lock. Jitter: five runs at ratio 16 from reset,
each 2 µs after lock recording 2^17 reference cycles (419 µs) of the output phase, whose Welch PSD
(Hann, 2^16-sample segments, half overlap, line removed) is integrated over 10 kHz–100 MHz:
`jitter_dac_ps` noiseless (the delta-sigma's and bang-bang's dither), `jitter_ring_ps`,
`jitter_vprop_ps` and `jitter_cp_ps` each with that source alone (the whole output jitter of that
run, the loop's dither included as that source leaves it; stderr also shows the excess over the
noiseless run in quadrature), `jitter_ps` with every source at once. A run that does not lock
within 20 µs fails the command.

**Step.** The loop starts in lock at F = 7 as the transistor runs start: `luce_ipath` loaded with
acc and its gear (`preset_gear` = 1), band, trim and ratio fixed, the loop closed, vprop = vbref,
fb's rising edge on the StrongARM's flip point after reference edge 0 at t = 0. `f_hz=F` shifts
the ring curve by a constant so that the mean frequency at (band, acc) is F, the transistor ring's
measured frequency there. The step acts from reference edge 1 on, printed as K = 0:
`--phase-step S` moves the reference's edges S earlier (fb then lags: `err_ps_0` ≈ S), and
`--freq-step X` multiplies the reference frequency by 1 + X (X a fraction, or `0.1%`). `settle_ns`
runs from edge K = 0 to the first edge after which every |err − m| ≤ 5 ps, m the mean of the run's
last 16 errors (design review B2); `settle2_ns`, the same into ±2 ps, is printed when the run
gets there. `--lsb-scale K` scales the DAC's LSB about the start code;
`--lsb-vary` runs the step again with the LSB at 0.95 and 1.05 and prints their `settle_ns`.

**Gears** (design review R2). `luce_model gears PARAMS` runs ratios 12 and 16 from reset with
F_LOCK = 2 … 7 and the DAC preset (DAC_OVR) ½ and 1 reach count (W = 128) above the code the loop
settles at, and prints `lock_us_nN_fF_half`, `lock_us_nN_fF_one`, `bw_mhz_nN_fF` and
`peaking_db_nN_fF` (the last two after the ½-count lock, noiseless, 15 frequencies).

**Library knobs** (`Loop`): a ring offset as a function of time (`add_offset_ramp`,
`supply_step` through `push_hz_per_v`, `temperature_ramp` through `drift_hz_per_c`,
`set_offset_hz`, and `offset_for_target` to place the target a fraction of an LSB above a code),
a replacement DAC axis (`set_dac_table`, `read_dac_table`: the logic bench's worst mismatch seed
is a DC table, so that case runs without the ring's carry steps), the DAC's LSB scaled
(`set_dac_scale`), a StrongARM offset (`set_sabb_offset`), register writes at given times
(`write_reg`), reference phase modulation (`set_ref_pm`), phase and frequency steps
(`ref_phase_step`, `ref_freq_step`), the ring's band forced from a given time (`force_band`, an
instrument for the band switch's test), a reference that stops and comes back (`ref_stop`: no edge
between the two times, ref held low; the PFD then sees fb alone, so dn stays high), the ring's
band legs' mismatch (`set_band_legs`, below), noise sources and seeds (`Noise`), and a watch
called each reference cycle with its error, decision, output phase and the logic's outputs and
registers (and the lock detector's `coarse`). `lock_out` and `lock_fell_at` follow the logic's
lock output on the edges of either clock (the reference watchdog drops it in fb's domain).
`band_step`, `band_step_learned` and `set_band_step` read and set the control logic's band-step
table (Verilator's copy of its registers, as if calibration or a lock window had written it).

**Band legs' mismatch** (design review E2). The ring's binary band legs (1, 2, 4, 8 band steps;
nmos_lvt l = 42 nm of 10, 20, 40, 80 fins mirrored from nbias at 5 µA a fin) get relative current
errors e_k; band b's frequency moves by Σ e_k·2^k·(f(b + 1, x) − f(b − 1, x))/2 over the legs it
switches on (`band_leg_hz`). `band_leg_sigma` gives σ(I)/I = (gm/Id)·σ(Vt), σ(Vt) = 10 mV/√nfin,
with gm/Id at the legs' current a fin from the kit's gm/ID tables (`make lut`, nmos_lvt l = 42 nm
at |vds| = vdd/2): 12.4 /V at tt, 10.9 at ss, 14.1 at ff, so σ 3.93, 2.78, 1.97, 1.39 % for
legs 1, 2, 4, 8 at tt. An estimate from the tables, not a mismatch simulation of the ring; the
switches in series and the nbias diode (which scales the legs and the DAC alike) are left out.

## The model bench's runs of 2026-12-23 (merged tree: the ring's local band drivers, the DAC isolated from iint, the dithered delta-sigma)

`make bench BENCH=model CORNER=...` at tt, then ss, then ff, one at a time, two ngspice runs and two
model threads at a time. Block figures from the schematic (transistors, pre-layout, estimated wire
loads); transfer, lock and jitter figures from the model on them (jitter an estimate from
simulated sensitivities and device noise). Where: ratio, target position (held accumulator mean,
LSB), modulation.

| figure | tt | ss | ff |
|---|---|---|---|
| 5 GHz point (band, code) | 8, 143 | 8, 143 | 9, 140 |
| `model_dac_step_max_lsb` (at carry) | 1.06 (239\|240) | 1.05 (111\|112) | 1.14 (63\|64) |
| carry steps, model's axis (DC table) | 0.91–1.06 (0.98–0.99) | 0.87–1.05 (0.96–0.99) | 0.83–1.14 (0.99) |
| `band_switch_ps` (td, tau), bit 3 | 242.2 (3.6, 238.5) | 357.6 (12.5, 345.0) | 146.5 (16.1, 130.4) |
| `peaking_db` and where | 1.445: 14, 128.001 (carry), 0.5 ps | 2.050: 12, 128.000 (carry), 0.5 ps | 1.174: 12, 124.002 (whole code), 0.5 ps |
| `bw_min_mhz` and where | 8.230: 16, 142.003 (whole), 10 ps | 8.253: 12, 204.250 (¼), 10 ps | 8.383: 12, 124.248 (¼), 10 ps |
| `bw_max_mhz` (= `bw_mhz`) and where | 11.333: 12, 139.503 (½), 0.5 ps | 10.393: 14, 158.501 (½), 0.5 ps | 10.482: 14, 202.500 (½), 0.5 ps |
| `land_err_max_lsb` | 0.006 | 0.006 | 0.006 |
| `jitter_ps` (estimate) | 3.209 | 3.481 | 2.727 |
| `lock_us` (12, 14, 16); `relock_us` | 4.419, 4.624, 4.419; 4.318 | 4.419 each; 4.318 | 4.419 each; 4.318 |
| bench CPU (s, user; ngspice `cpu_s`; 105–108 runs) | 758 (745) | 696 (683) | 760 (749) |

The peaking row misses at ss, at the 127/128 carry at 0.5 ps (ratio 12 2.05 dB, 14 1.59 dB, 16
1.59 dB); every other position at ss reads 0.48–1.30 dB. Before the
DAC's isolation and the local drivers (this bench's code on the tree before the merge, ff, the same
day) the ring's carries stepped up to 5.17 LSB, and the transfer at the carry read 3.83 dB and a
bandwidth of 0.59 MHz: the model now sees such a carry where the DC table could not.

### The same parameter files with the ±5/8 LSB dither (luce_dsm), 2026-12-23

`LUCE_MODEL_THREADS=1 build/model/luce_model bench tests/cases/model/params_CORNER.txt` on the
parameter files of the runs above (their block figures unchanged: no transistor run depends on
the logic), with the delta-sigma's dither widened from ±1/2 to ±5/8 LSB (doc/failures.md, the
peaking at the 127/128 carry). Model figures on schematic-derived parameters, noiseless but the
jitter runs (jitter an estimate). Where: ratio, position (held mean, LSB), modulation.

| figure | tt | ss | ff |
|---|---|---|---|
| `peaking_db` and where | 0.945: 14, 127.991 (carry), 0.5 ps | 1.267: 12, 127.987 (carry), 0.5 ps | 0.983: 12, 127.995 (carry), 2 ps |
| worst peaking: whole code, ¼, ½, carry | 0.820, 0.872, 0.793, 0.945 | 0.807, 0.900, 0.835, 1.267 | 0.845, 0.843, 0.954, 0.983 |
| `bw_min_mhz` and where | 8.243: 16, 142.007 (whole), 10 ps | 8.268: 12, 127.987 (carry), 10 ps | 8.402: 12, 124.005 (whole), 10 ps |
| `bw_max_mhz` (= `bw_mhz`) and where | 11.671: 12, 139.499 (½), 0.5 ps | 11.158: 16, 142.498 (½), 0.5 ps | 10.868: 16, 139.499 (½), 0.5 ps |
| `land_err_max_lsb` | 0.012 | 0.013 | 0.018 |
| `jitter_ps` (estimate); `jitter_dac_ps` | 3.214; 0.369 | 3.486; 0.375 | 2.730; 0.360 |
| `lock_us` (12, 14, 16); `relock_us` | 4.419, 4.624, 4.419; 4.318 | 4.419 each; 4.318 | 4.419 each; 4.318 |

Each 0.5 ps figure is one record of 19 200 cycles a tone at one LFSR phase, and moves by some
tenths of a dB with the phase: at ss, ratio 12, 128.0, eight times the record reads 0.45–0.47 dB
(two phases; 1.69–1.80 with the ±1/2 dither), at tt, ratio 14, 128.0, 0.63–0.92 (other whole
codes 126–129 and 207 there 0.51–0.70).

### The same with four times the record (4800 cycles a tone at 2 ps and above, 76 800 at 0.5 ps), 2026-12-23

`build/model/luce_model bench tests/cases/model/params_CORNER.txt` on the same parameter files and
the ±5/8 LSB dither, with `pm_cycles` raised fourfold (model/src/bench.cpp). Model figures on
schematic-derived parameters. Each run took 35–36 s of CPU (2 threads).

| figure | tt | ss | ff |
|---|---|---|---|
| `peaking_db` and where | 0.947: 14, 127.991 (carry), 0.5 ps | 1.104: 12, 127.987 (carry), 0.5 ps | 0.961: 12, 124.518 (½), 0.5 ps |
| `bw_min_mhz` and where | 8.243: 16, 127.991 (carry), 10 ps | 8.239: 12, 127.987 (carry), 10 ps | 8.396: 12, 124.518 (½), 10 ps |
| `bw_max_mhz` (= `bw_mhz`) and where | 11.552: 12, 139.499 (½), 0.5 ps | 10.828: 16, 142.498 (½), 0.5 ps | 10.987: 14, 202.503 (½), 0.5 ps |
| `jitter_ps` (estimate); `jitter_dac_ps` | 3.214; 0.369 | 3.486; 0.375 | 2.730; 0.360 |
| `lock_us` (12, 14, 16); `relock_us` | 4.419, 4.624, 4.419; 4.318 | 4.419 each; 4.318 | 4.419 each; 4.318 |

### The model bench on the resized band legs, 2026-12-23

`signoff sim build/corners/luce.toml model --corner tt,ss,ff -j 3` on tree 812ebe4 (the ring's step
legs of l=168n, 25 fins a step: doc/blocks.md, ring); its parameter files are the logic bench's
`tests/cases/model/params_CORNER.txt`. Model figures on schematic-derived parameters (jitter an
estimate). Where: ratio, position (held mean, LSB), modulation.

| figure | tt | ss | ff |
|---|---|---|---|
| `peaking_db` and where | 0.899: 12, 230.511 (½), 0.5 ps | 1.182: 16, 127.996 (carry), 0.5 ps | 0.868: 12, 95.253 (¼), 0.5 ps |
| `bw_min_mhz` and where | 8.252: 16, 127.997 (carry), 10 ps | 8.097: 16, 127.996 (carry), 10 ps | 8.357: 12, 127.994 (carry), 10 ps |
| `bw_max_mhz` (= `bw_mhz`) and where | 10.647: 14, 231.504 (½), 0.5 ps | 11.343: 14, 191.500 (½), 0.5 ps | 11.006: 14, 227.499 (½), 0.5 ps |
| `land_err_max_lsb` | 0.011 | 0.017 | 0.006 |
| `jitter_ps` (estimate); `jitter_dac_ps` | 3.362; 0.365 | 3.736; 0.378 | 2.862; 0.356 |
| `ring_l1m_dbc` (estimate) | −76.5 | −75.7 | −77.7 |
| `lock_us` (12, 14, 16); `relock_us` | 4.419, 4.624, 4.419; 4.318 | 4.419 each; 4.318 | 4.419 each; 4.318 |
| ngspice `cpu_s` | 543 | 535 | 621 |

The jitter rose by 4–7 % against the runs above (3.214 / 3.486 / 2.730 ps), the ring's own
L(1 MHz) by 0.4 / 0.4 / 0.5 dB (−77.0 / −76.0 / −78.2 dBc/Hz at tt / ss / ff in the model
bench runs of the clean-clone CI run of tree 64ca6be). The legs of l=168n run at a higher gm/Id (13.7 against 12.4 /V at tt,
kit), which raises their thermal noise current at the same current; no run split the rise by
device. The row (≤ 4 ps at ss) keeps 6.6 %.

## The model and agree benches at one ngspice run at a time, 2026-12-24

`signoff sim build/corners/luce.toml model --corner C` (and `agree`), one corner of a bench at a
time, two benches at once, on 8 cores shared with other runs (load 2–6). Before: tree 7f148a7 with
`MODEL_JOBS=1 AGREE_JOBS=1 LUCE_MODEL_THREADS=1`; after: tree 7f7a794 (model bench; its code as
in the final tree) and tree 7f6541d (agree bench), with the defaults (now one run and one model
thread at a time). Block figures from the schematic; bandwidth, peaking, lock and jitter from the
model (jitter an estimate). CPU is user + system of the whole `signoff sim` (`/usr/bin/time`).

**The model bench.** Its runs are those of before but for three changes: the runs that only the
logic bench's files read (supply pushing, temperature drift, the StrongARM's 16 seeds: 12 of its
runs and 176 s of CPU at tt) are made by `--write-params` alone, and the bench's own file leaves
their keys out; the ISF run steps at 2 ps (its kicks' corners are breakpoints); one run at a time.
The parameter files before and after are equal key by key at each corner, to the digit written,
but for the three keys left out and the two that the ISF gives:

| figure | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| `ring_l1m_dbc` (estimate) | −76.537 / −76.537 | −75.664 / −75.684 | −77.677 / −77.647 |
| `ring_fc_hz` | 318 150 / 317 980 | 246 500 / 246 356 | 326 940 / 327 195 |
| `jitter_ps` (estimate; row at ss) | 3.362 / 3.362 | 3.736 / 3.726 | 2.862 / 2.872 |
| `jitter_ring_ps` | 3.316 / 3.315 | 3.666 / 3.658 | 2.831 / 2.843 |
| bandwidth least / greatest (MHz), peaking (dB), lock (µs), relock (µs), jitter vprop / pump / DAC (ps) | equal to the digit: 8.252 / 10.647, 0.899, 4.419 / 4.419 / 4.624, 4.318, 0.631 / 0.489 / 0.365 | equal: 8.097 / 11.343, 1.182, 4.419, 4.318, 0.728 / 0.568 / 0.378 | equal: 8.357 / 11.006, 0.868, 4.419, 4.318, 0.530 / 0.432 / 0.356 |
| ngspice runs | 105 / 98 | 105 / 99 | 108 / 100 |
| CPU (s) | 735 / 542 | 741 / 550 | 769 / 594 |

The same ring runs (the 67 table and carry runs that both hold, same decks and starts) took 0.99,
1.01 and 1.30 times the CPU of before at tt, ss and ff: tt and ss ran under the same load, ff under
a heavier one. After, at ss: tables 137 s (38 runs), carries 101 s (31), ISF 57 s, pump and pump
charge 41 s, DAC table 37 s, StrongARM flip 31 s (8 runs), Kvp and chords 35 s, dividers, band
switch, noise, PFD 31 s, the model itself 62 s. The plan's 5 CPU-minutes are not met (9.1 at ss).
Tried and not kept: the DC table at twice the sweep's step (Newton failed at ff; 1/64 kept); a
period fewer in the frequency runs (the kick's transient, 1.6–4.7 MHz more at tt, is not an
over-measure); the carries' codes in one stepped transient (a code step leaves the ring's period
ringing for about a nanosecond, ±0.04 ps on a 0.056 ps step, so each code would need more time than
its own run); iint's start guessed from the runs (fewer runs repeated, but the ±0.1 V chords' Kvp
moved by up to 2.4 % with their start and the peaking at ss from 1.18 to 1.54 dB: the starts are
kept as they were). The fault fault_circuit_model (a copy of the final tree with the patch, model
bench at ss) reads jitter 4.609 ps: the row fails as it must.

**The agree bench.** Before, it repeated the model bench's work (about 700 s of CPU at tt), ran
one or more held-open check runs of the whole transistor loop (24 ns each) and two step runs of 40
cycles each from power-up (about 150 ns each). Now it measures only what a step run in lock reads
(`measure_step`: 23–27 ngspice runs, the ring at one or two bands), runs the loop's two-microsecond
state deck that every loop deck starts from (benches/loop.py), and one transistor run: held open
to 16 ns, paused at 18.56 ns to read the ring and fb and place the reference, then 18 cycles of the
phase step and 12 of the frequency step (about 122 ns in all). From edge 0 on the reference runs at
the ring's frequency over 16, so the loop starts in lock at the held code; the ring there ran
+0.36, +1.72 and +0.24 LSB off 5.0 GHz at tt, ss and ff, which the check runs' secant steps used to
bring within half an LSB. Figures (model against schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| model_peak, phase step (%): 11c9f76 / before (tt) / after | 0.26 / 0.26 / 0.05 | 1.07 / – / 1.24 | 0.37 / – / 0.35 |
| model_peak, frequency step (%) | 1.81 / 1.81 / 6.99 | 0.77 / – / 4.07 | 2.16 / – / 4.49 |
| model_settle (%) | 1.75 / 1.75 / 6.14 | 6.62 / – / 1.77 | 5.66 / – / 9.78 |
| settling into ± 5 ps, transistors / model (ns), after | 32.59 / 30.59 | 34.54 / 33.93 | 32.51 / 29.33 |
| frequency step's peak, transistors / model (ps), after | 14.66 / 13.63 | 15.55 / 16.18 | 14.38 / 13.73 |
| CPU (s): before (tt) / after | 2254 / 761 | – / 757 | – / 894 |
| after: blocks / state deck / transistor run | 135 / 48 / 566 | 133 / 48 / 563 | 174 / 50 / 656 |

The transistor run took 192 000, 189 000 and 196 000 Newton iterations at tt, ss and ff, against
244 000 for each of the two step runs before (tt); its CPU per iteration was 2.96 ms at tt
(2.85 ms before) and 3.36 ms at ff, which ran under a heavier load. The plan's 12 CPU-minutes
are met at none of the corners as run (12.7, 12.6 and 14.9 minutes).

The windows moved the figures within their own noise, which these runs measured: the phase
step's final mean is that of cycles 14..17 (before: 24..39), so the ± 5 ps band's edge sits
higher on the decay, and its settling figure read 0.2–9.8 % over final windows of 3 to 6 cycles
ending at cycles 16 to 20 (tt, ss and ff), against 1.75–6.62 % with the 40-cycle runs; at ff the
model runs about 1.5 ps below the transistors over cycles 5 to 10, which that edge meets. The
frequency step's peak is read over 12 cycles of its plateau's rise and first cycles, where the
delta-sigma's dither moves the error by about 1 ps a step: at tt the transistors' last cycle steps
to 14.7 ps and the model's to 13.2 ps (7.0 %); the bench's runs with 20 phase and 16 frequency
cycles read 0.6 % at tt and 1.6 % at ss. Every row stays met.


## The logic bench

`python3 benches/logic.py` builds `build/model/logic_bench` (`model/logic_bench.cpp`) and runs it
around the model with the parameters fitted at tt, ss and ff, then the logic's Icarus reset test
(`tests/rtl/reset.sh`); it prints `failures`, `listed_misses` and `unknown_outputs`, and exits
non-zero when either could not run. Runs are noiseless but for the E1 cases' two noise seeds;
every seed is fixed. A check that fails is a miss, named on stderr; it counts in `failures`
unless `tests/cases/model/logic_misses.txt` names it with its reason (then it is printed with the
reason and counted in `listed_misses`). No case is left out for failing. `logic_bench --only
GROUP` runs one group while working.

| case | what is checked | review |
|---|---|---|
| cold start, each corner and ratio | lock within 8 µs at the right ratio, held 10 µs | — |
| no band reaches (ring 200 MHz below band 15 at 255, or above band 0 at 0) | cal_fail, held 5 µs without a write, and a restart written after the cause is gone locks | R4 |
| target 0.1 and 0.5 LSB above a code, each corner and ratio; 0, 0.002, 0.05, 0.17, 0.25, 0.9 at tt, 16 | lock declared within 8 µs, no loss in 100 µs after lock; the longest run of one sign printed (the offset is found by up to three trial runs so that the locked accumulator's mean sits there) | R1 |
| top band at ss, reaching 5.10 GHz at code 255 | no cal_fail, lock in band 15; the search and reach counts printed | R4 |
| ratio 16 → 12 while locked, tt | lock drops within 20 ns, returns within 8 µs at N = 12 with the window count 64 ± 1; each window's count, state, lock and DAC printed for 20 µs | R8 |
| a ring offset ramped at 1 LSB/µs to 20 LSB past the nearer rail, each corner (an offset, not a supply step of many volts: C7) | one band step toward the rail with the loop closed while locked: no loss of lock, no open cycle, no band search or reach | S1, C4 |
| supply steps ±5 and ±35 mV at `push_hz_per_v`, each corner | lock at the end, no cal_fail, no band search (and no reach unless a rail was met); no loss for a step of 4 LSB or less (the gear's ladder in lock, F = 9 → 2 on a long run); the ring moved by the intended LSB (within 20 %) | B3, C5, C7 |
| supply steps ±5 and ±10 mV at `push_hz_per_v` after lock at 16, each corner, 8 µs | ±5 mV: no loss, and the phase within ±5 ps of its mean over the run's last 2 µs from at most 1 µs after the step (`supply_step_recover_us`, a row); the largest phase offset, recovery and losses of each case printed (±10 mV printed only) | K10, K16 |
| temperature drift of 2 LSB/µs through a rail and 60 LSB on, each corner | band step, lock at the end, no cal_fail, no band search (losses on the way expected where the ladder's F = 2 cannot take up the lag) | B4 |
| temperature drift of 0.4 LSB/µs (the slew that F = 9 follows) to the rail, each corner | held to the rail without loss (`held_to_rail`), band step with the loop closed, no loss, no open cycle, no reach, lock at the end | B4, C4 |
| band steps with the loop closed, each corner, the band legs at 0, ±1, ±3 σ of the 7 → 8 step (their most likely combination for it); a temperature drift at 0.4 LSB/µs up through 7 → 8 and down through 8 → 7, and back and forth ±(overlap + 5 LSB) around the step (first-fill, then learned entries) | per step: open cycles 0, lock kept, no band search or reach, peak phase error within the design's bound (φ(E) = E·LSB·T_ref/(kvp·Icp·(R + Rref)), E = 64 LSB first fill, 16 learned); preset error, longest run, cycles back within 5 ps and the entry learned printed | C4, E2 |
| tt, band 9 → 10, the table's entry set to the ring's true step (as if learned) | as above; the transistor comparison's model figure | C4 |
| supply steps ±0.5, ±1, ±2 mV and DAC carries of 0 and −0.3 LSB drifted through at 0.05 LSB/µs, in lock at F = 9, each corner, noiseless and two noise seeds | lock kept (the ladder's gear-downs counted); the ring moved by the intended LSB (within 20 % and four standard errors) | E1, C7 |
| a 35 mV supply step at ss, both signs | lock low within 1100 cycles (about 245 with the ladder); the ring moved by the intended LSB | C5, C7 |
| the reference stops after lock and returns 3 µs later, each corner | lock low within 20 ns of ref's last edge and held low; calibration restarts and lock returns within 8 µs; STATUS.ref_lost reads 1, and 0 after a write to CMD | C6 |
| the worst mismatch seed's DAC table (`tests/cases/model/dac_worst_seed.txt`, written by `benches/dacmm.py --write-worst` at tt; the bench can't run without it), tt, locked 3 LSB below the largest fold's shadow, then the ring slowed at 0.5 LSB/µs by the fold's depth and 8 LSB more, through the fold in lock (F = 9) | the fold crossed, no loss of lock, lock at the end | B5 |
| 12 random starts: corner, ratio, ring offset ±100 MHz, StrongARM offset from `sabb_sigma_s`, first write 10–110 ns | lock within 8 µs of the write, held 5 µs | — |
