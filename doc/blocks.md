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

- `nbias`: gate of the bias block's diode `nmos_lvt nfin=80 l=42n` (Nn3), 40 cells' worth of a
  diode-connected `nmos_lvt nfin=2 l=42n` carrying I_u = 10 µA at tt (0.4 mA: forty times less
  relative noise, the same voltage). A mirror `nmos_lvt l=42n nfin=2k` with vds ≥ 0.15 V sinks
  k·I_u. I_u follows the transistors, not the resistors: 10.0 µA tt, 7.45 µA ss, 13.0 µA ff,
  9.33 µA ss at −40 °C and 0.735 V, 10.6 µA ff at 125 °C and 0.665 V, the same with R and C ±20 %
  (bias bench, schematic). Every mirror of it (band legs, DAC, pump) scales alike.
- `pbias`: gate of the core's pmos diode `pmos_lvt nfin=160 l=42n` (Np2) carrying 40·I_u from
  vdd; a mirror `pmos_lvt l=42n nfin=4k` sources k·I_u (2.5 µA a fin).
- `vbref`: referred to vss, 0.32–0.38 V (0.352 V tt, 0.336 V ss, 0.355 V ff, 0.376 V ss cold,
  0.317 V ff hot); output resistance Rref ≤ R/10 of the pump's 2 kΩ·rfac up to 100 MHz (125 Ω at
  ss, 57–85 Ω elsewhere, bias bench), no capacitor; at vss with en low.

## Ports (in order)

| block | ports | notes |
|---|---|---|
| bias | vdd vss en nbias pbias vbref | en high: running; low: off, nbias and vbref low, pbias high |
| ring | vdd vss band0 band1 band2 band3 iint vprop nbias ck ckb | band code static logic (load: one 8+8-fin inverter a pin, the switches' gates are driven inside); `iint` is the ring's starved source node, into which the DAC sinks; vprop ≈ vbref in lock (load: one `nmos_lvt nfin=93` gate); ck, ckb rail-to-rail clock outputs (ck → buf, ckb → div2) |
| dac | vdd vss nbias d0 d1 d2 d3 d4 d5 d6 d7 iint | sinks code·I_lsb from iint (0.15–0.40 V); d0 is the LSB; d7..d4 are thermometer-decoded inside; iint sees 80 Ω·rfac into io, which holds 1 pF·cfac, the switches' drains and one pmos gate (300 fins, the dump rail's level shift) |
| pfd | vdd vss ref fb open up upb dn dnb | tri-state PFD of kit flip-flops with a delayed reset (41.7 / 58.5 / 30.9 ps at tt / ss / ff, pfd bench); open high holds both flops reset (up = dn = 0); upb, dnb one INVxp33 after up, dn; each output drives one 6-fin gate of the pump's switch order (76 devices) |
| cp | vdd vss up upb dn dnb fup fdn half trim0 trim1 trim2 trim3 nbias pbias vprop vbref | current-steering pump into R to vbref and Cr, with its own switch drivers: a cross-coupled NOR pair a side orders make-before-break steering from up/upb (dn/dnb), and each current's window is set by its 40-fin switch to vprop (up and down windows within 0.77 ps at tt / ss / ff, pfd bench); fup/fdn force the pump up or down through the same switches (loop open, trim windows); half halves Icp; vbref 0.32-0.37 V (cp bench, vbset) |
| sabb | vdd vss clk inp inn q qb | StrongARM + SR latch; clk = ref, inp = fb, inn = fbb; q high: fb was high at ref's rising edge (fb early) |
| div2 | vdd vss ck q qb | TSPC ÷2 |
| div678 | vdd vss ck sel0 sel1 fb fbb | TSPC ÷6/7/8: sel1 sel0 = 00 ÷6, 01 ÷7, 10 ÷8; fb and fbb from one latch |
| buf | vdd vss in out | CMOS buffer into the serializer's 30 fF |

Overall ratio N = 2 × (6, 7, 8) = 12, 14, 16.

## bias

A beta multiplier whose resistor is a triode transistor stack, so that no ideal resistor sets the
current (design review C1), a copy of it into the nbias diode, a start-up, and a diode for vbref.

- Core: the rvt diode Nn1 (80 fins) and the lvt Nn2 (K = 8, 640 fins) share the gate ng; the 1:1
  pmos mirror Np1/Np2 forces equal currents, so v_gs,rvt(I) = v_gs,lvt(I) + I·R_st, where the
  stack Nr1–Nr4 (slvt, 4 × 84 fins, l = 20 nm, gate ng) is in triode with
  R_st ≈ 4L / (μC_ox·W·(v_ng − V_t,slvt)). The three thresholds (rvt > lvt > slvt) do the work
  that I·R did: I depends on μC_ox, the thresholds and the fin counts only. It falls with slow
  devices and with temperature, where the ring is faster per unit of current (ring below).
- Relative to the previous beta multiplier at nominal R (rfac = 1: 7.83 µA at ff, −40 °C;
  10.65 µA at ss, 125 °C; bias bench on that bias, schematic), the current is 1.66× at ff and
  0.70× at ss (13.03 and 7.45 µA; design review E4 asks ≥ 1.13× and ≤ 1.14×).
- The copy Np3 → Nn3 keeps nbias an lvt diode at 5 µA a fin for every mirror. The pmos run at
  2.5 µA a fin: more fins lower the supply's pull on Np1's drain (the one that does not follow
  vdd), fewer lower their noise.
- Start-up: Np4/Nn4 sense nbias (trip point below nbias's 0.34–0.40 V in operation); while nbias
  is low, Nn5 pulls pbias into enb. Clamps: with en low, Nn7, Nn8, Nvc hold nbias, ng and vbref at
  vss and Np7 holds pbias at vdd; the vbref clamp also keeps vbref from floating while the core
  is off in an operating-point search (without it the bias bench's operating point failed at tt).
- vbref: Npv (2× the core, 0.8 mA at tt) into the diode Nv (213 fins, 3/4 of nbias's density):
  Rref = 1/gm ≤ R/10 = 160 Ω at ss with R −20 %. It no longer follows the supply, which removes
  Kvp/2 of pushing (design review C12).

| figure (bias bench, schematic) | tt | ss | ff | ss, −40 °C, 0.735 V | ff, 125 °C, 0.665 V |
|---|---|---|---|---|---|
| I_u, nmos_lvt nfin=2 mirror at vdd/2 (µA) | 10.02 | 7.45 | 13.03 | 9.33 | 10.61 |
| vbref (V) | 0.352 | 0.336 | 0.355 | 0.376 | 0.317 |
| Rref at 1 and 100 MHz, worst (Ω) | 82 | 125 | 57 | 84 | 85 |
| start-up from en (ns) / from a 10 ns supply ramp | 0.91 / 9.2 | 1.14 / 9.4 | 0.67 / 9.0 | 1.00 / – | 0.79 / – |
| supply current (mA) | 2.02 | 1.50 | 2.61 | 1.88 | 2.12 |

With R and C ±20 % (ss at 0.8, ff at 1.2) the currents and vbref are unchanged; Rref 125 Ω and
57 Ω. Off: mirror currents ≤ 4 nA. Supply current at tt: core 0.8 mA, copy 0.4 mA, vbref 0.8 mA
(1.41 mW), against 2.00 mA of the previous bias with its vdd/2 divider.

## ring

Three current-starved inverters; only the pull-downs are starved, from the shared node iint.

- f ≈ I/(3·C_n·ΔV): C_n from devices (the 1060-fin `nmos_slvt` gate Nc plus the inverters), not
  ideal capacitors, so cfac does not move the range. 5.0 GHz takes 0.84 mA at tt, 0.64 mA at ss,
  1.15 mA at ff (ring bench, band 9–10).
- Bands: I = I_base + I_prop + k·I_step + code·I_lsb, k = 0..15, I_step = 25 leg fins of
  `nmos_lvt l=168n` (about 4·I_u, 0.8 of the first ring's 10 fins at l=42n): the base leg Nb0
  (48 fins at l=42n) and the proportional device set band 0, band bit b adds 25·2^b fins of leg;
  the DAC spans about 2.0 steps, so adjacent bands overlap by 82–124 % of a step at the corners
  (ring bench, 2026-12-23; row band_overlap ≥ 20 %).
- Binary legs and the 7 → 8 carry: that carry turns 7 steps of legs off and 8 on, so it carries
  the mismatch of 15 steps of legs (σ = 10 mV/√nfin a device), where a 0 → 1 step carries one.
  With 10 fins at l=42n a step, the factorial's worst trial (cold, NMOS slow, PMOS fast) left
  bands 7 and 8 with 4 % overlap (`doc/doe.md`). The step is now 0.8 of what it was (the DAC
  spans 2.0 steps, not 1.6) and a leg is l=168n, a third of a 42n fin's current, so a step has
  2.5× the fins and the carry's σ falls by about 1.6×. The mirror ratio of a 168n leg to the 42n
  nbias diode stays within 1 % over tt, ss, ff and −40 to 125 °C (kit, one vgs). The cost is
  range at the top: f_high falls about 0.6 GHz (least margin 16.4 % over 5.0 GHz, ff with R and
  C +20 %; ring bench, 2026-12-23).
- The legs' drains stay more than 0.2 V above vss (design review C12): the inverters' pull-downs
  are `nmos_slvt nfin=384 l=20n`, which need less gate drive for the same current, so iint sits
  higher (mean leg drain at band 15, DAC 255: 0.242 V at ss, 0.239 V at ss with R and C −20 %);
  the switches are slvt, 4 fins for each 10 µA of their leg at tt.
- Band pins (design review H2, H9): iint ripples at three times the clock, and a switch's gate
  couples to it through the channel (C_ch ≈ 0.1 fF a switch fin while on, kit at tt). A gate
  driven through any impedance Z follows by about ω·C_ch·Z and moves the ring (about 1 % with a
  kit INVx1 on the pin). So each pin drives only an 8+8-fin inverter, and a second inverter, one
  pmos fin and half an nmos fin for each switch fin, drives the gate g_k and holds it at its rail:
  the gate ripples by ω·C_ch·R_on ≈ 2π·15 GHz · 0.1 fF · 7.4 kΩ ≈ 0.07 of iint's ripple at every
  bit (R_on and C_ch both scale with the switch). The gates move within a few tens of ps of the
  pin, every bit alike, so a multi-bit band step turns the legs over together (a one-off
  transient of 2026-12-23, not a bench: band 7 → 8 at code 128 from kit INVx1 drivers, pin edge
  to g3 at vdd/2 in 33 ps at tt and 43 ps at ss, the ring's period changing in the cycle of the
  edge; schematic). Two inversions
  keep the polarity (bit high = leg on). With the pins tied, the ring with these drivers runs
  0.038 % from the same ring with its switch gates tied straight to the rails (the same one-off
  runs, tt, band 8, code 144): the drivers hold the gates nearly as a rail does. MOS capacitors on the gates were tried and dropped
  (design failures). The ring bench drives its band pins through kit INVx1 cells as the logic does
  and prints band_pin_move_pct, the 5 GHz point with driven pins against tied ones (row
  band_pin_move, |move| ≤ 0.1 %).
- Range: the bias current falls with slow devices and heat, where the ring runs faster per unit of
  current, so both ends hold at every corner and crossing with more than 21 % margin.
- Kvp = gm_eff·df/dI with Npr (93 fins) degenerated by 620 Ω·rfac: 3.2–5.6 GHz/V over corners and
  crossings (rfac moves it: gm_eff leans towards 1/Rpr).

The ring bench (`signoff sim signoff/luce.toml ring --corner tt,ss,ff`, which also runs the
crossings' rows; schematic) prints, at each corner and crossing, wire 1 and 2: f_low_ghz and
f_high_ghz (rows range_low, range_high), margin_low_pct and margin_high_pct, overlap_pct (row
band_overlap), kvp_ghz_v and chord_ghz_v, ibias_ua and vbref_v, push_up / push_dn_mhz_per_mv,
drift_mhz_per_c and drift_lsb_per_c, track_up_c and track_dn_c, leg_drain_v, dac_lsb_mhz,
dac_step_max_lsb, dac_step_min_lsb and dac_mid_step_lsb (rows dac_carry_max, dac_carry_min),
band_pin_move_pct, and every band's f at DAC 0 and 255. Its log holds each run and each carry's
step. Since the DAC's isolation from iint (dac, below) the whole ring runs 1–5 % faster than the
table of the earlier runs: the RC low-pass draws iint's ripple current at 15 GHz. Pushing is
measured 35 mV inside the supply range from the corner's supply, drift over 10 °C inside
−40..125 °C (ss: 125 → 115 °C), both at the 5 GHz point with vprop fed from vbref.

## dac: 4 + 4 segmented current DAC

Figures below come from the kit's gm/ID tables (`make lut`, l = 42 nm, |vds| = vdd/2) or from the
dacmm bench (`signoff sim signoff/luce.toml dacmm --corner C`, schematic, 40 seeds, σ(Vt) =
10 mV/√nfin on every device of the DAC and the bias), as named.

- Function: sinks code·I_lsb from iint, I_lsb = 0.312 µA at tt (0.321 ss, 0.319 ff: dacmm
  lsb_ua), 255·I_lsb ≈ 80 µA = 1.6 band legs, tracking nbias. Codes: x = d7..d4 selects 15
  thermometer units of 16 LSB (unit k on when x ≥ k), d3..d0 four binary units of 8, 4, 2, 1 LSB.
  The code comes from the integral path's dithered delta-sigma (luce_dsm, design review H3): with
  the loop closed it moves among m − 1, m and m + 1 about the accumulator's nearest code m at
  every ref edge, so consecutive codes may differ by two LSB.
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
- Dump rail: off units sink from vdp, which follows v(io), the DAC's filtered output: a pmos
  follower of io (g = v(io) + |vgs|) and a 4000-fin nmos follower from g (vdp = g − vgs), with 40 µA from nbias so that its
  current spans 40–120 µA over the codes. A steered unit's node then sits near the same voltage
  on both sides, and the charge of an edge into iint stays small: 127 → 128 and back net −0.33 /
  +0.15 / −0.40 LSB·cycles at tt / ss / ff, each edge at most 0.42 / 0.37 / 0.49 LSB·cycles
  (dacmm glitch_pair_lsb, glitch_lsb; an LSB·cycle is I_lsb·3.2 ns ≈ 1 fC).
- Settling of 127 ↔ 128 to 0.25 LSB: 1.02 / 0.63 / 0.87 ns (dacmm settle_ns).
  The dacmm figures above (power-up, glitch, settling) are of the runs before the isolation
  below; the isolation's own run is named there.
- Isolation from iint (design review H1): the switch network's drains (Na*, up to 64 fins)
  collect into io, which reaches the ring's iint through Ro = 80 Ω·rfac, with Co = 1 pF·cfac from
  io to vss. iint ripples about ±50 mV at 3·f_vco ≈ 15 GHz; with io on iint that ripple made the
  switches' mean current depend on the route of units 1–7 (through unit 8's node from code 128
  on), so the carries stepped 2–6 LSB in the ring while the DC table stepped 1 (the ring bench's
  dac_step_max_lsb before the mend). On io the ripple is |1/(1 + jωRoCo)| ≈ 1/(ω·80 Ω·1 pF) ≈
  1/7.5 of iint's. Ro is set by headroom: the DC drop is 255·I_lsb·Ro·rfac ≈ 82 µA · 96 Ω ≈
  8 mV at full scale at ss (R +20 %), inside the plan's 10 mV, where the units' stack has the
  least room (ss and −40 °C). Co then sets the filter; Ro·Co ≈ 80 ps adds little to the DAC's
  10 ns power-up and settles a code step at iint well inside a reference cycle (dacmm at ss
  after the isolation, `make bench BENCH=dacmm CORNER=ss` of 2026-12-23, schematic:
  powerup_settle_ns 5.88, settle_ns 0.855, carry_3sigma_lsb 0.351, worst_dnl_lsb 0.322). Co is a passive that spreads with cfac (as the pump's ripple capacitor): MOS capacitors
  of 10,000 fins made the ring bench's operating point singular (design failures). The RC draws
  iint's ripple current and moves the whole ring by 1–5 %. The ring bench prints every carry's
  step in LSB of the band's mean step (dac_step_max_lsb, dac_step_min_lsb, dac_mid_step_lsb;
  rows dac_carry_max ≤ 1.5, dac_carry_min ≥ 0.5).
- Size: 102 devices (the binary cut had 20): 19 sources, 19 cascodes, 38 switches, 16 inverter
  devices, 10 for the reference, cascode bias and dump rail; the output's Ro and Co; 52 wire
  loads.

## Control logic's timing constraints (`flow/luce_ctrl.sdc`)

`luce_ctrl` with every module it instantiates goes through the kit's stock OpenROAD flow on the
ASAP7 standard cells (`flow/config.mk`, run by `flow/flow.py`: the flow bench, `make flow`).
Synthesis is at the slow library; placement, the tree and routing are repaired at slow and fast
together, with hold repaired 20 ps past zero; the routed design is then read with one corner's
Liberty at a time, slow then fast, with the flow's extracted parasitics. Regular-threshold cells,
with the kit's low-threshold ones open to the repair's threshold swap. The SDC is in ps and fF and
names ports only (sign-off reads the layout flat). The bench's figures are in the README's results.

- **ref** (`clk`): 312.5 MHz, 3200 ps; 20 ps uncertainty on both clocks; a 5 % derate early and
  late, in the SDC so that the flow repairs against what the bench reads.
- **ref's duty**: the specification gives the reference none; a crystal buffer gives 45–55 %, the
  range Luce accepts. The waveform states the middle, `{0 1600}`; the half-cycle paths
  (launched on one edge of ref, captured on the other) take 160 ps (5 % of the period) more
  uncertainty in each direction (`set_clock_uncertainty -rise_from ref -fall_to ref` and
  `-fall_from ref -rise_to ref`, 180 ps with the 20), so each is timed in the shorter phase that
  the range allows, 1440 ps: rise to fall is the high phase, short at 45 % duty; fall to rise the
  low phase, short at 55 %. Hold on those paths takes the same, for the edge that moves the other
  way. A waveform alone covers one end of the range only.
- **fb**: its own clock at its fastest: the ring's highest band in the factorial's worst trial
  (ff, 125 °C, 0.735 V; [the ring's factorial](doe.md), Worst trial) is 6.805 GHz, 567 MHz at
  N = 12 (1763 ps); the period is 1700 ps (588 MHz, a ring at 7.06 GHz), 3.7 % shorter.
- **ref ↔ fb**: asynchronous. Every path between them is a synchronised crossing: fb's Gray count
  into ref's two flops (`luce_fcount`), ref's 3-bit Gray count and the acknowledge and `closed`
  into fb's two flops and the request back into ref's (`luce_refwd`), the reset's release into
  fb's own two-flop release, and the watchdog's `lost` gating the lock flag (a status level, read
  at `lock` and in STATUS). A Gray word's bits must reach their first flops within one period of
  the clock that launches it (the word changes at most once a launch period), so that a sample
  mixes at most two adjacent words; one period of the destination covers that only from ref to fb.
  So: ref → fb is held to fb's period, 1700 ps (ref's word changes every 3200 ps); fb → ref to
  1500 ps, under fb's fastest period, with the launch clock's skew: `set_max_delay` of 1400 ps of
  data path (OpenSTA's `-ignore_clock_latency`, SDC's `-datapath_only`) and 100 ps for fb's tree
  (`fb_launch_skew`), which the flow bench checks on the routed design (its fb latency spread,
  `fb_skew_ps`; the allowance less the spread counts as setup slack when it is smaller); the
  request into ref's flops shares that bound. The watchdog's `lost` reaches `lock` and the register
  read as a status level, no Gray word, so fb to the output ports keeps ref's period. The hold
  relation between the two clocks is cut (`set_false_path -hold`), since their edges are
  unrelated and the first flop of each synchroniser takes its sample early or late. No
  `set_clock_groups`: like a false path, an asynchronous clock group outranks a max delay in SDC's
  precedence, and would leave the crossings untimed.
- **bb**: the StrongARM's decision, an input 30 (min) to 150 ps (max) after ref rises, as it
  settles; it is retimed on ref's falling edge (`luce_accum`, design review R6), so it has the
  high phase less 150 ps to that flop (1440 ps at 45 % duty). The retimed decision only selects
  (design review K2): `luce_accum` works out the next accumulator for each decision, and
  `luce_dsm` the code and error register for each, from the rising edge, so the half-cycle path
  from the falling edge to the DAC register is a 2:1 multiplexer. Before, the decision ran through
  the accumulator's adder and the delta-sigma in half a period and closed by 22 ps at the slow
  corner with 50 % duty assumed (design failures).
- **rst_n**: asserted asynchronously and released on ref through two flops (`luce_ctrl`), so the
  port is a false path; the released reset is timed inside as recovery and removal on ref, and
  into fb's domain as one of the crossings above.
- **Register port** (`reg_we`, `reg_addr`, `reg_wdata`, `reg_rdata`): on ref; the host's inputs
  arrive at 30 % of the cycle, and it takes `reg_rdata`, a combinational read of `reg_addr`, 30 %
  of the cycle before the next edge, which leaves 40 % for the read.
- **band and dac**: through the ring's local band drivers and the DAC's switch inverters, they
  must settle within an eighth of a reference cycle (400 ps) of ref's edge, so that a band or
  code step lands early in its cycle and the DAC's output settles well inside it: output delay
  2800 ps (max), 0 (min).
- **sel, trim, fup, fdn, half, open, bias_en, lock, cal_fail, ref_lost**: they change at window
  boundaries with settle cycles after, or are status: half a cycle (1600 ps).
- Loads: 2 fF on every output (a kit inverter's gate and its wire); 20 ps input transitions.
