# Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project
(`[[fault]]` in `signoff/luce.toml`); it must turn a passing row into a failing one. None is a
switch in the product.

## The logic's layout constraints (flow)

| fault | slip | row that catches it | figure from → to | run |
|---|---|---|---|---|
| fault_flow (`flow_crossing_exceptions.patch`) | the SDC's two max delays between ref and fb left out: every crossing is timed as a transfer between related clocks, 100 ps apart at their closest edges | flow_setup (≥ 0 ns) | 0.0221 → −1.7514 ns (the watchdog's lost into the lock output; the synchronisers' first flops at −0.129 ns, the reset's release into fb's domain at −0.100 ns; slow corner) | flow bench, `signoff sim build/corners/luce.toml flow --corner tt`, 2026-12-24: tree 0ac0221, and a copy of it with the patch applied (`patch -p1`); routed logic |
