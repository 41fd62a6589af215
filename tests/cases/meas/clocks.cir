* meas test input: ngspice writes one transient as ASCII and binary raw files and as wrdata text.
* ck: 5 GHz clock (200 ps); ref: 1.25 GHz (800 ps); fb: ref delayed 7 ps (fb lags ref by +7 ps);
* xdut.x: ck through an RC inside a subcircuit; i(vck): the current of ck's source.
* Regenerate from this folder: ngspice -b clocks.cir  (writes clocks_ascii_raw.txt,
* clocks_binary_raw.dat and clocks_wrdata.txt; the meas tests read all three)
.param tr=20p
.subckt rc a y
R1 a x 1k
C1 x 0 20f
R2 x y 1k
C2 y 0 20f
.ends
vck ck 0 pulse(0 0.7 0 {tr} {tr} {100p-tr} 200p)
vref ref 0 pulse(0 0.7 400p {tr} {tr} {400p-tr} 800p)
vfb fb 0 pulse(0 0.7 407p {tr} {tr} {400p-tr} 800p)
xdut ck out rc
.control
set num_threads=1
tran 20p 2.4n 0 20p
set filetype=ascii
write clocks_ascii_raw.txt v(ck) v(ref) v(fb) v(xdut.x) i(vck)
set filetype=binary
write clocks_binary_raw.dat v(ck) v(ref) v(fb) v(xdut.x) i(vck)
set wr_vecnames
wrdata clocks_wrdata.txt v(ck) v(ref) v(fb)
.endc
.end
