* pfd bench: reset pulse, up/dn skew, gain at +-50 ps and the open hold of the tri-state PFD
*
* ref and fb are kit inverters driven by 18 ps source edges (a real driver, not an ideal edge),
* with the 0.5 fF of a net between blocks on each. Each output carries the pump's steering input
* (about 1 fF of gate) and 0.5 fF of wire. One rising edge pair every tcyc (not the 3.2 ns
* reference period: the PFD is back at rest ~100 ps after each pair, and the short cycle keeps the
* run short). Events:
*   cycle 1: fb = ref (zero phase error)  -> reset_ps (least up/dn width), skew_ps (up vs dn edges)
*   cycle 2: fb 50 ps after ref            -> dw_late_ps  = width(up) - width(dn), about +50
*   cycle 3: fb 50 ps before ref           -> dw_early_ps = width(up) - width(dn), about -50
*   cycles 4-5: open high, fb = ref then fb 50 ps late -> open_width_ps (up and dn, as time at vdd)
* open is also high for the first 60 ps so that the operating point starts with both flops at rest.
.param tcyc=800p tr=18p err=50p
.param t1=200p t2={t1+tcyc} t3={t1+2*tcyc} t4={t1+3*tcyc} t5={t1+4*tcyc}
.param thalf={tcyc/2}

Vdd vdd 0 {vdd}

* sources (inverted, since each drives a kit inverter): low while its clock is high
Vrs rs 0 pwl(0 {vdd}
+ {t1} {vdd} {t1+tr} 0 {t1+thalf} 0 {t1+thalf+tr} {vdd}
+ {t2} {vdd} {t2+tr} 0 {t2+thalf} 0 {t2+thalf+tr} {vdd}
+ {t3} {vdd} {t3+tr} 0 {t3+thalf} 0 {t3+thalf+tr} {vdd}
+ {t4} {vdd} {t4+tr} 0 {t4+thalf} 0 {t4+thalf+tr} {vdd}
+ {t5} {vdd} {t5+tr} 0 {t5+thalf} 0 {t5+thalf+tr} {vdd})
Vfs fs 0 pwl(0 {vdd}
+ {t1} {vdd} {t1+tr} 0 {t1+thalf} 0 {t1+thalf+tr} {vdd}
+ {t2+err} {vdd} {t2+err+tr} 0 {t2+err+thalf} 0 {t2+err+thalf+tr} {vdd}
+ {t3-err} {vdd} {t3-err+tr} 0 {t3-err+thalf} 0 {t3-err+thalf+tr} {vdd}
+ {t4} {vdd} {t4+tr} 0 {t4+thalf} 0 {t4+thalf+tr} {vdd}
+ {t5+err} {vdd} {t5+err+tr} 0 {t5+err+thalf} 0 {t5+err+thalf+tr} {vdd})
* open: high at start (rest), low for cycles 1-3, high from half a cycle before cycle 4
Vos os 0 pwl(0 0 60p 0 {60p+tr} {vdd} {t4-thalf} {vdd} {t4-thalf+tr} 0)

* drivers: kit inverters, with the wire of a net between blocks
Xdr 0 vdd rs ref INVx1_ASAP7_75t_R
Xdf 0 vdd fs fb INVx1_ASAP7_75t_R
Xdo 0 vdd os open INVx1_ASAP7_75t_R
Cwr ref 0 {0.5f*wire*cfac}
Cwf fb 0 {0.5f*wire*cfac}
Cwo open 0 {0.5f*wire*cfac}

* the detector
Xpfd vdd 0 ref fb open up upb dn dnb pfd

* loads: pump steering gate (~1 fF) + wire between blocks
Clu up 0 {1f+0.5f*wire*cfac}
Club upb 0 {1f+0.5f*wire*cfac}
Cld dn 0 {1f+0.5f*wire*cfac}
Cldb dnb 0 {1f+0.5f*wire*cfac}

.tran 1p {t5+thalf}

* cycle 1: zero phase error
.meas tran wu1 trig v(up) val={vdd/2} rise=1 targ v(up) val={vdd/2} fall=1
.meas tran wd1 trig v(dn) val={vdd/2} rise=1 targ v(dn) val={vdd/2} fall=1
.meas tran tur1 when v(up)={vdd/2} rise=1
.meas tran tdr1 when v(dn)={vdd/2} rise=1
.meas tran tuf1 when v(up)={vdd/2} fall=1
.meas tran tdf1 when v(dn)={vdd/2} fall=1
* cycle 2: fb late by err
.meas tran wu2 trig v(up) val={vdd/2} rise=2 targ v(up) val={vdd/2} fall=2
.meas tran wd2 trig v(dn) val={vdd/2} rise=2 targ v(dn) val={vdd/2} fall=2
* cycle 3: fb early by err
.meas tran wu3 trig v(up) val={vdd/2} rise=3 targ v(up) val={vdd/2} fall=3
.meas tran wd3 trig v(dn) val={vdd/2} rise=3 targ v(dn) val={vdd/2} fall=3
* cycles 4-5 with open high: time-integral of up and dn over the window, as width at full swing
.meas tran iou integ v(up) from={t4-100p} to={t5+thalf}
.meas tran iod integ v(dn) from={t4-100p} to={t5+thalf}

.meas tran reset_ps param='min(wu1,wd1)*1e12'
.meas tran skew_ps param='max(abs(tur1-tdr1),abs(tuf1-tdf1))*1e12'
.meas tran dw_late_ps param='(wu2-wd2)*1e12'
.meas tran dw_early_ps param='(wu3-wd3)*1e12'
.meas tran gain param='(wu2-wd2-wu3+wd3)/(2*err)'
.meas tran open_width_ps param='max(iou,iod)/vdd*1e12'
.end
