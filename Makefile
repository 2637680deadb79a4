# jalon-clamp benches, sweeps and checks

CONFIG  := signoff/jalon_clamp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
VENV    := build/venv
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LEAVES  := $(basename $(notdir $(filter-out layout/kit.py,$(wildcard layout/*.py))))
PYTHON  := $(VENV)/bin/python
BENCHES := hbm hbm_levels hbm_fast pulse stability ramp ramp200 release hold loop overshoot timer idd leak tlp model
CORNERS := tt weak_cold weak_hot strong_cold strong_hot

.PHONY: tools setup test layout rules pictures benches corners crossings plots tlp_plot model_temps model_levels model_seeds model_sweeps netlist cpu datasheet $(BENCHES)

tools:
	@bash scripts/install_tools.sh

setup: tools $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $(PYTHON)

# one bench at one corner: make hbm CORNER=weak_cold
$(BENCHES): tools layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

benches: $(BENCHES)

# every bench at every corner, outside CI
corners:
	for corner in $(CORNERS); do \
	  for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; \
	done

# each drawn leaf to build/gds/LEAF.gds, one script a leaf
layout:
	@mkdir -p build/gds
	@for leaf in $(LEAVES); do \
	  echo "layout $$leaf"; \
	  $(KLAYOUT_PYTHON) layout/$$leaf.py build/gds/$$leaf.gds || exit 1; \
	done

# each block's bench once at the crossings of the ranges, outside CI; misses are recorded too
# The loop bench runs without seeds: at one seed of ss_wcs_cold its run was stopped after 9.5 minutes
# without a result.
CROSSINGS := ss_wcs_cold ff_bcs_hot sf_wcs_hot fs_wcs_hot ff_hot_low ss_cold_high
CROSSING_BENCHES := timer hold stability hbm hbm_levels pulse ramp ramp200 release overshoot idd leak
crossings: tools layout
	@rm -rf build/crossings; mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 2 -j 4 \
	    --out build/crossings/$$corner/seeded > build/crossings/$$corner.seeded.log 2>&1; \
	  signoff sim crossings/crossings.toml loop --corner $$corner \
	    --out build/crossings/$$corner/nominal > build/crossings/$$corner.nominal.log 2>&1; \
	  tail -n 1 build/crossings/$$corner.seeded.log build/crossings/$$corner.nominal.log; \
	done
	python3 scripts/crossings_table.py build/crossings > doc/crossings.rst

# our own rules (LU.b, wide-line spacing, TM2.bR) on every drawn GDS and on the array's bus
rules: layout
	python3 scripts/gen_array.py --bus-gds build/gds/array_bus.gds
	$(KLAYOUT_PYTHON) scripts/layout_rules.py build/gds/*.gds

# pictures of the drawn leaves for the notes
pictures: layout
	@for leaf in $(LEAVES); do \
	  $(KLAYOUT_PYTHON) scripts/plot_leaf.py build/gds/$$leaf.gds doc/img/$$leaf.png || exit 1; \
	done

# TLP I-V at tt and weak_hot
# A missed row makes `signoff sim` exit 1 but still leaves the waveform, so its status is not
# used. signoff empties each folder first and the deck writes the waveform only for a run that
# reached its end, so the plot fails on a failed run.
TLP_CORNERS := tt weak_hot
tlp_plot: setup layout
	@for corner in $(TLP_CORNERS); do \
	  signoff sim $(CONFIG) tlp --corner $$corner --out build/signoff/tlp_$$corner || true; \
	done
	$(PYTHON) scripts/plot_tlp.py $(foreach corner,$(TLP_CORNERS),build/signoff/tlp_$(corner)/spec/tlp/$(corner))

# model sweeps outside CI, recorded in doc/model_sweeps.rst with the plots in doc/img
# A missed row makes `signoff sim` exit 1 but still leaves its figures, so its status is not
# used; the script fails on any figure that a run did not leave.
MODEL_TEMPS := -40,0,27,85,125
SWEEPS := build/sweeps
SWEEP_JOBS ?= 2
model_temps: setup layout
	@mkdir -p $(SWEEPS); git rev-parse --short HEAD > $(SWEEPS)/model_temps.commit
	signoff sim $(CONFIG) model --corner tt --at temp=$(MODEL_TEMPS) --samples 0 -j $(SWEEP_JOBS) --out $(SWEEPS)/model_temps || true

model_levels: setup layout
	@mkdir -p $(SWEEPS); git rev-parse --short HEAD > $(SWEEPS)/model_levels.commit
	signoff sim $(CONFIG) hbm_levels --corner tt --samples 0 --out $(SWEEPS)/hbm_levels || true
	signoff sim $(CONFIG) hbm --corner tt --samples 0 --out $(SWEEPS)/hbm || true

model_seeds: setup layout
	@mkdir -p $(SWEEPS); git rev-parse --short HEAD > $(SWEEPS)/model_seeds.commit
	signoff sim $(CONFIG) model --corner tt --samples 4 -j $(SWEEP_JOBS) --out $(SWEEPS)/model_seeds || true

model_sweeps: model_temps model_levels model_seeds
	$(PYTHON) scripts/model_sweeps.py $(SWEEPS) > build/model_sweeps.rst
	mv build/model_sweeps.rst doc/model_sweeps.rst

netlist: setup
	$(PYTHON) scripts/gen_array.py > cells/jalon_clamp.sp

plots: setup
	$(PYTHON) scripts/plot_bench.py hbm
	$(PYTHON) scripts/plot_bench.py stability

test: setup layout
	@status=0; \
	$(MAKE) --no-print-directory rules || status=1; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

# datasheet include and README tables from the folders of the last `make test`
# The run is named by hand, because the tree may have moved on since: make datasheet RUN_COMMIT=526c7b7 RUN_DATE=2026-12-25
RUN_COMMAND ?= bash .ci/run
LEAF_VALUES := $(foreach leaf,rc_timer trigger_stage driver clamp_slice,--leaf signoff/$(leaf).toml=build/signoff/$(leaf)/spec/values.csv)
datasheet:
	@test -n "$(RUN_COMMIT)" -a -n "$(RUN_DATE)" || { echo "usage: make datasheet RUN_COMMIT=HASH RUN_DATE=YYYY-MM-DD"; exit 1; }
	python3 scripts/datasheet_tables.py build/signoff/jalon_clamp/spec/values.csv $(LEAF_VALUES) \
	  --command "$(RUN_COMMAND)" --commit $(RUN_COMMIT) --date $(RUN_DATE)
	python3 scripts/datasheet_tables.py build/signoff/jalon_clamp/spec/values.csv $(LEAF_VALUES) --readme

# CPU of each bench's longest run, from the folders the last `make test` left
cpu: setup
	$(PYTHON) scripts/bench_cpu.py
