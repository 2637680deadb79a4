# jalon-clamp benches, sweeps and checks

CONFIG  := signoff/jalon_clamp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
BENCHES := hbm hbm_fast pulse stability ramp ramp200 release hold idd leak
CORNERS := tt weak_cold weak_hot strong_cold strong_hot

.PHONY: tools setup test benches corners plots netlist cpu ramp200-standin $(BENCHES)

tools:
	@bash scripts/install_tools.sh

setup: tools $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $(PYTHON)

# one bench at one corner: make hbm CORNER=weak_cold
$(BENCHES): tools
	signoff sim $(CONFIG) $@ --corner $(CORNER)

benches: $(BENCHES)

# every bench at every corner, outside CI
corners:
	for corner in $(CORNERS); do \
	  for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; \
	done

netlist: setup
	$(PYTHON) scripts/gen_array.py > cells/jalon_clamp.sp

plots: setup
	$(PYTHON) scripts/plot_bench.py hbm
	$(PYTHON) scripts/plot_bench.py stability

test: setup
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory ramp200-standin || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

# Stand-in for the stretch row ramp200_current, which `signoff run` leaves unmeasured (see
# signoff/pending). One corner a call, because signoff refuses a list of corners for this row.
# A miss is printed and gates nothing; a corner without a figure fails.
RAMP200_OUT := build/signoff/ramp200_standin
ramp200-standin:
	@mkdir -p $(RAMP200_OUT)
	@echo "ramp200_current stand-in (stretch, at most 1 mA), every corner:"
	@status=0; \
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) ramp200 --corner $$corner --out $(RAMP200_OUT)/$$corner \
	    > $(RAMP200_OUT)/$$corner.log 2>&1; \
	  grep -E "^ramp200 |^row ramp200_current" $(RAMP200_OUT)/$$corner.log; \
	  grep -qE "^ramp200 $$corner: .*iclamp_peak_ma=[0-9]" $(RAMP200_OUT)/$$corner.log || \
	    { echo "ramp200 stand-in: no figure at $$corner"; status=1; }; \
	done; \
	exit $$status

# CPU of each bench's longest run, from the folders the last `make test` left
cpu: setup
	$(PYTHON) scripts/bench_cpu.py
