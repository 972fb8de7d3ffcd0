CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
RES ?= typical
JOBS ?= $(shell nproc)

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# A failing run must not hide behind tee.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# Every run takes the blocks of signoff/onadem.toml, drawn ones by their layout key, or of
# signoff/schematic.toml for the benches that read device internals.
SIM_CONFIG := $(PYTHON) tools/sim_config.py

.PHONY: sim model-check test unit schematic layout layout-plot signoff extract crossings offset-split linearity-resistor-loads k-ibias datasheet sweep-linearity thd clean

# WHOLE CHANNEL AT ONE POINT
sim: layout
	@mkdir -p build/sim
	$(SIM_CONFIG) --corner sim:$(CORNER):$(VDD):$(TEMP):$(RES) --bench demod --out build/sim/sim.toml
	signoff sim build/sim/sim.toml demod --corner sim

# MODEL AGAINST TRANSISTORS AT ONE POINT
model-check: layout
	@mkdir -p build/model_check
	$(SIM_CONFIG) --corner model:$(CORNER):$(VDD):$(TEMP):$(RES) --bench model_check \
		--out build/model_check/model_check.toml
	signoff sim build/model_check/model_check.toml model_check --corner model
	@cat build/signoff/model_check.sim.model_check/spec/model_check/model/model_check.md

# OWN TESTS, THEN SIGN-OFF
test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# blocks of signoff/schematic.toml, with the loops' route resistors and the wiring of the drawn
# core's extraction as wire loads
schematic: layout
	signoff extract signoff/mult_core.toml mult_core
	$(PYTHON) tools/loop_route.py --source circuits --out build/schematic --extracted build/extracted/mult_core.spice

# DRAWN BLOCKS
# KLayout's Python draws them; the GDS stays under build/
DRAWN := mult_core sumnet bias filter

layout:
	@mkdir -p build/gds
	@for cell in $(DRAWN); do \
		echo "$(PYTHON_EXE) layout/$$cell.py"; \
		$(PYTHON_EXE) layout/$$cell.py || exit 1; \
	done

# bias is twice as wide as it is high, the filter a little taller than wide, and so are their pictures
layout-plot: layout
	$(PYTHON_EXE) layout/render.py build/gds/mult_core.gds doc/mult_core_layout.png
	$(PYTHON_EXE) layout/render.py build/gds/sumnet.gds doc/sumnet_layout.png
	$(PYTHON_EXE) layout/render.py build/gds/bias.gds doc/bias_layout.png --width 1000 --height 500
	$(PYTHON_EXE) layout/render.py build/gds/filter.gds doc/filter_layout.png --width 660 --height 800

signoff: schematic layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# RUNS OUTSIDE CI, RESULTS KEPT IN runs/
CROSSINGS := tt_res_low:tt:1.8:27:low tt_res_high:tt:1.8:27:high ss_res_low:ss:1.62:85:low \
	ff_res_high:ff:1.98:-20:high ff_hot_low_supply:ff:1.62:85

# Locked corners off 27 C, and the hot low-resistor crossing, with the filter's res_xhigh_po lengths
# scaled by 1 + tc (T - 27). The scale reaches only the filter's schematic, so these runs take the
# filter from it and the other blocks from their extractions.
TEMPERATURE_CORNERS := ss_cold_tc:ss:1.62:-20:high ss_hot_tc:ss:1.62:85:high ff_cold_tc:ff:1.98:-20:low \
	ss_res_low_tc:ss:1.62:85:low

crossings: layout schematic
	@mkdir -p build/crossings runs
	$(SIM_CONFIG) $(CROSSINGS:%=--corner %) --bench core_dc --bench core_ac --bench cmfb_loop \
		--out build/crossings/crossings.toml
	$(SIM_CONFIG) --config signoff/schematic.toml $(CROSSINGS:%=--corner %) \
		--bench mirror_loop --bench servo_loop --bench headroom --out build/crossings/crossings_schematic.toml
	$(SIM_CONFIG) --filter-tc $(TEMPERATURE_CORNERS:%=--corner %) --bench demod --bench cmfb_loop \
		--out build/crossings/crossings_tc.toml
	$(SIM_CONFIG) --config signoff/schematic.toml --filter-tc $(TEMPERATURE_CORNERS:%=--corner %) \
		--bench headroom --out build/crossings/crossings_tc_schematic.toml
	{ signoff sim build/crossings/crossings.toml core_dc core_ac cmfb_loop -j $(JOBS) && \
	  signoff sim build/crossings/crossings_schematic.toml mirror_loop servo_loop headroom -j $(JOBS) && \
	  signoff sim build/crossings/crossings_tc.toml demod cmfb_loop -j $(JOBS) && \
	  signoff sim build/crossings/crossings_tc_schematic.toml headroom -j $(JOBS); } | tee runs/crossings.log

# Extracted core against the schematic copy with its extracted wire loads, the extracted filter
# against its schematic (f0, Q, -3 dB), the wiring capacitance that each drawing puts on its
# sensitive nets, with the difference within each pair of the filter, and the filter's resistor
# lengths with their segments joined.
EXTRACT_CORNERS := tt:tt:1.8:27 ss_hot:ss:1.62:85:high ss_res_low:ss:1.62:85:low
CORE_NETS := gpa gna gpb gnb xa xb ga gb s op on
SUMNET_NETS := xp xn yp yn sp sn dp dn
BIAS_NETS := ibias ibc ibf ref
FILTER_NETS := inp inn midp midn outp outn sense1p sense1n sense2p sense2n
FILTER_PAIRS := --pair inp inn --pair midp midn --pair outp outn --pair sense1p sense1n --pair sense2p sense2n

extract: layout schematic
	@mkdir -p build/extract runs
	signoff extract signoff/mult_core.toml mult_core
	signoff extract signoff/sumnet.toml sumnet
	signoff extract signoff/bias.toml bias
	signoff extract signoff/filter.toml filter
	sed 's|^layout = "build/gds/{cell}.gds"$$|layout = ""|' signoff/filter.toml > build/extract/filter_schematic.toml
	grep -q '^layout = ""$$' build/extract/filter_schematic.toml
	$(SIM_CONFIG) $(EXTRACT_CORNERS:%=--corner %) --bench core_dc --bench core_ac \
		--out build/extract/core_extracted.toml
	$(SIM_CONFIG) --schematic 'build/schematic/{cell}.spice' $(EXTRACT_CORNERS:%=--corner %) \
		--bench core_dc --bench core_ac --out build/extract/core_schematic.toml
	{ echo "wiring capacitance of build/extracted/mult_core.spice (fF)" && \
	  $(PYTHON) tools/net_caps.py build/extracted/mult_core.spice $(CORE_NETS) && \
	  echo "wiring capacitance of build/extracted/sumnet.spice (fF)" && \
	  $(PYTHON) tools/net_caps.py build/extracted/sumnet.spice $(SUMNET_NETS) && \
	  echo "wiring capacitance of build/extracted/bias.spice (fF)" && \
	  $(PYTHON) tools/net_caps.py build/extracted/bias.spice $(BIAS_NETS) && \
	  echo "wiring capacitance of build/extracted/filter.spice (fF)" && \
	  $(PYTHON) tools/net_caps.py build/extracted/filter.spice $(FILTER_NETS) $(FILTER_PAIRS) && \
	  echo "resistor lengths of build/extracted/filter.spice against circuits/filter.spice (um)" && \
	  $(PYTHON) tools/resistor_lengths.py build/extracted/filter.spice circuits/filter.spice filter && \
	  signoff sim build/extract/core_extracted.toml core_dc core_ac -j $(JOBS) && \
	  signoff sim build/extract/core_schematic.toml core_dc core_ac -j $(JOBS) && \
	  echo "filter alone, extracted and then schematic, at the corners of signoff/filter.toml" && \
	  signoff sim signoff/filter.toml filter_ac -j $(JOBS) && \
	  signoff sim build/extract/filter_schematic.toml filter_ac -j $(JOBS); } | tee runs/extract.log

# offset with mismatch in one block alone, same seeds as the offset row
offset-split:
	@mkdir -p build/split runs
	@for keep in mult_core filter; do \
		echo "offset-split: every block from its schematic, with mismatch in $$keep alone"; \
		$(PYTHON) tools/split_mismatch.py --keep $$keep --out build/split/$$keep || exit 1; \
		printf '%s\n' 'include = "signoff/onadem.limits.toml"' "name = \"split_$$keep\"" '[library]' \
			'cells = ["sumnet", "mult_core", "filter", "bias"]' \
			"schematic = \"build/split/$$keep/{cell}.spice\"" 'bench = "offset"' \
			'reason = "mismatch in one block alone"' '[[bench]]' 'name = "offset"' \
			'deck = "benches/offset.sp"' 'post = "python3 tools/figures.py offset"' \
			> build/split/$$keep.toml; \
		signoff sim build/split/$$keep.toml offset --corner tt -j $(JOBS) | tee runs/offset_$$keep.log; \
	done

# Linearity grid with res_high_po loads in place of the triode pair, against the same grid with
# the triode pair, both on the schematic. Each corner's resistor length gives the incremental
# resistance of a triode load at zero input (1/gds of xmtp from an operating point, 78.0, 65.7,
# 94.6 and 65.3 kOhm at tt, ss_cold, ss_hot and ff_cold), scaled from a 0.35 um x 80 um
# res_high_po run at the same corner (80.6, 86.9, 91.7 and 69.6 kOhm).
CIRCUITS ?= circuits
LOAD_CORNERS := tt:tt:1.8:27:typical:triode_load_length=77.5 \
	ss_cold:ss:1.62:-20:high:triode_load_length=60.5 \
	ss_hot:ss:1.62:85:high:triode_load_length=82.6 \
	ff_cold:ff:1.98:-20:low:triode_load_length=75.1

linearity-resistor-loads:
	@mkdir -p build/resistor_loads runs
	$(PYTHON) tools/resistor_loads.py --length 77.5 --source $(CIRCUITS) --out build/resistor_loads/circuits
	$(SIM_CONFIG) --schematic '$(CIRCUITS)/{cell}.spice' $(LOAD_CORNERS:%=--corner %) --bench core_dc \
		--out build/resistor_loads/triode_loads.toml
	$(SIM_CONFIG) --schematic 'build/resistor_loads/circuits/{cell}.spice' $(LOAD_CORNERS:%=--corner %) \
		--bench core_dc --out build/resistor_loads/resistor_loads.toml
	{ signoff sim build/resistor_loads/triode_loads.toml core_dc -j $(JOBS) && \
	  signoff sim build/resistor_loads/resistor_loads.toml core_dc -j $(JOBS); } | tee runs/linearity_resistor_loads.log

# k against the bias current, core_dc at tt with ibias 10 % below and above 1 uA. The bench's
# ibias line becomes a corner parameter in a copy under build/, and its includes follow the copy.
K_IBIAS_CORNERS := ibias_0u9:tt:1.8:27:ibias_ua=0.9 ibias_1u0:tt:1.8:27:ibias_ua=1.0 \
	ibias_1u1:tt:1.8:27:ibias_ua=1.1

k-ibias: layout
	@mkdir -p build/k_ibias runs
	sed -e 's|^\.include bridge\.spice$$|.include ../../benches/bridge.spice|' \
		-e 's|^\.include \.\./circuits/|.include ../../circuits/|' \
		-e 's|^ibias vdd ibias dc 1u$$|ibias vdd ibias dc {ibias_ua*1e-6}|' benches/core_dc.sp > build/k_ibias/core_dc.sp
	grep -q 'ibias_ua' build/k_ibias/core_dc.sp
	$(SIM_CONFIG) $(K_IBIAS_CORNERS:%=--corner %) --bench core_dc --out build/k_ibias/k_ibias.toml
	sed -i 's|^deck = "benches/core_dc.sp"$$|deck = "build/k_ibias/core_dc.sp"|' build/k_ibias/k_ibias.toml
	grep -q 'build/k_ibias/core_dc.sp' build/k_ibias/k_ibias.toml
	signoff sim build/k_ibias/k_ibias.toml core_dc -j $(JOBS) | tee runs/k_ibias.log

# DATASHEET
# Tables come from the last signoff run and runs/, the curves from one run at tt of the benches
# below (about 1 minute on three cores) and the noise curve from signoff/schematic.toml, where the
# noise bench runs. Plotting needs matplotlib, which lives in its own venv.
DATASHEET_BENCHES := core_dc core_ac demod datasheet_filter datasheet_power
empty :=
space := $(empty) $(empty)
DATASHEET_RUN := build/signoff/datasheet.sim.$(subst $(space),+,$(DATASHEET_BENCHES))/spec
NOISE_RUN := build/signoff/schematic.sim.noise/spec
VENV := build/venv

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q matplotlib numpy

datasheet: layout schematic $(VENV)/bin/python
	@mkdir -p build/datasheet
	{ cat signoff/onadem.toml && printf '%s\n' '' '[[bench]]' 'name = "datasheet_filter"' \
		'deck = "benches/datasheet_filter.sp"' '' '[[bench]]' 'name = "datasheet_power"' \
		'deck = "benches/datasheet_power.sp"'; } > build/datasheet/datasheet.toml
	signoff sim build/datasheet/datasheet.toml $(DATASHEET_BENCHES) --corner tt -j 3
	@# noise_10hz is open (signoff/pending), so this run exits 1 at tt, and the post script's record is
	@# what the curve needs
	signoff sim signoff/schematic.toml noise --corner tt || grep -q '^density_10hz_uv_rthz = ' $(NOISE_RUN)/noise/tt/post.log
	$(VENV)/bin/python tools/datasheet_plots.py --curves $(DATASHEET_RUN) --noise $(NOISE_RUN)
	$(PYTHON) tools/datasheet.py --curves $(DATASHEET_RUN) --noise $(NOISE_RUN)

# LONG RECORDS ON THE MODEL
# records_fit fits the model to the block runs at each corner, as model_check does, and the model then
# runs in Icarus on its own. core_dc and core_thd run beside it on the transistors as check points.
# sweep-linearity takes about 2 minutes on three cores and thd about 30 seconds.
RECORDS := build/records
RECORD_CORNERS := tt:tt:1.8:27 ss_cold:ss:1.62:-20:high ss_hot:ss:1.62:85:high ff_cold:ff:1.98:-20:low

$(RECORDS)/onadem_records.toml: signoff/onadem.toml
	@mkdir -p $(RECORDS)
	{ cat signoff/onadem.toml && printf '%s\n' '' '[[bench]]' 'name = "records_fit"' \
		'command = "python3 tools/records.py fit"' 'cell = ["sumnet", "mult_core", "filter", "bias"]'; } > $@

sweep-linearity: $(RECORDS)/onadem_records.toml layout $(VENV)/bin/python
	$(SIM_CONFIG) --config $< $(RECORD_CORNERS:%=--corner %) --bench core_dc --bench records_fit \
		--out $(RECORDS)/records_linearity.toml
	signoff sim $(RECORDS)/records_linearity.toml core_dc records_fit -j 3
	$(PYTHON) tools/records.py linearity --run build/signoff/records_linearity.sim.core_dc+records_fit/spec \
		--csv runs/sweep_linearity.csv
	$(VENV)/bin/python tools/records_plots.py linearity runs/sweep_linearity.csv doc/sweep_linearity.png

thd: $(RECORDS)/onadem_records.toml layout $(VENV)/bin/python
	$(SIM_CONFIG) --config $< --corner tt:tt:1.8:27 --bench core_thd --bench records_fit \
		--out $(RECORDS)/records_thd.toml
	signoff sim $(RECORDS)/records_thd.toml core_thd records_fit -j 3
	$(PYTHON) tools/records.py thd --run build/signoff/records_thd.sim.core_thd+records_fit/spec --csv runs/thd.csv
	$(VENV)/bin/python tools/records_plots.py thd runs/thd.csv doc/thd.png

clean:
	rm -rf build
