* pfd: tri-state phase-frequency detector of two kit flip-flops, with a delayed reset (no dead zone)
*
* Ports (in order):
*   vdd vss  supply
*   ref      in   reference clock, rail to rail (rising edge active); loads one flop's CLK
*   fb       in   divided clock, rail to rail (rising edge active); loads one flop's CLK
*   open     in   logic, high: both flops held cleared, up = dn = 0 (loop open during calibration)
*   up upb   out  pump-up pulse and its complement, into the pump's steering pair (~1 fF + wire)
*   dn dnb   out  pump-down pulse and its complement, alike
*
* How it works. Each flop idles SET (Q = 1, QN = 0) and has D tied low, so the active edge of its
* clock loads 0 and QN, which is up (or dn) itself, rises. The flops' asynchronous SETN is the
* tri-state reset: rstn = not(up and dn or open) (one AOI21). up and dn come straight from the
* flops' QN pins, so neither path has an extra gate and the two are mirror images (skew ~0).
* Using SETN and not RESETN matters: with CLK high (as it is right after the edge that set up),
* SETN pulls the master's output node up through one 2-fin device and reaches QN through the open
* slave gate and the output inverter; RESETN has to go round through the master's clocked keeper.
* RESETN to QN took 79 ps, SETN to QN 61 ps (rvt cells, tt, scratch runs).
*
* Reset pulse (least up/dn width at zero phase error) = t(AOI) + t(SETN -> QN). The pfd bench
* (reset_ps) gives 51.5 ps at tt, 38.2 ps at ff and 72.1 ps at ss: ss is over the 60 ps aimed for.
* In scratch runs at tt, rvt cells gave 97 ps and lvt 73 ps, so the cells are the kit's slvt ones
* (_SL): the reset must stay short (the pump's up/dn mismatch times it is charge every cycle) while
* staying above the ~30 ps that removes the dead zone.
* Bench at tt/ss/ff: up-dn skew 0.24/0.25/0.21 ps; (width(up) - width(dn)) over phase error
* 1.05/1.07/1.04 at +-50 ps; with open high both widths stay 0 (under 0.5 ps of leakage area).
* Devices: 2 x 33 (flops) + 2 x 2 (inverters) + 6 (AOI21) = 76, over the 70 first budgeted: the kit
* flop with an asynchronous set is 33 devices, and the complements and the reset gate need 10.
.subckt pfd vdd vss ref fb open up upb dn dnb
* flops: CLK D SETN/RESETN order as the kit's (VSS VDD CLK D RESETN SETN QN); D low, RESETN unused (high)
Xfu vss vdd ref vss vdd rstn up DFFASRHQNx1_ASAP7_75t_SL
Xfd vss vdd fb  vss vdd rstn dn DFFASRHQNx1_ASAP7_75t_SL
* complements for the pump's current steering; xp67 (not x1): lighter on up/dn, which cut the reset
* pulse by 1.4 ps at tt (scratch)
Xiu vss vdd up upb INVxp67_ASAP7_75t_SL
Xid vss vdd dn dnb INVxp67_ASAP7_75t_SL
* reset gate rstn = not(up.dn + open); xp5 (not xp33): SETN is 8 fins of gate load per flop, and the
* stronger pull-down cut the reset pulse by 6 ps at tt (scratch); x1 cut 5 ps more but is 12
* devices and loads up/dn twice as much
Xrst vss vdd up dn open rstn AOI21xp5_ASAP7_75t_SL
* wire load of the internal net
Cw1 rstn vss {0.15f*wire*cfac}
.ends pfd
