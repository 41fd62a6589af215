# Figures with the wire loads doubled

On ASAP7 nothing analog is drawn, so doubled wire loads (`wire = 2`: every 0.5 fF and 0.15 fF
wire capacitor between blocks doubled) stand in for the layout. Runs: `signoff sim
signoff/luce.toml loop --corner C --at wire=2`, one a corner, on 2026-12-22, schematic
(transistors, pre-layout). `make wire2` is not built yet; the model, ring and agree benches have
not been run with `wire = 2` in this tree (the ring bench prints its wire-2 figures in its own run
at every corner: see the README).

| row (limit) | tt 1× | tt 2× | ss 1× | ss 2× | ff 1× | ff 2× |
|---|---|---|---|---|---|---|
| lock_corners, ps (≤ 20) | 5.18 | 0.58 | 8.32 | no figure | 3.98 | 5.65 |
| static_phase_error, ps (≤ 10) | 5.48 | 1.29 | 8.86 | no figure | 4.07 | 5.79 |
| ref_spur, dBc (≤ −35) | −43.3 | −48.7 | −43.7 | no figure | −44.8 | −41.4 |
| power, mW (≤ 20) | 2.26 | 2.27 | 1.85 | no figure | 2.88 | 2.89 |
| tie_stretch, ps (stretch ≤ 1.5) | 1.75 | 1.13 | 1.96 | no figure | 1.46 | 2.31 |

At 1× the figures are the `signoff sim` runs of 2026-12-22 named in the README. The gear shift and the
limit cycle's phase at it decide most of the spread between runs (tt's 0.58 ps at 2× is such a
phase, not a better loop). ref_spur_stretch is missed at ff 2× (−41.4 dBc against −42).

At ss with `wire = 2` the loop bench stopped before the loop ran: its StrongARM offset step
(sabb_lib) found no flip between −15 and +25 ps of input skew on copy 0 (q = 0 at both ends). It
is recorded in doc/failures.md; whether the decision itself fails there or the bracket is too
narrow was not found yet.
