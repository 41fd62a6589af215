* Luce loop bench, ring run: the ring at one band and up to six DAC codes and vprop offsets
*
* benches/loop.py runs this deck in the bench's folder, where it first writes the two files
* included below (its docstring, 0. and 1.). The ring, its DAC and the bias on transistors, loaded
* as in the loop: the buffer into 30 fF, div2, div678 at ratio 16, whose fb and fbb drive the
* StrongARM's inputs (its clock held low) and the PFD's fb flop (a kit DFFASRHQNx1, reset held);
* vprop sits at vbref through the pump's R and ripple capacitor, offset by vofs. The band pins
* and the DAC's bits are each driven by a kit inverter, as the logic's flops drive them. From
* power-up (every node from 0 V, uic), code1 and vofs1 until sw2, then segment k from swk
* (k = 2 .. 6; the run ends at tstop). loop.py reads, over each segment's last tmeas: the ring's
* frequency at ck, the DAC's current (the ammeter Vsn between iint and the DAC), the mean of
* iint and vprop; and fb's rise after ck's (the dividers' delay).

.func bit(x,k) {floor(x/2**k) - 2*floor(x/2**(k+1))}
.param tedge=20p        $ the drivers' source edges

* the corner (header, cells, kit cells), written by loop.py
.include loop_corner.sp
* the band, codes, offsets and switching times, written by loop.py
.include loop_ringset.sp

Vdd vdd 0 {vdd}
Xbias vdd 0 vdd nbias pbias vbref bias
* vprop: vbref plus the segment's offset, through the pump's R, with its ripple capacitor
Vofs vbo vbref pwl(0 {vofs1} {sw2} {vofs1} {sw2+tedge} {vofs2} {sw3} {vofs2} {sw3+tedge} {vofs3} {sw4} {vofs3}
+ {sw4+tedge} {vofs4} {sw5} {vofs4} {sw5+tedge} {vofs5} {sw6} {vofs5} {sw6+tedge} {vofs6})
Rprop vbo vprop {2k*rfac}
Cprop vprop 0 {150f*cfac}
Xring vdd 0 b0 b1 b2 b3 iint vprop nbias ck ckb ring
Vsn iint iintd 0
Xdac vdd 0 nbias d0 d1 d2 d3 d4 d5 d6 d7 iintd dac
Xbuf vdd 0 ck out buf
Cload out 0 {30f*cfac}
Xdiv2 vdd 0 ckb c2 c2b div2
* div678 and its next stages (the StrongARM's inputs, the PFD's fb flop) in the runs that read
* the dividers' delay (withdiv = 1); else div2 runs unloaded but for its wire, as in the preset
* sweep of benches/loop.py --full, and fb is held at 0 V (not read)
.if (withdiv == 1)
Xdiv678 vdd 0 c2 0 vdd fb fbb div678
Xsa vdd 0 0 fb fbb sq sqb sabb
Xff 0 vdd fb vdd 0 vdd fq DFFASRHQNx1_ASAP7_75t_SL
.else
Rfb fb 0 1k
.endif
* wire load of each net between blocks, as ip/luce.sp
Cw_nbias nbias 0 {0.5f*wire*cfac}
Cw_pbias pbias 0 {0.5f*wire*cfac}
Cw_vbref vbref 0 {0.5f*wire*cfac}
Cw_iint iint 0 {0.5f*wire*cfac}
Cw_vprop vprop 0 {0.5f*wire*cfac}
Cw_ck ck 0 {0.5f*wire*cfac}
Cw_ckb ckb 0 {0.5f*wire*cfac}
Cw_c2 c2 0 {0.5f*wire*cfac}
Cw_c2b c2b 0 {0.5f*wire*cfac}
Cw_fb fb 0 {0.5f*wire*cfac}
Cw_fbb fbb 0 {0.5f*wire*cfac}
Cw_out out 0 {0.5f*wire*cfac}

* the band pins, each from a kit inverter as the logic's flops drive them
Vb0 bn0 0 {vdd*(1-bit(band,0))}
Vb1 bn1 0 {vdd*(1-bit(band,1))}
Vb2 bn2 0 {vdd*(1-bit(band,2))}
Vb3 bn3 0 {vdd*(1-bit(band,3))}
Xbd0 0 vdd bn0 b0 INVx1_ASAP7_75t_R
Xbd1 0 vdd bn1 b1 INVx1_ASAP7_75t_R
Xbd2 0 vdd bn2 b2 INVx1_ASAP7_75t_R
Xbd3 0 vdd bn3 b3 INVx1_ASAP7_75t_R
* the DAC's bits, each from a kit inverter, the segments' codes
Vc0 dn0 0 pwl(0 {vdd*(1-bit(code1,0))} {sw2} {vdd*(1-bit(code1,0))} {sw2+tedge} {vdd*(1-bit(code2,0))}
+ {sw3} {vdd*(1-bit(code2,0))} {sw3+tedge} {vdd*(1-bit(code3,0))} {sw4} {vdd*(1-bit(code3,0))}
+ {sw4+tedge} {vdd*(1-bit(code4,0))} {sw5} {vdd*(1-bit(code4,0))}
+ {sw5+tedge} {vdd*(1-bit(code5,0))} {sw6} {vdd*(1-bit(code5,0))}
+ {sw6+tedge} {vdd*(1-bit(code6,0))})
Vc1 dn1 0 pwl(0 {vdd*(1-bit(code1,1))} {sw2} {vdd*(1-bit(code1,1))} {sw2+tedge} {vdd*(1-bit(code2,1))}
+ {sw3} {vdd*(1-bit(code2,1))} {sw3+tedge} {vdd*(1-bit(code3,1))} {sw4} {vdd*(1-bit(code3,1))}
+ {sw4+tedge} {vdd*(1-bit(code4,1))} {sw5} {vdd*(1-bit(code4,1))}
+ {sw5+tedge} {vdd*(1-bit(code5,1))} {sw6} {vdd*(1-bit(code5,1))}
+ {sw6+tedge} {vdd*(1-bit(code6,1))})
Vc2 dn2 0 pwl(0 {vdd*(1-bit(code1,2))} {sw2} {vdd*(1-bit(code1,2))} {sw2+tedge} {vdd*(1-bit(code2,2))}
+ {sw3} {vdd*(1-bit(code2,2))} {sw3+tedge} {vdd*(1-bit(code3,2))} {sw4} {vdd*(1-bit(code3,2))}
+ {sw4+tedge} {vdd*(1-bit(code4,2))} {sw5} {vdd*(1-bit(code4,2))}
+ {sw5+tedge} {vdd*(1-bit(code5,2))} {sw6} {vdd*(1-bit(code5,2))}
+ {sw6+tedge} {vdd*(1-bit(code6,2))})
Vc3 dn3 0 pwl(0 {vdd*(1-bit(code1,3))} {sw2} {vdd*(1-bit(code1,3))} {sw2+tedge} {vdd*(1-bit(code2,3))}
+ {sw3} {vdd*(1-bit(code2,3))} {sw3+tedge} {vdd*(1-bit(code3,3))} {sw4} {vdd*(1-bit(code3,3))}
+ {sw4+tedge} {vdd*(1-bit(code4,3))} {sw5} {vdd*(1-bit(code4,3))}
+ {sw5+tedge} {vdd*(1-bit(code5,3))} {sw6} {vdd*(1-bit(code5,3))}
+ {sw6+tedge} {vdd*(1-bit(code6,3))})
Vc4 dn4 0 pwl(0 {vdd*(1-bit(code1,4))} {sw2} {vdd*(1-bit(code1,4))} {sw2+tedge} {vdd*(1-bit(code2,4))}
+ {sw3} {vdd*(1-bit(code2,4))} {sw3+tedge} {vdd*(1-bit(code3,4))} {sw4} {vdd*(1-bit(code3,4))}
+ {sw4+tedge} {vdd*(1-bit(code4,4))} {sw5} {vdd*(1-bit(code4,4))}
+ {sw5+tedge} {vdd*(1-bit(code5,4))} {sw6} {vdd*(1-bit(code5,4))}
+ {sw6+tedge} {vdd*(1-bit(code6,4))})
Vc5 dn5 0 pwl(0 {vdd*(1-bit(code1,5))} {sw2} {vdd*(1-bit(code1,5))} {sw2+tedge} {vdd*(1-bit(code2,5))}
+ {sw3} {vdd*(1-bit(code2,5))} {sw3+tedge} {vdd*(1-bit(code3,5))} {sw4} {vdd*(1-bit(code3,5))}
+ {sw4+tedge} {vdd*(1-bit(code4,5))} {sw5} {vdd*(1-bit(code4,5))}
+ {sw5+tedge} {vdd*(1-bit(code5,5))} {sw6} {vdd*(1-bit(code5,5))}
+ {sw6+tedge} {vdd*(1-bit(code6,5))})
Vc6 dn6 0 pwl(0 {vdd*(1-bit(code1,6))} {sw2} {vdd*(1-bit(code1,6))} {sw2+tedge} {vdd*(1-bit(code2,6))}
+ {sw3} {vdd*(1-bit(code2,6))} {sw3+tedge} {vdd*(1-bit(code3,6))} {sw4} {vdd*(1-bit(code3,6))}
+ {sw4+tedge} {vdd*(1-bit(code4,6))} {sw5} {vdd*(1-bit(code4,6))}
+ {sw5+tedge} {vdd*(1-bit(code5,6))} {sw6} {vdd*(1-bit(code5,6))}
+ {sw6+tedge} {vdd*(1-bit(code6,6))})
Vc7 dn7 0 pwl(0 {vdd*(1-bit(code1,7))} {sw2} {vdd*(1-bit(code1,7))} {sw2+tedge} {vdd*(1-bit(code2,7))}
+ {sw3} {vdd*(1-bit(code2,7))} {sw3+tedge} {vdd*(1-bit(code3,7))} {sw4} {vdd*(1-bit(code3,7))}
+ {sw4+tedge} {vdd*(1-bit(code4,7))} {sw5} {vdd*(1-bit(code4,7))}
+ {sw5+tedge} {vdd*(1-bit(code5,7))} {sw6} {vdd*(1-bit(code5,7))}
+ {sw6+tedge} {vdd*(1-bit(code6,7))})
Xdrv0 0 vdd dn0 d0 INVx1_ASAP7_75t_R
Xdrv1 0 vdd dn1 d1 INVx1_ASAP7_75t_R
Xdrv2 0 vdd dn2 d2 INVx1_ASAP7_75t_R
Xdrv3 0 vdd dn3 d3 INVx1_ASAP7_75t_R
Xdrv4 0 vdd dn4 d4 INVx1_ASAP7_75t_R
Xdrv5 0 vdd dn5 d5 INVx1_ASAP7_75t_R
Xdrv6 0 vdd dn6 d6 INVx1_ASAP7_75t_R
Xdrv7 0 vdd dn7 d7 INVx1_ASAP7_75t_R

* start: power-up, every node from 0 V; 100 steps a ring cycle
.options method=trap klu
.tran 1p {tstop} 0 2p uic
.control
set filetype=binary
save v(ck) v(fb) v(iint) v(vprop) v(vbref) i(vsn) v(nbias)
run
write loop_ring.raw v(ck) v(fb) v(iint) v(vprop) v(vbref) i(vsn) v(nbias)
rusage all
.endc
.end
