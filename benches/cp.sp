* cp bench: pump currents over vprop, up/dn mismatch, trim, half, force, idle vprop, 50 ps up pulse
* The pump (ip/cp.sp) runs from the bias block (ip/bias.sp); every logic input comes from a kit
* inverter. up/upb and dn/dnb come in the PFD's order and slopes: a source edge, a kit INVx1 (the
* flop's 3-fin output stage) to up, then INVxp33 from up to upb (the PFD's complement); 0.5 fF of
* wire on each. vprop is held for the DC points by a source through 10 ohm, and freed (1 Tohm)
* for the idle and pulse tests, where it carries the ring's starving gate (cring) and the 0.5 fF
* between blocks. The held points lie at the idle vbref (vb0, vprop free) + dv.
* vbset > 0 replaces the bias's vbref by a source at vbset through 150 ohm*rfac (the pump's
* headroom with vbref anywhere in 0.32-0.37 V, e.g. --at vbset=0.33); 0 keeps the bias's vbref.
* Pump current at a held vprop: the change of the hold source's current plus the change of the
* current in R (vbref moves by Icp*Rref when a current leaves the dump), between the state with
* the current steered into vprop and the idle state (PFD open, both currents dumped).
* Prints (uA, at code 8, half low): vb0_mv; icp_up_ua icp_dn_ua at vb0; icp_up_m130_ua ... at vb0
* -0.13 (m130), +0.13 (p130), -0.15 (m150), +0.15 V (p150); mismatch_pct, the worst
* |up - dn|/mean over those five points; npu_vds_mv and nu_vds_mv, the up source's vds at
* vb0 + 0.15 V with up on and the down source's at vb0 - 0.15 V with dn on (their headroom);
* trim_min_ratio, trim_max_ratio (code 0 and 15 over code 8), trim_step_max_pct and
* trim_step_min_pct (largest and least step over the code-8 current), trim_step_rel_max_pct
* (largest step over the current below it); half_ratio; fup_half_ua and fdn_half_ua (forced
* current with half high and the PFD open, at vb0 + 0.13 V and vb0 - 0.13 V, where the trim
* windows take vprop) and fup_half_ratio, fdn_half_ratio (the same over Icp/2 there);
* vprop_idle_mv (vprop - vbref, vprop free, PFD open, no force); pulse_w_ps (width of up at
* vdd/2), pulse_q_fc (charge into vprop), pulse_q_ratio (charge over icp_up_ua*pulse_w_ps: above 1,
* since the up current's window closes on upb, after up);
* pulse_both_q_fc (net charge of an up and a dn pulse together, as in the PFD's reset).
* signoff supplies the corner's models, temperature, .params vdd rfac cfac wire, and the cells.
* Kit cells are slvt (_SL): as in the pfd bench, rvt driver cells made -40 C operating points
* diverge; rshunt and noopiter as in the model bench (nodes between two off devices).

.param rh = 10             $ hold source impedance
.param cring = 2f          $ estimate of the ring's parallel starving gate on vprop
.param cgate = 20f         $ estimate of the other blocks' mirror gates on nbias and pbias
.param tp = 2n             $ the up pulse starts here
.param wp = 35p            $ driver input width that gives ~50 ps at up (measured: pulse_w_ps)
.param tedge = 15p         $ edges of the driver's input
.param tq = 4n             $ charge window after each pulse (> 10 R*Cr)
.param tp2 = 6.5n          $ up and dn pulse together here (the PFD's reset overlap)
.param vbset = 0           $ > 0: vbref from a source at vbset through 150 ohm*rfac

.include ../ip/bias.sp
.include ../ip/cp.sp

Vdd  vdd 0 {vdd}

* bias, enabled through a kit inverter
Vbe  ben 0 0
Xbe  0 vdd ben en INVx1_ASAP7_75t_SL
Xb   vdd 0 en nbias pbias vbb bias
Cnb  nbias 0 {(cgate+0.5f*wire)*cfac}
Cpb  pbias 0 {(cgate+0.5f*wire)*cfac}
* vbref: the bias's (vbset = 0), or vbset through 150 ohm*rfac (bench links, not scaled)
Rbb  vbb vbref {vbset > 0 ? 1e12 : 1e-3}
Vvbs vbs 0 {vbset}
Rvbs vbs vbref {vbset > 0 ? 150*rfac : 1e12}

* up/upb and dn/dnb in the PFD's order: source -> INVx1 -> up -> INVxp33 -> upb (dn alike); the
* sources are the complements (high at rest)
Vupn upn 0 dc {vdd} pwl(0 {vdd} {tp} {vdd} {tp+tedge} 0 {tp+tedge+wp} 0 {tp+2*tedge+wp} {vdd}
+ {tp2} {vdd} {tp2+tedge} 0 {tp2+tedge+wp} 0 {tp2+2*tedge+wp} {vdd})
Xu1  0 vdd upn up INVx1_ASAP7_75t_SL
Xu2  0 vdd up upb INVxp33_ASAP7_75t_SL
Vdnn dnn 0 dc {vdd} pwl(0 {vdd} {tp2} {vdd} {tp2+tedge} 0 {tp2+tedge+wp} 0 {tp2+2*tedge+wp} {vdd})
Xd1  0 vdd dnn dn INVx1_ASAP7_75t_SL
Xd2  0 vdd dn dnb INVxp33_ASAP7_75t_SL
Cwu  up 0 {0.5f*wire*cfac}
Cwub upb 0 {0.5f*wire*cfac}
Cwd  dn 0 {0.5f*wire*cfac}
Cwdb dnb 0 {0.5f*wire*cfac}

* static controls, each from a kit inverter (the source is the complement)
Vfu  fun 0 {vdd}
Xfu  0 vdd fun fup INVx1_ASAP7_75t_SL
Vfd  fdnn 0 {vdd}
Xfd  0 vdd fdnn fdn INVx1_ASAP7_75t_SL
Vhalf halfn 0 {vdd}
Xh   0 vdd halfn half INVx1_ASAP7_75t_SL
Vt0  t0n 0 {vdd}
Xt0  0 vdd t0n trim0 INVx1_ASAP7_75t_SL
Vt1  t1n 0 {vdd}
Xt1  0 vdd t1n trim1 INVx1_ASAP7_75t_SL
Vt2  t2n 0 {vdd}
Xt2  0 vdd t2n trim2 INVx1_ASAP7_75t_SL
Vt3  t3n 0 0
Xt3  0 vdd t3n trim3 INVx1_ASAP7_75t_SL

Xcp  vdd 0 up upb dn dnb fup fdn half trim0 trim1 trim2 trim3 nbias pbias vprop vbref cp

* vprop: next stage's gate and the wire between blocks; the hold source
Cvp  vprop 0 {(cring+0.5f*wire)*cfac}
Cvb  vbref 0 {0.5f*wire*cfac}
Vhold vh 0 {vdd/2}
Rh   vh vprop {rh}

.options rshunt=1e9 noopiter
.csparam vddc = {vdd}
.csparam rfc = {2k*rfac}
.csparam tpc = {tp}
.csparam tqc = {tq}
.csparam tp2c = {tp2}

.control
let vd = vddc
let dvs = vector(5)
let dvs[0] = 0
let dvs[1] = -0.13
let dvs[2] = 0.13
let dvs[3] = -0.15
let dvs[4] = 0.15
let iu = vector(5)
let idn = vector(5)
let it = vector(16)
let s = vector(4)
let fr = vector(2)
let hd = vector(2)
let vbv = vector(2)
let k = 0

* --- the idle vbref, vprop free ---
alter rh = 1e12
op
let vbv[0] = v(vbref)
let vb0_mv = vbv[0]*1e3
print vb0_mv
alter rh = 10

* --- up and dn currents at five held vprop values (code 8, half low) ---
let k = 0
while k < 5
  alter vhold dc = vbv[0] + dvs[k]
  op
  let s[0] = i(vhold) + (v(vprop) - v(vbref))/rfc
  alter vupn dc = 0
  op
  let iu[k] = i(vhold) + (v(vprop) - v(vbref))/rfc - s[0]
  if k = 4
    let hd[0] = vd - v(xcp.su)
  end
  alter vupn dc = vd
  alter vdnn dc = 0
  op
  let idn[k] = s[0] - i(vhold) - (v(vprop) - v(vbref))/rfc
  if k = 3
    let hd[1] = v(xcp.sd)
  end
  alter vdnn dc = vd
  let k = k + 1
end
let npu_vds_mv = hd[0]*1e3
let nu_vds_mv = hd[1]*1e3
let icp_up_ua = iu[0]*1e6
let icp_dn_ua = idn[0]*1e6
let icp_up_m130_ua = iu[1]*1e6
let icp_dn_m130_ua = idn[1]*1e6
let icp_up_p130_ua = iu[2]*1e6
let icp_dn_p130_ua = idn[2]*1e6
let icp_up_m150_ua = iu[3]*1e6
let icp_dn_m150_ua = idn[3]*1e6
let icp_up_p150_ua = iu[4]*1e6
let icp_dn_p150_ua = idn[4]*1e6
let mis = 200*abs(iu - idn)/(iu + idn)
let mismatch_pct = vecmax(mis)
print icp_up_ua icp_dn_ua
print icp_up_m130_ua icp_dn_m130_ua icp_up_p130_ua icp_dn_p130_ua
print icp_up_m150_ua icp_dn_m150_ua icp_up_p150_ua icp_dn_p150_ua
print mismatch_pct
print npu_vds_mv nu_vds_mv

* --- trim codes 0..15 at vbref (up current) ---
alter vhold dc = vbv[0]
let k = 0
while k < 16
  let b3 = floor(k/8)
  let b2 = floor((k - 8*b3)/4)
  let b1 = floor((k - 8*b3 - 4*b2)/2)
  let b0 = k - 8*b3 - 4*b2 - 2*b1
  alter vt0 dc = vd*(1 - b0)
  alter vt1 dc = vd*(1 - b1)
  alter vt2 dc = vd*(1 - b2)
  alter vt3 dc = vd*(1 - b3)
  op
  let s[0] = i(vhold) + (v(vprop) - v(vbref))/rfc
  alter vupn dc = 0
  op
  let it[k] = i(vhold) + (v(vprop) - v(vbref))/rfc - s[0]
  alter vupn dc = vd
  let k = k + 1
end
alter vt0 dc = vd
alter vt1 dc = vd
alter vt2 dc = vd
alter vt3 dc = 0
let trim_min_ratio = it[0]/it[8]
let trim_max_ratio = it[15]/it[8]
let stp = vector(15)
let stpr = vector(15)
let k = 0
while k < 15
  let stp[k] = 100*(it[k+1] - it[k])/it[8]
  let stpr[k] = 100*(it[k+1] - it[k])/it[k]
  let k = k + 1
end
let trim_step_max_pct = vecmax(stp)
let trim_step_min_pct = vecmin(stp)
let trim_step_rel_max_pct = vecmax(stpr)
print trim_min_ratio trim_max_ratio
print trim_step_max_pct trim_step_min_pct trim_step_rel_max_pct

* --- half: up current with half high over half low, at vbref ---
alter vhalf dc = 0
op
let s[0] = i(vhold) + (v(vprop) - v(vbref))/rfc
alter vupn dc = 0
op
let s[1] = i(vhold) + (v(vprop) - v(vbref))/rfc - s[0]
alter vupn dc = vd
let half_ratio = s[1]/iu[0]
print half_ratio

* --- force, half high, PFD open: fup at vbref + 0.13 V, fdn at vbref - 0.13 V ---
alter vhold dc = vbv[0] + 0.13
op
let s[0] = i(vhold) + (v(vprop) - v(vbref))/rfc
alter vfu dc = 0
op
let fr[0] = i(vhold) + (v(vprop) - v(vbref))/rfc - s[0]
alter vfu dc = vd
alter vhold dc = vbv[0] - 0.13
op
let s[0] = i(vhold) + (v(vprop) - v(vbref))/rfc
alter vfd dc = 0
op
let fr[1] = s[0] - i(vhold) - (v(vprop) - v(vbref))/rfc
alter vfd dc = vd
alter vhalf dc = vd
let fup_half_ua = fr[0]*1e6
let fdn_half_ua = fr[1]*1e6
let fup_half_ratio = fr[0]/(0.5*iu[2])
let fdn_half_ratio = fr[1]/(0.5*idn[1])
print fup_half_ua fdn_half_ua fup_half_ratio fdn_half_ratio

* --- idle: vprop free, PFD open, no force ---
alter rh = 1e12
op
let vprop_idle_mv = 1e3*(v(vprop) - v(vbref))
print vprop_idle_mv

* --- 50 ps up pulse, then up and dn together, vprop free: charge through R over tq each,
* less the idle baseline ---
let tstop = tp2c + tqc + 0.2e-9
tran 1p $&tstop
let ir = (v(vprop) - v(vbref))/rfc
let t1 = tpc + tqc
let t2 = tp2c + tqc
meas tran q_base integ ir from=0.2n to=1.8n
meas tran q_up integ ir from=1.8n to=$&t1
meas tran q_both integ ir from=$&t1 to=$&t2
meas tran t_up_rise when v(up)=vddc/2 rise=1
meas tran t_up_fall when v(up)=vddc/2 fall=1
let qb = q_base/1.6e-9
let pulse_w_ps = (t_up_fall - t_up_rise)*1e12
let pulse_q_fc = (q_up - qb*(t1 - 1.8e-9))*1e15
let pulse_q_ratio = pulse_q_fc*1e-15/(iu[0]*pulse_w_ps*1e-12)
let pulse_both_q_fc = (q_both - qb*(t2 - t1))*1e15
print pulse_w_ps pulse_q_fc pulse_q_ratio pulse_both_q_fc
.endc
.end
