PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/larkpll.toml
export MPLCONFIGDIR ?= /tmp/larkpll-matplotlib

.PHONY: all deps tables test loop plots swaps signoff sim-% clean

all: loop

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

tables:
	$(PYTHON) tables/make_tables.py

test:
	$(PYTHON) -m pytest -q tests

# TYPICAL LOOP AND ITS PLOTS
loop:
	$(SIGNOFF) sim $(CONFIG) osc --corner tt
	$(PYTHON) -m pll.plots --tuning build/signoff/larkpll.sim.osc/spec/osc/tt/osc_table.csv --out doc/plots
	$(PYTHON) -m pll.loopbench --folder build/loop
	$(PYTHON) -m pll.plots --loop build/loop --out doc/plots

# BEHAVIOURAL STAND-INS SWAPPED FOR TRANSISTORS ONE GROUP AT A TIME
swaps:
	$(PYTHON) -m pll.swaps --folder build/swaps

signoff:
	$(SIGNOFF) run $(CONFIG)

sim-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner tt

clean:
	rm -rf build
