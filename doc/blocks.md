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
| dac | vdd vss nbias d0 d1 d2 d3 d4 d5 d6 d7 iint | sinks code·I_lsb from iint (0.05–0.35 V); d0 is the LSB |
| pfd | vdd vss ref fb open up upb dn dnb | tri-state PFD of kit flip-flops with a delayed reset (41.7 / 58.5 / 30.9 ps at tt / ss / ff, pfd bench); open high holds both flops reset (up = dn = 0); upb, dnb one INVxp33 after up, dn; each output drives one 6-fin gate of the pump's switch order (76 devices) |
| cp | vdd vss up upb dn dnb fup fdn half trim0 trim1 trim2 trim3 nbias pbias vprop vbref | current-steering pump into R to vbref and Cr, with its own switch drivers: a cross-coupled NOR pair a side orders make-before-break steering from up/upb (dn/dnb), and each current's window is set by its 40-fin switch to vprop (up and down windows within 0.77 ps at tt / ss / ff, pfd bench); fup/fdn force the pump up or down through the same switches (loop open, trim windows); half halves Icp; vbref 0.32-0.37 V (cp bench, vbset) |
| sabb | vdd vss clk inp inn q qb | StrongARM + SR latch; clk = ref, inp = fb, inn = fbb; q high: fb was high at ref's rising edge (fb early) |
| div2 | vdd vss ck q qb | TSPC ÷2 |
| div678 | vdd vss ck sel0 sel1 fb fbb | TSPC ÷6/7/8: sel1 sel0 = 00 ÷6, 01 ÷7, 10 ÷8; fb and fbb from one latch |
| buf | vdd vss in out | CMOS buffer into the serializer's 30 fF |

Overall ratio N = 2 × (6, 7, 8) = 12, 14, 16.
