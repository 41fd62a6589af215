# Design failures

Each failure met while designing Luce: what happened, its cause, and the fix. Newest last.

## tools/lut

- **Inverter-chain operating point did not converge.** The first table runs logged a singular
  matrix at a device's internal temperature node during gmin stepping; at l = 42 nm FO4 both gmin
  methods failed and only source stepping recovered. Cause: an undetermined chain with every node
  free at the operating point. Fix: `.nodeset` of every chain node to its logic state; the log
  check rejects any run with those messages.
- **Starved-ring operating point.** The same warning with one ring node held at start. Fix: all
  three nodes held (0 / vdd / 0) by `.ic`.
- **Table run over its CPU budget** (about 60 s a corner). Fix: chain step 0.5 → 1 ps (within 0.4 %
  of a 0.1 ps run), six bias points, ring runs 6 → 4 ns with a check that the period has settled:
  27 s a corner.

## Integral path logic (rtl/)

- **Outputs unknown until the first clock in the logic bench.** rst_n started at 0, so Icarus saw
  no falling edge and the asynchronous reset never acted. Fix: rst_n starts unknown and is driven
  low 1 ps later, as a real reset input does at power-up.
- **The R6 check could not see the bug it is for.** With zero-delay flops, bb wired straight into
  the adder passed the DAC-step check. Fix: the bench also fails when the adder's result moves
  between a rising edge and the next falling edge.
- **The d_cosim smoke stimulus told few DAC bits apart.** Toggling 127 ↔ 128 let a swap of q0 and
  q1 show as one mismatch. Fix: loads of 0x0F, 0x33 and 0x55 give each bit its own signature.
- **Icarus read a valid word as unknown** in `$isunknown(rows[nrow-1])` with a longint index.
  Fix: copy the word to a variable first.

## bias

- **A switch to turn the vbref divider off put vbref at 0.46 V** instead of 0.35 V: an nmos_lvt
  switch of 32 fins. Cause: these lvt devices give only about 7 kΩ a fin at vgs = 0.7 V. Fix: the
  divider stays on (0.82 mW at tt), stated in the block's header.
- **First R gave 20 µA, not 10.** R = 6.2 kΩ was sized by the weak-inversion formula; 5 µA a fin
  is moderate inversion here. Fix: a DC sweep of R put 10 µA at 10 kΩ·rfac.

## cp

- **Force-up path delivered 47 % of its current at ss −40 °C** through an nmos pass gated by fup
  (vgs 0.2 V). Fix: a pmos pass equal to the steering switch, with fupb from a one-device
  inverter.
- **half_ratio 0.76** with a 4-fin nmos_lvt switch: its drop starved the second diode. Fix:
  nmos_slvt of 16 fins, 0.51–0.53.
- **Icp fell to 65 µA at vbref + 0.15 V at ss** with a 20-fin up source. Fix: 40 fins (lower
  current density), 77 µA.
- **A scratch bench read Icp about 7 µA low** because vbref moves by Icp·Rref when the current
  leaves the dump. Fix: the bench adds the change of the current in R to the hold source's.

## ring and dac

- **The DAC gave no current; code 255 ran slower than code 0.** The nmos mirror from nbias fed an
  nmos diode, so nothing sourced its current. Fix: a pmos mirror feeds the diode.
- **The ring stopped oscillating.** Node capacitance from the inverters alone (512 fins at
  0.25 mA) let iint rise to 0.41 V. Fix: 192-fin inverters and a separate 1000-fin nmos gate as
  each node's capacitance.
- **Kvp below 3 GHz/V at ss.** A bare proportional device at vgs = vdd/2 moved its gm 3.3 times
  from ss to ff (Kvp 2.7–5.5 GHz/V). Fix: 550 Ω·rfac source degeneration: 3.66–5.15 GHz/V.
- **ff ring-bench runs aborted with "timestep too small".** The bench's load inverters drove only
  0.12 fF, giving sub-picosecond edges. Fix: 1 fF·cfac on their outputs, a 3 ps step passes.
- **Top bands read 0.3 % high.** The start-up kick let iint jump 65 mV and upset nbias for about
  1 ns. Fix: iint starts at its running mean; the period settles within a cycle.
- **ck duty 36 %.** 4:4 output inverters after a slow starved fall. Fix: 14:2 sizing, 45–52 %.
