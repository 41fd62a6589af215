* cosim smoke: the integral path's RTL (luce_ipath) in ngspice's d_cosim (Icarus), bridged into kit
* inverters at transistor level. 312.5 MHz reference with 20 ps edges; the logic's inputs move
* 100 ps after ref rises, as the StrongARM's output does. The rows of tests/cases/cosim/smoke.vec
* load 15, 51 and 85 under hold, then 127.25 with the loop running: four reversals at F = 2, the
* gear shift, F = 7 toggling 127 <-> 128, runs at f_lock = 3 and 4.
* Run by benches/cosim/smoke.py, which builds the Icarus image and writes, beside this deck,
* corner.sp (the corner's models, vdd, rfac, cfac, wire), kitcells.sp (tools/kitcells.py) and
* stim.sp (a source a logic input, from the rows; .param tstop), then checks each cycle's code,
* read at the inverters, against the same RTL in Icarus alone.

.param tper=3.2n      $ reference period (312.5 MHz)
.param tedge=20p      $ reference and input edges
.param tbb=100p       $ inputs move this long after ref rises (the StrongARM's delay)

.include corner.sp
.include kitcells.sp
.include stim.sp

.tran 1p {tstop} 0 2p

Vdd vdd 0 {vdd}

* ref's rising edge k (k = 0, 1, ...) crosses vdd/2 at (k + 1/2)*tper + tedge/2
Vref ref 0 pulse(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})

* analog -> digital: thresholds at vdd/2, 1 ps delays (the 1 ns default is a third of a cycle)
.model adcb adc_bridge(in_low={0.5*vdd-1m} in_high={0.5*vdd+1m} rise_delay=1p fall_delay=1p)
Ain [ref rst bb hold ld p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 f0 f1 f2 pg]
+   [ref_d rst_d bb_d hold_d ld_d p0_d p1_d p2_d p3_d p4_d p5_d p6_d p7_d p8_d p9_d p10_d
+    p11_d p12_d p13_d p14_d p15_d f0_d f1_d f2_d pg_d] adcb

* the integral path: din[0:24] = ref rst_n bb hold load preset[0..15] f_lock[0..2] preset_gear
*                    dout[0:9] = ~dac[0..7] ~gear ~bb_q (inverted: one kit inverter restores each)
.model luce_ipath d_cosim simulation="ivlng" sim_args=["luce_ipath_cosim.vvp"] delay=5e-12
Aipath [ref_d rst_d bb_d hold_d ld_d p0_d p1_d p2_d p3_d p4_d p5_d p6_d p7_d p8_d p9_d p10_d
+       p11_d p12_d p13_d p14_d p15_d f0_d f1_d f2_d pg_d]
+      [q0 q1 q2 q3 q4 q5 q6 q7 qgear qbbq] luce_ipath

* digital -> analog: 2 ps edges (5 ps or more at a 2 ps step was seen never to appear)
.model dacb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=2p t_fall=2p)
Aout [q0 q1 q2 q3 q4 q5 q6 q7 qgear qbbq] [a0 a1 a2 a3 a4 a5 a6 a7 agear abbq] dacb

* kit inverters (transistors) restore the true bits, y0..y7 = d0..d7; each y is loaded by a wire
* between blocks and a second inverter (the DAC's switch gate in the loop)
.subckt drv vdd a y
Xinv 0 vdd a y INVx1_ASAP7_75t_R
Xld  0 vdd y yl INVx1_ASAP7_75t_R
Cw y 0 {0.5f*wire*cfac}
.ends drv
X0 vdd a0 y0 drv
X1 vdd a1 y1 drv
X2 vdd a2 y2 drv
X3 vdd a3 y3 drv
X4 vdd a4 y4 drv
X5 vdd a5 y5 drv
X6 vdd a6 y6 drv
X7 vdd a7 y7 drv
Xgear vdd agear ygear drv
Xbbq vdd abbq ybbq drv

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata smoke_waves.txt v(ref) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(ygear) v(ybbq)
rusage all
.endc
.end
