# Agree bench self-test inputs

Generated: `python3 make_trace.py RUN_FOLDER` in this folder writes every file here except this
README and the generator, from one run of the agree bench at tt
(`signoff sim signoff/luce.toml agree --corner tt`; RUN_FOLDER is that run's folder,
`build/signoff/luce.sim.agree/spec/agree/tt`). `python3 benches/agree.py --selftest` reads them.

- `trace_tt.txt`: the run's start (band, whole DAC code, the ring's frequency at the pause that
  the run measured) and the transistors' phase error fb - ref at the detector for the reference
  edges after a 50 ps phase step (N_PHASE of them) and after the +0.1 % frequency step that follows
  it in the same run (N_FREQ), with the cycle counts and the sha256 of the parameter file the run
  used (schematic, every block transistors).
- `params_tt.txt`: that parameter file, a byte copy (the run's step file `params_step_tt.txt`:
  the blocks that `luce_model step` reads, measured inside that run).

The self-test replays both steps with `luce_model step` from the trace's start: on the parameter
file as it is, every compared figure must lie within the 20 % limit of model_peak and
model_settle; on a copy with the pump current (icp_up_a, icp_dn_a) at 0.4x, one at least must not.
