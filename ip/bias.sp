* bias: resistorless current reference, start-up and enable, and the vbref diode
*
* Ports (in order)
*   vdd    supply
*   vss    ground
*   en     in, static logic: high runs the reference; low turns it off (nbias and vbref at vss,
*          pbias at vdd)
*   nbias  out, gate of the diode-connected nmos_lvt nfin=80 l=42n (Nn3) carrying 40*I_u,
*          I_u = 10 uA at tt (5 uA a fin); a mirror nmos_lvt l=42n nfin=2k with vds >= 0.15 V
*          sinks k*I_u. I_u follows the transistors: 7.45 uA ss, 13.0 uA ff (bias bench)
*   pbias  out, gate of the diode-connected pmos_lvt nfin=160 l=42n (Np2) carrying 40*I_u from vdd;
*          a mirror pmos_lvt l=42n nfin=4k sources k*I_u
*   vbref  out, referred to vss: the gate of the diode-connected nmos_lvt Nv, which carries 2x the
*          core's current; 0.32-0.38 V over corners and crossings, Rref = 1/gm <= R/10 of the
*          pump's 2 kohm*rfac up to 100 MHz, with no capacitor (bias bench)
*
* Design (doc/blocks.md, section bias, has the equations and the bench figures):
*   Core: a beta multiplier whose resistor is a triode stack of transistors, so that no ideal
*   resistor sets the current (design review C1). The rvt diode Nn1 and the lvt Nn2 (K = 8)
*   share the gate ng; the 1:1 pmos mirror Np1/Np2 forces equal currents, and the slvt stack
*   Nr1-Nr4 (gate ng, in triode) drops vgs1 - vgs2. The three thresholds (rvt > lvt > slvt) do
*   the work that I*R did; the current goes about as the stack's W/L squared and follows the
*   transistors as the ring's bands need: lower with slow devices and hot, higher with fast
*   devices and cold (design review E4: 1.66x the previous bias's current at nominal R at ff,
*   -40 C, and 0.70x at ss, 125 C; bias bench).
*   The core is 40 cells of 10 uA (every fin count x40): the ring's legs mirror nbias about 75x,
*   so the reference's relative current noise is the ring's (doc/failures.md, bias). With an
*   lvt core diode (one threshold step to the stack instead of two) the current was weakly set
*   and amplified the mirror's noise and the supply's pull (doc/failures.md, bias); the copy
*   Np3/Nn3 keeps nbias an lvt diode at 5 uA a fin for every mirror.
*   Start-up: Np4/Nn4 form an inverter on nbias with a weak pull-up and a strong pull-down, its
*   trip point below nbias in operation (0.34-0.40 V); while nbias is low, x is high and Nn5
*   pulls pbias down through Nn9 (on when enabled), which starts the mirror. With en low, Nn9 is
*   off and Nn5 cannot pull: the start-up never fights the off state. Nn5 once returned into enb:
*   its kick raised enb, which turned the clamps on, held nbias low and kicked harder, a loop
*   that stopped operating points and power-ups at ff ("trouble with node xbias.enb"); enb now
*   only drives gates.
*   vbref: referred to vss instead of the vdd/2 divider (design review C12), so that the supply
*   no longer moves the proportional device's rest point; 0.8 mA at tt instead of 1.17.

.subckt bias vdd vss en nbias pbias vbref
* invert the enable
Np6  enb  en   vdd vdd pmos_lvt nfin=1 l=42n   $ static logic inverter, speed irrelevant: least size
Nn6  enb  en   vss vss nmos_lvt nfin=2 l=42n   $ enb drives only gates: least size

* mirror the core's two branches
Nn1  ng    ng    vss vss nmos_rvt nfin=80 l=42n  $ the core's diode: rvt, two thresholds above the
Nn2  pbias ng    ns  vss nmos_lvt nfin=640 l=42n $ stack's slvt; K = 8, lvt, the step between
Np1  ng    pbias vdd vdd pmos_lvt nfin=160 l=42n $ 1:1 mirror of Np2; 2.5 uA a fin: fewer fins cut
Np2  pbias pbias vdd vdd pmos_lvt nfin=160 l=42n $ their noise but let vdd pull Np1's vsd harder

* set the current with a triode stack
Nr1  ns    ng    r1  vss nmos_slvt nfin=84 l=20n $ slvt, gate at ng: in triode; 84 fins give 10 uA
Nr2  r1    ng    r2  vss nmos_slvt nfin=84 l=20n $ a cell at tt (bias bench); the current goes
Nr3  r2    ng    r3  vss nmos_slvt nfin=84 l=20n $ about as W/L squared; four in series: four times
Nr4  r3    ng    vss vss nmos_slvt nfin=84 l=20n $ the gate area of one device, for flicker

* copy the core into the nbias diode
Np3  nbias pbias vdd vdd pmos_lvt nfin=160 l=42n $ = Np2: 0.4 mA at tt
Nn3  nbias nbias vss vss nmos_lvt nfin=80 l=42n  $ the nbias diode: 5 uA a fin, as every mirror

* start the loop
Np4  x     nbias vdd vdd pmos_lvt nfin=1 l=84n  $ weak pull-up: ~1 uA with nbias at 0.37 V
Nn4  x     nbias vss vss nmos_lvt nfin=4 l=42n  $ strong pull-down: trip point 0.24-0.29 V < nbias
Nn5  pbias x     se  vss nmos_lvt nfin=2 l=42n  $ kicks pbias down while nbias is low; off in run
Nn9  se    en    vss vss nmos_lvt nfin=2 l=42n  $ the kick's return, on only when enabled

* clamp the off state
Nn7  nbias enb   vss vss nmos_lvt nfin=80 l=42n $ en low: holds nbias (and every mirror) at vss;
Np7  pbias en    vdd vdd pmos_lvt nfin=80 l=42n $ as strong as the core's diodes
Nn8  ng    enb   vss vss nmos_lvt nfin=4 l=42n  $ en low: the core's diode node at vss too
Nvc  vbref enb   vss vss nmos_lvt nfin=4 l=42n  $ en low: vbref at vss, never floating (a floating
*                                                 vbref stopped the tt operating point, bias bench)

* refer vbref to vss
Npv  vbref pbias vdd vdd pmos_lvt nfin=320 l=42n $ 2x the core: 0.8 mA at tt, so that 1/gm of Nv
Nv   vbref vbref vss vss nmos_lvt nfin=213 l=42n $ stays under R/10 = 160 ohm at ss with R -20 %
*                                                  (125 ohm); 3/4 of nbias's density: 0.336 V at ss

* load the internal nets with wire
Cw1  enb vss {0.15f*wire*cfac}
Cw2  ns  vss {0.15f*wire*cfac}
Cw3  x   vss {0.15f*wire*cfac}
Cw8  se  vss {0.15f*wire*cfac}
Cw4  r1  vss {0.15f*wire*cfac}
Cw5  r2  vss {0.15f*wire*cfac}
Cw6  r3  vss {0.15f*wire*cfac}
Cw7  ng  vss {0.15f*wire*cfac}
.ends bias
