* ring bench: the oscillator core (ring, DAC, bias) at one band and DAC code, 2.3-6.1 GHz at ck
* benches/ring.py runs this deck in its run folder and writes ring_run.sp before each run: the
* corner's header and netlist, the band bits b0..b3, the DAC bits d0..d7, iint's start vi0,
* vprop's feed, the band pins' block and the .tran line.

.param rpump = 2k          $ the pump's resistor, vbref -> vprop (cp block)
.param cpump = 150f        $ the pump's ripple capacitor on vprop
.param cwire = 0.5f        $ a net between blocks
.param cload = 1f          $ what the load inverters drive in turn

* this run's corner, cells and settings
.include ring_run.sp

* supply: the ring alone on vddr, so that its current is measured; bias and DAC on vdd
vdd  vdd  0 {vdd}
vddr vddr 0 {vdd}

* bias the core, enabled
xbias vdd 0 vdd nbias pbias vbref bias

* hold vprop with the pump's ripple capacitor (its feed through the pump's resistor, from vbref or
* from a set voltage, is in ring_run.sp)
cprop vprop 0 {cpump*cfac}

* tie the DAC's bits to the rails (the band pins are in ring_run.sp: driven or tied)
vd0 dac0 0 {d0*vdd}
vd1 dac1 0 {d1*vdd}
vd2 dac2 0 {d2*vdd}
vd3 dac3 0 {d3*vdd}
vd4 dac4 0 {d4*vdd}
vd5 dac5 0 {d5*vdd}
vd6 dac6 0 {d6*vdd}
vd7 dac7 0 {d7*vdd}

* the oscillator core
xring vddr 0 b0 b1 b2 b3 iint vprop nbias ck ckb ring
xdac  vdd 0 nbias dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 iint dac

* load ck like the buffer's input and ckb like the divide-by-2's clock input
nlp1 ckl  ck  vdd vdd pmos_lvt nfin=4 l=20n
nln1 ckl  ck  0   0   nmos_lvt nfin=4 l=20n
nlp2 ckbl ckb vdd vdd pmos_lvt nfin=4 l=20n
nln2 ckbl ckb 0   0   nmos_lvt nfin=4 l=20n
cll1 ckl  0 {cload*cfac}   $ unloaded, their sub-ps edges stopped ff runs
cll2 ckbl 0 {cload*cfac}

* probe the bias: a 2-fin mirror of nbias at vds = vdd/2, the reference every mirror sees
vmb mb 0 {vdd/2}
nmb mb nbias 0 0 nmos_lvt nfin=2 l=42n

* load the nets between blocks with wire, as in the top level
cwck   ck    0 {cwire*wire*cfac}
cwckb  ckb   0 {cwire*wire*cfac}
cwiint iint  0 {cwire*wire*cfac}
cwvp   vprop 0 {cwire*wire*cfac}
cwnb   nbias 0 {cwire*wire*cfac}
cwvb   vbref 0 {cwire*wire*cfac}
cwl1   ckl   0 {0.3*cwire*wire*cfac}
cwl2   ckbl  0 {0.3*cwire*wire*cfac}

* kick the ring: an odd ring has no consistent state at these levels. iint starts at vi0, its
* running mean in the previous run, or its jump couples into nbias and vprop; every logic node
* starts at the level that the band and the code give, so that gmin stepping starts consistent
* (left to the operating point it met singular matrices at xring.g2 and iint, ff with R and C
* +20 %, band 9 at DAC 255; at the probe's drain, ff at -30 C; at xdac.d3n with mismatch drawn)
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)={vdd} v(iint)={vi0}
+ v(ck)={vdd} v(ckb)=0 v(ckl)=0 v(ckbl)={vdd}
+ v(xring.q0)={(1-b0)*vdd} v(xring.q1)={(1-b1)*vdd} v(xring.q2)={(1-b2)*vdd}
+ v(xring.q3)={(1-b3)*vdd}
+ v(xring.g0)={b0*vdd} v(xring.g1)={b1*vdd} v(xring.g2)={b2*vdd} v(xring.g3)={b3*vdd}
+ v(xdac.d0n)={(1-d0)*vdd} v(xdac.d1n)={(1-d1)*vdd} v(xdac.d2n)={(1-d2)*vdd}
+ v(xdac.d3n)={(1-d3)*vdd} v(xdac.en)={(1-d4)*vdd} v(xdac.cn)={(1-d5)*vdd}
+ v(xdac.bn)={(1-d6)*vdd} v(xdac.an)={(1-d7)*vdd}

* rshunt: nodes between two off devices (a DAC source behind its off switch, a leg's thermal
* node) made the operating point singular (ff at 125 C, 0.665 V; ff with wire doubled); 1 Gohm
* to ground draws under 0.74 nA, 2e-3 of the DAC's LSB. noopiter: plain Newton from the kick met
* singular matrices at ck's and ckb's inverters and the probe. gminsteps=0: straight to source
* stepping, which needs about half the iterations; dynamic gmin stepping met one at xdac.pd
* (ss at -40 C and 0.735 V, band 11, DAC 191) and, with mismatch drawn, at vprop and xdac.d3n
.options rshunt=1e9 noopiter gminsteps=0

.control
run
wrdata ring.dat v(ck) v(ckb) i(vddr) v(vbref) v(iint) i(vmb) v(xring.m3)
rusage all
.endc
.end
