# Band-step bench self-test input

`tb_bandstep_cosim.sv`, written here: a self-checking Icarus bench of
`benches/cosim/luce_bandstep_cosim.sv`. `python3 benches/bandstep.py --selftest` builds it with the
integral path's RTL and runs it. Cases: band 7 → 8 with the code moved down 146 from 250, band 9 →
8 moved up 140 from 3, and both rails (10 − 146 gives 0, 200 + 146 gives 255.996). Each checks
that the band and the accumulator's load change on the same rising edge of ref, that the gear
drops to F = 2 there, that the DAC's code follows on that edge, and that a second request does
not step again. It prints `PASS` or `FAIL: ...` lines.
