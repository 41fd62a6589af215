* Luce loop bench, settling run: ring and dividers phase-domain, every other block transistors
*
* benches/loop.py runs this deck in the bench's folder, where it first writes the three files
* included below (its docstring, 1.). From power-up (every node from 0 V, uic) the loop is held
* open (PFD reset, the logic holding its preset) until tclose, then closed at ratio 16.
* Transistors: bias, DAC, PFD, pump, StrongARM, the kit inverters that drive the DAC's bits, the
* reference and the controls, and the divider's output latch (fb, fbb). The logic is the product
* RTL (rtl/luce_ipath.sv) in d_cosim. The buffer is left out: the ring's edges are read from phi.
*
* The ring, phase-domain, fitted by loop.py at this corner from its transistor ring runs at the
* preset band (frequency against the DAC's current and vprop):
*   f = fc + ki*x + ki2*x^2 + kv*y + kv2*y^2 + kv3*y^3    GHz; x = idac - ic (uA), y = v(vprop) - vpc
* idac is the DAC's current, sunk from iint, which the ring holds at viint (at idac = ic) through
* riint (the ring runs' mean iint and its slope against the DAC's current); vprop is loaded by the ring's
* own proportional device and its degeneration (ring_vprop, copied from the ring's netlist by
* loop.py), whose drain is held at viint as well. phi is the ring's phase in cycles, integrated
* (trap) from 0: the ring's ck rises where phi crosses a whole number.
* The dividers, phase-domain: fb rises where phi - phid crosses a multiple of 16 (below), phid
* placing fb the dividers' delay after the ring's edge; div678's output latch from xt
* (div678_fbout, copied from the divider's netlist by benches/sabb_lib.py) gives fb and fbb.

* a bit of a whole number, for the codes below
.func bit(x,k) {floor(x/2**k) - 2*floor(x/2**(k+1))}
.param flock=7          $ F after the gear shift (the logic's register, 7)
.param tedge=20p        $ the bench's control edges
.param tosc=10p         $ the phase-domain divider's edges into xt (T's own edge: about 10 ps)
.param rsrc=100         $ source impedance of the bench's edges
.param cphi=1p          $ phi's integrator: 1 pF charged by f*1 mA/GHz, 1 V a cycle

* the corner (header, cells, kit cells and the two copied cones), written by loop.py
.include loop_corner.sp
* the parameters the bench chooses (band, codes, times, the fitted ring), written by loop.py
.include loop_set.sp

Vdd vdd 0 {vdd}
* the bench's own drivers (reference source, logic controls) run on vddb, outside the IP's power
Vddb vddb 0 {vdd}

* reference: 20 ps edges through 100 ohm into two kit inverters; its edges, written by loop.py
.include loop_ref.sp
Rrefs refs refa {rsrc}
Xref1 0 vddb refa refb INVx2_ASAP7_75t_R
Xref2 0 vddb refb ref INVx2_ASAP7_75t_R

* loop controls from the logic (kit inverter pairs): open until tclose, then closed; fup, fdn and
* half force the pump up (tup..tdn) and down (tdn..tend) at Icp/2 while the loop is open
Vopens opens 0 pwl(0 {vdd} {tclose} {vdd} {tclose+tedge} 0)
Xop1 0 vddb opens opena INVx1_ASAP7_75t_R
Xop2 0 vddb opena open INVx1_ASAP7_75t_R
Vfups fups 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdn} {vdd} {tdn+tedge} 0)
Xfu1 0 vddb fups fupa INVx1_ASAP7_75t_R
Xfu2 0 vddb fupa fup INVx1_ASAP7_75t_R
Vfdns fdns 0 pwl(0 0 {tdn} 0 {tdn+tedge} {vdd} {tend} {vdd} {tend+tedge} 0)
Xfd1 0 vddb fdns fdna INVx1_ASAP7_75t_R
Xfd2 0 vddb fdna fdn INVx1_ASAP7_75t_R
Vhalfs halfs 0 pwl(0 0 {tup-0.1n} 0 {tup-0.1n+tedge} {vdd} {tend+0.1n} {vdd} {tend+0.1n+tedge} 0)
Xha1 0 vddb halfs halfa INVx1_ASAP7_75t_R
Xha2 0 vddb halfa half INVx1_ASAP7_75t_R
* the pump's trim code, static
Vt0 trim0 0 {vdd*bit(tcode,0)}
Vt1 trim1 0 {vdd*bit(tcode,1)}
Vt2 trim2 0 {vdd*bit(tcode,2)}
Vt3 trim3 0 {vdd*bit(tcode,3)}

* the blocks on transistors, wired as ip/luce.sp wires them
Xbias vdd 0 vdd nbias pbias vbref bias
Xdac vdd 0 nbias d0 d1 d2 d3 d4 d5 d6 d7 iint dac
Xpfd vdd 0 ref fb open up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb fup fdn half trim0 trim1 trim2 trim3 nbias pbias vprop vbref cp
Xsabb vdd 0 ref fb fbb bb bbb sabb
* wire load of each net between blocks, as ip/luce.sp
Cw_nbias nbias 0 {0.5f*wire*cfac}
Cw_pbias pbias 0 {0.5f*wire*cfac}
Cw_vbref vbref 0 {0.5f*wire*cfac}
Cw_iint iint 0 {0.5f*wire*cfac}
Cw_vprop vprop 0 {0.5f*wire*cfac}
Cw_fb fb 0 {0.5f*wire*cfac}
Cw_fbb fbb 0 {0.5f*wire*cfac}
Cw_up up 0 {0.5f*wire*cfac}
Cw_upb upb 0 {0.5f*wire*cfac}
Cw_dn dn 0 {0.5f*wire*cfac}
Cw_dnb dnb 0 {0.5f*wire*cfac}
Cw_bb bb 0 {0.5f*wire*cfac}
Cw_bbb bbb 0 {0.5f*wire*cfac}
Cw_ref ref 0 {0.5f*wire*cfac}

* the ring, phase-domain (header): iint held, vprop loaded, f, phi
Vint iinth 0 {viint + riint*ic*1u}
Rint iinth iint {riint}
Vintp iintp 0 {viint}
Xvp vdd 0 iintp vprop ring_vprop
* (the powers written out: ngspice's ** takes a negative base's magnitude, which turned the cubic
* term's sign below vbref and read the trim's down window 52 MHz low at tt)
Bf fr 0 V = max(fc + ki*(-1e6*i(vint) - ic) + ki2*(-1e6*i(vint) - ic)*(-1e6*i(vint) - ic)
+ + kv*(v(vprop) - vpc) + kv2*(v(vprop) - vpc)*(v(vprop) - vpc)
+ + kv3*(v(vprop) - vpc)*(v(vprop) - vpc)*(v(vprop) - vpc), 0.5)
Bphi 0 phi I = {cphi*1e9}*v(fr)
Cphi phi 0 {cphi} ic=0
* the dividers, phase-domain (header): fb's edges where phi - phid crosses a whole number of 16
* cycles (rising) and half-way (falling), sensed by a switch on 1 kV*sin(2*pi*(phi - phid)/16),
* whose step control (ngspice's switch shortens the steps as its control nears its threshold)
* lands a time point within about 1e-5 of a cycle after each crossing; a bridge into the logic
* domain and back (10 ps edges) into a kit INVxp33 on xt, from which div678's output latch gives
* fb and fbb
Bsw csw 0 V = 1000*sin(2*pi*(v(phi) - phid)/16)
.model swm sw vt=0 vh=0.1 ron=1 roff=1e9
Ssw swn 0 csw 0 swm
Rsw vone swn 1k
Vone vone 0 1
.model edgeb adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
Aedge [swn] [fbd] edgeb
.model fbbr dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise={tosc} t_fall={tosc})
Afbb [fbd] [qs] fbbr
Xxt 0 vdd qs xt INVxp33_ASAP7_75t_R
Xdv vdd 0 xt fb fbb div678_fbout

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

* start: power-up, every node from 0 V; the step between edges is the pump's and the DAC's
.options method=trap klu chgtol=1e-17
.tran 1p {tstop} 0 {maxstep} uic
.control
set filetype=binary
save v(ref) v(fb) v(fbb) v(vprop) v(vbref) v(bb) v(agear) v(gear) v(d0) v(d1) v(d2) v(d3) v(d4)
+ v(d5) v(d6) v(d7) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(phi) v(qs) v(fr) i(vint)
+ v(nbias) @r.xcp.rp[i]
* ngspice lowers trtol from 7 to 1 when a circuit holds XSPICE devices; 7 is its own default, and
* fb's and ref's edges moved by under 0.1 ps against 1 (the open loop at tt, 20 ns) for half the
* time points
set xtrtol=7
run
let ring = v(phi) - floor(v(phi))
let ir = @r.xcp.rp[i]
let idac = -i(vint)
write loop_settle.raw v(ref) v(fb) v(fbb) v(vprop) v(vbref) v(bb) v(agear) v(gear) v(d0) v(d1)
+ v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(phi)
+ ring v(qs) v(fr) idac ir v(nbias)
eprvcd q0 q1 q2 q3 q4 q5 q6 q7 qgear > loop_settle.vcd
rusage all
.endc
.end
