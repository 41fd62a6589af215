* div2: TSPC divide-by-2 between the ring's ckb and the div678 counter (11 devices).
*
* Ports
*   vdd vss  supply
*   ck       in   rail-to-rail ring clock (ring ckb), up to the ring's top band at ff + 20 %
*   q        out  ck/2, rail to rail, drives div678's ck (14 fins of clock gates, ~0.9 fF, + 0.5 fF wire)
*   qb       out  complement of q: the toggle's own stored node; leave it unloaded or lightly loaded
*
* Design (tt 0.70 V, from the kit models: I_on = 43 uA/fin nmos_lvt, 38 uA/fin pmos_lvt at
* |vgs| = |vds| = vdd; gate load about 0.06 fF/fin):
*   Positive-edge TSPC flip-flop whose stage-3 node x is its own D, so x inverts at every rising
*   ck edge. Stage 1 (a = !x, only while ck is low), stage 2 (b precharged high while ck is low,
*   pulled low at ck's rise if a is high), stage 3 (x = !b while ck is high, held while ck is low).
*   A /2 has one bit of state, so there is no state it can stick in at power-up.
*   The toggle limit is set by the ck-high phase: b must fall (one nfin=2 stack into ~0.3 fF)
*   before x's own change pulls a low; and by the ck-low phase: a must rise through two
*   series pmos and b must precharge. With 1-2 fins those nodes stay near 0.3 fF and each phase
*   needs about two gate delays. Scratch run at tt (ck through two kit inverters, q into 2.1 fF):
*   divides right at 9, 20, 25 and 30 GHz, not at 35 GHz; the ring's top band at ff + 20 % is
*   about 10 GHz. The div bench's f_max_ghz checks div2 and div678 together up to 16 GHz.
*   Output inverter: 3 fins each drive ~1.5 fF with an edge of about
*   C*0.6*vdd/I = 1.5f*0.42/(3*38u) ~ 6 ps.
*
.subckt div2 vdd vss ck q qb
* stage 1: a = !x while ck is low; pmos pair 2 fins so the series pull-up matches a 1-fin nmos
Np1  n1 qb vdd vdd pmos_lvt nfin=2 l=21n
Np2  a  ck n1  vdd pmos_lvt nfin=2 l=21n
Nn1  a  qb vss vss nmos_lvt nfin=1 l=21n
* stage 2: b precharged while ck is low; the series nmos stack 2 fins so b falls in ~1 gate delay
Np3  b  ck vdd vdd pmos_lvt nfin=1 l=21n
Nn2  b  a  n2  vss nmos_lvt nfin=2 l=21n
Nn3  n2 ck vss vss nmos_lvt nfin=2 l=21n
* stage 3: x (port qb) = !b while ck is high; it is also the toggle's D
Np4  qb b  vdd vdd pmos_lvt nfin=1 l=21n
Nn4  qb ck n3  vss nmos_lvt nfin=2 l=21n
Nn5  n3 b  vss vss nmos_lvt nfin=2 l=21n
* output inverter into div678's clock input (~1.5 fF with wire): 3 fins each, edge ~6 ps
Np5  q  qb vdd vdd pmos_lvt nfin=3 l=21n
Nn6  q  qb vss vss nmos_lvt nfin=3 l=21n
* wire loads of the internal nets
Cw1 n1 vss {0.15f*wire*cfac}
Cw2 a  vss {0.15f*wire*cfac}
Cw3 b  vss {0.15f*wire*cfac}
Cw4 n2 vss {0.15f*wire*cfac}
Cw5 n3 vss {0.15f*wire*cfac}
.ends div2
