* dac: 8-bit segmented current DAC sinking code*I_lsb from the ring's starved node
*
* Ports (in order)
*   vdd    supply
*   vss    ground
*   nbias  in, bias: gate of the 10 uA nmos_lvt nfin=2 l=42n diode (load: one 8-fin gate)
*   d0..d7 in, logic (rail to rail), d0 the LSB; d5..d7 are decoded here by the switch nets
*   iint   out, to the ring's starved node (0.15-0.35 V); sinks code*I_lsb
*
* Design (tt, 0.70 V, 25 C; device figures from single-device ngspice runs of the kit's models):
*   LSB and full scale as the binary cut: I_lsb = 0.31 uA, 255*I_lsb = 79 uA = 1.6 band legs.
*   Segments: d7..d5 select 7 thermometer units of 32 LSB (U1..U7, unit k on when the upper
*   code x = 4*d7 + 2*d6 + d5 >= k); d4..d0 are binary units of 16..1 LSB (B4..B0). The worst
*   carry (32k - 1 -> 32k) trades one unit for 31 LSB of binary units: 63 LSB of devices.
*   Mismatch: every source runs in weak inversion at 42 nm (gm/I = 38.7 /V, measured at 2-4 nA
*   a fin), so sigma(I)/I = 0.387/sqrt(fins). At 160 fins a LSB, sigma = 0.0306 LSB a LSB and
*   the worst carry's sigma = 0.0306*sqrt(63) = 0.24 LSB (3 sigma 0.73, budget < 1). (The
*   binary cut had 1 fin a LSB: sigma 5 LSB at 127 -> 128.)
*   Why weak inversion: at 0.31 uA a LSB a lower gm/I needs long channels, and gate area grows
*   as fins*L (the pmos cut at l = 6.4 um had 44 pF of gate); here db holds 62,000 fins at
*   0.023 fF (ac, 0.1 V): ~1.4 pF, still once biased.
*   Steering: the sources' drains are large (0.011 fF a fin: 56 fF a unit); switched off they
*   would fall to 0 V, and each turn-on would take 56 fF*v(iint) = 13 fC from iint (13 LSBs
*   held for a reference cycle). So each source has a cascode (gate vc, drain c_k, ~0.2 uA a
*   fin) and is steered: c_k reaches iint through nmos switches on the true bits when on, and
*   the dump rail vdp through pmos switches on the true bits when off. The source's drain sits
*   at vc - vgs(cascode) ~ 0.10 V (4 kT/q) either way and moves ~2 mV when c_k swings.
*   vdp = vdd - vgs of a 16-fin nmos diode (0.37 V at half scale): c_k then swings only
*   0.24 <-> ~0.32 V, so an edge takes little charge from iint (dumped to vdd, c_k swung to
*   0.62 V and a 127 <-> 128 pair took three times the charge; with 8 fins, vdp = 0.33 V, a
*   dumped c_k fell to 0.22 V and its cascode left saturation).
*   vc: a 10 uA diode of 140 fins at l = 2 um (0.33 V); its long gate keeps vc within ~1 mV
*   when the cascodes' drains swing (a 2-fin 42 nm diode let vc jump 16 mV, which moved every
*   source's drain and kicked db).
*   Reference: nbias -> Nm (40 uA) -> pmos diode Npd -> Npm -> source diode Nd: 40 uA rather
*   than 10 quarters db's time constant (~1 ns) and its start-up slew. Nd's fins set the LSB.
*   Decoding (a = d7, b = d6, c = d5), no inverters: to iint, unit k conducts when x >= k:
*   U4 through a; U5 (b or c), U6 (b) to c4; U7 (c) to c6; U2 a or b; U3 a, or c to c2;
*   U1 a, b or c. Links (pmos) join two units whose states agree while the link conducts:
*   U1-U2 (c = 0), U2-U4 (b = 0), U3-U4 (c = 0), U5-U6 (c = 0); an off unit reaches the dump
*   through them (U4 by a, U6 by b, U7 by c). No node between two off devices floats.
*   60 devices in all (binary cut: 20); switch sizes <= 20 mV at 10 uA a unit (the cascode
*   absorbs what is left); the shared a of U4 carries up to 4 units.
*   Measured on the schematic at tt (dacmm bench, 40 seeds at 10 mV/sqrt(nfin)): worst carry
*   sigma 0.27 LSB (3 sigma 0.80), worst |DNL| 0.82 LSB, no seed non-monotonic; LSB 0.310 uA;
*   127 <-> 128 settles to 0.25 LSB in 1.1 ns and a pair of those edges nets -0.67 LSB-cycles
*   of charge. Ring bench (tt, wire 1.0): LSB 1.38 MHz at 5 GHz, band overlap 59 %. After a
*   10 ns supply ramp the current is within 0.25 LSB at 13.5 ns (binary cut: 10 ns).

.subckt dac vdd vss nbias d0 d1 d2 d3 d4 d5 d6 d7 iint
* reference and bias
Nm  pd nbias vss vss nmos_lvt nfin=8 l=42n     $ 4:1 of the nbias diode: 40 uA
Npd pd pd    vdd vdd pmos_lvt nfin=8 l=42n     $ pmos diode takes it ...
Npm db pd    vdd vdd pmos_lvt nfin=8 l=42n     $ ... and mirrors 40 uA into Nd
Npv vc pd    vdd vdd pmos_lvt nfin=2 l=42n     $ ... and 10 uA into Nv
Nf  vdd vdd  vdp vss nmos_lvt nfin=16 l=42n    $ dump rail vdp = vdd - vgs: 0.37 V at 40 uA
Nd  db db    vss vss nmos_lvt nfin=21240 l=42n $ sets the LSB: 40 uA over 21240 fins = 1.9 nA a fin
Nv  vc vc    vss vss nmos_lvt nfin=140 l=2u    $ vc ~ 0.33 V; long: its gate holds vc still
* thermometer units: 32 LSB each (5120 fins), cascode of 50 fins (10 uA, ~0.2 uA a fin)
Nu1 m1 db vss vss nmos_lvt nfin=5120 l=42n
Nc1 c1 vc m1  vss nmos_lvt nfin=50 l=42n
Nu2 m2 db vss vss nmos_lvt nfin=5120 l=42n
Nc2 c2 vc m2  vss nmos_lvt nfin=50 l=42n
Nu3 m3 db vss vss nmos_lvt nfin=5120 l=42n
Nc3 c3 vc m3  vss nmos_lvt nfin=50 l=42n
Nu4 m4 db vss vss nmos_lvt nfin=5120 l=42n
Nc4 c4 vc m4  vss nmos_lvt nfin=50 l=42n
Nu5 m5 db vss vss nmos_lvt nfin=5120 l=42n
Nc5 c5 vc m5  vss nmos_lvt nfin=50 l=42n
Nu6 m6 db vss vss nmos_lvt nfin=5120 l=42n
Nc6 c6 vc m6  vss nmos_lvt nfin=50 l=42n
Nu7 m7 db vss vss nmos_lvt nfin=5120 l=42n
Nc7 c7 vc m7  vss nmos_lvt nfin=50 l=42n
* binary units: 16, 8, 4, 2, 1 LSB, cascodes at the same density (2 fins at least)
Nb4 n4 db vss vss nmos_lvt nfin=2560 l=42n
Nk4 k4 vc n4  vss nmos_lvt nfin=25 l=42n
Nb3 n3 db vss vss nmos_lvt nfin=1280 l=42n
Nk3 k3 vc n3  vss nmos_lvt nfin=12 l=42n
Nb2 n2 db vss vss nmos_lvt nfin=640 l=42n
Nk2 k2 vc n2  vss nmos_lvt nfin=6 l=42n
Nb1 n1 db vss vss nmos_lvt nfin=320 l=42n
Nk1 k1 vc n1  vss nmos_lvt nfin=3 l=42n
Nb0 n0 db vss vss nmos_lvt nfin=160 l=42n
Nk0 k0 vc n0  vss nmos_lvt nfin=2 l=42n
* on nets to iint (nmos, true bits): unit k reaches iint when x >= k
Ns4a iint d7 c4 vss nmos_lvt nfin=16 l=20n     $ may carry U1..U7 (via links): 40 uA and more
Ns6b c4   d6 c6 vss nmos_lvt nfin=8 l=20n      $ carries U6, U7 (and U5 by its link)
Ns7c c6   d5 c7 vss nmos_lvt nfin=4 l=20n
Ns5b c4   d6 c5 vss nmos_lvt nfin=4 l=20n
Ns5c c4   d5 c5 vss nmos_lvt nfin=4 l=20n
Ns2a iint d7 c2 vss nmos_lvt nfin=8 l=20n      $ may carry U2, U3 and U1
Ns2b iint d6 c2 vss nmos_lvt nfin=8 l=20n
Ns3a iint d7 c3 vss nmos_lvt nfin=4 l=20n
Ns3c c2   d5 c3 vss nmos_lvt nfin=4 l=20n
Ns1a iint d7 c1 vss nmos_lvt nfin=4 l=20n
Ns1b iint d6 c1 vss nmos_lvt nfin=4 l=20n
Ns1c iint d5 c1 vss nmos_lvt nfin=4 l=20n
Ns40 iint d4 k4 vss nmos_lvt nfin=2 l=20n
Ns30 iint d3 k3 vss nmos_lvt nfin=1 l=20n
Ns20 iint d2 k2 vss nmos_lvt nfin=1 l=20n
Ns10 iint d1 k1 vss nmos_lvt nfin=1 l=20n
Ns00 iint d0 k0 vss nmos_lvt nfin=1 l=20n
* links (pmos, true bits): each joins two units whose states agree while it conducts, so an off
* unit always reaches the dump through a chain (U1 -> U2 -> U4, U3 -> U4, U5 -> U6) and no
* node between two off devices is left floating
Nl1c c1  d5 c2  vdd pmos_lvt nfin=4 l=20n      $ c = 0: U1 is on iff U2 is
Nl2b c2  d6 c4  vdd pmos_lvt nfin=8 l=20n      $ b = 0: U2 is on iff U4 is (carries U1, U2)
Nl3c c3  d5 c4  vdd pmos_lvt nfin=4 l=20n      $ c = 0: U3 is on iff U4 is
Nl5c c5  d5 c6  vdd pmos_lvt nfin=4 l=20n      $ c = 0: U5 is on iff U6 is
* dumps to vdp (pmos, true bits)
Nd4a c4  d7 vdp vdd pmos_lvt nfin=16 l=20n     $ a = 0: U4 and all linked to it (<= 40 uA)
Nd6b c6  d6 vdp vdd pmos_lvt nfin=12 l=20n     $ b = 0: U6, U7, U5 (<= 30 uA)
Nd7c c7  d5 vdp vdd pmos_lvt nfin=4 l=20n      $ c = 0: U7
Nd40 k4  d4 vdp vdd pmos_lvt nfin=2 l=20n
Nd30 k3  d3 vdp vdd pmos_lvt nfin=1 l=20n
Nd20 k2  d2 vdp vdd pmos_lvt nfin=1 l=20n
Nd10 k1  d1 vdp vdd pmos_lvt nfin=1 l=20n
Nd00 k0  d0 vdp vdd pmos_lvt nfin=1 l=20n

* wire loads on internal nets
Cw0 pd vss {0.15f*wire*cfac}
Cw1 db vss {0.15f*wire*cfac}
Cw2 vc vss {0.15f*wire*cfac}
Cw3 c1 vss {0.15f*wire*cfac}
Cw4 c2 vss {0.15f*wire*cfac}
Cw5 c3 vss {0.15f*wire*cfac}
Cw6 c4 vss {0.15f*wire*cfac}
Cw7 c5 vss {0.15f*wire*cfac}
Cw8 c6 vss {0.15f*wire*cfac}
Cw9 c7 vss {0.15f*wire*cfac}
Cw10 k0 vss {0.15f*wire*cfac}
Cw11 k1 vss {0.15f*wire*cfac}
Cw12 k2 vss {0.15f*wire*cfac}
Cw13 k3 vss {0.15f*wire*cfac}
Cw14 k4 vss {0.15f*wire*cfac}
Cw15 vdp vss {0.15f*wire*cfac}
.ends dac
