CONFIG := signoff/aubade_chirp.toml
# every transistor bench of the driver; the model's benches (model_agreement,
# about half an hour a corner) run in make signoff, or by name in BENCHES
BENCHES ?= sparam_high sparam_low idle_high idle_low compression_high compression_low saturation saturation_low \
    saturation_vswr range_settle kick_high kick_low loop_gain imbalance output_band
CONFIGS := $(CONFIG) signoff/driver_stage.toml signoff/output_stage.toml signoff/cb_bypass.toml signoff/cb_bypass_damped.toml signoff/driver_core.toml signoff/output_core.toml
PYTHON_EXE ?= python3
CORNERS := tt,slow_hot,slow_cold,fast_cold
# cores for one signoff sim call; records run side by side get fewer each
JOBS ?= $(shell nproc)
CROSSED := slow_cold_high_supply,fast_hot_low_supply,slow_passives_fast_devices,fast_passives_slow_devices

.PHONY: setup model layout interconnect plots datasheet-plots figures test pytest signoff typical ci-cost clean strip-sweep mismatch-100 avalanche-hot crossed-corners worst-seed mismatch-schematic low-range-fit band-sweep saturation-phases band-edges imbalance-100

setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the core's GDS and the inductance include, from the layout script
layout:
	$(PYTHON_EXE) layout/core.py

# the behavioural stage model
model: build/model/chirp_stage.osdi

build/model/chirp_stage.osdi: model/chirp_stage.va
	mkdir -p build/model
	openvaf $< -o $@

# after a layout change: the drawn strip inductances into the top level
interconnect: layout
	cp build/interconnect.spice circuits/interconnect.spice

plots: layout
	$(PYTHON_EXE) layout/plot.py

# the datasheet's curves, from the last `make signoff` and the band-sweep record
datasheet-plots: plots
	python3 doc/plots.py

# the README's and the datasheet's figure tables from the last make signoff and
# the band records; RUN_NAME names that run, e.g. "the clean-clone CI run of commit abc1234"
figures:
	@test -n "$(RUN_NAME)" || { echo "give RUN_NAME, the words that name the run" >&2; exit 1; }
	python3 doc/figures.py --run-name "$(RUN_NAME)"

# the project's test command
test: setup pytest signoff

pytest: setup
	python3 -m pytest -q tests

signoff: layout model
	@echo "== signoff/pending"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

# the driver's benches at the typical corner in one signoff sim call on JOBS cores
# (BENCHES narrows them); each row gates only where it applies (sweeps/typical.py)
typical: setup layout model
	python3 sweeps/typical.py $(CONFIG) --corner tt -- \
	    signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/typical

# rows and simulation cost of two whole CI runs side by side, from their clones'
# sign-off folders: make ci-cost BEFORE=../clone-a AFTER=../clone-b
ci-cost:
	@test -n "$(BEFORE)" -a -n "$(AFTER)" || { echo "give BEFORE and AFTER, the roots of two CI runs' clones" >&2; exit 1; }
	python3 sweeps/ci_cost.py doc/records/ci_cost.md --before "$(BEFORE)" --after "$(AFTER)"

# recorded runs, too long for CI; each writes doc/records/, failures too
strip-sweep: setup layout model
	JOBS=$(JOBS) sh sweeps/strip_sweep.sh

mismatch-100: setup layout model
	python3 sweeps/record.py doc/records/mismatch_100.md "No-drive supply power over 100 mismatch samples at tt" \
	    -- signoff sim $(CONFIG) idle_high idle_low --corner tt --samples 100 -j $(JOBS) --out build/mismatch_100

avalanche-hot: setup layout model
	python3 sweeps/record.py doc/records/avalanche_hot.md "Long-range compression at 2.625 V and 85 C" \
	    -- signoff sim $(CONFIG) compression_high --corner tt --at vdd=2.625 --at temp=85 --samples 0 -j $(JOBS) --out build/avalanche_hot

crossed-corners: setup layout model
	python3 sweeps/record.py doc/records/crossed_corners.md "Short benches at the crossed corners" \
	    -- signoff sim sweeps/crossed.toml sparam_high sparam_low idle_high idle_low range_settle loop_gain kick_high kick_low \
	    --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/crossed

worst-seed: setup layout model
	python3 sweeps/record.py doc/records/worst_seed.md "Compression at slow_hot on the worst no-drive mismatch sample" \
	    -- signoff sim sweeps/worst_seed.toml compression_high compression_low --corner slow_hot -j $(JOBS) --out build/worst_seed

# the imbalance bench over 100 mismatch samples at tt, on a seed that neither CI nor
# the design work used (7 and 11 were used while choosing the CB devices)
imbalance-100: setup layout model
	python3 sweeps/record.py doc/records/imbalance_100.md "Imbalance between the halves over 100 mismatch samples at tt" \
	    -- signoff sim $(CONFIG) imbalance --corner tt --samples 100 --seed 23 -j $(JOBS) --out build/imbalance_100; \
	status=$$?; \
	python3 -m measure.spread build/imbalance_100/spec/values.csv --count 100 --record doc/records/imbalance_100.md || exit 1; \
	exit $$status

# the mismatch rows on the schematic, where every CE instance keeps its own draw
mismatch-schematic: setup model
	python3 sweeps/record.py doc/records/mismatch_schematic.md "Mismatch rows on the schematic netlist at tt" \
	    -- signoff sim $(CONFIG) sparam_high idle_high idle_low imbalance --corner tt --samples 10 --schematic -j $(JOBS) --out build/mismatch_schematic

# the behavioural model in the short range, fitted and compared with its own transistor run
low-range-fit: setup layout model
	python3 sweeps/record.py doc/records/low_range_fit.md "Short-range model fit and agreement at every corner" \
	    -- signoff sim sweeps/model.toml model_agreement_short --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/low_range_fit

# the model's OP1dB from 57 to 64 GHz in both ranges, fitted at each corner
band-sweep: setup layout model
	python3 sweeps/record.py --note "The points are also in doc/records/band_sweep.csv, written by sweeps/band_csv.py from the same run." \
	    doc/records/band_sweep.md "Model OP1dB from 57 to 64 GHz in both ranges at every corner" \
	    -- signoff sim sweeps/model.toml band_sweep_long band_sweep_short --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/band_sweep
	python3 sweeps/band_csv.py build/band_sweep/spec doc/records/band_sweep.csv

# saturated drive into 3:1 at eight phases at 57, 60 and 64 GHz: collector-base
# peaks, base sag, spurs, base settling
saturation-phases: setup layout model
	python3 sweeps/record.py doc/records/saturation_phases.md "Saturated drive into a 3:1 load at eight phases and three frequencies, fast_cold" \
	    -- signoff sim sweeps/saturation.toml saturation_vswr --corner fast_cold \
	    --at phase=0,45,90,135,180,225,270,315 --at freq=57e9,60e9,64e9 --samples 0 -j $(JOBS) --out build/saturation_phases

# the model against transistor chains at 57 and 64 GHz, long range
band-edges: setup layout model
	python3 sweeps/record.py --note "The points are also in doc/records/band_edges.csv, written by sweeps/band_csv.py from the same run." \
	    doc/records/band_edges.md "Model and transistors at the band edges, long range" \
	    -- signoff sim sweeps/model.toml band_edges_long --corner slow_hot,fast_cold --samples 0 -j $(JOBS) --out build/band_edges
	python3 sweeps/band_csv.py --edges --corners slow_hot,fast_cold build/band_edges/spec doc/records/band_edges.csv

clean:
	rm -rf build .pytest_cache
