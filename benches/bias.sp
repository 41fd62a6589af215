* bias bench: the 10 uA reference, vbref and its output resistance, start-up and the off state
* Prints i_ref_ua (nmos_lvt nfin=2 mirror of nbias), ip_ref_ua (pmos_lvt nfin=4 mirror of pbias),
* idd_ua (the bias block's own supply current, the probes' excluded), vbref_v,
* rref_ohm (worst |Z| of vbref at 1 and 100 MHz, loaded by the pump's R and Cr), startup_ns
* (en's rising edge to the mirror current's last crossing of 95 % of its final value),
* startup_vdd_ns (supply ramped 0 -> vdd in 10 ns with en high: from the ramp's start to the same),
* i_off_ua and ip_off_ua (the mirrors' currents with en low).
* signoff supplies the corner's models, temperature and .params vdd rfac cfac wire, and the cells.

.param ten = 2n            $ en's rising edge (driver input falls here)
.param tedge = 20p         $ edge of the driver's input, as from a kit cell
.param tramp = 10n         $ supply ramp for the second start-up
.param cgate = 20f         $ estimate of the mirror gates on nbias and on pbias (ring, dac, cp)

.include ../ip/bias.sp

* supply: constant for the en start-up; ramped 0 -> vdd in tramp for the supply start-up
Vdd  vdd 0 pwl(0 {vdd} 1 {vdd})
.csparam vddc = {vdd}
.csparam tramp = {tramp}

* en from a kit inverter (real edge and drive); its input falls at ten 
Vin  enn 0 pwl(0 {vdd} {ten} {vdd} {ten+tedge} 0)
Xinv 0 vdd enn en INVx1_ASAP7_75t_R

Xb   vdd 0 en nbias pbias vbref bias

* loads: next stages' mirror gates and the 0.5 fF between blocks; the pump's R and Cr on vbref
Cn   nbias 0 {(cgate+0.5f*wire)*cfac}
Cp   pbias 0 {(cgate+0.5f*wire)*cfac}
Rcp  vbref vprop {2k*rfac}
Ccp  vprop 0 {150f*cfac}
Cvb  vbref 0 {0.5f*wire*cfac}
* AC probe current into vbref (no DC)
Iac  0 vbref dc 0 ac 1

* one mirror of each kind, at vds = vdd/2 as in a block
Vmn  mn 0 {vdd/2}
Nmn  mn nbias 0 0 nmos_lvt nfin=2 l=42n
Vmp  mp 0 {vdd/2}
Nmp  mp pbias vdd vdd pmos_lvt nfin=4 l=42n

.control
* running state (en high after the edge): operating point at the end of a short transient
tran 5p 150n
let imn = -i(vmn)
let ifin = imn[length(imn)-1]
let ipf = i(vmp)
let ipfin = ipf[length(ipf)-1]
let vbf = v(vbref)
let vbfin = vbf[length(vbf)-1]
* the block's supply current: vdd's, less the pmos probe's (the en driver draws only leakage)
let idv = -i(vdd) - i(vmp)
let iddfin = idv[length(idv)-1]
let i_ref_ua = ifin*1e6
let ip_ref_ua = ipfin*1e6
let idd_ua = iddfin*1e6
let vbref_v = vbfin
print i_ref_ua
print ip_ref_ua
print idd_ua
print vbref_v
let ilo = 0.95*ifin
meas tran t_en when v(en)=vddc/2 rise=1
meas tran t_ref when imn=ilo cross=last
let startup_ns = (t_ref - t_en)*1e9
print startup_ns
* off state: en low, at the transient's initial operating point
let i_off_ua = imn[0]*1e6
let ip_off_ua = ipf[0]*1e6
print i_off_ua
print ip_off_ua
* vbref's output resistance at the running operating point: driver input held low, en high
alter @vin[pwl] = [ 0 0 1e-9 0 ]
op
ac dec 1 1meg 100meg
let z = mag(v(vbref))
let rref_1mhz_ohm = z[0]
let rref_100mhz_ohm = z[length(z)-1]
let rref_ohm = vecmax(z)
print rref_1mhz_ohm
print rref_100mhz_ohm
print rref_ohm
* start-up from the supply ramp with en high (driver input held low)
alter @vdd[pwl] = [ 0 0 $&tramp $&vddc ]
tran 5p 150n
let imn2 = -i(vmn)
let ilo2 = 0.95*imn2[length(imn2)-1]
meas tran t_ref_vdd when imn2=ilo2 cross=last
let startup_vdd_ns = t_ref_vdd*1e9
print startup_vdd_ns
.endc
.end
