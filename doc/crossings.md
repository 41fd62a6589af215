# Block benches at the crossings of the specification's ranges

Each block's shortest bench run once, outside CI, at the crossings that the ranges allow: slow
devices cold with high supply, fast devices hot with low supply. Schematic (transistors,
pre-layout); headers written by hand for these runs (scratch copies of the signoff decks, or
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
with it (65–141 µA): the loop's G moves with it until the logic's trim is built; no row was run
at these crossings on the whole loop. Not kept as rows yet.
