# eldrix build and checks

SIGNOFF ?= signoff
CONFIG := signoff/eldrix.toml
CONFIGS := signoff/eldrix.toml signoff/core.toml
BLOCK_BENCHES := limiter trim_delay output_stage phase_detector combiner
CORNER ?= typical

.PHONY: all rtl layout extracted layout-png test pytest signoff $(CONFIGS) typical blocks skews crossed
.PHONY: flow model-params sweeps plots logic power-blocks clean

all: rtl

rtl: build/rtl/eldrix_cal.vvp

build/rtl/eldrix_cal.vvp: rtl/eldrix_cal.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

pytest:
	python3 -m pytest -q tests

# The drawn core, from the kit's PCells
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py layout/wiring.py cells/core.spice cells/trim_delay.spice cells/output_stage.spice cells/phase_detector.spice
	$(KLAYOUT) -r layout/core.py

# Magic's extraction of the core, with each group of parallel fingers written as one device with
# m, which cuts a run of the whole stage about fourfold. The detector's fingers keep a line each,
# because m copies share one mismatch draw.
extracted: build/extracted/core_merged.spice

build/extracted/core_merged.spice: build/gds/core.gds tools/merge_fingers.py
	$(SIGNOFF) extract -D extracted= signoff/core.toml core
	python3 tools/merge_fingers.py build/extracted/core.spice $@ --keep xdetector_

layout-png: layout
	$(KLAYOUT) -r layout/png.py

# Both configurations side by side, each printing its own report when it ends
signoff: rtl layout extracted
	$(MAKE) -j2 --output-sync=target $(CONFIGS)

$(CONFIGS):
	$(SIGNOFF) run $@

test: pytest
	$(MAKE) signoff

# The whole stage at one corner: the power bench (theta = 90 and 30 in one run), then the system
# bench. signoff sim exits non-zero on a missed row, and every figure should still print.
typical: rtl extracted
	-$(SIGNOFF) sim $(CONFIG) power --corner $(CORNER) --samples 0
	-$(SIGNOFF) sim $(CONFIG) system --corner $(CORNER) --samples 0 --at skew=-8p,8p

blocks: extracted
	for bench in $(BLOCK_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

# The search at typical away from the range ends: skews of -4, 0 and +4 ps, printing the final codes
skews: rtl extracted
	-$(SIGNOFF) sim $(CONFIG) system --corner typical --samples 0 --at skew=-4p,0,4p

# Each block's short bench at the crossed corners of sweeps/crossed.toml
CROSSED := fast_hot_low,slow_fast_passives,fast_slow_passives,slow_cold
crossed: rtl
	status=0; for bench in $(BLOCK_BENCHES) null; do \
	    $(SIGNOFF) sim sweeps/crossed.toml $$bench --corner $(CROSSED) -j 4 || status=1; done; exit $$status

# The calibration logic through the OpenROAD flow, printing its violations and slacks
flow:
	flow/run.sh

# The model's parameters at every corner, from the model bench's block runs of the extracted core.
# The copies in tests/cases feed the logic bench and the sweeps.
MODEL_CORNERS := typical slow_hot slow_cold fast_cold
MODEL_RUNS := build/signoff/eldrix.sim.model/spec/model
model-params: extracted
	-$(SIGNOFF) sim $(CONFIG) model --corner typical,slow_hot,slow_cold,fast_cold --samples 0 -j 4
	for corner in $(MODEL_CORNERS); do \
	    cp $(MODEL_RUNS)/$$corner/model.params tests/cases/model_$$corner.params || exit 1; done

build/model/eldrix_model_run.vvp: model/eldrix_model.sv model/eldrix_model_run.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# The model over theta, skew and detector offset at every corner, from the parameters in tests/cases
sweeps: build/model/eldrix_model_run.vvp
	mkdir -p build/sweeps
	for corner in $(MODEL_CORNERS); do for sweep in theta skew search; do \
	    vvp -n $< +params=tests/cases/model_$$corner.params +sweep=$$sweep \
	        +out=build/sweeps/$${corner}_$$sweep.csv > /dev/null || exit 1; done; done
	python3 tools/sweeps.py build/sweeps $(MODEL_CORNERS)

# The datasheet's curves
plots: sweeps
	python3 tools/plots.py

# DC power of each block, RF power and efficiency at theta = 90 and 30, on the schematic, with the
# trim at the whole code nearest each corner's schematic null code (null bench --schematic)
POWER_BLOCKS_CODES := typical:12 slow_hot:18 slow_cold:21 fast_cold:11
power-blocks:
	status=0; for pair in $(POWER_BLOCKS_CODES); do corner=$${pair%:*}; code=$${pair#*:}; \
	    $(SIGNOFF) sim $(CONFIG) power_blocks --corner $$corner --at code=$$code --schematic \
	        --out build/power-blocks/$$corner || status=1; done; \
	python3 tools/power_blocks.py --table \
	    $(foreach pair,$(POWER_BLOCKS_CODES),build/power-blocks/$(firstword $(subst :, ,$(pair)))/spec/power_blocks/*) \
	    || status=1; exit $$status

# Logic bench of eldrix_cal around the model, and its reset test, in Icarus
logic:
	tools/logic_bench.sh

clean:
	rm -rf build
