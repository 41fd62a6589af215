* Luce loop bench, transistor run: the whole loop on transistors, 5.0 GHz from 312.5 MHz (N = 16)
*
* benches/loop.py runs this deck in the bench's folder, where it first writes the three files
* included below (its docstring, 2.). Every analog block is transistors (ip/luce.sp over the
* corner's cells); the integral path's logic is the product RTL (rtl/luce_ipath.sv) in d_cosim,
* its DAC bits and gear bridged into kit inverters. From power-up (every node from 0 V, uic) the
* loop is held open (PFD reset, the logic holding its preset acc and gear pgear) until tclose,
* then closed; the phase run never closes (tclose past its end).

.func bit(x,k) {floor(x/2**k) - 2*floor(x/2**(k+1))}
.param flock=7          $ F after the gear shift (the logic's register, 7)
.param tedge=20p        $ the bench's control edges
.param rsrc=100         $ source impedance of the reference

* the corner (header, cells, kit cells, ip/luce.sp), written by loop.py
.include loop_corner.sp
* the parameters the bench chooses (band, trim and accumulator, times), written by loop.py
.include loop_tset.sp

Vdd vdd 0 {vdd}
* the bench's own drivers (reference source, logic controls) run on vddb, outside the IP's power
Vddb vddb 0 {vdd}

* reference: 20 ps edges through 100 ohm into two kit inverters; its edges, written by loop.py
.include loop_ref.sp
Rrefs refs refa {rsrc}
Xref1 0 vddb refa refb INVx2_ASAP7_75t_R
Xref2 0 vddb refb ref INVx2_ASAP7_75t_R

* loop controls from the logic (kit inverter pairs): open until tclose, then closed; the pump is
* never forced here (fup, fdn, half low)
Vopens opens 0 pwl(0 {vdd} {tclose} {vdd} {tclose+tedge} 0)
Xop1 0 vddb opens opena INVx1_ASAP7_75t_R
Xop2 0 vddb opena open INVx1_ASAP7_75t_R
Vfups fups 0 0
Xfu1 0 vddb fups fupa INVx1_ASAP7_75t_R
Xfu2 0 vddb fupa fup INVx1_ASAP7_75t_R
Vfdns fdns 0 0
Xfd1 0 vddb fdns fdna INVx1_ASAP7_75t_R
Xfd2 0 vddb fdna fdn INVx1_ASAP7_75t_R
Vhalfs halfs 0 0
Xha1 0 vddb halfs halfa INVx1_ASAP7_75t_R
Xha2 0 vddb halfa half INVx1_ASAP7_75t_R
* the pump's trim code, static
Vt0 trim0 0 {vdd*bit(tcode,0)}
Vt1 trim1 0 {vdd*bit(tcode,1)}
Vt2 trim2 0 {vdd*bit(tcode,2)}
Vt3 trim3 0 {vdd*bit(tcode,3)}

* the IP at ratio 16 (sel1 sel0 = 10)
Xl vdd 0 vdd ref open fup fdn half trim0 trim1 trim2 trim3 b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7 0 vdd
+ out fb fbb bb bbb vprop luce
Cload out 0 {30f*cfac}
* the band pins, each from a kit inverter as the logic's flops drive them
Vb0 bn0 0 {vdd*(1-bit(band,0))}
Vb1 bn1 0 {vdd*(1-bit(band,1))}
Vb2 bn2 0 {vdd*(1-bit(band,2))}
Vb3 bn3 0 {vdd*(1-bit(band,3))}
Xbd0 0 vdd bn0 b0 INVx1_ASAP7_75t_R
Xbd1 0 vdd bn1 b1 INVx1_ASAP7_75t_R
Xbd2 0 vdd bn2 b2 INVx1_ASAP7_75t_R
Xbd3 0 vdd bn3 b3 INVx1_ASAP7_75t_R

* integral path logic (rtl/luce_ipath.sv) in Icarus: preset acc (and gear pgear) loaded under
* reset, held until tclose
Vrst rst 0 pwl(0 0 1n 0 {1n+tedge} {vdd})
Vhold hold 0 pwl(0 {vdd} {tclose} {vdd} {tclose+tedge} 0)
Vld ld 0 pwl(0 {vdd} 4.4n {vdd} {4.4n+tedge} 0)
Vp0 p0 0 {vdd*bit(acc,0)}
Vp1 p1 0 {vdd*bit(acc,1)}
Vp2 p2 0 {vdd*bit(acc,2)}
Vp3 p3 0 {vdd*bit(acc,3)}
Vp4 p4 0 {vdd*bit(acc,4)}
Vp5 p5 0 {vdd*bit(acc,5)}
Vp6 p6 0 {vdd*bit(acc,6)}
Vp7 p7 0 {vdd*bit(acc,7)}
Vp8 p8 0 {vdd*bit(acc,8)}
Vp9 p9 0 {vdd*bit(acc,9)}
Vp10 p10 0 {vdd*bit(acc,10)}
Vp11 p11 0 {vdd*bit(acc,11)}
Vp12 p12 0 {vdd*bit(acc,12)}
Vp13 p13 0 {vdd*bit(acc,13)}
Vp14 p14 0 {vdd*bit(acc,14)}
Vp15 p15 0 {vdd*bit(acc,15)}
Vf0 f0 0 {vdd*bit(flock,0)}
Vf1 f1 0 {vdd*bit(flock,1)}
Vf2 f2 0 {vdd*bit(flock,2)}
Vpg pg 0 {vdd*pgear}
* the bridges into the logic switch at vdd/2 with no unknown band: a time point inside a +-1 mV band
* (ref's rise, settling run at tt) handed the logic 0 -> x -> 1, two rising clock edges in Verilog,
* and it stepped twice (design failures, loop bench)
.model adcb adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
Ain [ref rst bb hold ld p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 f0 f1 f2 pg]
+   [ref_d rst_d bb_d hold_d ld_d p0_d p1_d p2_d p3_d p4_d p5_d p6_d p7_d p8_d p9_d p10_d p11_d
+    p12_d p13_d p14_d p15_d f0_d f1_d f2_d pg_d] adcb
.model luce_ipath d_cosim simulation="ivlng" sim_args=["luce_ipath_cosim.vvp"] delay=5e-12
Aipath [ref_d rst_d bb_d hold_d ld_d p0_d p1_d p2_d p3_d p4_d p5_d p6_d p7_d p8_d p9_d p10_d p11_d
+       p12_d p13_d p14_d p15_d f0_d f1_d f2_d pg_d] [q0 q1 q2 q3 q4 q5 q6 q7 qgear qbbq] luce_ipath
* the logic's output flops, inverted into the bridge and restored by one kit inverter a bit;
* the gear (inverted, as the logic hands it out) into one more bridge and inverter, read here
.model dacb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=2p t_fall=2p)
Aout [q0 q1 q2 q3 q4 q5 q6 q7 qgear] [a0 a1 a2 a3 a4 a5 a6 a7 agear] dacb
Xdrv0 0 vdd a0 d0 INVx1_ASAP7_75t_R
Xdrv1 0 vdd a1 d1 INVx1_ASAP7_75t_R
Xdrv2 0 vdd a2 d2 INVx1_ASAP7_75t_R
Xdrv3 0 vdd a3 d3 INVx1_ASAP7_75t_R
Xdrv4 0 vdd a4 d4 INVx1_ASAP7_75t_R
Xdrv5 0 vdd a5 d5 INVx1_ASAP7_75t_R
Xdrv6 0 vdd a6 d6 INVx1_ASAP7_75t_R
Xdrv7 0 vdd a7 d7 INVx1_ASAP7_75t_R
Xgdrv 0 vddb agear gear INVx1_ASAP7_75t_R
Cgear gear 0 {1f*cfac}

* start: power-up, every node from 0 V; 2 ps steps (100 a ring cycle: benches/loop.py, MAX_STEP)
.options method=trap klu
.tran 1p {tstop} 0 2p uic
.control
set filetype=binary
save v(ref) v(fb) v(fbb) v(out) v(vprop) v(xl.vbref) v(bb) v(agear) v(gear) v(d0) v(d1) v(d2)
+ v(d3) v(d4) v(d5) v(d6) v(d7) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) i(vdd) v(xl.nbias)
+ @r.xl.xcp.rp[i]
run
let ir = @r.xl.xcp.rp[i]
write loop_tran.raw v(ref) v(fb) v(fbb) v(out) v(vprop) v(xl.vbref) v(bb) v(agear) v(gear) v(d0)
+ v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) ir
+ i(vdd) v(xl.nbias)
eprvcd q0 q1 q2 q3 q4 q5 q6 q7 qgear > loop_tran.vcd
rusage all
.endc
.end
