# Loop bench self-test inputs

Generated: `python3 make_cases.py` in this folder writes every file here except this README.
`python3 benches/loop.py --selftest` reads them. The VCD records are named `.txt`: the repository
ignores `*.vcd` as simulation output.

- `bits_wrdata.txt` (wrdata columns, one time scale): logic-level signals, 0 to 0.7 V with 10 ps
  edges, over 4.6 ns. `v(ref)` rises at 0.2 + k ns (k = 0..4) and falls half a period later;
  `v(n0)` is flat; `v(n1)` rises once at 3.25 ns (50 ps after a ref edge, as a gear output does);
  `v(n2)` rises at 1.5 and falls at 2.5 ns; `v(n3)` rises at 0.6, falls at 1.6 and rises at 2.6 ns;
  `v(n1b)` is `v(n1)` inverted, falling at 3.26 ns. Known answers: rising/falling edges 0/0, 1/0,
  1/1, 2/1, 0/1; from 0.5 ns the gear `v(n1)` shifts after the third ref edge.
- `codes_wrdata.txt`: DAC bits `v(c0)` `v(c1)` `v(c2)` giving codes 5, 6, 5, 6, each for 1 ns
  from 0.1 ns (changes centred on 1.1, 2.1 and 3.1 ns): mean 5.5 over the four, 5 over the first.
- `garbled_wrdata.txt`: `bits_wrdata.txt` with one row short of a column (must fail).
- `logic_vcd.txt`: the logic's own record as ngspice's eprvcd writes it (1 fs), nodes q1 q2 q3: q1
  rises once, q2 rises and falls, q3 rises, falls and rises (as `v(n1)`, `v(n2)`, `v(n3)`).
- `logic_x_vcd.txt`: q1 unknown (x) at 1 ns, inside the window (must fail).
- `fb_late_wrdata.txt`: fb's edge just past one reference period (design review C9), over 17.2 ns.
  `v(ref)` rises at 3.2k ns; `v(fb)`, of period 3.2020 ns, rises at 10.5998 ns, just before the
  phase run's 10.6 ns, and next at 13.8018 ns (2 ps past one more reference period). Known
  answers: the first fb edge after 10.6 ns is 13.8018 ns and the trim windows start after it;
  none lies in 13.81–15.0 ns; ref's second edge is at 3.2 ns.
- `dac_settle_wrdata.txt`: DAC currents from power-up, 45 µA at rest. `i(idac)` rings to 1.03,
  0.985 and 1.008 of its rest at 2, 3 and 4 ns, at rest from 5 ns: within 1 % from 3.2174 ns (its
  last crossing of 0.99). `i(slow)` ramps to its rest at 12 ns: within 1 % from 11.88 ns, over the
  10 ns budget from power-up, inside it after a load at 3.25 ns.
- `ring_fb_wrdata.txt`: the ring's `v(ck)` at 5 GHz (rising at 0.1 + 0.2k ns), `v(fb)` rising
  61.3 ps after ck's 4th and 20th rises (0.7613 and 3.9613 ns, one fb period of 16 ring cycles)
  and falling at 2.3613 ns, `v(ckflat)` flat, and `v(phi)`, the ring's phase in cycles, a whole
  number at each ck rise. Known answers: the dividers' delay 61.3 ps; fb rises 661.3 ps after phi's
  multiple of 16 (3.3065 cycles), at both rises; no ck rise before fb on `v(ckflat)` (must fail).
