* pfd: tri-state phase-frequency detector of two kit flip-flops, with a delayed reset (no dead zone)
*
* Ports (in order):
*   vdd vss  supply
*   ref      in   reference clock, rail to rail (rising edge active); loads one flop's CLK
*   fb       in   divided clock, rail to rail (rising edge active); loads one flop's CLK
*   open     in   logic, high: both flops held cleared, up = dn = 0 (loop open during calibration)
*   up upb   out  pump-up pulse and its complement, into the pump's switch-order gates (one NOR
*                 input each, 6 fins, + wire)
*   dn dnb   out  pump-down pulse and its complement, alike
*
* How it works. Each flop idles SET (Q = 1, QN = 0) and has D tied low, so the active edge of its
* clock loads 0 and QN, which is up (or dn) itself, rises. The flops' asynchronous SETN is the
* tri-state reset: rstn = not(up and dn or open). up and dn come straight from the flops' QN pins
* and upb, dnb from one equal inverter each, so the four outputs come in mirror pairs. SETN and not
* RESETN: with CLK high (as it is right after the edge that set up), SETN pulls the master's output
* node up through one 2-fin device and reaches QN through the open slave gate; RESETN goes round
* through the master's clocked keeper (79 against 61 ps, rvt cells, tt).
* Reset pulse (least up/dn width at zero phase error) = t(reset gate) + t(SETN -> QN): 41.7 ps at
* tt, 58.5 at ss, 30.9 at ff (pfd bench, wire 1; 46.2 / 66.1 / 33.5 with wire loads doubled). Its
* ss/ff ratio, 1.9, is that of any gate delay here, so 30-60 ps leaves ff a band of about 2 ps: the
* reset gate is an AOI21 of own devices whose series pull-down (3 and 4 fins) puts ff in that band.
* Devices: 2 x 33 (flops) + 6 (reset gate) + 2 x 2 (complements) = 76.
.subckt pfd vdd vss ref fb open up upb dn dnb
* hold the phase state: kit flops (VSS VDD CLK D RESETN SETN QN); D low, RESETN unused (high)
Xfu vss vdd ref vss vdd rstn up DFFASRHQNx1_ASAP7_75t_SL
Xfd vss vdd fb  vss vdd rstn dn DFFASRHQNx1_ASAP7_75t_SL
* make the complements: one xp33 each, the lightest load on up/dn (the reset's QN)
Xiu vss vdd up upb INVxp33_ASAP7_75t_SL
Xid vss vdd dn dnb INVxp33_ASAP7_75t_SL
* reset both flops: rstn = not(up.dn + open); SETN is 8 fins of gate a flop
Nr1 rstn dn  nr  vss nmos_slvt nfin=3 l=20n   $ 3 and 4 fins: reset 58.5 ps at ss, 30.9 at ff
Nr2 nr   up  vss vss nmos_slvt nfin=4 l=20n   $ (pfd bench); 4 and 4 put ff at the band's edge
Nr3 rstn open vss vss nmos_slvt nfin=2 l=20n  $ open: static, speed not needed
Nr4 pr   up  vdd vdd pmos_slvt nfin=2 l=20n   $ release only; 2 (not 3): less load on rstn
Nr5 pr   dn  vdd vdd pmos_slvt nfin=2 l=20n
Nr6 rstn open pr vdd pmos_slvt nfin=2 l=20n
* add the wire loads of internal nets
Cw1 rstn vss {0.15f*wire*cfac}
Cw2 nr   vss {0.15f*wire*cfac}
Cw3 pr   vss {0.15f*wire*cfac}
.ends pfd
