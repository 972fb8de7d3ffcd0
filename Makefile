CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
RES ?= typical
JOBS ?= $(shell nproc)

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff crossings offset-split clean

# WHOLE CHANNEL AT ONE POINT
sim:
	@mkdir -p build/sim
	$(PYTHON) tools/sim_config.py --corner sim:$(CORNER):$(VDD):$(TEMP):$(RES) \
		--bench demod --out build/sim/sim.toml
	signoff sim build/sim/sim.toml demod --corner sim

# OWN TESTS, THEN SIGN-OFF
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# RUNS OUTSIDE CI, RESULTS KEPT IN runs/
crossings:
	@mkdir -p build/crossings runs
	$(PYTHON) tools/sim_config.py \
		--corner tt_res_low:tt:1.8:27:low --corner tt_res_high:tt:1.8:27:high \
		--corner ss_res_low:ss:1.62:85:low --corner ff_res_high:ff:1.98:-20:high \
		--corner ff_hot_low_supply:ff:1.62:85 \
		--bench core_dc --bench core_ac --bench mirror_loop --bench cmfb_loop --bench headroom \
		--out build/crossings/crossings.toml
	signoff sim build/crossings/crossings.toml core_dc core_ac mirror_loop cmfb_loop headroom \
		-j $(JOBS) --corner tt_res_low,tt_res_high,ss_res_low,ff_res_high,ff_hot_low_supply \
		| tee runs/crossings.log

# offset with mismatch in one block alone, same seeds as the offset row
offset-split:
	@mkdir -p build/split runs
	@for keep in mult_core filter; do \
		$(PYTHON) tools/split_mismatch.py --keep $$keep --out build/split/$$keep || exit 1; \
		printf '%s\n' 'include = "signoff/onadem.limits.toml"' "name = \"split_$$keep\"" '[library]' \
			'cells = ["sumnet", "mult_core", "filter", "bias"]' \
			"schematic = \"build/split/$$keep/{cell}.spice\"" 'bench = "offset"' \
			'reason = "mismatch in one block alone"' '[[bench]]' 'name = "offset"' \
			'deck = "benches/offset.sp"' 'post = "python3 tools/figures.py offset"' \
			> build/split/$$keep.toml; \
		signoff sim build/split/$$keep.toml offset --corner tt -j $(JOBS) | tee runs/offset_$$keep.log; \
	done

clean:
	rm -rf build
