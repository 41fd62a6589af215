* cp: current-steering charge pump with make-before-break switch drivers, R and Cr
*
* Ports (in order)
*   vdd vss  supply
*   up upb   in, from the PFD: up = the up flop's output, upb its complement one small inverter
*            later; up high steers the up current into vprop
*   dn dnb   in, from the PFD, alike: dn high steers the down current out of vprop
*   fup fdn  in, static logic, active high: force the up (down) current into (out of) vprop
*            whatever up/dn say, for the open-loop trim windows (PFD held open)
*   half     in, static logic: high halves Icp (trim windows: +-Icp/2)
*   trim0..trim3 in, static logic, binary code k = 0..15 (trim0 the LSB): Icp = Icp8*(6 + k)/14
*   nbias    in, from bias (its nmos_lvt l=42n diode, 5 uA a fin)
*   pbias    in, from bias; not used by this block (port kept for the block convention)
*   vprop    out, the proportional node: R = 2 kohm*rfac to vbref, Cr = 150 fF*cfac to vss
*   vbref    in, from bias; also the dump of both currents. Anywhere in 0.32-0.37 V at ss and ff
*            up/dn match within 4.0 % over vbref +- 0.15 V (cp bench, vbset)
*
* Design (numbers at tt unless said, from the cp and pfd benches):
*   Sources: a binary-weighted nmos_lvt mirror of nbias sinks I_t = 5 uA*(6 + k) from the pmos
*   diode Npd; Npu mirrors it (40/28): Icp = 100 uA at code 8. The down current copies the up
*   current at the present vprop through a one-fifth replica (Npr-Npsr-m-Nr) held at m = vprop
*   by the pair Na1/Na2, so up/dn match over vbref +- 0.15 V where the sources sit on their knee.
*   Steering: each source has a 40-fin switch to vprop and a 10-fin switch to the dump (vbref).
*   The switch to vprop alone sets the current's window: while both are on (the overlap) 80 % of
*   the current reaches vprop, so its 50 % points fall on the vprop switch's own edges.
*   Order: a cross-coupled NOR pair on each side (a1/a2 up, c1/c2 down), fed by up/upb (dn/dnb),
*   lets the vprop switch turn on before the dump turns off and the dump turn on before the vprop
*   switch turns off (make-before-break: su and sd never float), at every corner, by logic and not
*   by delays. Both sides use the same pair, triggered alike (open from up/dn, close from
*   upb/dnb). The pmos switches need their gates low in the overlap and the nmos switches high,
*   so the up side has one inverter more (b1, b2) than the down side; a1's pull-down and pull-up
*   are made stronger than c1's to balance it, while up, upb, dn and dnb each see the same gate
*   load. The windows open and close within 0.77 ps of each other at tt, ss and ff, wire 1 and 2
*   (pfd bench, window_skew_ps). A window runs from up's rise to upb's rise (through a2 and a1),
*   so it is wider than the PFD's pulse (tt: 60.6 ps for a 41.7 ps reset).
*   Force: the last gates are NOR/NAND with fup (fdn), so forcing holds the vprop switch on and
*   the dump off through the same switches.
*   Mismatch: dvpu dvpr dvnu dvnr dvna1 dvna2 (V) go to delvtrand of the devices that set up/dn
*   matching.

.subckt cp vdd vss up upb dn dnb fup fdn half trim0 trim1 trim2 trim3 nbias pbias vprop vbref
+ dvpu=0 dvpr=0 dvnu=0 dvnr=0 dvna1=0 dvna2=0

* mirror the trimmed reference: I_t = 5 uA*(6 + k) into pg
Nt0   pg  nbias vss vss nmos_lvt nfin=6 l=42n    $ base, 6 units: code 0 gives 6/14 = 0.43x
Nt1   t1  nbias vss vss nmos_lvt nfin=1 l=42n    $ trim0: 1 unit (5 uA)
Nt2   t2  nbias vss vss nmos_lvt nfin=2 l=42n    $ trim1: 2 units
Nt3   t3  nbias vss vss nmos_lvt nfin=4 l=42n    $ trim2: 4 units
Nt4   t4  nbias vss vss nmos_lvt nfin=8 l=42n    $ trim3: 8 units
Nst1  pg  trim0 t1  vss nmos_lvt nfin=2 l=20n    $ switches at vgs ~0.35 V: 2.5-5 uA a fin
Nst2  pg  trim1 t2  vss nmos_lvt nfin=2 l=20n
Nst3  pg  trim2 t3  vss nmos_lvt nfin=4 l=20n
Nst4  pg  trim3 t4  vss nmos_lvt nfin=8 l=20n

* set the pump's reference diode and half
Npd   pg  pg    vdd vdd pmos_lvt nfin=28 l=42n   $ 70 uA at code 8: 2.5 uA/fin
Npd2  ph  pg    vdd vdd pmos_lvt nfin=28 l=42n   $ = Npd: with half on the diode doubles
Nsh   pg  half  ph  vss nmos_slvt nfin=16 l=20n  $ I_t/2 (<= 53 uA); vgs 0.27 V at ss, code 15

* source the up current and steer it
Npu   su  pg    vdd vdd pmos_lvt nfin=40 l=42n delvtrand={dvpu}  $ 40/28 of I_t: 100 uA at code 8
Npsv  vprop gv  su  vdd pmos_slvt nfin=40 l=20n  $ into vprop; drops 25 mV at vbref + 0.15 V, ss
Npsd  vbref gd  su  vdd pmos_slvt nfin=10 l=20n  $ dump: 1/4 of Npsv, 80 % to vprop in the overlap

* sink the down current and steer it
Nu    sd  ng    vss vss nmos_lvt nfin=40 l=42n delvtrand={dvnu}  $ 5 x Nr: sinks what Npu sources
Nnsv  vprop hv  sd  vss nmos_slvt nfin=40 l=20n  $ out of vprop
Nnsd  vbref hd  sd  vss nmos_slvt nfin=10 l=20n  $ dump: 1/4 of Nnsv, as Npsd

* order the up switches: a1 = nor(up, a2), a2 = nor(upb, a1)
Nau1  a1  up    vss vss nmos_slvt nfin=3 l=20n   $ 3 against Ndu1's 2: a1 opens the up window sooner
Nau3  a1  a2    vss vss nmos_slvt nfin=2 l=20n
Nap1  x1  up    vdd vdd pmos_slvt nfin=4 l=20n   $ up's load = dn's (with the PFD's reset gate)
Nap3  a1  a2    x1  vdd pmos_slvt nfin=6 l=20n   $ 6 against Ndp3's 2: a1 closes the up window sooner
Nau4  a2  upb   vss vss nmos_slvt nfin=2 l=20n
Nau6  a2  a1    vss vss nmos_slvt nfin=2 l=20n
Nap4  x2  upb   vdd vdd pmos_slvt nfin=4 l=20n   $ series pair: 2x the nmos
Nap6  a2  a1    x2  vdd pmos_slvt nfin=4 l=20n

* drive the up switches: an inverter, then gv = nor(b1, fup), gd = nand(b2, not fup)
Nus1  b1  a1    vss vss nmos_slvt nfin=3 l=20n   $ FO 2 from a1, FO 7 into the last gate
Nus2  b1  a1    vdd vdd pmos_slvt nfin=3 l=20n
Nus3  b2  a2    vss vss nmos_slvt nfin=3 l=20n
Nus4  b2  a2    vdd vdd pmos_slvt nfin=3 l=20n
Nub1  gv  b1    vss vss nmos_slvt nfin=10 l=20n  $ FO 4 into Npsv's 40 fins
Nub5  gv  fup   vss vss nmos_slvt nfin=2 l=20n   $ fup: holds Npsv on (static)
Nub2  gv  b1    x3  vdd pmos_slvt nfin=10 l=20n
Nub6  x3  fup   vdd vdd pmos_slvt nfin=20 l=20n  $ 2x Nub2: the series device costs little
Nub4  gd  b2    vdd vdd pmos_slvt nfin=4 l=20n   $ FO 2.5 into Npsd's 10 fins
Nub7  gd  fupn  vdd vdd pmos_slvt nfin=2 l=20n   $ fup: holds the dump off (static)
Nub3  gd  b2    x4  vss nmos_slvt nfin=4 l=20n
Nub8  x4  fupn  vss vss nmos_slvt nfin=8 l=20n
Nif1  fupn fup  vss vss nmos_slvt nfin=1 l=20n   $ not fup (static)
Nif2  fupn fup  vdd vdd pmos_slvt nfin=1 l=20n

* order the down switches: c1 = nor(dn, c2), c2 = nor(dnb, c1)
Ndu1  c1  dn    vss vss nmos_slvt nfin=2 l=20n
Ndu3  c1  c2    vss vss nmos_slvt nfin=2 l=20n
Ndp1  y1  dn    vdd vdd pmos_slvt nfin=6 l=20n   $ dn's load = up's (with the PFD's reset gate)
Ndp3  c1  c2    y1  vdd pmos_slvt nfin=2 l=20n   $ sets c1's rise: the down window's close
Ndu4  c2  dnb   vss vss nmos_slvt nfin=2 l=20n
Ndu6  c2  c1    vss vss nmos_slvt nfin=2 l=20n
Ndp4  y2  dnb   vdd vdd pmos_slvt nfin=4 l=20n
Ndp6  c2  c1    y2  vdd pmos_slvt nfin=4 l=20n

* drive the down switches: hv = nand(c1, not fdn), hd = nor(c2, fdn)
Ndb2  hv  c1    vdd vdd pmos_slvt nfin=10 l=20n  $ FO 4 into Nnsv's 40 fins
Ndb5  hv  fdnn  vdd vdd pmos_slvt nfin=2 l=20n   $ fdn: holds Nnsv on (static)
Ndb1  hv  c1    y3  vss nmos_slvt nfin=10 l=20n
Ndb6  y3  fdnn  vss vss nmos_slvt nfin=20 l=20n  $ 2x Ndb1
Ndb3  hd  c2    vss vss nmos_slvt nfin=4 l=20n   $ FO 2.5 into Nnsd's 10 fins
Ndb7  hd  fdn   vss vss nmos_slvt nfin=2 l=20n   $ fdn: holds the dump off (static)
Ndb4  hd  c2    y4  vdd pmos_slvt nfin=4 l=20n
Ndb8  y4  fdn   vdd vdd pmos_slvt nfin=8 l=20n
Ngi1  fdnn fdn  vss vss nmos_slvt nfin=1 l=20n   $ not fdn (static)
Ngi2  fdnn fdn  vdd vdd pmos_slvt nfin=1 l=20n

* copy the up path at one fifth, held at m = vprop
Npr   pr  pg    vdd vdd pmos_lvt nfin=8 l=42n delvtrand={dvpr}   $ Npu/5: 20 uA
Npsr  m   vss   pr  vdd pmos_slvt nfin=8 l=20n   $ Npsv/5, always on
Nr    m   ng    vss vss nmos_lvt nfin=8 l=42n delvtrand={dvnr}   $ Nu/5

* hold m at vprop: m against vprop, out ng (m rising raises ng)
Na1   a   m     ta  vss nmos_lvt nfin=2 l=42n delvtrand={dvna1}  $ ~1.1 uA each at vprop = vbref
Na2   ng  vprop ta  vss nmos_lvt nfin=2 l=42n delvtrand={dvna2}
Npa1  a   a     vdd vdd pmos_lvt nfin=2 l=42n    $ mirror load: no offset from the tail current
Npa2  ng  a     vdd vdd pmos_lvt nfin=2 l=42n
Rta   ta  vss   {40k*rfac}                       $ 2.2 uA at vbref; 0.2-5 uA over vbref +- 0.15 V
Cc    ng  vss   {200f*cfac}                      $ dominant pole of the replica loop

* close the proportional path
Rp    vprop vbref {2k*rfac}                      $ R
Cr    vprop vss   {150f*cfac}                    $ ripple capacitor

* add the wire loads of internal nets
Cw1   pg   vss {0.15f*wire*cfac}
Cw2   su   vss {0.15f*wire*cfac}
Cw3   sd   vss {0.15f*wire*cfac}
Cw4   ng   vss {0.15f*wire*cfac}
Cw5   m    vss {0.15f*wire*cfac}
Cw6   pr   vss {0.15f*wire*cfac}
Cw7   a    vss {0.15f*wire*cfac}
Cw8   ta   vss {0.15f*wire*cfac}
Cw9   ph   vss {0.15f*wire*cfac}
Cw10  t1   vss {0.15f*wire*cfac}
Cw11  t2   vss {0.15f*wire*cfac}
Cw12  t3   vss {0.15f*wire*cfac}
Cw13  t4   vss {0.15f*wire*cfac}
Cw14  gv   vss {0.15f*wire*cfac}
Cw15  gd   vss {0.15f*wire*cfac}
Cw16  hv   vss {0.15f*wire*cfac}
Cw17  hd   vss {0.15f*wire*cfac}
Cw18  a1   vss {0.15f*wire*cfac}
Cw19  a2   vss {0.15f*wire*cfac}
Cw20  b1   vss {0.15f*wire*cfac}
Cw21  b2   vss {0.15f*wire*cfac}
Cw22  c1   vss {0.15f*wire*cfac}
Cw23  c2   vss {0.15f*wire*cfac}
Cw24  x1   vss {0.15f*wire*cfac}
Cw25  x2   vss {0.15f*wire*cfac}
Cw26  x3   vss {0.15f*wire*cfac}
Cw27  x4   vss {0.15f*wire*cfac}
Cw28  y1   vss {0.15f*wire*cfac}
Cw29  y2   vss {0.15f*wire*cfac}
Cw30  y3   vss {0.15f*wire*cfac}
Cw31  y4   vss {0.15f*wire*cfac}
Cw32  fupn vss {0.15f*wire*cfac}
Cw33  fdnn vss {0.15f*wire*cfac}
.ends cp
