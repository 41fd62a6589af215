* buf: CMOS clock buffer from the ring's ck into the serializer's 30 fF (4 devices)
*
* Ports
*   vdd vss  supply
*   in       in   ring ck, rail to rail; gate load 10 fins, 0.57 fF at tt (buf bench cin_ff) of the
*                 1 fF budget
*   out      out  buffered ck, non-inverting, into the serializer's 30 fF (times cfac) + 0.5 fF wire
*
* Design (tt 0.70 V: I_on 43 uA/fin nmos_lvt, 38 uA/fin pmos_lvt; gate 0.06 fF/fin):
*   Two inverters, so out follows in. Output stage: 20-80 % in <= 40 ps into 36 fF at ss
*   (30 fF * cfac 1.2) needs an average I >= 36f*0.6*0.665/40p = 360 uA during the edge; at ss,
*   hot, the pmos gives about 19 uA/fin in that window (scratch: 18 fins rose in 55 ps), so
*   28 pmos fins; 20 nmos fins for a matched fall (nmos loses less at ss: 16 fins fell in 42 ps).
*   The p/n ratio 28/20 is set at ss, where rise and fall differ most (32.6 and 33.0 ps there).
*   First stage: drives the output stage's 48 fins (~3 fF) with fanout ~5 from 10 fins; its edges
*   keep the output stage's crowbar current short. Its p/n ratio sets the duty the buffer adds
*   (out's duty less in's, scratch at tt and ss): 5/4 fins +1.1 and +1.5 points, 5/3 -0.5 and
*   -0.6, 7/4 -0.4 and -0.6, 6/4 +0.2 and +0.3: 6/4 is used.
*   Supply current at 5 GHz: C*V*f = 34 fF * 0.7 V * 5 GHz = 120 uA, plus crowbar.
*
.subckt buf vdd vss in out
* first stage: 10 fins, input 0.57 fF; 6/4 for the least duty shift
Np1 m   in vdd vdd pmos_lvt nfin=6 l=21n
Nn1 m   in vss vss nmos_lvt nfin=4 l=21n
* output stage: 28/20 fins into 36 fF at ss, 20-80 % <= 40 ps
Np2 out m  vdd vdd pmos_lvt nfin=28 l=21n
Nn2 out m  vss vss nmos_lvt nfin=20 l=21n
* wire load of the internal net
Cw1 m vss {0.15f*wire*cfac}
.ends buf
