# meas test inputs

`clocks_ascii_raw.txt`, `clocks_binary_raw.dat` and `clocks_wrdata.txt` are generated: ngspice 45
wrote them from `clocks.cir` (`ngspice -b clocks.cir` in this folder). The first two are raw files,
named so because the repository ignores `*.raw` as simulation output. The meas tests read all three
and check that they agree and that ck reads 200 ps and fb 7 ps after ref.
