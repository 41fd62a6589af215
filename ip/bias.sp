* bias: beta-multiplier current reference with start-up and enable, and the vbref divider
*
* Ports (in order)
*   vdd    supply
*   vss    ground
*   en     in, static logic: high runs the reference; low turns it off (nbias at vss, pbias at
*          vdd); the vbref divider stays on
*   nbias  out, gate of the diode-connected nmos_lvt nfin=80 l=42n (Nn1) carrying 40*I_u = 0.4 mA at
*          tt (5 uA a fin); a mirror nmos_lvt l=42n nfin=2k with vds >= 0.15 V sinks k*I_u = k*10 uA
*   pbias  out, gate of the diode-connected pmos_lvt nfin=80 l=42n (Np2) carrying 40*I_u from vdd;
*          a mirror pmos_lvt l=42n nfin=2k sources k*I_u
*   vbref  out, vdd/2 from a divider of two 300 ohm*rfac resistors: Rref = 150 ohm*rfac at every
*          frequency (no capacitor, so no pole): 180 ohm at ss, under the 200 ohm of the blocks'
*          conventions and R/10 of the pump's 2 kohm*rfac
*
* Design (from DC sweeps of single kit devices at tt, 0.70 V, 25 C):
*   nmos_lvt nfin=2 l=42n needs vgs = 0.372 V for 10 uA and pmos_lvt nfin=2 l=42n |vgs| = 0.416 V;
*   1 -> 10 uA takes 118 mV of vgs, so 5 uA/fin is moderate inversion, not weak.
*   Core, sized as one 10 uA cell: Nn1 (nfin=2, diode) and Nn2 (nfin=16, K = 8) share nbias; the
*   1:1 pmos mirror Np1/Np2 forces equal currents, so vgs1 = vgs2 + I*R. In moderate inversion I*R
*   lies between the weak n*VT*ln K (58 mV) and the square law's 2*I/gm1*(1 - 1/sqrt K); a sweep of
*   R over 8-11 kohm put 10 uA at R = 10 kohm*rfac (I*R = 0.10 V). Over corners the weak-inversion
*   part rises with T/R and the strong part falls with 1/(mu*R^2): the mirror reads 10.1 uA tt,
*   9.4 uA ss, 10.7 uA ff (flat because T and R rise together at ss). At the crossings it follows
*   T/R: 7.2 uA at ss, -40 C, 0.735 V, R +20 %; 14.7 uA at ff, 125 C, 0.665 V, R -20 % (bench,
*   the single cell and the x40 core alike).
*   Headroom, worst at ss (0.665 V, 125 C): pbias = 0.227 V, so Nn2 keeps vds = 0.115 V over
*   I*R = 0.112 V, enough for its 0.6 uA a fin.
*   The core is that cell 40 times over (every fin count x40, R/40): the same current densities,
*   so the same nbias, pbias and I*R at every corner, and each mirror still sinks 5 uA a fin.
*   Noise: the ring's starving legs mirror nbias about 75x (0.75 mA against 10 uA), so the
*   reference's relative current noise is the ring's: with the single cell it made 99 % of the
*   ring's white and flicker phase noise at ss (model bench: L(1 MHz) -65.4 dBc/Hz, -86.3 without
*   the bias devices; jitter 12.2 ps estimated). M cells in parallel cut that relative noise to 1/M
*   (white: gm/I^2 with gm and I both x M; flicker: gate area x M) and move no voltage. M = 40: the
*   bias devices' share falls to 75 % of white and 86 % of flicker at ss (L(1 MHz) -80.1 dBc/Hz),
*   for 0.81 mA in the core (0.57 mW at tt). An RC low-pass on the ring's copy of nbias was
*   weighed and not taken: the legs' gate leakage (30 pA at ss) through the tens of Mohm that a
*   pole below the flicker's reach (~300 Hz) needs moves the ring by about 1 %, a smaller R needs
*   tens of pF for its own kT/C, and 20 pF on the single cell's nbias settled to 0.1 mV only
*   1.9-3.0 us after en (tt, ss, ff), with no enable at the ring to switch the R out meanwhile.
*   Bench (en step through a kit inverter, benches/bias.sp): start-up 0.78 ns tt, 1.00 ns ss,
*   0.56 ns ff; from a 10 ns supply ramp, settled 9.1-9.7 ns after the ramp's start; off: mirrors
*   < 5 nA (tt ss ff).
*   Start-up: Np4/Nn4 form an inverter on nbias with a weak pull-up (nfin=1, l=84n) and a strong
*   pull-down (nfin=4), so its trip point (0.27 V tt, 0.24 V ss, 0.29 V ff) lies below nbias in
*   operation (0.36-0.38 V at every corner): x sits at 4-7 mV once the loop runs. While nbias
*   is low, x is high and Nn5 pulls pbias down into enb (low when enabled), which starts the
*   mirror. With en low, enb is at vdd and Nn5 cannot pull: the start-up never fights the off state.
*   vbref: 0.70 V / 600 ohm = 1.17 mA (0.82 mW), the price of a flat Rref that tracks the pump's R
*   with rfac (a push-pull follower would need a replica bias, and its Rref = 1/gm would move with
*   each corner's thresholds and with the pump's current into vbref). A switch to open it with en
*   would need ~2000 fins for a few ohms (nmos_lvt: 7 kohm a fin at vgs = 0.7 V), so it stays on.

.subckt bias vdd vss en nbias pbias vbref
* enable inverter: enb drives the nbias clamp and is the return of the start-up pull-down
Np6  enb  en   vdd vdd pmos_lvt nfin=1 l=42n   $ static logic inverter, speed irrelevant: least size
Nn6  enb  en   vss vss nmos_lvt nfin=2 l=42n   $ nfin=2: holds enb near vss while Nn5 pulls into it

* core beta multiplier
Nn1  nbias nbias vss vss nmos_lvt nfin=80 l=42n  $ the nbias diode: 40 cells of 10 uA (noise / 40)
Nn2  pbias nbias ns  vss nmos_lvt nfin=640 l=42n $ K = 8: 2 uA/fin -> vgs 0.27 V, vgs1 - vgs2 = I*R
Rb   ns    vss   {250*rfac}                    $ 10 kohm/40: I*R = 0.10 V, 0.4 mA at tt (10.1 uA a cell)
Np1  nbias pbias vdd vdd pmos_lvt nfin=80 l=42n  $ 1:1 mirror of Np2 into the nbias diode
Np2  pbias pbias vdd vdd pmos_lvt nfin=80 l=42n  $ the pbias diode: 40 cells of 10 uA

* start-up
Np4  x     nbias vdd vdd pmos_lvt nfin=1 l=84n  $ weak pull-up: 0.8-1.7 uA with nbias at 0.37 V
Nn4  x     nbias vss vss nmos_lvt nfin=4 l=42n  $ strong pull-down: trip point 0.24-0.29 V < nbias
Nn5  pbias x     enb vss nmos_lvt nfin=2 l=42n  $ kicks pbias down while nbias is low; off in run

* off-state clamps
Nn7  nbias enb   vss vss nmos_lvt nfin=80 l=42n $ en low: holds nbias (and every mirror) at vss;
Np7  pbias en    vdd vdd pmos_lvt nfin=80 l=42n $ as strong as the core's diodes: at nfin=2 the x40
*                                                 core held itself on (6.9 uA a mirror at ss)

* vbref divider (always on: see the header)
Rt   vdd   vbref {300*rfac}                      $ Rref = 300||300 = 150 ohm*rfac
Rl   vbref vss   {300*rfac}

* wire loads on internal nets
Cw1  enb vss {0.15f*wire*cfac}
Cw2  ns  vss {0.15f*wire*cfac}
Cw3  x   vss {0.15f*wire*cfac}
.ends bias
