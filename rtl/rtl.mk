# Integral path logic: included by the top Makefile (paths are from the project's root).
#   rtl-test      the self-checking Icarus bench of luce_ipath; fails on any failed check or an
#                 output left unknown after reset
#   cosim         the Icarus image of the d_cosim wrapper for ngspice (build/cosim/); its outputs
#                 are inverted, for one kit inverter a bit (benches/cosim/luce_ipath_cosim.sv)
#   cosim-smoke   d_cosim into kit inverters at transistor level, checked against Icarus alone (tt;
#                 about 80 s of CPU)

RTL_IPATH_SRC := rtl/luce_accum.sv rtl/luce_dsm.sv rtl/luce_ipath.sv
RTL_COSIM_TOP := benches/cosim/luce_ipath_cosim.sv
RTL_COSIM_VVP := build/cosim/luce_ipath_cosim.vvp

.PHONY: rtl-test cosim cosim-smoke

rtl-test: $(RTL_IPATH_SRC) tests/rtl/tb_luce_ipath.sv tests/rtl/run.sh
	bash tests/rtl/run.sh

cosim: $(RTL_COSIM_VVP)

$(RTL_COSIM_VVP): $(RTL_COSIM_TOP) $(RTL_IPATH_SRC)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s luce_ipath_cosim -o $@ $(RTL_COSIM_TOP) $(RTL_IPATH_SRC)

cosim-smoke: $(RTL_COSIM_VVP)
	python3 benches/cosim/smoke.py --corner tt
