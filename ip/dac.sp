* dac: 8-bit binary-weighted current DAC sinking code*I_lsb from the ring's starved node
*
* Ports (in order)
*   vdd    supply
*   vss    ground
*   nbias  in, bias: gate of the 10 uA nmos_lvt nfin=2 l=42n diode
*   d0..d7 in, logic (rail to rail), d0 the LSB; each bit switches its own source
*   iint   out, to the ring's starved node (0.10-0.35 V); sinks code*I_lsb
*
* Design (tt, 0.70 V, 25 C):
*   One DAC LSB should move the ring ~1.4 MHz at 5 GHz. The ring gains ~4.6 MHz/uA there
*   (one band leg, 50 uA, is ~0.23 GHz), so I_lsb ~= 0.31 uA and full scale 255*I_lsb = 80 uA
*   = 1.6 band legs: every band's DAC range overlaps the next by ~65 % of a step (ring bench:
*   LSB 1.41 MHz at tt, 1.32 at ss, 1.22 at ff, at 5 GHz).
*   0.31 uA is 1/16 of one nbias fin, so the DAC makes its own gate: nbias -> Nm (10 uA) -> pmos
*   mirror Npd/Npm -> diode Nd of 32 fins (0.31 uA a fin, weak inversion, vgs 0.21-0.24 V); bit k is
*   2^k fins of the same device at the same gate, so I_k = 2^k*I_lsb at every corner and the DAC
*   tracks the band legs (both are fractions of the bias current).
*   Each source has a series nmos switch, gate at d_k: a switched gate would need an inverter a
*   bit. Switch fins are sized for <= 30 mV drop at the largest bits, as the sources (weak
*   inversion) stay saturated only for vds >~ 4 kT/q = 0.10-0.14 V and v(iint) falls to 0.15 V
*   at ss, band 15 (measured there: 28 mV across Ns7, 4 mV across Ns0).
*   First cut: binary weights, monotonic without mismatch (the ring bench prints the 127 -> 128
*   step). With sigma(Vt) = 10 mV/sqrt(fins) and gm/I ~ 30 /V in weak inversion, one fin's
*   current has sigma ~30 %, and the 127 -> 128 step sigma ~ sqrt(255)*0.3 ~ 5 LSB: a 40-seed
*   DC run of this DAC alone (tt, iint held at 0.2 V) gave sigma 5.2 LSB, 15 of 40 seeds not
*   monotonic there. Thermometer-coded MSBs, as the plan asks, need more devices than the 20
*   of this cut, and larger unit sources.

.subckt dac vdd vss nbias d0 d1 d2 d3 d4 d5 d6 d7 iint
* reference: 10 uA from nbias into a 32-fin diode
Nm  pd nbias vss vss nmos_lvt nfin=2 l=42n   $ 1:1 with the nbias diode: 10 uA
Npd pd pd    vdd vdd pmos_lvt nfin=2 l=42n   $ pmos diode takes it ...
Npm db pd    vdd vdd pmos_lvt nfin=2 l=42n   $ ... and mirrors it 1:1 into Nd
Nd  db db    vss vss nmos_lvt nfin=32 l=42n  $ 10 uA / 32 fins = I_lsb = 0.31 uA a fin
* binary sources (gate db) and their switches (gate d_k)
Nl0 m0 db vss vss nmos_lvt nfin=1 l=42n      $ 1*I_lsb
Ns0 iint d0 m0 vss nmos_lvt nfin=1 l=42n
Nl1 m1 db vss vss nmos_lvt nfin=2 l=42n      $ 2*I_lsb
Ns1 iint d1 m1 vss nmos_lvt nfin=1 l=42n
Nl2 m2 db vss vss nmos_lvt nfin=4 l=42n      $ 4*I_lsb
Ns2 iint d2 m2 vss nmos_lvt nfin=1 l=42n
Nl3 m3 db vss vss nmos_lvt nfin=8 l=42n      $ 8*I_lsb
Ns3 iint d3 m3 vss nmos_lvt nfin=1 l=42n
Nl4 m4 db vss vss nmos_lvt nfin=16 l=42n     $ 16*I_lsb
Ns4 iint d4 m4 vss nmos_lvt nfin=2 l=42n     $ switch fins ~ source current / 2.7 uA
Nl5 m5 db vss vss nmos_lvt nfin=32 l=42n     $ 32*I_lsb
Ns5 iint d5 m5 vss nmos_lvt nfin=4 l=42n
Nl6 m6 db vss vss nmos_lvt nfin=64 l=42n     $ 64*I_lsb
Ns6 iint d6 m6 vss nmos_lvt nfin=8 l=42n
Nl7 m7 db vss vss nmos_lvt nfin=128 l=42n    $ 128*I_lsb = 40 uA
Ns7 iint d7 m7 vss nmos_lvt nfin=16 l=42n    $ 16 fins: 28 mV at ss, band 15 (55 mV with 8 fins)
* wire loads on internal nets
Cw0 pd vss {0.15f*wire*cfac}
Cw1 db vss {0.15f*wire*cfac}
Cw2 m0 vss {0.15f*wire*cfac}
Cw3 m1 vss {0.15f*wire*cfac}
Cw4 m2 vss {0.15f*wire*cfac}
Cw5 m3 vss {0.15f*wire*cfac}
Cw6 m4 vss {0.15f*wire*cfac}
Cw7 m5 vss {0.15f*wire*cfac}
Cw8 m6 vss {0.15f*wire*cfac}
Cw9 m7 vss {0.15f*wire*cfac}
.ends dac
