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
into the run, so the held cycles carry the F = 2 residue (design review C3; `gear_midpoint` on
`signoff/pending`). The same bench at tt, 125 °C, 0.665 V on the previous blocks gave 5.52 ps
(gear shift at cycle 56).

The other three crossings ran on the previous blocks only (beta multiplier with R, binary DAC,
PFD driving the pump's gates through INVxp67; 2026-12-22): ss at −40 °C and 0.735 V (R and C
+20 %): lock_err 5.85 ps, spe 6.10 ps, spur −42.6 dBc; ff at 125 °C and 0.665 V (R and C −20 %):
5.61, 5.63, −45.2; ss with R and C −20 %: 7.93, 8.22, −41.8. ff with R and C +20 % gave no
figure then (no band reached 5.0 GHz).

## Block benches

The bias bench at the crossings (bias bench, 2026-12-23): I_u 9.33 µA at ss, −40 °C, 0.735 V and
10.61 µA at ff, 125 °C, 0.665 V; the same with R and C ±20 % (the current no longer depends on R);
Rref 84 and 85 Ω, 125 Ω at worst (ss with R −20 %). The pump's bench with vbref forced to 0.32–0.37
V at ss and ff (cp bench, `--at vbset=...`, run with the previous bias): up/dn mismatch
0.46–3.99 %, the sources' least vds 125 mV. The pfd and sabb benches have not been run at the crossings (`crossings` on
`signoff/pending`).
