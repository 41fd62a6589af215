* div678: TSPC divide-by-6/7/8 counter after div2; fb and fbb from one latch (49 devices).
*
* Ports
*   vdd vss    supply
*   ck         in   div2's q: ring/2, up to ~5 GHz at ff + 20 %
*   sel0 sel1  in   static ratio code: sel1 sel0 = 00 /6, 01 /7, 10 /8 (11 acts as /8)
*   fb         out  ck/N feedback clock; its rising edge is the loop's feedback edge
*   fbb        out  complement of fb from the same latch. fb drives the StrongARM's inp and the
*                   PFD's fb flop, fbb the StrongARM's inn (each about 1-2 fF + 0.5 fF wire); the
*                   output sizes below assume that uneven load
*
* Structure (a pulse-swallow counter, N = 2*3 + S):
*   A /3/4 prescaler of two TSPC flops (A, B) on ck: qA+ = !(qB | qA*w), qB+ = qA.
*   w = 0 gives the 2-bit twisted ring 00 10 11 01 (/4), w = 1 the NOR ring 00 10 01 (/3).
*   A TSPC toggle T, clocked by qB's rise, flips once per prescaler cycle, so T's period is two
*   prescaler cycles: 4+4 = 8, 3+3 = 6, or, with w = !T, 4+3 = 7.
*   w = !(sel1 | sel0*T) (AOI21): 10 -> w = 0 (/8); 00 -> w = 1 (/6); 01 -> w = !T (/7).
*   w is read only in state 10, at least two ck cycles after T last moved, so T's ripple delay
*   (one TSPC clock-to-output after qB) never races the prescaler.
* Start-up: no stuck state. At w = 0 the four prescaler states form one cycle; at w = 1 the fourth
*   state (11) goes to 01, which is on the /3 cycle; T is a single toggling bit. So from any of the
*   8 states of (qA, qB, T) the prescaler is on its cycle after one ck cycle and fb's period is
*   right from T's next toggle on, and likewise after a change of sel. The div bench starts every
*   run from 0 V on all nodes.
* fb and fbb: T's stored node xt is the one latch; fbb = !xt through one inverter, fb = xt through
*   two faster ones, sized so both arrive together; a 1-fin cross-coupled pair on fb/fbb latches
*   them and pulls their crossing together. fb rises one TSPC
*   clock-to-output (B), an inverter, a TSPC clock-to-output (T) and two inverters after ck's rise,
*   the same path every cycle, so the feedback delay is steady.
* Sizes (tt 0.70 V: I_on 43 uA/fin nmos_lvt, 38 uA/fin pmos_lvt; gate 0.06 fF/fin): the counter's
*   dynamic nodes are ~0.3 fF; 1-2 fins switch them in ~10 ps, far inside ck's 100 ps half period
*   at 5 GHz. Outputs: ~2.5 fF at 20-80 % in <= 30 ps needs I >= 2.5f*0.42/30p = 35 uA; the
*   2-4 fin drivers below give 76-150 uA: the div bench reads fb rise 6.1 ps, fbb fall 8.8 ps at
*   tt (9.3 and 12.8 ps at ss).
*
.subckt div678 vdd vss ck sel0 sel1 fb fbb
* --- flop A: stage 1 computes a1 = !(qb_ | oa*w) while ck is low (qA = oa, qB = qb_)
Npa1 pa1 qb_ vdd vdd pmos_lvt nfin=2 l=21n
Npa2 pa2 oa  pa1 vdd pmos_lvt nfin=2 l=21n
Npa3 pa2 w   pa1 vdd pmos_lvt nfin=2 l=21n
Npa4 a1  ck  pa2 vdd pmos_lvt nfin=2 l=21n
Nna1 a1  qb_ vss vss nmos_lvt nfin=1 l=21n
Nna2 a1  oa  na1 vss nmos_lvt nfin=1 l=21n
Nna3 na1 w   vss vss nmos_lvt nfin=1 l=21n
* flop A stage 2 (b1 precharged while ck is low) and stage 3 (oa = !b1 while ck is high)
Npa5 b1  ck  vdd vdd pmos_lvt nfin=1 l=21n
Nna4 b1  a1  na2 vss nmos_lvt nfin=2 l=21n
Nna5 na2 ck  vss vss nmos_lvt nfin=2 l=21n
Npa6 oa  b1  vdd vdd pmos_lvt nfin=1 l=21n
Nna6 oa  ck  na3 vss nmos_lvt nfin=2 l=21n
Nna7 na3 b1  vss vss nmos_lvt nfin=2 l=21n
* --- flop B: ob = !oa at each ck rise (so qB = !ob), standard 9-device TSPC
Npb1 pb1 oa  vdd vdd pmos_lvt nfin=2 l=21n
Npb2 a2  ck  pb1 vdd pmos_lvt nfin=2 l=21n
Nnb1 a2  oa  vss vss nmos_lvt nfin=1 l=21n
Npb3 b2  ck  vdd vdd pmos_lvt nfin=1 l=21n
Nnb2 b2  a2  nb1 vss nmos_lvt nfin=2 l=21n
Nnb3 nb1 ck  vss vss nmos_lvt nfin=2 l=21n
Npb4 ob  b2  vdd vdd pmos_lvt nfin=1 l=21n
Nnb4 ob  ck  nb2 vss nmos_lvt nfin=2 l=21n
Nnb5 nb2 b2  vss vss nmos_lvt nfin=2 l=21n
* qB = !ob: static, feeds flop A and clocks T (T's clock load ~0.4 fF: 2 fins each)
Npb5 qb_ ob  vdd vdd pmos_lvt nfin=2 l=21n
Nnb6 qb_ ob  vss vss nmos_lvt nfin=2 l=21n
* --- w = !(sel1 | sel0*T): static AOI21, 1 fin each (it has two ck cycles to settle)
Npw1 pw1 sel1 vdd vdd pmos_lvt nfin=1 l=21n
Npw2 w   sel0 pw1 vdd pmos_lvt nfin=1 l=21n
Npw3 w   xtb  pw1 vdd pmos_lvt nfin=1 l=21n
Nnw1 w   sel1 vss vss nmos_lvt nfin=1 l=21n
Nnw2 w   sel0 nw1 vss nmos_lvt nfin=1 l=21n
Nnw3 nw1 xtb  vss vss nmos_lvt nfin=1 l=21n
* --- T: TSPC toggle clocked by qB, its node xt is its own D (as in div2)
Npt1 pt1 xt  vdd vdd pmos_lvt nfin=2 l=21n
Npt2 a3  qb_ pt1 vdd pmos_lvt nfin=2 l=21n
Nnt1 a3  xt  vss vss nmos_lvt nfin=1 l=21n
Npt3 b3  qb_ vdd vdd pmos_lvt nfin=1 l=21n
Nnt2 b3  a3  nt1 vss nmos_lvt nfin=2 l=21n
Nnt3 nt1 qb_ vss vss nmos_lvt nfin=2 l=21n
Npt4 xt  b3  vdd vdd pmos_lvt nfin=1 l=21n
Nnt4 xt  qb_ nt2 vss nmos_lvt nfin=2 l=21n
Nnt5 nt2 b3  vss vss nmos_lvt nfin=2 l=21n
* --- outputs from the one latch: fbb = !xt (one stage), fb = !xtb (two stages). fb also carries
* the PFD's flop clock pin (~0.6 fF more than fbb), so fb's path is made faster than fbb's: the
* sizes below put fbb's fall within 0.2 ps of fb's rise at tt in the div bench's load (scratch
* sweep of 4 sizings: 1/2/3/2/2/2 fins gave -1.6 ps, this one +0.2 ps; ss +0.7, ff -0.1 ps)
Npo1 xtb xt  vdd vdd pmos_lvt nfin=2 l=21n
Nno1 xtb xt  vss vss nmos_lvt nfin=3 l=21n
Npo2 fb  xtb vdd vdd pmos_lvt nfin=4 l=21n
Nno2 fb  xtb vss vss nmos_lvt nfin=3 l=21n
Npo3 fbb xt  vdd vdd pmos_lvt nfin=2 l=21n
Nno3 fbb xt  vss vss nmos_lvt nfin=2 l=21n
* cross-coupled pair, 1 fin (a quarter of the drivers, so it never fights them): holds
* fb = !fbb between edges and pulls the two crossings together
Npo4 fb  fbb vdd vdd pmos_lvt nfin=1 l=21n
Nno4 fb  fbb vss vss nmos_lvt nfin=1 l=21n
Npo5 fbb fb  vdd vdd pmos_lvt nfin=1 l=21n
Nno5 fbb fb  vss vss nmos_lvt nfin=1 l=21n
* wire loads of the internal nets
Cw1  pa1 vss {0.15f*wire*cfac}
Cw2  pa2 vss {0.15f*wire*cfac}
Cw3  a1  vss {0.15f*wire*cfac}
Cw4  na1 vss {0.15f*wire*cfac}
Cw5  b1  vss {0.15f*wire*cfac}
Cw6  na2 vss {0.15f*wire*cfac}
Cw7  oa  vss {0.15f*wire*cfac}
Cw8  na3 vss {0.15f*wire*cfac}
Cw9  pb1 vss {0.15f*wire*cfac}
Cw10 a2  vss {0.15f*wire*cfac}
Cw11 b2  vss {0.15f*wire*cfac}
Cw12 nb1 vss {0.15f*wire*cfac}
Cw13 ob  vss {0.15f*wire*cfac}
Cw14 nb2 vss {0.15f*wire*cfac}
Cw15 qb_ vss {0.15f*wire*cfac}
Cw16 pw1 vss {0.15f*wire*cfac}
Cw17 w   vss {0.15f*wire*cfac}
Cw18 nw1 vss {0.15f*wire*cfac}
Cw19 pt1 vss {0.15f*wire*cfac}
Cw20 a3  vss {0.15f*wire*cfac}
Cw21 b3  vss {0.15f*wire*cfac}
Cw22 nt1 vss {0.15f*wire*cfac}
Cw23 xt  vss {0.15f*wire*cfac}
Cw24 nt2 vss {0.15f*wire*cfac}
Cw25 xtb vss {0.15f*wire*cfac}
.ends div678
