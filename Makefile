PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/larkpll.toml
export MPLCONFIGDIR ?= /tmp/larkpll-matplotlib

.PHONY: all deps tables test typical settle loop-step plots swaps logic budget signoff sim-% calibration-seeds clean

all: typical

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

tables:
	$(PYTHON) tables/make_tables.py

test:
	$(PYTHON) -m pytest -q tests

# CALIBRATION AND LOCK IN THE MODEL, RUN 1 AND THE PLOTS AT TYPICAL
typical:
	mkdir -p build/typical
	$(PYTHON) -m pll.model --corner tt --folder build/typical/model > build/typical/model.out
	@echo "typical: calibration and lock in the model done, figures in build/typical/model.out"
	$(PYTHON) -m pll.loopbench --run1 --corner tt --folder build/typical/loop > build/typical/loop.out
	@echo "typical: oscillator fit and run 1 done, figures in build/typical/loop.out"
	$(PYTHON) -m pll.plots --tuning build/typical/loop/tuning_fit.csv --tuning-title "Fitted tuning curves, tt" \
	  --loop build/typical/loop --loop-title "300 ps phase step, run 1, tt" --out build/typical/plots
	@echo "typical: tuning curves and lock transient in build/typical/plots"

# WHOLE TRANSISTOR SETTLING AT TYPICAL AND ITS PLOTS
settle:
	$(SIGNOFF) sim $(CONFIG) osc --corner tt
	$(PYTHON) -m pll.plots --tuning build/signoff/larkpll.sim.osc/spec/osc/tt/osc_table.csv --out doc/plots
	$(PYTHON) -m pll.loopbench --whole --folder build/loop
	$(PYTHON) -m pll.plots --loop build/loop --out doc/plots

# RUN 1 AT HALF ITS TIME STEP AND WITHOUT ITS EARLY-STOP CHECKS, AT TYPICAL
RUN1_STEP_PS ?= 12.5

loop-step:
	$(PYTHON) -m pll.loopbench --step-check --step-ps $(RUN1_STEP_PS) --corner tt --folder build/loop-step-$(RUN1_STEP_PS)

# CALIBRATION DETECTOR OVER THE TEN MISMATCH SEEDS, OUTSIDE CI
# About 15 CPU minutes a seed and corner; SEED_CORNERS picks the corners.
SEED_CORNERS ?= tt,ss_lv_hot,ff_hv_cold
JOBS ?= 8

calibration-seeds:
	$(SIGNOFF) sim $(CONFIG) calibration --corner $(SEED_CORNERS) --samples 10 -j $(JOBS) --out build/calibration-seeds

# BEHAVIOURAL STAND-INS SWAPPED FOR TRANSISTORS ONE GROUP AT A TIME
swaps:
	$(PYTHON) -m pll.swaps --folder build/swaps

# CONTROL LOGIC: LINT, TESTBENCH, RESET TEST AND A SYNTHESIS CHECK ON sg13g2_stdcell
LOGIC_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_RTL := rtl/larkpll_sync.sv rtl/larkpll_regs.sv rtl/larkpll_lock.sv rtl/larkpll_seq.sv rtl/larkpll_ctrl.sv

logic:
	$(PYTHON) -m pll.logicbench --folder build/logic/bench
	mkdir -p build/logic/synth
	TMPDIR=/tmp yosys -q -l build/logic/synth/yosys.log -p "read_liberty -lib $(LOGIC_LIB); \
	  read_slang $(LOGIC_RTL) --top larkpll_ctrl; synth -top larkpll_ctrl -flatten; \
	  dfflegalize -cell \$$_DFF_PN0_ 01; dfflibmap -liberty $(LOGIC_LIB); abc -liberty $(LOGIC_LIB); \
	  opt_clean; check -assert; stat -liberty $(LOGIC_LIB)"

# JITTER BUDGET AT TYPICAL AND ITS PHASE NOISE PLOT
budget:
	mkdir -p build/budget
	$(PYTHON) -m pll.budget --out build/budget > build/budget/budget.out
	@echo "budget: figures in build/budget/budget.out"
	$(PYTHON) -m pll.plots --spectra build/budget/budget_spectra.csv --out doc/plots

signoff:
	$(SIGNOFF) run $(CONFIG)

sim-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner tt

clean:
	rm -rf build
