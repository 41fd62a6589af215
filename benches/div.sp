* div bench: div2 then div678 from a 5 GHz ring clock: fb periods at N = 16, 14, 12, fb/fbb edges and skew, and the highest input frequency
*
* Operating point: fin = 5 GHz at div2's ck, N = 16 gives fb at 312.5 MHz (3.2 ns).
* The ring's ckb is stood in for by a pulse with real edges through two kit inverters (the ring's
* own output stage is an inverter); div2's q drives div678's ck with 0.5 fF wire; fb and fbb
* drive their next stages: the StrongARM (sabb, clk held low, so its input inverters are the load)
* on both, and the PFD's fb flop (the kit DFFASRHQNx1_ASAP7_75t_SL as in pfd, reset held) on fb;
* 0.5 fF wire on each net between blocks. Supplies ramp up from 0 V in 100 ps and every run starts
* from all nodes at 0 V (uic): the counters must find their cycle themselves.
* Figures (N = 16 unless named): fb_period_ns (3.2), fb_period_n14_ns (2.8), fb_period_n12_ns (2.4),
* each from one fb period after 1.2 periods of start-up, 0 if fb has not risen twice by then;
* fb_rise_ps, fbb_fall_ps, fb_fall_ps, fbb_rise_ps (20-80 %), fb_fbb_skew_ps (fbb's fall minus
* fb's rise at vdd/2, on fb's rising edge), fb_fbb_skew_fall_ps (fbb's rise minus fb's fall),
* fb_delay_ps (div2's ck rise to fb's rise, at vdd/2), i_div_ua (div2 + div678 supply current),
* f_max_ghz (highest of 8, 10 ... 16 GHz, up to the first failure, at which two fb periods at
* N = 14, after 1.2 periods of start-up, are each within 0.5 % of 14/fin; 0 if 8 GHz already
* fails; 16 means at least 16),
* low_ok (1 if N = 12 divides right at 2 GHz, where the dynamic nodes hold longest).
.param fin=5e9 s1=1 s0=0
.csparam vddc={vdd}

* supplies: the dividers on their own source for the current figure
Vdd vdd 0 pwl(0 0 100p {vdd})
Vdv vdiv 0 pwl(0 0 100p {vdd})

* clock: pulse with edges of a tenth of the period, through two kit inverters
Vck ckp 0 pulse(0 {vdd} {0.25/fin} {0.1/fin} {0.1/fin} {0.4/fin} {1/fin})
Xi1 0 vdd ckp cki INVx2_ASAP7_75t_R
Xi2 0 vdd cki ck INVx3_ASAP7_75t_R
Cwck ck 0 {0.5f*wire*cfac}

* ratio code, through kit inverters (the logic drives it): sel = !selb
Vs1 s1p 0 {(1-s1)*vdd}
Vs0 s0p 0 {(1-s0)*vdd}
Xs1 0 vdd s1p sel1 INVx1_ASAP7_75t_R
Xs0 0 vdd s0p sel0 INVx1_ASAP7_75t_R

* the blocks
Xdiv2 vdiv 0 ck c2 c2b div2
Xdiv678 vdiv 0 c2 sel0 sel1 fb fbb div678
Cwc2 c2 0 {0.5f*wire*cfac}
Cwc2b c2b 0 {0.5f*wire*cfac}

* next stages: StrongARM inputs (clk low) and the PFD's fb flop (reset held low)
Xsa vdd 0 0 fb fbb sq sqb sabb
Xff 0 vdd fb vdd 0 vdd fq DFFASRHQNx1_ASAP7_75t_SL
Cwfb fb 0 {0.5f*wire*cfac}
Cwfbb fbb 0 {0.5f*wire*cfac}

.control
let vh = vddc/2
let v20 = 0.2*vddc
let v80 = 0.8*vddc
* ---------- N = 16, 14, 12 at 5 GHz: each run lasts 3.4 fb periods, measures after 1.2 -----------
foreach code 16 14 12
  if $code = 16
    alterparam s1=1
    alterparam s0=0
  end
  if $code = 14
    alterparam s1=0
    alterparam s0=1
  end
  if $code = 12
    alterparam s1=0
    alterparam s0=0
  end
  alterparam fin=5e9
  reset
  let tst = 3.4*$code/5e9
  tran 0.5p $&tst 0 2p uic
  let tper = $code/5e9
  let tdm = 1.2*tper
  let up = v(fb) gt vh
  let tw = time gt tdm
  let n = length(up)
  * nr: fb's rising edges after tdm, rounded to a whole count (as a mean times n - 1 it came out
  * 1.99999... at ss with C -20 %, so that both tests below held and the figures were never measured)
  let nr = floor(mean(((up[1,n-1] - up[0,n-2]) gt 0.5) * tw[1,n-1])*(n-1) + 0.5)
  if nr < 2
    let per = 0
  else
    meas tran m_ta when v(fb)=$&vh rise=1 td=$&tdm
    meas tran m_tb when v(fb)=$&vh rise=2 td=$&tdm
    let per = m_tb - m_ta
  end
  let pns = per*1e9
  set p$code = "$&pns"
  if $code = 16
    if nr > 1
      let tdq = m_ta - 1.9/5e9
      meas tran m_tq when v(c2)=$&vh rise=1 td=$&tdq
      let tdc = m_tq - 0.95/5e9
      meas tran m_tc when v(ck)=$&vh rise=1 td=$&tdc
      let tdl = m_ta - 0.5*tper
      meas tran m_fbbf when v(fbb)=$&vh fall=1 td=$&tdl
      meas tran m_fbf when v(fb)=$&vh fall=1 td=$&m_ta
      meas tran m_fbbr when v(fbb)=$&vh rise=1 td=$&m_ta
      meas tran m_fbr20 when v(fb)=$&v20 rise=1 td=$&tdl
      meas tran m_fbr80 when v(fb)=$&v80 rise=1 td=$&tdl
      meas tran m_fbbf80 when v(fbb)=$&v80 fall=1 td=$&tdl
      meas tran m_fbbf20 when v(fbb)=$&v20 fall=1 td=$&tdl
      meas tran m_fbf80 when v(fb)=$&v80 fall=1 td=$&m_ta
      meas tran m_fbf20 when v(fb)=$&v20 fall=1 td=$&m_ta
      meas tran m_fbbr20 when v(fbb)=$&v20 rise=1 td=$&m_ta
      meas tran m_fbbr80 when v(fbb)=$&v80 rise=1 td=$&m_ta
      meas tran m_idiv avg i(Vdv) from=$&m_ta to=$&m_tb
      let skew_r = (m_fbbf - m_ta)*1e12
      let skew_f = (m_fbbr - m_fbf)*1e12
      let fbr = (m_fbr80 - m_fbr20)*1e12
      let fbbf = (m_fbbf20 - m_fbbf80)*1e12
      let fbf = (m_fbf20 - m_fbf80)*1e12
      let fbbr = (m_fbbr80 - m_fbbr20)*1e12
      let dly = (m_ta - m_tc)*1e12
      let idiv = -m_idiv*1e6
      echo "fb_rise_ps = $&fbr"
      echo "fbb_fall_ps = $&fbbf"
      echo "fb_fall_ps = $&fbf"
      echo "fbb_rise_ps = $&fbbr"
      echo "fb_fbb_skew_ps = $&skew_r"
      echo "fb_fbb_skew_fall_ps = $&skew_f"
      echo "fb_delay_ps = $&dly"
      echo "i_div_ua = $&idiv"
    end
  end
end
echo "fb_period_ns = $p16"
echo "fb_period_n14_ns = $p14"
echo "fb_period_n12_ns = $p12"
* ---------- low end: N = 12 at 2 GHz ----------------------------------------------------------
alterparam s1=0
alterparam s0=0
alterparam fin=2e9
reset
let tst = 3.4*12/2e9
tran 0.5p $&tst 0 2p uic
let tper = 12/2e9
let tdm = 1.2*tper
let up = v(fb) gt vh
let tw = time gt tdm
let n = length(up)
let nr = floor(mean(((up[1,n-1] - up[0,n-2]) gt 0.5) * tw[1,n-1])*(n-1) + 0.5)
let low_ok = 0
if nr > 1
  meas tran m_la when v(fb)=$&vh rise=1 td=$&tdm
  meas tran m_lb when v(fb)=$&vh rise=2 td=$&tdm
  if abs(m_lb - m_la - tper) < 0.005*tper
    let low_ok = 1
  end
end
echo "low_ok = $&low_ok"
* ---------- highest input frequency at N = 14 ---------------------------------------------------
alterparam s1=0
alterparam s0=1
set fmax = 0
set going = 1
foreach fg 8e9 10e9 12e9 14e9 16e9
  if $going > 0
    alterparam fin=$fg
    reset
    let tst = 4.3*14/$fg
    tran 0.5p $&tst 0 1.5p uic
    let tper = 14/$fg
    let tdm = 1.2*tper
    let up = v(fb) gt vh
    let tw = time gt tdm
    let n = length(up)
    let nr = floor(mean(((up[1,n-1] - up[0,n-2]) gt 0.5) * tw[1,n-1])*(n-1) + 0.5)
    let ok = 0
    if nr > 2
      meas tran m_ha when v(fb)=$&vh rise=1 td=$&tdm
      meas tran m_hb when v(fb)=$&vh rise=2 td=$&tdm
      meas tran m_hc when v(fb)=$&vh rise=3 td=$&tdm
      let e1 = abs(m_hb - m_ha - tper)
      let e2 = abs(m_hc - m_hb - tper)
      if e1 < 0.005*tper
        if e2 < 0.005*tper
          let ok = 1
        end
      end
    end
    if ok > 0
      let fgh = $fg/1e9
      set fmax = "$&fgh"
    else
      set going = 0
    end
  end
end
echo "f_max_ghz = $fmax"
rusage totcputime
.endc
.end
