# Block benches at the crossings of the specification's ranges

Each block's shortest bench run once, outside CI, at the crossings that the ranges allow: slow
devices cold with high supply, fast devices hot with low supply. Schematic (transistors,
pre-layout); the corner's header with the crossing's temperature and supply (copies of the signoff decks' headers with those two lines changed, or
`signoff sim --corner C --at temp=...,vdd=...`). Run on 2026-12-21.

| block (bench) | slow-cold crossing | fast-hot crossing (ff, 125 °C, 0.665 V, R and C −20 %) |
|---|---|---|
| ring (ring.py) | ss, −40 °C, 0.735 V, R and C +20 %: f_high 5.46 GHz (≥ 5.0), overlap 64.0 %, Kvp 4.76 GHz/V | f_low 3.42 GHz (≤ 3.75), overlap 67.6 %, Kvp 4.45 GHz/V |
| bias (bias.sp) | ss at −40 °C (ss's 0.665 V, R and C +20 %): i_ref 6.69 µA | i_ref 14.7 µA |
| cp (cp.sp) | ss at −40 °C (as for bias): up/dn mismatch 1.49 %, Icp at vbref 64.7 µA | mismatch 1.97 %, Icp at vbref 141.3 µA |
| div (div.sp), N = 16 only | ss at −40 °C: period 3.2 ns, fb/fbb skew +0.30 ps, f_max ≥ 16 GHz | period 3.2 ns, skew +0.06 ps, f_max ≥ 16 GHz |
| buf (buf.sp) | ss at −40 °C: rise/fall 25.5/28.0 ps, duty 51.0 % | rise/fall 14.3/14.8 ps, duty 50.3 % |
| pfd, sabb | not run | not run |

The bias current follows T/R away from the three corners (6.7–14.7 µA), and the pump's current
with it (65–141 µA).

## The whole transistor loop at the crossings

`signoff sim signoff/luce.toml loop --corner C --at ...`, one run each, on 2026-12-22, schematic
(transistors, pre-layout), 80 closed cycles at a 2 ps step, the tree of this commit's parent
(benches/loop.py before its preset run was lengthened to 10 ns):

| crossing | lock_err ps (≤ 20) | spe ps (≤ 10) | spur dBc (≤ −35) | power mW | tie_pp ps (stretch ≤ 1.5) | gear cycle | CPU s |
|---|---|---|---|---|---|---|---|
| ss, −40 °C, 0.735 V (R and C +20 %) | 5.85 | 6.10 | −42.6 | 2.00 | 2.18 | 54 | 1560 |
| ff, 125 °C, 0.665 V (R and C −20 %) | 5.61 | 5.63 | −45.2 | 2.69 | 1.81 | 54 | 1536 |
| ss with R and C −20 % (0.665 V, 125 °C) | 7.93 | 8.22 | −41.8 | 2.34 | 2.25 | 61 | 1494 |
| ff with R and C +20 % (0.735 V, −40 °C) | no figure: the preset sweep's 7.5 ns run held fewer than 13 ring rises at band 8, code 0 (ring below 2.67 GHz there); the run is now 10 ns long (reaches 1.85 GHz); its rerun was not finished when this table was written | | | | | | |

Every specification row met where the loop ran; the stretch row tie_stretch is missed at all
three (as at ss and ff), and ref_spur_stretch at ss with R and C −20 % (−41.8 dBc against −42).
The pfd and sabb benches have not been run at the crossings. None of these cases is a row of the
project's configuration yet (listed in signoff/pending under `crossings`).
