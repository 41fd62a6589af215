# Luce: build everything, run the main job, and sign off.
#   make          builds the C++ tools, the logic's simulation images and the loop model, then runs
#                 the main job: the model bench at ss (the IP from reset through calibration to lock,
#                 its bandwidth, peaking, lock and relock times, and the jitter, whose row the
#                 specification states at ss, all from blocks measured at ss: one bench run, the
#                 cost of the tt run it replaces), its progress shown as it runs
#                 (make MAIN_CORNER=tt for another corner)
#   make check    unit tests (measurements, tables tool, logic, model), then `signoff run`
#   make flow     the control logic through the kit's OpenROAD flow (the flow bench): routed timing at
#                 the slow and fast libraries, the router's violations
#   make bandstep the band step with the loop closed, on transistors: one bit at tt, 12 -> 11 and
#                 11 -> 12 at ss, side by side (no row reads it)
#   make wire2    every bench with corners at tt, ss and ff with wire loads as estimated and
#                 doubled: each row's margin at both and every figure (build/wire2/wire2.md)
#   make doe      the ring's factorial sizing: the ring bench's deck 320 times at tt (2^5 factorial
#                 x 5 mismatch replicates, and a plain Monte Carlo of 160), DOE_JOBS workers;
#                 tables in build/doe/ (no row reads it)
CORNER  ?= tt
MAIN_CORNER ?= ss
BUILD   := build
CMAKE   := cmake -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_FLAGS_RELEASE=-O2
SIGNOFF := signoff
CONFIG  := signoff/luce.toml

.DEFAULT_GOAL := all
.PHONY: all build main tools meas lut-tool model lut loop flow bandstep wire2 doe ring sabb bench test check clean

all: build main

# everything that benches and tests call
build: tools cosim model

tools: meas lut-tool

meas:
	$(CMAKE) -S meas -B $(BUILD)/meas >/dev/null
	cmake --build $(BUILD)/meas -j 2

lut-tool:
	$(CMAKE) -S tools/lut -B $(BUILD)/lut-tool >/dev/null
	cmake --build $(BUILD)/lut-tool -j 2

model:
	$(CMAKE) -S model -B $(BUILD)/model >/dev/null
	cmake --build $(BUILD)/model -j 2

# the main job: the model bench at MAIN_CORNER. signoff keeps a bench's output in its log until
# the bench ends, so the bench also appends its log lines to $(PROGRESS) (LUCE_PROGRESS), which
# tail shows here as they come; tail is stopped by its own process id when signoff returns.
PROGRESS := $(BUILD)/main-progress.log
main: build
	@: > $(PROGRESS)
	@echo "main job: the model bench at $(MAIN_CORNER) (its progress below, then signoff's report)"
	@tail -n +1 -f $(PROGRESS) & tp=$$!; \
	  LUCE_PROGRESS=$(abspath $(PROGRESS)) $(SIGNOFF) sim $(CONFIG) model --corner $(MAIN_CORNER); \
	  rc=$$?; sleep 0.5; kill $$tp; exit $$rc

# gm/ID and stage-delay tables of the kit's models at the three corners (build/lut/CORNER/)
lut: lut-tool
	for c in tt ss ff; do $(BUILD)/lut-tool/lut --corner $$c --out $(BUILD)/lut || exit 1; done

# The configuration less its crossing rows (written by tools/wire2.py): signoff sim also runs a
# bench at each of its rows' own settings, so the one-bench targets below run from this copy
CORNER_CONFIG := $(BUILD)/corners/luce.toml
$(CORNER_CONFIG): $(CONFIG) tools/wire2.py
	python3 tools/wire2.py --config $(CONFIG) --corner-config $@

# One bench at one corner while designing: make bench BENCH=ring CORNER=ss
bench: build $(CORNER_CONFIG)
	$(SIGNOFF) sim $(CORNER_CONFIG) $(BENCH) --corner $(CORNER)

# The whole loop on transistors from preset (benches/loop.py --full, the bench loopfull): the
# signoff bench loop runs the specification's two runs in its place
loop: build $(CORNER_CONFIG)
	$(SIGNOFF) sim $(CORNER_CONFIG) loopfull --corner $(CORNER)

# The control logic through the kit's OpenROAD flow (flow/flow.py, NUM_CORES = 3): routed timing at
# the slow and fast library corners and the router's violations (the flow bench, no corners)
flow: $(CORNER_CONFIG)
	$(SIGNOFF) sim $(CORNER_CONFIG) flow --corner tt

# The band step with the loop closed, on transistors (benches/bandstep.py), three runs side by
# side, one ngspice thread each, each in its own folder (build/signoff/bandstep_TAG; its report in
# build/bandstep_TAG.log, all three shown when the last ends):
#   tt        the one-bit step at BANDSTEP_TEMP: BANDSTEP_TT_PAIR, 11 -> 10 forced (at 12 C band 11
#             holds 5.0 GHz near DAC 0, band 10 in its middle: the bench's sweep, its band pins
#             driven by kit inverters as the logic drives them), or 'auto': the band holding 5.0 GHz
#             nearest mid-code and its neighbour holding it near a DAC rail
#   ss_12_11  bands 12 -> 11 at ss (three band bits change) at BANDSTEP_SS_DOWN_AT, where band 12
#             holds 5.0 GHz within the bench's RAIL_NEAR of DAC 0 and band 11 in its middle: the
#             step a warming ring takes in service. No pair with more bits changing holds 5.0 GHz
#             at ss in the specification's ranges (band 7 tops out below it)
#   ss_11_12  11 -> 12 at BANDSTEP_SS_UP_AT, the temperature at which band 11 holds 5.0 GHz
#             nearest its top at 0.665 V: at ss band 11 held it within RAIL_NEAR of DAC 255 at
#             none of the temperatures swept, so this direction is forced, not met in service
#   Both start forced (BANDSTEP_PAIR): the loop at the code that holds 5.0 GHz in the first band,
#   the step loading the accumulator moved by the two bands' difference at 5.0 GHz (the bench's
#   step_lsb, rounded), the aim of the step that calibration measures. The settings were found
#   with the bench's sweep at tt and ss (doc/crossings.md, Band step with the loop closed).
BANDSTEP_TEMP ?= 12
BANDSTEP_TT_PAIR ?= 11:10
BANDSTEP_SS_DOWN_AT ?= temp=65
BANDSTEP_SS_UP_AT ?= temp=10
BANDSTEP_RUNS := tt ss_12_11 ss_11_12
bandstep: build
	@echo "make bandstep: $(BANDSTEP_RUNS) side by side (reports when all have ended)"
	@BANDSTEP_PAIR=$(BANDSTEP_TT_PAIR) $(SIGNOFF) sim $(CONFIG) bandstep --corner tt --at temp=$(BANDSTEP_TEMP) -j 1 \
	    --out $(BUILD)/signoff/bandstep_tt > $(BUILD)/bandstep_tt.log 2>&1 & p1=$$!; \
	  BANDSTEP_PAIR=12:11 $(SIGNOFF) sim $(CONFIG) bandstep --corner ss --at $(BANDSTEP_SS_DOWN_AT) -j 1 \
	    --out $(BUILD)/signoff/bandstep_ss_12_11 > $(BUILD)/bandstep_ss_12_11.log 2>&1 & p2=$$!; \
	  BANDSTEP_PAIR=11:12 $(SIGNOFF) sim $(CONFIG) bandstep --corner ss --at $(BANDSTEP_SS_UP_AT) -j 1 \
	    --out $(BUILD)/signoff/bandstep_ss_11_12 > $(BUILD)/bandstep_ss_11_12.log 2>&1 & p3=$$!; \
	  rc=0; for p in $$p1 $$p2 $$p3; do wait $$p || rc=1; done; \
	  for r in $(BANDSTEP_RUNS); do echo "=== band step $$r"; cat $(BUILD)/bandstep_$$r.log; done; \
	  exit $$rc

# Wire loads doubled (tools/wire2.py): the benches with corners at tt, ss and ff, wire = 1 and 2, on
# WIRE2_JOBS cores; WIRE2_RUNS="1:DIR" takes the wire-1 figures from a signoff run of the same tree
# (DIR, e.g. build/signoff/luce after make check) instead of running them
WIRE2_JOBS ?= 8
wire2: build
	python3 tools/wire2.py --config $(CONFIG) --out $(BUILD)/wire2 -j $(WIRE2_JOBS) \
	  $(foreach r,$(WIRE2_RUNS),--runs $(r))

# The ring's factorial sizing (benches/doe.py, doc/doe.md): 320 runs of the ring bench's deck at
# tt, DOE_JOBS at once, one ngspice thread each; its progress shown as it runs (as in main), then
# its tables and run records copied to build/doe/
DOE_JOBS ?= 5
DOE_OUT  := $(BUILD)/signoff/doe
doe: build
	@mkdir -p $(BUILD)/doe; : > $(BUILD)/doe/progress.log
	@tail -n +1 -f $(BUILD)/doe/progress.log & tp=$$!; \
	  DOE_JOBS=$(DOE_JOBS) LUCE_PROGRESS=$(abspath $(BUILD)/doe/progress.log) \
	    $(SIGNOFF) sim $(CONFIG) doe --corner tt -j 1 --out $(DOE_OUT); \
	  rc=$$?; sleep 0.5; kill $$tp; \
	  cp $(DOE_OUT)/spec/doe/tt/runs.jsonl $(DOE_OUT)/spec/doe/tt/doe_tables.md $(BUILD)/doe/ || rc=1; \
	  exit $$rc


ring: $(CORNER_CONFIG)
	$(SIGNOFF) sim $(CORNER_CONFIG) ring --corner $(CORNER)

sabb: $(CORNER_CONFIG)
	$(SIGNOFF) sim $(CORNER_CONFIG) sabb --corner $(CORNER)

# Unit tests of the project's own code; prints one closing line of counts.
test: build
	bash tests/run.sh

check: test
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)

# the logic's own targets (rtl-test, cosim, cosim-smoke); included last so that `all` stays the
# default goal
include rtl/rtl.mk
