# Luce at the crossings of the specification's ranges

The corners pair R and C with temperature (ss hot with +20 %, ff cold with −20 %). The ranges also
allow the crossings: slow devices cold at high supply, fast devices hot at low supply, and
passives against transistors. This page gives what each bench printed there. Every figure is from
the schematic (transistors, pre-layout, estimated wire loads).

## The ring's range: rows of the project's configuration

The ring bench at the four crossings is a set of rows in `signoff/luce.toml` (`range_low_*`,
`range_high_*`, `band_overlap_*`, wire 1 and 2), with the locked rows' limits, so CI holds them.
Figures of `signoff sim signoff/luce.toml ring --corner tt,ss,ff` on 2026-12-23 (wire 1 / wire 2;
the rest at wire 1):

| crossing | f_low GHz (≤ 3.75) | f_high GHz (≥ 5.0) | least overlap % (≥ 20) | Kvp GHz/V | I_u µA | vbref V |
|---|---|---|---|---|---|---|
| ss, −40 °C, 0.735 V (R and C +20 %) | 2.346 / 2.342 | 6.359 / 6.353 | 57.9 / 57.9 | 4.29 | 9.33 | 0.376 |
| ff, 125 °C, 0.665 V (R and C −20 %) | 2.920 / 2.918 | 6.764 / 6.760 | 95.3 / 95.1 | 4.76 | 10.61 | 0.317 |
| ss with R and C −20 % (125 °C, 0.665 V) | 2.936 / 2.933 | 6.523 / 6.518 | 85.4 / 85.4 | 5.61 | 7.45 | 0.336 |
| ff with R and C +20 % (−40 °C, 0.735 V) | 2.181 / 2.178 | 6.163 / 6.159 | 58.8 / 58.7 | 3.22 | 13.03 | 0.355 |

Before the bias became resistorless, ff with R and C +20 % reached only 3.63 GHz at band 15, DAC
255, and ss with R and C −20 % started band 0 at 3.62 GHz (design review C1). The smallest margins
now are 21.7 % under 3.75 GHz (ss with R and C −20 %) and 23.3 % over 5.0 GHz (ff with R and C
+20 %). Pushing, drift and tracking at each crossing are in `doc/blocks.md` (ring).

## The whole transistor loop

`signoff sim signoff/luce.toml loop --corner C --at ...`, one run each, 80 closed cycles at a 2 ps
step, on 2026-12-23, on the blocks of this tree (resistorless bias, segmented DAC, PFD and pump
with matched windows; commit bcf8491):

| crossing | lock_err ps (≤ 20) | spe ps (≤ 10) | spur dBc (≤ −35) | power mW | tie_pp ps (stretch ≤ 1.5) | gear cycle | settle ns | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt, 125 °C, 0.665 V | 10.59 | 9.95 (9.44 + 0.50) | −42.7 | 2.05 | 2.72 | 62 | 195.2 | 1541 |
| ff with R and C +20 % (−40 °C, 0.735 V) | 5.71 | 3.81 (3.49 + 0.32) | −48.9 | 3.38 | 2.86 | 48 | 96.0 | 1689 |

Every specification row is met at both, ref_spur_stretch too; tie_stretch is missed. At tt hot
the static phase error is 0.05 ps inside its limit: the gear shifted at cycle 62 of 80, the last
that leaves 16 held cycles at F = 7, and the phase settled into ± 5 ps of the held mean only 195 ns
into the run, so the held cycles carried the F = 2 residue (design review C3; the midpoint load
at the gear shift and the settled held window below were built after this run, which was not
repeated). The same bench at tt, 125 °C, 0.665 V on the previous blocks gave 5.52 ps
(gear shift at cycle 56).

The crossing figures above were measured over the run's last 16 cycles. Since the gear shift
loads the midpoint of its last two reversal values (design review C3), the loop bench measures its
16 held cycles from the first cycle after the shift from which the DAC's 16-cycle mean stays within
±0.5 LSB of its final value (its mean over the last 16 cycles). At the three corners (`signoff sim
signoff/luce.toml loop --corner C`, one run each, 80 closed cycles at a 2 ps step, 2026-12-23,
schematic, the bench of commit 34109fc; every run completed at its first step):

| corner | lock_err ps (≤ 20) | spe ps (≤ 10) | spur dBc | power mW | tie_pp ps | gear cycle | held from | DAC mean at shift / end | dac_err LSB | settle ns | CPU s (bench) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.10 | 2.05 (1.70 + 0.35) | −54.7 | 2.44 | 1.23 | 55 | 56 | 120.500 / 120.500 | −0.51 | 73.6 | 1066 (1749) |
| ss | 3.69 | 3.65 (2.98 + 0.68) | −53.9 | 1.78 | 1.47 | 61 | 62 | 83.312 / 83.312 | −0.69 | 76.8 | 972 (1624) |
| ff | 1.74 | 1.87 (1.63 + 0.23) | −54.2 | 3.32 | 1.33 | 56 | 57 | 140.750 / 140.812 | −0.29 | 76.8 | 1078 (1988) |

At every corner the midpoint lands within 0.5 LSB of the final value, so the held cycles begin at
the first cycle after the shift. Over the last 16 cycles the mean phase error is 1.48 / 2.69 /
1.10 ps (tt / ss / ff). The static phase error at ss was 8.86 ps (7.78 + 1.08) with the held cycles
carrying the F = 2 residue. The crossings have not been rerun with the midpoint load. These runs
tie the band pins to the rails; with the pins driven by kit inverters the ring runs about 1 %
faster at the same code, and the same bench then met every row at ss and ff but found no held
window at tt (gear shift at cycle 66 of 80; doc/failures.md).

The other three crossings ran on the previous blocks only (beta multiplier with R, binary DAC,
PFD driving the pump's gates through INVxp67; 2026-12-22): ss at −40 °C and 0.735 V (R and C
+20 %): lock_err 5.85 ps, spe 6.10 ps, spur −42.6 dBc; ff at 125 °C and 0.665 V (R and C −20 %):
5.61, 5.63, −45.2; ss with R and C −20 %: 7.93, 8.22, −41.8. ff with R and C +20 % gave no
figure then (no band reached 5.0 GHz).

## Band step with the loop closed (make bandstep)

`make bandstep` runs benches/bandstep.py once at tt (`signoff sim signoff/luce.toml bandstep
--corner tt --at temp=12`; run of 2026-12-23, schematic, on transistors, 2 ps step, completed at
its first step). The loop bench's deck, its integral path (rtl/luce_ipath.sv in d_cosim) wrapped by
benches/cosim/luce_bandstep_cosim.sv, which stands in for the sequencer: a band register clocked by
ref and, on one reference edge, the band one step up and the accumulator loaded with its own value
less the band step, at F = 2. Band and DAC bits leave the logic's flops through d_cosim's bridge
and one kit inverter each (INVx1) into the ring's switches; the preset sweep drives the band pins
the same way (see doc/failures.md: tied to the rails the ring ran about 1 % slower).

At 12 °C band 8 holds 5.0 GHz at DAC 244.75, 10 LSB below its rail (the temperature chosen from
single runs of the preset sweep's deck with driven band pins at band 8, DAC 255: 5.015 GHz at 12 °C,
5.030 GHz at 18 °C; at 28 °C, code 254 gave 5.057 GHz). The bench's own sweep puts 5.0 GHz in band 9
at 99.19, so the band step 8 → 9 is 145.57 LSB, loaded as 146 (a table entry in whole LSB). The loop
closed in band 8 at code 245 with the gear at F = 7 and fb in phase, ran 24 cycles (mean error
−0.95 ps, peak 1.22 ps over the last 16), then band and preset switched on the 24th edge (band 8 →
9 and DAC code 245 → 99 on that edge in the logic's record; the band pins crossed vdd/2 15.0 ps
after the reference edge at the detector), then 80 closed cycles:

| figure | value |
|---|---|
| largest \|phase error\| after the step | 3.86 ps (cycle 8) |
| cycles to return within ±5 ps | 0 (the error never left ±5 ps) |
| DAC mean over the 16 cycles before the step / over the last 16 | 244.875 / 98.812 |
| step learned from the run (before − after) | 146.06 LSB; preset error −0.06 LSB |
| gear shift at F = 2's fourth reversal | cycle 28 after the step |
| mean phase error over the last 16 cycles | 1.68 ps |
| CPU (closed run / whole bench) | 1353 s / 1749 s |

The preset here is the step measured on this part's own sweep, so it is off by less than a LSB;
the figure therefore shows the band switch itself (legs switching under a running ring, the
DAC's code moving by 146 LSB on the same edge), not the table's error. With a preset 10–30 LSB off
(design review E2) the hit is the F = 2 acquisition of that error, which this run does not
measure.

## Block benches

The bias bench at the crossings (bias bench, 2026-12-23): I_u 9.33 µA at ss, −40 °C, 0.735 V and
10.61 µA at ff, 125 °C, 0.665 V; the same with R and C ±20 % (the current no longer depends on R);
Rref 84 and 85 Ω, 125 Ω at worst (ss with R −20 %). The pump's bench with vbref forced to 0.32–0.37
V at ss and ff (cp bench, `--at vbset=...`, run with the previous bias): up/dn mismatch
0.46–3.99 %, the sources' least vds 125 mV. The pfd and sabb benches have not been run at the crossings (`crossings` on
`signoff/pending`).
