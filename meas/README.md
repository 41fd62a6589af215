# meas — Luce's measurement library and its command

C++17, the standard library only. It reads ngspice transient output and measures a clock's period,
its time-interval error (TIE), the phase error between reference and feedback, the reference spur,
and the net charge of a current per reference cycle. The loop and block benches call the command
`meas`; the model can link the library (`luce_meas`, header `include/luce/meas.hpp`).

## Build and test

From the repository root:

```
cmake -S meas -B build/meas
cmake --build build/meas -j 2
ctest --test-dir build/meas --output-on-failure
```

The command is `build/meas/meas`. Every build type compiles with `-O2` (no `-march`).

## Inputs

- ngspice raw files, ASCII or binary (`set filetype=ascii|binary`, `write`, or `ngspice -b -r`),
  real data with a time scale. The first transient plot in the file is read; a plot without a
  time scale before it (an operating point) is skipped.
- wrdata text: `(time value)` pairs, or one time column (`wr_singlescale`), with or without the
  names line (`wr_vecnames`). Without names the value columns are called `1`, `2`, ...
- Vector names as ngspice spells them, in any case: `v(xdut.fb)`, `i(vdd)`. `xdut.fb` alone finds
  `v(xdut.fb)`; `i(vdd)` and `vdd#branch` find each other.

A missing file or vector, a garbled or truncated file (header, point count, number, point index,
a non-finite value, time running backwards), complex data, too few edges or cycles, a constant
vector, or a reference period without exactly one feedback edge (`phase`, below) ends the command
with a message on stderr and exit 1; a command-line mistake with exit 2. The library's functions
that read samples (`crossings`, `midlevel`, `integral`, `average`, `charge_per_cycle`) check them
again, for data that does not come through the readers: a non-finite sample, threshold or time, or
time running backwards, throws (equal times, as at a breakpoint, are allowed).
Nothing else is printed on stdout than `name = number` lines.

## Command

Times take SPICE suffixes (`--from 100n`, `--fref 312.5meg`). `--from T --to T` limit every
command to a window. The threshold defaults to the middle of the vector's range in the window
(`(min + max) / 2`, so it follows the corner's supply); `--thr V` sets it. Edges are rising
unless `--falling`, each found by linear interpolation between the two samples around it.

| command | prints |
|---|---|
| `meas period FILE VEC [--last N]` | `period_ps`, `freq_ghz`, `cycles`: mean period over the last N cycles (default: all) |
| `meas tie FILE VEC [--last N]` | `tie_pp_ps`, `tie_rms_ps`, `period_ps`, `cycles`: TIE of the last N + 1 edges against the least-squares grid t = a + b·k; TIE > 0 is a late edge |
| `meas phase FILE REF FB [--last 16] [--thr-fb V] [--list] [--settle TOL]` | `spe_ps`, `lock_err_ps`, `cycles` (see below); `--list` adds `err_ps_K` for each pair; `--settle` adds `err_peak_ps` and `settle_ns` |
| `meas spur FILE VEC --fref F [--f0 F] [--cycles M] [--harmonics 3] [--method tie\|fft] [--dt S]` | `spur_dbc`, `f0_ghz`, `ref_cycles`, and `tie_fref_ps` (tie) or `spur_lo_dbc`, `spur_hi_dbc` (fft) |
| `meas charge FILE IVEC REF [--icp I]` | `q_mean_fc`, `q_peak_fc`, `cycles`; with `--icp` also `e_mean_ps`, `e_peak_ps` = q / Icp |
| `meas avg FILE VEC` | `avg`: time average in the vector's unit |
| `meas info FILE` | `points`, `vectors`, `t_end_ns`; the names on stderr |

**Phase.** Each REF rising edge is paired with the nearest FB rising edge; the error is
t_FB − t_REF, positive when FB lags REF. A REF edge less than half a reference period from either
end of the data (or window) is left unpaired, since its nearest FB edge could lie outside it.
Each paired REF edge's period, from the midpoint to the REF edge before it to the midpoint to the
one after (half the mean period where there is none; open at the start, closed at the end), must
hold exactly one FB edge, the one paired; otherwise the command fails, naming the REF edge. The
nearest edge alone would read FB at twice the reference rate, in phase, as spe 0 and lock_err 0,
and FB at half the rate, a missing FB edge or a cycle slip as a neighbour's error.
`spe_ps` is the mean of the last N errors (N = 16 by default: the specification's static phase
error over the last 16 reference cycles), `lock_err_ps` the largest |error| among them, `cycles` the
number of pairs found. Fewer than N pairs is an error. For a phase-step response, `--settle TOL`
adds `err_peak_ps`, the error of largest magnitude over every pair (signed), and `settle_ns`, the
time from `--from` (or the data's start) to the first pair after which every |error| ≤ TOL; an
error still outside TOL at the last pair fails the command.

**Spur (default `--method tie`).** The measurement reads the spur from the edges' phase. Over the
last M whole reference periods (default: all in the window; the window is half-open, so a ratio-16
clock gives 16 edges a period) the rising edges are fitted by least squares to a straight grid plus
sinusoids at h·fref, h = 1..3. A TIE sinusoid of amplitude A at fref is phase modulation of index
β = 2π·f0·A, whose first sidebands stand at β/2 of the carrier (narrowband):
spur = 20·log10(π·f0·A) dBc, with f0 the fitted carrier. It measures phase modulation only: both
sidebands alike, and no amplitude modulation. `--f0` is a check: the command fails when the fitted
carrier is more than 1 % from it.

**Spur (`--method fft`, a cross-check).** The waveform is resampled every `--dt` (default
1/(64·f0)) over the last M reference periods (at least 8), its mean removed, weighted by a 4-term
Blackman-Harris window, and its Fourier transform evaluated at f0 and f0 ± fref. `spur_dbc` is the
larger sideband; amplitude modulation shows as unequal sidebands.

**Charge.** The integral of IVEC over each REF rising-edge cycle wholly inside the window
(trapezoids, the current interpolated at the cycle's ends); `q_peak_fc` is the cycle of largest
|q|, signed. ngspice's `i(vsource)` is the current into the source's + terminal.

## Tests

`ctest` runs one test per case in `tests/` (each `meas_tests NAME`) and `meas.registered`, which
fails when the case list in `CMakeLists.txt` and the cases in the sources differ. The tests write
their own raw (both layouts) and wrdata files into a temporary folder, and read three files that
ngspice wrote from `tests/cases/meas/clocks.cir` (regenerate there with `ngspice -b clocks.cir`).
They check known answers tight enough to catch a factor of 2, a swapped edge or sign: a 5 GHz
clock reads 200 ps; fb 7 ps after ref reads +7 ps and the swapped pair −7 ps; through the
command, one file of four variants whose figures all differ (TIE 15 ps peak-to-peak and
sqrt(150/11) ps rms; spe 25/16 or 31/16 ps beside a 12 ps lock_err and a ±50 ps err_peak;
charge e_mean 2.53 or 2.84 ps beside a ±12 ps e_peak), the worsts in both orders and signs; a phase-modulated
5 GHz clock with a −40 dBc (also −30, −52) sideband reads within 0.05 dB by the TIE method and
0.1 dB by the FFT; a 16-periodic edge pattern reads the spur computed in closed form by both methods. Peaks
and worsts (TIE, phase, charge, FFT sideband) are tried with unequal values in both orders; every
unusable input above is tried and must fail, among them fb at twice and half the reference rate,
a missing or extra fb edge, a cycle slip, and NaN, infinite or backward-running samples.
