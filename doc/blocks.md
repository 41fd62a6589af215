# Luce blocks: ports, levels and conventions

One block a file in `ip/`, a hand-written ngspice subcircuit named as its file. `ip/luce.sp` wires
them for benches and is included by decks; it is not a cell of `signoff/luce.toml`.

## Conventions every block keeps

- Supply ports `vdd vss`; logic levels are rail to rail (0 and vdd) unless a port says otherwise.
- Devices are BSIM-CMG instances whose names start with `N` (`Nn1 d g s b nmos_lvt nfin=4 l=42n`),
  from the kit's `nmos_lvt/pmos_lvt` (or `_rvt/_slvt` where a comment says why).
- Every resistor is `{R*rfac}`, every capacitor `{C*cfac}`; corner parameters `vdd rfac cfac wire`
  come from the corner's header.
- Wire loads: each internal net of a block gets `{0.15f*wire*cfac}` to vss at the end of its file.
  The 0.5 fF of a net between blocks is placed once, in `ip/luce.sp` (and in a block's own bench on
  the block's ports), never inside a block.
- No ideal source, switch, delay or amplifier inside or between blocks; no `m=` on a subcircuit of
  our own (repeat the instance); kit standard cells are used by their kit names
  (`DFFASRHQNx1_ASAP7_75t_R` etc.; port order VSS VDD first, as in the kit's SPICE).
- Mismatch: where a block's matching matters its subcircuit takes instance parameters `dv...=0`
  that are passed to `delvtrand` of the devices concerned; benches draw them with fixed seeds,
  σ = 10 mV/√nfin.

## Bias currents shared between blocks

- `nbias`: gate of the bias core's diode, 40 cells of a diode-connected `nmos_lvt nfin=2 l=42n`
  each carrying I_u = 10 µA at tt (`nfin=80`, 0.4 mA: forty times less relative noise, the same
  voltage). A mirror `nmos_lvt l=42n nfin=2k` with vds ≥ 0.15 V sinks k·10 µA.
- `pbias`: gate of the core's pmos diode, 40 cells of a `pmos_lvt nfin=2 l=42n` carrying 10 µA
  each from vdd; mirrors alike (5 µA a fin).
- `vbref`: ≈ vdd/2, output resistance Rref ≤ 200 Ω up to 100 MHz (R/10), no large decoupling.

## Ports (in order)

| block | ports | notes |
|---|---|---|
| bias | vdd vss en nbias pbias vbref | en high: running; low: off, nbias low, pbias high |
| ring | vdd vss band0 band1 band2 band3 iint vprop nbias ck ckb | band code static logic; `iint` is the ring's starved source node, into which the DAC sinks; vprop ≈ vbref in lock; ck, ckb rail-to-rail clock outputs (ck → buf, ckb → div2) |
| dac | vdd vss nbias d0 d1 d2 d3 d4 d5 d6 d7 iint | sinks code·I_lsb from iint (0.15–0.40 V); d0 is the LSB; d7..d4 are thermometer-decoded inside; iint also drives one pmos gate (300 fins, the dump rail's level shift) |
| pfd | vdd vss ref fb open up upb dn dnb | tri-state PFD of kit flip-flops; open high holds both flops reset (up = dn = 0) |
| cp | vdd vss up upb dn dnb fup fdn half trim0 trim1 trim2 trim3 nbias pbias vprop vbref | current-steering pump into R to vbref and Cr; fup/fdn force the pump up or down (loop open, trim windows); half halves Icp |
| sabb | vdd vss clk inp inn q qb | StrongARM + SR latch; clk = ref, inp = fb, inn = fbb; q high: fb was high at ref's rising edge (fb early) |
| div2 | vdd vss ck q qb | TSPC ÷2 |
| div678 | vdd vss ck sel0 sel1 fb fbb | TSPC ÷6/7/8: sel1 sel0 = 00 ÷6, 01 ÷7, 10 ÷8; fb and fbb from one latch |
| buf | vdd vss in out | CMOS buffer into the serializer's 30 fF |

Overall ratio N = 2 × (6, 7, 8) = 12, 14, 16.

## dac: 4 + 4 segmented current DAC

Figures below come from the kit's gm/ID tables (`make lut`, l = 42 nm, |vds| = vdd/2) or from the
dacmm bench (`signoff sim signoff/luce.toml dacmm --corner C`, schematic, 40 seeds, σ(Vt) =
10 mV/√nfin on every device of the DAC and the bias), as named.

- Function: sinks code·I_lsb from iint, I_lsb = 0.312 µA at tt (0.321 ss, 0.319 ff: dacmm
  lsb_ua), 255·I_lsb ≈ 80 µA = 1.6 band legs, tracking nbias. Codes: x = d7..d4 selects 15
  thermometer units of 16 LSB (unit k on when x ≥ k), d3..d0 four binary units of 8, 4, 2, 1 LSB.
- Mismatch: a unit in weak inversion has σ(I)/I = (gm/ID)·σ(Vt). At 1.2 nA a fin gm/ID is
  38.8 /V at tt, 29.1 at ss (125 °C), 49.7 at ff (−40 °C) (gm/ID tables). The worst carries,
  16K − 1 → 16K, swap one unit (16 LSB) for the 15 binary LSB: σ = (gm/ID)·0.01·√(31/n) LSB for
  n fins a LSB. n = 256 gives 0.17 LSB at ff (3σ 0.52), 0.135 at tt, 0.10 at ss; the 40 seeds'
  largest carry σ reads 0.200 / 0.156 / 0.117 LSB at ff / tt / ss (carry_3sigma_lsb 0.60 / 0.47
  / 0.35), worst |DNL| 0.47 / 0.37 / 0.33 LSB, smallest step 0.53 / 0.63 / 0.67 LSB, no seed
  non-monotonic (dacmm). 65,280 unit fins in 19 devices (4096 a unit).
- Sources and reference: units and the diode Nd are nmos_rvt, l = 42 nm, at 1.2 nA a fin. Nd's
  vds is its vgs: 0.085 V at ss for rvt (2.5 kT/q, saturated) where lvt has 0.015 V (gm/ID
  tables) and would sit in triode while the units do not, raising the ss LSB by about 40 %. nbias
  → Nm (40 µA) → pmos 1:4 → 160 µA into Nd (124,000 fins); the current is large so that the
  units' gates (about 190k fins) charge soon after power-up: within 1 % of rest in 6.2 / 4.8 /
  6.9 ns at tt / ss / ff (dacmm powerup_settle_ns, codes 128 and 255, from every node at 0 V with
  the bias enabled from t = 0).
- Cascodes: each unit has one (lvt, 50 nA a fin); vc from Nv leaves the units' drains near
  3.5 kT/q, so a unit's current does not follow iint, and a steered unit's 45 fF drain does not
  move.
- Steering and decoder (30 switches, two a unit, plus 4 inverters for the complements of d7..d4):
  with x = 8a + r, unit 8 goes to iint when a = 1, else to the dump. Units 9–15 decode r into
  unit 8's node (on when a and r ≥ k − 8); units 1–7 decode r into iint, with unit 8's node as
  their off side (on when a or r ≥ k). Each half does the same on b with units 12 and 4, and so on
  down to e = d4. A switch carries 8 fins for each 5 µA unit it can carry (64 fins for a's pair).
  At ss, iint 0.20 V, a unit can pass four switches in series and the stack (source, cascode,
  switches) runs short of headroom at the major carries: the nominal DAC's largest |DNL| is
  0.136 LSB at ss (0.022 at tt, 0.011 at ff; dacmm nominal_dnl_lsb). Binary units have one pair
  each, the complement from one of 4 more inverters.
- Dump rail: off units sink from vdp, which follows v(iint): a pmos follower of iint (g = v(iint)
  + |vgs|) and a 4000-fin nmos follower from g (vdp = g − vgs), with 40 µA from nbias so that its
  current spans 40–120 µA over the codes. A steered unit's node then sits near the same voltage
  on both sides, and the charge of an edge into iint stays small: 127 → 128 and back net −0.33 /
  +0.15 / −0.40 LSB·cycles at tt / ss / ff, each edge at most 0.42 / 0.37 / 0.49 LSB·cycles
  (dacmm glitch_pair_lsb, glitch_lsb; an LSB·cycle is I_lsb·3.2 ns ≈ 1 fC).
- Settling of 127 ↔ 128 to 0.25 LSB: 1.02 / 0.63 / 0.87 ns (dacmm settle_ns).
- In the ring (ring bench, tt, wire 1): LSB 1.436 MHz at the 5 GHz point (band 9, code 117), band
  overlap 64.7 %; the 127 → 128 step there reads 3.11 LSB (dac_mid_step_lsb), while the DAC's own
  DC table steps by 1.0 LSB (model bench at tt: dac_dnl_max_lsb 0.022). The ring's iint ripples
  at three times the clock, and the switch network's loss at that ripple changes with the route
  of units 1–7, which pass unit 8's node from code 128 on. Open: a larger step, not a fold.
- Size: 102 devices (the binary cut had 20): 19 sources, 19 cascodes, 38 switches, 16 inverter
  devices, 10 for the reference, cascode bias and dump rail; 51 wire loads.
