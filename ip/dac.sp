* dac: 4 + 4 segmented current DAC into the ring's starved node

.subckt dac vdd vss nbias d0 d1 d2 d3 d4 d5 d6 d7 iint
* mirror nbias into the diode
Nm  pd  nbias vss vss nmos_lvt nfin=8 l=42n      $ 8 fins of the nbias diode's 80: 40 uA
Npd pd  pd    vdd vdd pmos_lvt nfin=8 l=42n      $ 5 uA a fin
Npm db  pd    vdd vdd pmos_lvt nfin=32 l=42n     $ 1:4, 160 uA: charges the units' gates (dacmm powerup_settle_ns)
Nd  db  db    vss vss nmos_rvt nfin=124000 l=42n $ rvt: vgs 0.085 V at 1.2 nA a fin at ss (gm/ID table) keeps
*                                                 it saturated (lvt: 0.015 V); fins set I_lsb = 0.31 uA at tt
* bias the cascodes
Npv vc  pd    vdd vdd pmos_lvt nfin=2 l=42n      $ 10 uA into Nv
Nv  vc  vc    vss vss nmos_lvt nfin=12 l=42n     $ vc - vgs(cascode, 50 nA a fin) leaves the units'
*                                                 drains near 3.5 kT/q, the rest of iint to the cascodes
* hold the dump rail at io, the filtered output (not at iint, whose ripple it would copy)
Npg g   pd    vdd vdd pmos_lvt nfin=2 l=42n      $ 10 uA into the level shift
Npf vss io    g   vdd pmos_lvt nfin=300 l=42n    $ g = v(io) + |vgs|, 33 nA a fin (weak inversion)
Nf  vdd g     vdp vss nmos_lvt nfin=4000 l=42n   $ vdp = g - vgs ~ v(io): a steered drain hardly moves
*                                                 (dacmm glitch_pair_lsb)
Nbl vdp nbias vss vss nmos_lvt nfin=8 l=42n      $ 40 uA: Nf carries 40-120 uA over the codes, not 0-80
* invert the bits
Nia an  d7    vdd vdd pmos_lvt nfin=4 l=20n      $ 4 fins: a short overlap of the pair (dacmm glitch)
Nja an  d7    vss vss nmos_lvt nfin=4 l=20n
Nib bn  d6    vdd vdd pmos_lvt nfin=4 l=20n
Njb bn  d6    vss vss nmos_lvt nfin=4 l=20n
Nic cn  d5    vdd vdd pmos_lvt nfin=4 l=20n
Njc cn  d5    vss vss nmos_lvt nfin=4 l=20n
Nie en  d4    vdd vdd pmos_lvt nfin=4 l=20n
Nje en  d4    vss vss nmos_lvt nfin=4 l=20n
Ni0 d0n d0    vdd vdd pmos_lvt nfin=4 l=20n
Nj0 d0n d0    vss vss nmos_lvt nfin=4 l=20n
Ni1 d1n d1    vdd vdd pmos_lvt nfin=4 l=20n
Nj1 d1n d1    vss vss nmos_lvt nfin=4 l=20n
Ni2 d2n d2    vdd vdd pmos_lvt nfin=4 l=20n
Nj2 d2n d2    vss vss nmos_lvt nfin=4 l=20n
Ni3 d3n d3    vdd vdd pmos_lvt nfin=4 l=20n
Nj3 d3n d3    vss vss nmos_lvt nfin=4 l=20n
* add the thermometer units
Nu1  s1  db vss vss nmos_rvt nfin=4096 l=42n    $ 256 fins a LSB; gm/ID 49.7 at ff (gm/ID table): 16K-1
*                                                 -> 16K swaps 31 LSB, sigma 0.50*sqrt(31/256) = 0.17 LSB
Nc1  c1  vc s1  vss nmos_lvt nfin=100 l=42n     $ 50 nA a fin, weak inversion: saturated from 3 kT/q
Nu2  s2  db vss vss nmos_rvt nfin=4096 l=42n
Nc2  c2  vc s2  vss nmos_lvt nfin=100 l=42n
Nu3  s3  db vss vss nmos_rvt nfin=4096 l=42n
Nc3  c3  vc s3  vss nmos_lvt nfin=100 l=42n
Nu4  s4  db vss vss nmos_rvt nfin=4096 l=42n
Nc4  c4  vc s4  vss nmos_lvt nfin=100 l=42n
Nu5  s5  db vss vss nmos_rvt nfin=4096 l=42n
Nc5  c5  vc s5  vss nmos_lvt nfin=100 l=42n
Nu6  s6  db vss vss nmos_rvt nfin=4096 l=42n
Nc6  c6  vc s6  vss nmos_lvt nfin=100 l=42n
Nu7  s7  db vss vss nmos_rvt nfin=4096 l=42n
Nc7  c7  vc s7  vss nmos_lvt nfin=100 l=42n
Nu8  s8  db vss vss nmos_rvt nfin=4096 l=42n
Nc8  c8  vc s8  vss nmos_lvt nfin=100 l=42n
Nu9  s9  db vss vss nmos_rvt nfin=4096 l=42n
Nc9  c9  vc s9  vss nmos_lvt nfin=100 l=42n
Nu10 s10 db vss vss nmos_rvt nfin=4096 l=42n
Nc10 c10 vc s10 vss nmos_lvt nfin=100 l=42n
Nu11 s11 db vss vss nmos_rvt nfin=4096 l=42n
Nc11 c11 vc s11 vss nmos_lvt nfin=100 l=42n
Nu12 s12 db vss vss nmos_rvt nfin=4096 l=42n
Nc12 c12 vc s12 vss nmos_lvt nfin=100 l=42n
Nu13 s13 db vss vss nmos_rvt nfin=4096 l=42n
Nc13 c13 vc s13 vss nmos_lvt nfin=100 l=42n
Nu14 s14 db vss vss nmos_rvt nfin=4096 l=42n
Nc14 c14 vc s14 vss nmos_lvt nfin=100 l=42n
Nu15 s15 db vss vss nmos_rvt nfin=4096 l=42n
Nc15 c15 vc s15 vss nmos_lvt nfin=100 l=42n
* steer unit 8 on d7
Na8  io   d7 c8  vss nmos_lvt nfin=64 l=20n     $ 8 fins for each unit it carries (8 here)
Nb8  vdp  an c8  vss nmos_lvt nfin=64 l=20n
* steer units 9-15 into c8
Na12 c8   d6 c12 vss nmos_lvt nfin=32 l=20n
Nb12 vdp  bn c12 vss nmos_lvt nfin=32 l=20n
Na14 c12  d5 c14 vss nmos_lvt nfin=16 l=20n
Nb14 vdp  cn c14 vss nmos_lvt nfin=16 l=20n
Na15 c14  d4 c15 vss nmos_lvt nfin=8 l=20n
Nb15 vdp  en c15 vss nmos_lvt nfin=8 l=20n
Na13 c12  d4 c13 vss nmos_lvt nfin=8 l=20n
Nb13 c14  en c13 vss nmos_lvt nfin=8 l=20n
Na10 c8   d5 c10 vss nmos_lvt nfin=16 l=20n
Nb10 c12  cn c10 vss nmos_lvt nfin=16 l=20n
Na11 c10  d4 c11 vss nmos_lvt nfin=8 l=20n
Nb11 c12  en c11 vss nmos_lvt nfin=8 l=20n
Na9  c8   d4 c9  vss nmos_lvt nfin=8 l=20n
Nb9  c10  en c9  vss nmos_lvt nfin=8 l=20n
* steer units 1-7 into io
Na4  io   d6 c4  vss nmos_lvt nfin=32 l=20n
Nb4  c8   bn c4  vss nmos_lvt nfin=32 l=20n
Na6  c4   d5 c6  vss nmos_lvt nfin=16 l=20n
Nb6  c8   cn c6  vss nmos_lvt nfin=16 l=20n
Na7  c6   d4 c7  vss nmos_lvt nfin=8 l=20n
Nb7  c8   en c7  vss nmos_lvt nfin=8 l=20n
Na5  c4   d4 c5  vss nmos_lvt nfin=8 l=20n
Nb5  c6   en c5  vss nmos_lvt nfin=8 l=20n
Na2  io   d5 c2  vss nmos_lvt nfin=16 l=20n
Nb2  c4   cn c2  vss nmos_lvt nfin=16 l=20n
Na3  c2   d4 c3  vss nmos_lvt nfin=8 l=20n
Nb3  c4   en c3  vss nmos_lvt nfin=8 l=20n
Na1  io   d4 c1  vss nmos_lvt nfin=8 l=20n
Nb1  c2   en c1  vss nmos_lvt nfin=8 l=20n
* add the binary units
Nu3b t3 db vss vss nmos_rvt nfin=2048 l=42n
Nc3b k3 vc t3  vss nmos_lvt nfin=50 l=42n
Na3b io   d3  k3 vss nmos_lvt nfin=8 l=20n
Nb3b vdp  d3n k3 vss nmos_lvt nfin=8 l=20n
Nu2b t2 db vss vss nmos_rvt nfin=1024 l=42n
Nc2b k2 vc t2  vss nmos_lvt nfin=25 l=42n
Na2b io   d2  k2 vss nmos_lvt nfin=4 l=20n
Nb2b vdp  d2n k2 vss nmos_lvt nfin=4 l=20n
Nu1b t1 db vss vss nmos_rvt nfin=512 l=42n
Nc1b k1 vc t1  vss nmos_lvt nfin=12 l=42n
Na1b io   d1  k1 vss nmos_lvt nfin=2 l=20n
Nb1b vdp  d1n k1 vss nmos_lvt nfin=2 l=20n
Nu0b t0 db vss vss nmos_rvt nfin=256 l=42n
Nc0b k0 vc t0  vss nmos_lvt nfin=6 l=42n
Na0b io   d0  k0 vss nmos_lvt nfin=2 l=20n
Nb0b vdp  d0n k0 vss nmos_lvt nfin=2 l=20n
* isolate the output from the ring's iint (design review H1): iint ripples about +-50 mV at three
* times the clock, and the switch network's drains (up to 64 fins a switch, on io) turn that
* ripple into a code-dependent mean current at the carries. Ro and Co pass io's DC current and
* hold io still at 15 GHz: ripple on io ~ ripple(iint)/(w*Ro*Co).
Ro  iint io {80*rfac}                           $ 80 ohm: full scale 255*I_lsb ~ 82 uA at ss drops
*                                                 8 mV at R +20 % (headroom of the units' stack at ss
*                                                 and -40 C: <= 10 mV); pole with Co near 2 GHz
Co  io   vss {1p*cfac}                          $ 1 pF: Ro*Co = 80 ps, io ripples ~ 1/7.5 of iint at
*                                                 15 GHz; power-up adds ~80 ps, a code step reaches
*                                                 iint within 0.4 ns. A passive (it spreads with
*                                                 cfac, as the pump's ripple capacitor): a MOS gate
*                                                 of 10,000 fins here, on either rail, made the
*                                                 ring bench's operating point singular at its
*                                                 thermal node (design failures, dac isolation)
* add the wire loads
Cw0 pd vss {0.15f*wire*cfac}
Cw1 db vss {0.15f*wire*cfac}
Cw2 vc vss {0.15f*wire*cfac}
Cw3 g vss {0.15f*wire*cfac}
Cw4 vdp vss {0.15f*wire*cfac}
Cw5 an vss {0.15f*wire*cfac}
Cw6 bn vss {0.15f*wire*cfac}
Cw7 cn vss {0.15f*wire*cfac}
Cw8 en vss {0.15f*wire*cfac}
Cw9 d0n vss {0.15f*wire*cfac}
Cw10 d1n vss {0.15f*wire*cfac}
Cw11 d2n vss {0.15f*wire*cfac}
Cw12 d3n vss {0.15f*wire*cfac}
Cw13 s1 vss {0.15f*wire*cfac}
Cw14 s2 vss {0.15f*wire*cfac}
Cw15 s3 vss {0.15f*wire*cfac}
Cw16 s4 vss {0.15f*wire*cfac}
Cw17 s5 vss {0.15f*wire*cfac}
Cw18 s6 vss {0.15f*wire*cfac}
Cw19 s7 vss {0.15f*wire*cfac}
Cw20 s8 vss {0.15f*wire*cfac}
Cw21 s9 vss {0.15f*wire*cfac}
Cw22 s10 vss {0.15f*wire*cfac}
Cw23 s11 vss {0.15f*wire*cfac}
Cw24 s12 vss {0.15f*wire*cfac}
Cw25 s13 vss {0.15f*wire*cfac}
Cw26 s14 vss {0.15f*wire*cfac}
Cw27 s15 vss {0.15f*wire*cfac}
Cw28 c1 vss {0.15f*wire*cfac}
Cw29 c2 vss {0.15f*wire*cfac}
Cw30 c3 vss {0.15f*wire*cfac}
Cw31 c4 vss {0.15f*wire*cfac}
Cw32 c5 vss {0.15f*wire*cfac}
Cw33 c6 vss {0.15f*wire*cfac}
Cw34 c7 vss {0.15f*wire*cfac}
Cw35 c8 vss {0.15f*wire*cfac}
Cw36 c9 vss {0.15f*wire*cfac}
Cw37 c10 vss {0.15f*wire*cfac}
Cw38 c11 vss {0.15f*wire*cfac}
Cw39 c12 vss {0.15f*wire*cfac}
Cw40 c13 vss {0.15f*wire*cfac}
Cw41 c14 vss {0.15f*wire*cfac}
Cw42 c15 vss {0.15f*wire*cfac}
Cw43 t0 vss {0.15f*wire*cfac}
Cw44 t1 vss {0.15f*wire*cfac}
Cw45 t2 vss {0.15f*wire*cfac}
Cw46 t3 vss {0.15f*wire*cfac}
Cw47 k0 vss {0.15f*wire*cfac}
Cw48 k1 vss {0.15f*wire*cfac}
Cw49 k2 vss {0.15f*wire*cfac}
Cw50 k3 vss {0.15f*wire*cfac}
Cw51 io vss {0.15f*wire*cfac}
.ends dac
