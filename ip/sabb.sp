* sabb: StrongARM bang-bang phase detector with an SR (NAND) latch; samples fb at ref's rising edge
*
* Ports (in order):
*   vdd vss  supply
*   clk      in   ref, rail to rail; high: evaluate, low: precharge. Loads the tail (4 fins),
*                 the bridge (1) and the two precharge devices (1 each)
*   inp      in   fb from the divider's latch; loads one inverter (2 + 2 fins of gate)
*   inn      in   fbb, fb's complement from the same latch; loads alike
*   q        out  high when fb was high at clk's rising edge (fb early); held through precharge;
*                 drives the retiming flop's D pin and wire
*   qb       out  its complement
* Instance parameters (mismatch, V, to delvtrand; 0 nominal): dvn1 dvn2 input pair, dvn3 dvn4 latch
* NMOS, dvp5 dvp6 latch PMOS, dvp7 dvn8 the inp inverter, dvp9 dvn10 the inn inverter.
*
* Design. The loop settles where this detector samples fb 50/50, so the flip skew (fb - ref at which
* the decision flips, the aperture delay) adds straight to the static phase error. The StrongARM
* decides some picoseconds after clk's 50 % point: tail turn-on, then integration until the PMOS
* pair regenerates. With fb/fbb straight on the pair the flip skew was 10.6 ps at tt (scratch run,
* read at fb's vdd/2 crossing). Each input therefore goes through one inverter, crossed so that the
* polarity holds (inp -> inverter -> the inn-side device); its delay moves fb's edge later inside
* the block and the flip earlier, and it tracks the StrongARM's own delay over the corners. The
* inverters also shield fb/fbb from the pair's kickback at clk's edge. The sabb bench prints the
* flip (t50_ps, from the fb/fbb crossing, fb and fbb from the divider's own output stage):
* 1.28 ps at tt, 1.93 ps at ss, 0.67 ps at ff.
*   Input inverters nfin=2: nfin=1 gave a later flip (3.9 against 3.6 ps at fb's crossing, scratch)
*   Input pair nfin=4: offset sigma 10 mV/sqrt(4) = 5 mV each; the bench's 32 seeds give
*   offset_sigma_ps = 0.116 at tt, 0.218 at ss, 0.078 at ff (all ten devices of the pairs and
*   inverters drawn).
*   Tail nfin=4, as the pair: clk to q 38 ps at tt, 55 ps at ss, at most, over the bench's 0.5 ps
*   sweep around the flip (limit 150 ps).
*   Latch pairs nfin=2: their offset is divided by the pair's gain when referred to the input.
*   x1-x2 bridge (Nbr, on while clk is high): the data edge coincides with the clock edge in lock,
*   so the input often reverses during regeneration; without the bridge the side whose input device
*   had turned off was left half-discharged (a 0.60 V, b 0.33 V) and q/qb undecided for > 190 ps.
*   The bridge lets that side finish through the other input device.
*   No x1/x2 precharge devices (they charge through the latch NMOS from a, b), so that the block
*   stays at 22 devices with the inverters. The decision depends a little on the one before
*   (hysteresis 0.37 ps at tt, ss and ff, bench figure hysteresis_ps); adding the x1/x2
*   precharge pair (24 devices, scratch) moved the flip but left the hysteresis.
*   SR latch of two NAND2s (1 fin each): holds the decision through precharge (a = b = vdd).
* Devices: 4 (inverters) + 7 (tail, pair, latch) + 3 (bridge, precharge) + 8 (SR latch) = 22.
.subckt sabb vdd vss clk inp inn q qb dvn1=0 dvn2=0 dvn3=0 dvn4=0 dvp5=0 dvp6=0 dvp7=0 dvn8=0
+ dvp9=0 dvn10=0
* input inverters, crossed: dp = not(inp) drives the inn side, di = not(inn) the inp side
Ni1 dp inp vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvp7}
Ni2 dp inp vss vss nmos_lvt nfin=2 l=20n delvtrand={dvn8}
Ni3 di inn vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvp9}
Ni4 di inn vss vss nmos_lvt nfin=2 l=20n delvtrand={dvn10}
* StrongARM: tail, input pair, NMOS and PMOS latch pairs, bridge, output precharge
Nt tail clk vss vss nmos_lvt nfin=4 l=20n
N1 x1 di tail vss nmos_lvt nfin=4 l=20n delvtrand={dvn1}
N2 x2 dp tail vss nmos_lvt nfin=4 l=20n delvtrand={dvn2}
N3 a b x1 vss nmos_lvt nfin=2 l=20n delvtrand={dvn3}
N4 b a x2 vss nmos_lvt nfin=2 l=20n delvtrand={dvn4}
N5 a b vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvp5}
N6 b a vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvp6}
Nbr x1 clk x2 vss nmos_lvt nfin=1 l=20n
N7 a clk vdd vdd pmos_lvt nfin=1 l=20n
N8 b clk vdd vdd pmos_lvt nfin=1 l=20n
* SR NAND latch: a falls (inp high at the edge) -> q high; b falls -> qb high
N11 q a vdd vdd pmos_lvt nfin=1 l=20n
N12 q qb vdd vdd pmos_lvt nfin=1 l=20n
N13 q a s1 vss nmos_lvt nfin=1 l=20n
N14 s1 qb vss vss nmos_lvt nfin=1 l=20n
N15 qb b vdd vdd pmos_lvt nfin=1 l=20n
N16 qb q vdd vdd pmos_lvt nfin=1 l=20n
N17 qb b s2 vss nmos_lvt nfin=1 l=20n
N18 s2 q vss vss nmos_lvt nfin=1 l=20n
* wire loads of the internal nets
Cw1 a vss {0.15f*wire*cfac}
Cw2 b vss {0.15f*wire*cfac}
Cw3 x1 vss {0.15f*wire*cfac}
Cw4 x2 vss {0.15f*wire*cfac}
Cw5 tail vss {0.15f*wire*cfac}
Cw6 dp vss {0.15f*wire*cfac}
Cw7 di vss {0.15f*wire*cfac}
Cw8 s1 vss {0.15f*wire*cfac}
Cw9 s2 vss {0.15f*wire*cfac}
.ends sabb
