* cp: current-steering charge pump, down current matched to the up current by a replica loop,
* 4-bit trim, half and force, into R to vbref with the ripple capacitor Cr
*
* Ports (in order)
*   vdd vss  supply
*   up upb   in, from the PFD (rail to rail, complementary): up high steers the up current
*            into vprop
*   dn dnb   in, from the PFD: dn high steers the down current out of vprop
*   fup fdn  in, static logic, active high: force the up (down) current into vprop whatever up/dn
*            say, for the open-loop trim windows (PFD held open); the forced source's dump is shut
*   half     in, static logic: high halves Icp (trim windows: +-Icp/2)
*   trim0..trim3 in, static logic, binary code k = 0..15 (trim0 the LSB): Icp = Icp8*(6 + k)/14,
*            nominally 0.43x..1.5x in steps of 1/14 = 7.1 % of the code-8 current
*            (bench: 0.45x..1.45x tt, 0.47x..1.41x ss); code 8 gives 99 uA at tt (bench)
*   nbias    in, from bias (nmos_lvt nfin=2 diode, 10 uA at tt)
*   pbias    in, from bias; not used by this block (port kept for the block convention)
*   vprop    out, the proportional node: R = 2 kohm*rfac to vbref, Cr = 150 fF*cfac to vss
*            (tau = 300 ps*rfac*cfac <= Tref/10); loaded outside by the ring's starving gate
*   vbref    in, vdd/2 from bias (Rref 150 ohm*rfac); also the dump of both currents
*
* Design (numbers at tt unless said; device figures from DC sweeps of single kit devices and
* from this block's bench):
*   Reference: a binary-weighted nmos_lvt mirror of nbias (5 uA a fin) sinks I_t = 5 uA*(6 + k)
*   from the pmos diode Npd (28 fins, 2.5 uA/fin at code 8); the up source Npu (40 fins) mirrors
*   it: Icp = I_t*40/28 = 100 uA at code 8. half adds Npd2 (= Npd) to the diode: every mirror of
*   pg halves. 2.5 uA/fin keeps Npu near weak inversion, where its knee is lowest (20 fins
*   instead of 40 left 65 instead of 77 uA at vbref + 0.15 V, ss).
*   Headroom: at ss (0.665 V) vprop = vbref +- 0.15 V leaves 0.18 V for a source and its switch,
*   and there a source sits on its knee (nmos_lvt, 1.6 uA/fin, ss: -7 % at vds 0.15 V, +4 % at
*   0.45 V, against 0.30 V; l up to 1 um barely helps on these models). By those numbers two plain
*   mirrors would mismatch by ~11 % at the ends (an estimate, not simulated). So the down
*   current copies the up current at the present vprop: a one-fifth replica Npr-Npsr-m-Nr of
*   Npu-Npsv-vprop-Nu, and a pair Na1/Na2 with the mirror load Npa1/Npa2 drive ng so that
*   m = vprop; Nu = 5*Nr then sinks what Npu sources at that vprop (bench: mismatch <= 1.7 %
*   over vbref +- 0.15 V at tt, ss, ff). The pair's tail is a resistor: a current-source tail
*   would starve at vprop = 0.18 V. Cc makes ng the loop's dominant pole (after a 0.13-0.26 V
*   step of vprop, m is back within 15 mV of it in <= 2 ns at tt and ff and <= 4 ns at ss,
*   against a 50 ns settling allowance in each trim window) and holds ng against the switches'
*   kick-back. The nmos replica switch was left out: with it the mismatch was no better (2.1 %
*   against 1.6 % at ss) and the device serves as fup's inverter.
*   Steering: up/dn move each current between vprop and the dump, tied to vbref, whose 150 ohm
*   takes the dumped currents (they cancel there to the up/dn mismatch); vprop rests at vbref in
*   lock, so su and sd keep their level when a current changes path. A unity follower as dump would
*   need its own bias and a headroom that 0.665 V lacks. Switches are slvt, l=20n: an lvt pmos
*   switch of 20 fins drops 0.11-0.27 V at 100 uA at ss over vbref +- 0.15 V.
*   Force: fup switches Npu into vprop (Npfu, = Npsv, gate fupb) and shuts its dump (Npbu); fdn
*   switches Nu from vprop (Nnfd) and shuts its dump (Npbd). With the PFD open and no force, no
*   current reaches vprop and it rests at vbref.
*   Mismatch: dvpu dvpr dvnu dvnr dvna1 dvna2 (V) go to delvtrand of the devices that set up/dn
*   matching.

.subckt cp vdd vss up upb dn dnb fup fdn half trim0 trim1 trim2 trim3 nbias pbias vprop vbref
+ dvpu=0 dvpr=0 dvnu=0 dvnr=0 dvna1=0 dvna2=0

* trimmed reference: I_t = 5 uA*(6 + k) into pg
Nt0   pg  nbias vss vss nmos_lvt nfin=6 l=42n    $ base, 6 units: code 0 gives 6/14 = 0.43x
Nt1   t1  nbias vss vss nmos_lvt nfin=1 l=42n    $ trim0: 1 unit (5 uA)
Nt2   t2  nbias vss vss nmos_lvt nfin=2 l=42n    $ trim1: 2 units
Nt3   t3  nbias vss vss nmos_lvt nfin=4 l=42n    $ trim2: 4 units
Nt4   t4  nbias vss vss nmos_lvt nfin=8 l=42n    $ trim3: 8 units
Nst1  pg  trim0 t1  vss nmos_lvt nfin=2 l=20n    $ switches at vgs ~0.35 V: 2.5-5 uA a fin
Nst2  pg  trim1 t2  vss nmos_lvt nfin=2 l=20n
Nst3  pg  trim2 t3  vss nmos_lvt nfin=4 l=20n
Nst4  pg  trim3 t4  vss nmos_lvt nfin=8 l=20n

* pump reference diode and half
Npd   pg  pg    vdd vdd pmos_lvt nfin=28 l=42n   $ 70 uA at code 8: 2.5 uA/fin
Npd2  ph  pg    vdd vdd pmos_lvt nfin=28 l=42n   $ = Npd: with half on the diode doubles
Nsh   pg  half  ph  vss nmos_slvt nfin=16 l=20n  $ I_t/2 (<= 53 uA); vgs 0.27 V at ss, code 15

* up source and its steering
Npu   su  pg    vdd vdd pmos_lvt nfin=40 l=42n delvtrand={dvpu}  $ 40/28 of I_t: 100 uA at code 8
Npsv  vprop upb su  vdd pmos_slvt nfin=40 l=20n  $ into vprop; drops 25 mV at vbref + 0.15 V, ss
Npsd  du  up    su  vdd pmos_slvt nfin=40 l=20n  $ into the dump: = Npsv, so su keeps its level
Npbu  vbref fup du  vdd pmos_slvt nfin=40 l=20n  $ up dump, shut by fup
Npfu  vprop fupb su vdd pmos_slvt nfin=40 l=20n  $ fup: Npu into vprop, = Npsv
Nif   fupb fup  vss vss nmos_lvt nfin=1 l=42n    $ fupb = not fup, pulled up by Rif
Rif   vdd  fupb {100k*rfac}                      $ 7 uA only while forcing; a static control

* down source and its steering
Nu    sd  ng    vss vss nmos_lvt nfin=40 l=42n delvtrand={dvnu}  $ 5 x Nr: sinks what Npu sources
Nnsv  vprop dn  sd  vss nmos_slvt nfin=40 l=20n  $ out of vprop
Nnsd  dd  dnb   sd  vss nmos_slvt nfin=40 l=20n  $ out of the dump: = Nnsv
Npbd  dd  fdn   vbref vdd pmos_slvt nfin=50 l=20n $ down dump, shut by fdn; vsg = vbref only
Nnfd  vprop fdn sd  vss nmos_slvt nfin=20 l=20n  $ fdn: Nu out of vprop; vgs ~0.5 V in the window

* replica of the up path at one fifth, held at m = vprop
Npr   pr  pg    vdd vdd pmos_lvt nfin=8 l=42n delvtrand={dvpr}   $ Npu/5: 20 uA
Npsr  m   vss   pr  vdd pmos_slvt nfin=8 l=20n   $ Npsv/5, always on
Nr    m   ng    vss vss nmos_lvt nfin=8 l=42n delvtrand={dvnr}   $ Nu/5

* error amplifier: m against vprop, out ng (m rising raises ng)
Na1   a   m     ta  vss nmos_lvt nfin=2 l=42n delvtrand={dvna1}  $ ~1.1 uA each at vprop = vbref
Na2   ng  vprop ta  vss nmos_lvt nfin=2 l=42n delvtrand={dvna2}
Npa1  a   a     vdd vdd pmos_lvt nfin=2 l=42n    $ mirror load: no offset from the tail current
Npa2  ng  a     vdd vdd pmos_lvt nfin=2 l=42n
Rta   ta  vss   {40k*rfac}                       $ 2.2 uA at vbref; 0.2-5 uA over vbref +- 0.15 V
Cc    ng  vss   {200f*cfac}                      $ dominant pole of the replica loop

* loop filter of the proportional path
Rp    vprop vbref {2k*rfac}                      $ R
Cr    vprop vss   {150f*cfac}                    $ ripple capacitor

* wire loads on internal nets
Cw1   pg   vss {0.15f*wire*cfac}
Cw2   su   vss {0.15f*wire*cfac}
Cw3   sd   vss {0.15f*wire*cfac}
Cw4   du   vss {0.15f*wire*cfac}
Cw5   dd   vss {0.15f*wire*cfac}
Cw6   ng   vss {0.15f*wire*cfac}
Cw7   m    vss {0.15f*wire*cfac}
Cw8   pr   vss {0.15f*wire*cfac}
Cw9   a    vss {0.15f*wire*cfac}
Cw10  ta   vss {0.15f*wire*cfac}
Cw11  ph   vss {0.15f*wire*cfac}
Cw12  t1   vss {0.15f*wire*cfac}
Cw13  t2   vss {0.15f*wire*cfac}
Cw14  t3   vss {0.15f*wire*cfac}
Cw15  t4   vss {0.15f*wire*cfac}
Cw16  fupb vss {0.15f*wire*cfac}
.ends cp
