# Control logic: included by the top Makefile (paths are from the project's root).
#   rtl-test      the self-checking Icarus bench of luce_ipath; fails on any failed check or an
#                 output left unknown after reset
#   ctrl-test     the self-checking Icarus bench of luce_fcount, luce_lockdet and luce_ctrl
#   ctrl-reset    luce_ctrl's reset test: every output bit known (RESET_DUT: another netlist)
#   ctrl-lint     Verilator lint of luce_ctrl, all warnings on
#   ctrl-synth    Yosys generic synthesis of luce_ctrl: no latch, cell count
#   cosim         the Icarus image of the d_cosim wrapper for ngspice (build/cosim/); its outputs
#                 are inverted, for one kit inverter a bit (benches/cosim/luce_ipath_cosim.sv)
#   cosim-smoke   d_cosim into kit inverters at transistor level, checked against Icarus alone (tt;
#                 about 80 s of CPU)

_rtl_goal := $(.DEFAULT_GOAL)

RTL_IPATH_SRC := rtl/luce_accum.sv rtl/luce_dsm.sv rtl/luce_ipath.sv
RTL_CTRL_SRC  := $(RTL_IPATH_SRC) rtl/luce_fcount.sv rtl/luce_lockdet.sv rtl/luce_regs.sv rtl/luce_refwd.sv \
                 rtl/luce_seq.sv rtl/luce_ctrl.sv
RESET_DUT     ?= $(RTL_CTRL_SRC)
RTL_COSIM_TOP := benches/cosim/luce_ipath_cosim.sv
RTL_COSIM_VVP := build/cosim/luce_ipath_cosim.vvp

.PHONY: rtl-test ctrl-test ctrl-reset ctrl-lint ctrl-synth cosim cosim-smoke

rtl-test: $(RTL_IPATH_SRC) tests/rtl/tb_luce_ipath.sv tests/rtl/run.sh
	bash tests/rtl/run.sh

cosim: $(RTL_COSIM_VVP)

$(RTL_COSIM_VVP): $(RTL_COSIM_TOP) $(RTL_IPATH_SRC)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s luce_ipath_cosim -o $@ $(RTL_COSIM_TOP) $(RTL_IPATH_SRC)

cosim-smoke: $(RTL_COSIM_VVP)
	python3 benches/cosim/smoke.py --corner tt

ctrl-test: $(RTL_CTRL_SRC) tests/rtl/tb_luce_ctrl.sv tests/rtl/ctrl.sh
	bash tests/rtl/ctrl.sh

ctrl-reset: $(RESET_DUT) tests/rtl/tb_luce_ctrl_reset.sv tests/rtl/reset.sh
	bash tests/rtl/reset.sh $(RESET_DUT)

ctrl-lint: $(RTL_CTRL_SRC)
	verilator --lint-only -Wall --top-module luce_ctrl $(RTL_CTRL_SRC)

RTL_SYNTH := synth -top luce_ctrl; check -assert; select -assert-none t:$$_DLATCH* t:$$dlatch*

ctrl-synth: $(RTL_CTRL_SRC)
	yosys -q -p 'read_slang $(RTL_CTRL_SRC) --top luce_ctrl; $(RTL_SYNTH); tee -o /dev/stdout stat'

# this file's rules do not take the default goal from the including Makefile
.DEFAULT_GOAL := $(_rtl_goal)
