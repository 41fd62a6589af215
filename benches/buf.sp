* buf bench: the clock buffer at 5 GHz from the ring's ck into the serializer's 30 fF; edges, duty, current
*
* Operating point: fin = 5 GHz, 50 % duty at the source. The ring's ck is stood in for by a pulse
* with real edges (a tenth of the period) through two kit inverters; out carries the serializer's
* 30 fF (times cfac) and 0.5 fF wire. The buffer has its own supply source for the current figure.
* Figures: rise_ps, fall_ps (20-80 % of vdd at out), duty_pct (out high time over the period at
* vdd/2), duty_in_pct (the same at in, to separate the buffer's share), delay_ps (in to out, rising,
* at vdd/2), i_avg_ua (buffer supply current over four periods), cin_ff (charge the buffer's input
* draws over the 6th rising edge of in, over vdd; in and out start low, so rise k comes before
* fall k).
.param fin=5e9

Vdd vdd 0 {vdd}
Vdb vdb 0 {vdd}
Vck ckp 0 pulse(0 {vdd} {0.25/fin} {0.1/fin} {0.1/fin} {0.4/fin} {1/fin})
Xi1 0 vdd ckp cki INVx2_ASAP7_75t_R
Xi2 0 vdd cki ckd INVx3_ASAP7_75t_R
* zero-volt source: ammeter for the input charge
Vin ckd in 0
Cwin ckd 0 {0.5f*wire*cfac}

Xbuf vdb 0 in out buf
Cser out 0 {30f*cfac}
Cwout out 0 {0.5f*wire*cfac}

.tran 0.5p 2.2n 0 2p
.meas tran m_tr1 when v(out)={0.2*vdd} rise=6
.meas tran m_tr2 when v(out)={0.8*vdd} rise=6
.meas tran m_tf1 when v(out)={0.8*vdd} fall=6
.meas tran m_tf2 when v(out)={0.2*vdd} fall=6
.meas tran m_or1 when v(out)={vdd/2} rise=6
.meas tran m_of1 when v(out)={vdd/2} fall=6
.meas tran m_or2 when v(out)={vdd/2} rise=7
.meas tran m_ir1 when v(in)={vdd/2} rise=6
.meas tran m_if1 when v(in)={vdd/2} fall=6
.meas tran m_ir2 when v(in)={vdd/2} rise=7
.meas tran m_iavg avg i(Vdb) from={6/fin} to={10/fin}
.meas tran m_qin integ i(Vin) from={5.15/fin} to={5.6/fin}
.meas tran rise_ps param='(m_tr2-m_tr1)*1e12'
.meas tran fall_ps param='(m_tf2-m_tf1)*1e12'
.meas tran duty_pct param='(m_of1-m_or1)/(m_or2-m_or1)*100'
.meas tran duty_in_pct param='(m_if1-m_ir1)/(m_ir2-m_ir1)*100'
.meas tran delay_ps param='(m_or1-m_ir1)*1e12'
.meas tran i_avg_ua param='-m_iavg*1e6'
.meas tran cin_ff param='m_qin/vdd*1e15'
.end
