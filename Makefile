# Luce: build everything, run the typical-corner lock, and sign off.
#   make          builds the C++ tools and the logic's simulation image, then runs the loop at tt
#   make check    unit tests (measurements, tables tool, logic bench), then `signoff run`
CORNER  ?= tt
BUILD   := build
CMAKE   := cmake -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_FLAGS_RELEASE=-O2
SIGNOFF := signoff
CONFIG  := signoff/luce.toml

include rtl/rtl.mk

.PHONY: all tools meas lut-tool lut loop ring sabb bench test check clean

all: tools cosim loop

tools: meas lut-tool

meas:
	$(CMAKE) -S meas -B $(BUILD)/meas >/dev/null
	cmake --build $(BUILD)/meas -j 2

lut-tool:
	$(CMAKE) -S tools/lut -B $(BUILD)/lut-tool >/dev/null
	cmake --build $(BUILD)/lut-tool -j 2

# gm/ID and stage-delay tables of the kit's models at the three corners (build/lut/CORNER/)
lut: lut-tool
	for c in tt ss ff; do $(BUILD)/lut-tool/lut --corner $$c --out $(BUILD)/lut || exit 1; done

# One bench at one corner while designing: make bench BENCH=ring CORNER=ss
bench: tools
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

loop: tools
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

ring:
	$(SIGNOFF) sim $(CONFIG) ring --corner $(CORNER)

sabb:
	$(SIGNOFF) sim $(CONFIG) sabb --corner $(CORNER)

# Unit tests of the project's own code; prints one closing line of counts.
test: tools
	bash tests/run.sh

check: test
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)
