* luce: the clock multiplier's analog blocks wired as in the loop (not a cell: benches include it)
* 312.5 MHz ref -> PFD -> pump -> vprop -> ring <- DAC (integral path) ; ring -> buf -> out (30 fF
* serializer load, in the bench) ; ring -> div2 -> div678 -> fb, fbb -> PFD and StrongARM.
* The accumulator and its ΔΣ (rtl/luce_ipath.sv) sit outside: they read bb and drive d0..d7.
*
* Ports
*   vdd vss            supply
*   en                 bias enable (high: running)
*   ref                312.5 MHz reference, rail to rail
*   open fup fdn half  pump controls: open holds the PFD reset; fup/fdn force the pump; half halves Icp
*   trim0..trim3       pump trim code (8: 1.0 x Icp)
*   band0..band3       ring band code
*   d0..d7             DAC code (d0 LSB), rail-to-rail from the logic's drivers
*   sel0 sel1          divider ratio: 00 /6, 01 /7, 10 /8 after the /2 (N = 12, 14, 16)
*   out                buffered clock to the serializer (its 30 fF is the bench's)
*   fb fbb             divided clock and its complement (detector inputs)
*   bb bbb             StrongARM decision (high: fb early) to the logic
*   vprop              proportional control voltage (observation)
.subckt luce vdd vss en ref open fup fdn half trim0 trim1 trim2 trim3 band0 band1 band2 band3
+ d0 d1 d2 d3 d4 d5 d6 d7 sel0 sel1 out fb fbb bb bbb vprop
* bias: beta multiplier, nbias/pbias mirrors and vbref
Xbias vdd vss en nbias pbias vbref bias
* ring: three starved stages, four band bits, the DAC's node iint and the proportional device on vprop
Xring vdd vss band0 band1 band2 band3 iint vprop nbias ck ckb ring
* dac: 8-bit current DAC sinking from the ring's starved node
Xdac vdd vss nbias d0 d1 d2 d3 d4 d5 d6 d7 iint dac
* buf: CMOS buffer to the serializer
Xbuf vdd vss ck out buf
* dividers: TSPC /2, then /6/7/8 giving fb and fbb from one latch
Xdiv2 vdd vss ckb c2 c2b div2
Xdiv678 vdd vss c2 sel0 sel1 fb fbb div678
* proportional path: tri-state PFD and current-steering pump into R to vbref
Xpfd vdd vss ref fb open up upb dn dnb pfd
Xcp vdd vss up upb dn dnb fup fdn half trim0 trim1 trim2 trim3 nbias pbias vprop vbref cp
* integral path detector: StrongARM clocked by ref, sampling fb against fbb
Xsabb vdd vss ref fb fbb bb bbb sabb
* wire load of each net between blocks: 0.5 fF, times the corner's wire and cfac
Cw_nbias nbias vss {0.5f*wire*cfac}
Cw_pbias pbias vss {0.5f*wire*cfac}
Cw_vbref vbref vss {0.5f*wire*cfac}
Cw_iint iint vss {0.5f*wire*cfac}
Cw_vprop vprop vss {0.5f*wire*cfac}
Cw_ck ck vss {0.5f*wire*cfac}
Cw_ckb ckb vss {0.5f*wire*cfac}
Cw_c2 c2 vss {0.5f*wire*cfac}
Cw_c2b c2b vss {0.5f*wire*cfac}
Cw_fb fb vss {0.5f*wire*cfac}
Cw_fbb fbb vss {0.5f*wire*cfac}
Cw_up up vss {0.5f*wire*cfac}
Cw_upb upb vss {0.5f*wire*cfac}
Cw_dn dn vss {0.5f*wire*cfac}
Cw_dnb dnb vss {0.5f*wire*cfac}
Cw_bb bb vss {0.5f*wire*cfac}
Cw_bbb bbb vss {0.5f*wire*cfac}
Cw_ref ref vss {0.5f*wire*cfac}
Cw_out out vss {0.5f*wire*cfac}
.ends luce
