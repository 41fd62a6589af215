# Faults: planted slips that the sign-off must catch

Each fault is a slip that a designer could make, kept as a patch in `tests/faults/` (its first
lines say that it is a deliberate test bug and what it plants) and as a `[[fault]]` entry in
`signoff/luce.toml`. signoff applies the patch to a copy of the project, runs the entry's build
there, and reruns the entry's row at each corner that the row holds; the row must turn from met to
missed with a figure (a bench that stops is no catch). No fault is a switch in the design, and no
block was changed so that a fault would be caught.

Each row below gives the figure before (the design as it is) and with the patch, at every corner of
the row that catches it. The runs with the patch ran in a copy of the project, outside signoff's
faults check (the patch applied with `patch -p1`, then the entry's build, then the command shown),
tree named; CPU is the `time -v` user + system time of that command, which is what the fault's rerun
adds to a signoff run. Ring figures are from the schematic (transistors, pre-layout); the jitter is
from the model on blocks measured on transistors at that corner, an estimate from simulated
sensitivities and device noise, not a noise simulation; the logic bench's failures are from the
Verilated RTL around the loop model.

| fault | slip (file: what) | row that catches it (limit) | figure at each corner of the row: before → with the patch | before: run | with the patch: run | CPU the rerun adds |
|---|---|---|---|---|---|---|
| `fault_circuit_model` | `ip/bias.sp`: the copy of the core into the nbias diode (Np3, Nn3) cut to a quarter, 40 and 20 fins for 160 and 80, at the same 5 µA a fin | `jitter` ≤ 4 ps (the row holds ss only) | ss: 3.74 → 4.62 ps (model, estimate); ring L(1 MHz) −75.66 → −73.80 dBc/Hz | the clean-clone `.ci/run` of tree 7a23612, 2026-12-24, model bench at ss (Luce, Results; Figures with the wire loads doubled, Every figure of every bench: 3.7361 ps, ring L(1 MHz) −75.664 dBc/Hz) | 2026-12-24, tree 0189226 with the patch, `MODEL_JOBS=2 signoff sim build/corners/luce.toml model --corner ss`: jitter 4.62323 ps, row missed; again on tree 34f3026 with the committed patch (`signoff sim build/corners/luce.toml model --corner ss`): the same 4.62323 ps and the same rerun (741 + 5 s CPU) | 728 s (12.1 CPU-minutes: one model bench run) |
| `fault_circuit` | `ip/ring.sp`: the band leg of bit 3 (Nl3, 200 fins) drawn at l=42n, the legs' length before their resize, for l=168n | `band_overlap_ss_cold` ≥ 20 % (ss, −40 °C, 0.735 V; wire 1 and 2) | ss, wire 1: 82.20 → −88.03 %; ss, wire 2: 82.23 → −88.04 % (schematic) | 2026-12-24, tree 67ad344 as it is, `signoff sim build/corners/luce.toml ring --corner ss --at temp=-40 --at vdd=0.735 --at wire=1,2 -j 2` (790 + 6 s CPU) | 2026-12-24, tree b301516 with the patch, the same command: band 8 at DAC 0 7.27 GHz above band 7 at DAC 255 4.46 GHz (wire 1), row missed at both wire loads | 812 s (13.5 CPU-minutes: two ring bench runs) |
| `fault_logic` | `rtl/luce_seq.sv`: the band step's preset going down computed as acc − step[b − 1], the step up's sign, for acc + step[b − 1]; build `rm -rf build/model`, so that the copy's logic bench builds the patched RTL | `logic_bench`: failed checks = 0 (the row holds tt only; the bench has no corners) | 0 → 56 failed checks of 552 (model): 28 closed-loop band steps down at tt, ss and ff lost lock and passed their phase bound, their presets 70–176 LSB off | 2026-12-24, tree b301516 as it is, `signoff sim build/corners/luce.toml logic --corner tt`: failures 0, checks 552 (as in the `.ci/run` of 7a23612) | 2026-12-24, tree b301516 with the patch, `rm -rf build/model; python3 benches/logic.py`: failures 56; and `signoff run signoff/luce.toml --only faults` with this fault alone (tree 0189226): the fault's run printed logic_bench 56 (at most 0) | 73 s (1.2 CPU-minutes: the model's build from empty and the logic bench) |
| `fault_flow` | `flow/luce_ctrl.sdc`: the two max delays between ref and fb left out, so every crossing is timed as a transfer between related clocks, 100 ps apart at their closest edges | `flow_setup` ≥ 0 ns (the flow bench; no corners, the slow and fast libraries read one at a time) | slow: 0.0221 → −1.7514 ns (the watchdog's lost into the lock output; the synchronisers' first flops at −0.129 ns, the reset's release into fb's domain at −0.100 ns); hold and routing still met (routed logic) | 2026-12-24, tree 0ac0221 as it is, `signoff sim build/corners/luce.toml flow --corner tt` | 2026-12-24, a copy of tree 0ac0221 with the patch (`patch -p1`), the same command | 1612 s (26.9 CPU-minutes: one flow run) |

The three reruns of the circuit and logic faults add about 27 CPU-minutes to a signoff run, and
the flow's fault one flow run, about 27 more (the flow bench's CPU is on `signoff/pending`).

In signoff's own faults check, in the clean-clone `.ci/run` of tree 11c9f76 (2026-12-24, 8 cores),
the four were caught, each with the figure of the runs above: fault_logic by logic_bench, 56 (at
most 0); fault_circuit_model by jitter, 4.62323 ps at ss (at most 4); fault_circuit by
band_overlap_ss_cold, −88.04 % at wire 1 and 2 (at least 20); fault_flow by flow_setup,
−1.7514 ns (at least 0). The check took 728 s of wall time after the spec items, the four reruns
side by side.

In the clean-clone `.ci/run` of tree 20cec09 (2026-12-25, 8 cores; the ring bench as one plain
deck a setting, the model bench's shorter runs, the logic's band-step table read through one port
and fault_logic's patch moved to that line, the flow's router settings), the four were caught
again: fault_logic by logic_bench, 56 (at most 0); fault_circuit_model by jitter, 4.60875 ps at ss;
fault_circuit by band_overlap_ss_cold, −87.91 % at wire 1 and 2; fault_flow by flow_setup,
−1.7081 ns. The check took 588 s of wall time; the reruns' CPU as their benches printed it:
fault_flow 1179 s, fault_circuit_model 413 s, fault_circuit 98 + 97 s of ngspice, fault_logic a
rebuild of the model and one logic bench run (not printed). In the clean-clone run of tree 8bf5e5c
before it, fault_logic's patch no longer applied (its hunk named the two preset lines that the
table's one read port replaced) and the faults check failed; the patch now plants the same slip
in the one line that computes both presets.

Chosen rows. The jitter row is the model bench's only row at one corner (ss), so its fault costs
one model bench run where the bandwidth, peaking, lock and relock rows would cost three; the bias's
noise is most of the ring's (design failures, bias), and its copy into the nbias diode is a place
where a cut to save supply current leaves every mirror current as it was (the 5 GHz point moved
from code 150 to 151 of band 10), so mostly the noise moves (the other model
rows stayed met in that run: bandwidth 11.37 MHz, peaking 1.31 dB, lock 4.42 µs, relock 4.32 µs).
The ring's fault is aimed at a crossing row, which runs the ring bench at one corner (two runs,
wire 1 and 2) where the locked `band_overlap` row runs it at three (six runs). The MSB leg is the
one leg where this slip keeps the bands in order: at l=42n a lower leg carries more than the legs
below it together, so a band would start below the one under it, and the ring bench's overlap
measurement refuses bands out of order and stops the bench (its code, read, not run), which would be
no catch.

The model bench's run with the patch met a singular matrix on the operating point of one ring
table run (tab_b03_c000, at xring.ns2) and ran it again with the bench's other option set (10 GΩ
shunt, Newton first), as the clean run of tree 7a23612 did at dax_b10_c224 (`signoff/pending`,
model_op_rerun); signoff read the row from that run. The copy cut to a fortieth and to a tenth
was tried first and stopped a run each (design failures, faults).

With `signoff run signoff/luce.toml --only faults`, signoff ran the fault (patch, build, then
`signoff run --only =spec --items=logic_bench` in the copy: 56 s) and then started the rows
without the patch as `signoff run --only =spec --items=` with no item named, which began every
bench of the specification at `-j 8`; that run was stopped by its process id, so the faults check
ended there in an error. With the rows in the same run (`signoff run --only spec,faults -j 2`, on a
copy whose configuration held the logic bench and this fault alone, 2026-12-24, tree 1a68d40), the
faults check took the clean figure from the run's own rows and reran only the patched copy: 62 s,
fault_logic caught by spec:logic_bench, 56 (at most 0). So a whole signoff run adds the faults'
reruns above and does not repeat the specification without the patches.
