* pfd bench: the PFD driving the real pump: current windows, reset pulse, gain, open hold, ripple
*
* ref and fb are kit inverters driven by 18 ps source edges, with the 0.5 fF of a net between
* blocks on each. The PFD drives the pump (ip/cp.sp) as in the loop: bias from the bias block,
* trim code 8, half, fup and fdn low, vprop returned to vbref through the pump's own R and Cr and
* loaded by the ring's starving gate (an estimate) and 0.5 fF; 0.5 fF on up, upb, dn and dnb.
* One rising edge pair every tref (the reference period). Events:
*   cycles 1-2: fb = ref (zero phase error); cycle 2 gives:
*     window_skew_ps  the larger of |open_up - open_dn| and |close_up - close_dn|, where a window
*                     opens and closes at 50 % of its plateau (the current at the window's middle)
*                     of the current through the up switch into vprop (xcp.npsv) and through the
*                     down switch out of vprop (xcp.nnsv); open_skew_ps, close_skew_ps signed (up - dn)
*     win_up_ps, win_dn_ps  the two windows' widths
*     reset_ps        least width of up and dn at vdd/2 (the reset pulse); skew_ps, of their edges
*     ripple_mv       peak-to-peak of vprop - vbref over the cycle
*   cycle 3: fb 50 ps after ref  -> dw_late_ps  = width(up) - width(dn), about +50
*   cycle 4: fb 50 ps before ref -> dw_early_ps = width(up) - width(dn), about -50; gain
*   cycles 5-6: open high, fb = ref then fb 50 ps late -> open_peak_mv (highest of up and dn)
* open is high for the first 60 ps so that the operating point starts with both flops at rest.
* The drivers are slvt cells: with rvt cells (INVx1_ASAP7_75t_R) driving ref, the operating point
* at -40 C diverged to NaN on its first Newton step at every process corner; rshunt and noopiter as
* in the model bench (nodes between two off devices).
.param tref=3.2n tr=18p err=50p
.param t1=200p t2={t1+tref} t3={t1+2*tref} t4={t1+3*tref} t5={t1+4*tref} t6={t1+5*tref}
.param thalf={tref/2}

Vdd vdd 0 {vdd}

* drive ref and fb: sources (inverted, since each drives a kit inverter), low while the clock is high
Vrs rs 0 pwl(0 {vdd}
+ {t1} {vdd} {t1+tr} 0 {t1+thalf} 0 {t1+thalf+tr} {vdd}
+ {t2} {vdd} {t2+tr} 0 {t2+thalf} 0 {t2+thalf+tr} {vdd}
+ {t3} {vdd} {t3+tr} 0 {t3+thalf} 0 {t3+thalf+tr} {vdd}
+ {t4} {vdd} {t4+tr} 0 {t4+thalf} 0 {t4+thalf+tr} {vdd}
+ {t5} {vdd} {t5+tr} 0 {t5+thalf} 0 {t5+thalf+tr} {vdd}
+ {t6} {vdd} {t6+tr} 0 {t6+thalf} 0 {t6+thalf+tr} {vdd})
Vfs fs 0 pwl(0 {vdd}
+ {t1} {vdd} {t1+tr} 0 {t1+thalf} 0 {t1+thalf+tr} {vdd}
+ {t2} {vdd} {t2+tr} 0 {t2+thalf} 0 {t2+thalf+tr} {vdd}
+ {t3+err} {vdd} {t3+err+tr} 0 {t3+err+thalf} 0 {t3+err+thalf+tr} {vdd}
+ {t4-err} {vdd} {t4-err+tr} 0 {t4-err+thalf} 0 {t4-err+thalf+tr} {vdd}
+ {t5} {vdd} {t5+tr} 0 {t5+thalf} 0 {t5+thalf+tr} {vdd}
+ {t6+err} {vdd} {t6+err+tr} 0 {t6+err+thalf} 0 {t6+err+thalf+tr} {vdd})
* open: high at start (rest), low for cycles 1-4, high from half a cycle before cycle 5
Vos os 0 pwl(0 0 60p 0 {60p+tr} {vdd} {t5-thalf} {vdd} {t5-thalf+tr} 0)
Xdr 0 vdd rs ref INVx1_ASAP7_75t_SL
Xdf 0 vdd fs fb INVx1_ASAP7_75t_SL
Xdo 0 vdd os open INVx1_ASAP7_75t_SL
Cwr ref 0 {0.5f*wire*cfac}
Cwf fb 0 {0.5f*wire*cfac}
Cwo open 0 {0.5f*wire*cfac}

* the detector
Xpfd vdd 0 ref fb open up upb dn dnb pfd
Cwu up 0 {0.5f*wire*cfac}
Cwub upb 0 {0.5f*wire*cfac}
Cwd dn 0 {0.5f*wire*cfac}
Cwdb dnb 0 {0.5f*wire*cfac}

* bias the pump, enabled through a kit inverter
Vbe ben 0 0
Xbe 0 vdd ben en INVx1_ASAP7_75t_SL
Xb vdd 0 en nbias pbias vbref bias
Cnb nbias 0 {(20f+0.5f*wire)*cfac}
Cpb pbias 0 {(20f+0.5f*wire)*cfac}
Cvb vbref 0 {0.5f*wire*cfac}

* set the pump's static controls from kit inverters (each source is the complement): code 8
Vst sl 0 {vdd}
Vsh sh 0 0
Xc0 0 vdd sl trim0 INVx1_ASAP7_75t_SL
Xc1 0 vdd sl trim1 INVx1_ASAP7_75t_SL
Xc2 0 vdd sl trim2 INVx1_ASAP7_75t_SL
Xc3 0 vdd sh trim3 INVx1_ASAP7_75t_SL
Xc4 0 vdd sl fup INVx1_ASAP7_75t_SL
Xc5 0 vdd sl fdn INVx1_ASAP7_75t_SL
Xc6 0 vdd sl half INVx1_ASAP7_75t_SL

* the pump as the PFD's load; vprop carries the ring's starving gate (estimate) and wire
Xcp vdd 0 up upb dn dnb fup fdn half trim0 trim1 trim2 trim3 nbias pbias vprop vbref cp
Cvp vprop 0 {(2f+0.5f*wire)*cfac}

.options rshunt=1e9 noopiter
.csparam vddc = {vdd}
.csparam errc = {err}
.csparam c2 = {t2}
.csparam c3 = {t3}
.csparam c4 = {t4}
.csparam c5 = {t5}
.csparam c6 = {t6}
.csparam cend = {t6+thalf}
.control
save v(up) v(dn) v(vprop) v(vbref) @n.xcp.npsv[ids] @n.xcp.nnsv[ids]
tran 1p $&cend 0 1p
let hv = vddc/2
let iu = -@n.xcp.npsv[ids]
let idn = @n.xcp.nnsv[ids]
let vr = v(vprop) - v(vbref)
let ta = c2 - 0.1n
let tb = c3 - 0.1n

* --- cycle 2, zero phase error: current windows at 50 % of their plateau ---
meas tran ua when iu=30u rise=1 from=$&ta to=$&tb
meas tran ub when iu=30u fall=1 from=$&ta to=$&tb
meas tran da when idn=30u rise=1 from=$&ta to=$&tb
meas tran db when idn=30u fall=1 from=$&ta to=$&tb
let um = (ua + ub)/2
let dm = (da + db)/2
meas tran iu_plat find iu at=$&um
meas tran idn_plat find idn at=$&dm
let iuh = iu_plat/2
let idh = idn_plat/2
meas tran ou when iu=$&iuh rise=1 from=$&ta to=$&tb
meas tran cu when iu=$&iuh fall=1 from=$&ta to=$&tb
meas tran od when idn=$&idh rise=1 from=$&ta to=$&tb
meas tran cd when idn=$&idh fall=1 from=$&ta to=$&tb
let open_skew_ps = (ou - od)*1e12
let close_skew_ps = (cu - cd)*1e12
let aos = abs(open_skew_ps)
let acs = abs(close_skew_ps)
let window_skew_ps = (aos gt acs)*aos + (aos le acs)*acs
let win_up_ps = (cu - ou)*1e12
let win_dn_ps = (cd - od)*1e12
let iu_plat_ua = iu_plat*1e6
let idn_plat_ua = idn_plat*1e6
print window_skew_ps open_skew_ps close_skew_ps win_up_ps win_dn_ps iu_plat_ua idn_plat_ua

* --- cycle 2: reset pulse, output skew, ripple over the cycle ---
meas tran tur when v(up)=$&hv rise=1 from=$&ta to=$&tb
meas tran tdr when v(dn)=$&hv rise=1 from=$&ta to=$&tb
meas tran tuf when v(up)=$&hv fall=1 from=$&ta to=$&tb
meas tran tdf when v(dn)=$&hv fall=1 from=$&ta to=$&tb
let wu2 = tuf - tur
let wd2 = tdf - tdr
let reset_ps = ((wu2 lt wd2)*wu2 + (wu2 ge wd2)*wd2)*1e12
let sr = abs(tur - tdr)
let sf = abs(tuf - tdf)
let skew_ps = ((sr gt sf)*sr + (sr le sf)*sf)*1e12
meas tran vr_max max vr from=$&ta to=$&tb
meas tran vr_min min vr from=$&ta to=$&tb
let ripple_mv = (vr_max - vr_min)*1e3
let ripple_max_mv = vr_max*1e3
let ripple_min_mv = vr_min*1e3
print reset_ps skew_ps ripple_mv ripple_max_mv ripple_min_mv

* --- cycles 3 and 4: fb late, then early, by err ---
let tc = c4 - 0.1n
let td = c5 - 0.1n
meas tran wu3 trig v(up) val=$&hv rise=1 from=$&tb targ v(up) val=$&hv fall=1 from=$&tb
meas tran wd3 trig v(dn) val=$&hv rise=1 from=$&tb targ v(dn) val=$&hv fall=1 from=$&tb
meas tran wu4 trig v(up) val=$&hv rise=1 from=$&tc targ v(up) val=$&hv fall=1 from=$&tc
meas tran wd4 trig v(dn) val=$&hv rise=1 from=$&tc targ v(dn) val=$&hv fall=1 from=$&tc
let dw_late_ps = (wu3 - wd3)*1e12
let dw_early_ps = (wu4 - wd4)*1e12
let gain = (wu3 - wd3 - wu4 + wd4)/(2*errc)
print dw_late_ps dw_early_ps gain

* --- cycles 5 and 6, open high: the highest that up or dn reach ---
meas tran pku max v(up) from=$&td to=$&cend
meas tran pkd max v(dn) from=$&td to=$&cend
let open_peak_mv = ((pku gt pkd)*pku + (pku le pkd)*pkd)*1e3
print open_peak_mv
.endc
.end
