# gasket-clock
PYTHON_BOOT ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv layout layout-plot ring-top divider-alone divider-sweep flow loop loop8 duty8 vco vco-wires divider bias floor floor-process floor-long hold logic model compare crossings trim-table fll-table fll-plot tables plot-runs plots test check clean

all: check

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON_BOOT) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Drawn steering divider and ring, from their scripts
layout: venv
	$(PYTHON) layout/steering_divider.py build/gds/steering_divider.gds
	$(PYTHON) layout/ring.py build/gds/ring.gds

# Pictures of the drawn divider and ring
layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/gds/steering_divider.gds -rd png=doc/steering_divider.png
	klayout -zz -r layout/plot.py -rd gds=build/gds/ring.gds -rd png=doc/ring.png -rd width=480

# The drawn ring's fastest band at the slow corner
ring-top: layout
	signoff sim signoff/ring.toml ring_top --corner ss

# The drawn divider alone, extracted
divider-alone: layout
	signoff sim signoff/steering_divider.toml divider_alone --corner tt

# Highest working frequency of the drawn divider and of its schematic at ss, outside CI
SWEEP_RUNS := build/divider-sweep
divider-sweep: layout
	for view in extracted schematic; do \
		option=$$( [ $$view = schematic ] && echo --schematic ); \
		signoff sim signoff/steering_divider.toml divider_alone --corner ss $$option --out $(SWEEP_RUNS)/$$view || exit 1; \
		run=$(SWEEP_RUNS)/$$view/spec/divider_alone/ss; \
		SIGNOFF_HEADER=$$run/header.spice SIGNOFF_NETLIST=$$run/cells.spice SIGNOFF_DIR=$(SWEEP_RUNS)/$$view/sweep \
		SIGNOFF_CORNER=ss SIGNOFF_VDD=1.71 $(PYTHON) benches/divider.py --alone --sweep || exit 1; \
	done

# Stock OpenROAD flow of the logic on sky130hd
flow: venv
	signoff sim signoff/pll.toml flow --corner tt

# Closed loop on transistors at the typical corner
loop: venv layout
	signoff sim signoff/pll.toml loop --corner tt

# The same loop in the 0.8 GHz mode
loop8: venv layout
	signoff sim signoff/pll.toml loop8 --corner tt

# Output duty cycle with the ring at 0.8 GHz, nominal devices at the typical corner
duty8: venv layout
	signoff sim signoff/pll.toml duty8 --corner tt --samples 0

vco: venv layout
	signoff sim signoff/pll.toml vco --corner tt

# The extracted ring at the slow corner with its substrate capacitance scaled by 1.3 and its bias estimates doubled
vco-wires: venv layout
	signoff sim signoff/pll.toml vco_wires --corner ss

divider: venv layout
	signoff sim signoff/pll.toml divider --corner tt

# Bias start-up at the crossings of temperature and supply
bias: venv layout
	signoff sim signoff/pll.toml bias --corner tt

# Ring frequency from the search's floor state to the settled floor, over temperature and supply
floor: venv layout
	signoff sim signoff/pll.toml floor --corner tt

# The same at the skewed processes, outside CI
floor-process: venv layout
	for corner in sf fs; do \
		signoff sim crossings/floor.toml floor --corner $$corner --out build/floor-$$corner || exit 1; \
	done

# The settled floor run for three time constants at ff, against the bench's short run, outside CI
floor-long: venv layout
	signoff sim crossings/floor.toml floor_long --corner ff --out build/floor-long

# The loop at ff, 125 C and 1.71 V from the search's floor state for three floor time constants, outside CI
hold: layout
	signoff sim crossings/floor.toml hold --corner ff_hot_low --out build/hold

# Logic bench around the behavioural loop, and the reset test
logic: venv
	signoff sim signoff/pll.toml logic --corner tt

# Block characterisation and the model at the typical corner
model: venv layout
	signoff sim signoff/pll.toml model --corner tt

# The model against the transistor loop on a phase step
compare: venv layout
	signoff sim signoff/pll.toml compare --corner tt

# Block benches and the model at the crossings of the ranges, outside CI
crossings: venv layout
	$(PYTHON) benches/crossings.py

# Pump trim table from model runs at the three corners
TRIM_RUNS := build/trim
trim-table: venv layout
	for corner in tt ss ff; do \
		signoff sim signoff/pll.toml model --corner $$corner --out $(TRIM_RUNS)/model-$$corner || exit 1; \
	done
	$(PYTHON) -m model.trim_table $(TRIM_RUNS)/model-*/spec/model/*/params.json --output rtl/pump_trim.svh

# Fallback packet table from model runs at the three corners
FLL_RUNS := build/fll
fll-table: venv layout
	for corner in tt ss ff; do \
		signoff sim signoff/pll.toml model --corner $$corner --out $(FLL_RUNS)/model-$$corner || exit 1; \
	done
	$(PYTHON) -m model.fll_table $(FLL_RUNS)/model-*/spec/model/*/params.json --output rtl/fll_table.svh

# Frequency error in the fallback from those runs' parameters
fll-plot: venv
	$(PYTHON) benches/plot_fll.py -o doc/fll_error.png --folder $(FLL_RUNS)/plot \
		$(FLL_RUNS)/model-tt/spec/model/tt/params.json $(FLL_RUNS)/model-ss/spec/model/ss/params.json \
		$(FLL_RUNS)/model-ff/spec/model/ff/params.json

# Sizing tables at the typical corner
tables: venv
	$(PYTHON) benches/char/gmid.py

# Runs behind the plots
PLOT_RUNS := build/plots
plot-runs: venv layout
	signoff sim signoff/pll.toml loop --corner tt --out $(PLOT_RUNS)/loop-tt
	for corner in tt ss ff; do \
		signoff sim signoff/pll.toml vco --corner $$corner --out $(PLOT_RUNS)/vco-$$corner || exit 1; \
	done
	signoff sim signoff/pll.toml model --corner tt --out $(PLOT_RUNS)/model-tt

# Lock transient, tuning curves and phase noise from those runs
plots: venv
	$(PYTHON) benches/plot_lock.py $(PLOT_RUNS)/loop-tt/spec/loop/tt doc/lock_transient.png
	$(PYTHON) benches/plot_tuning.py -o doc/tuning_curves.png $(PLOT_RUNS)/vco-tt $(PLOT_RUNS)/vco-ss $(PLOT_RUNS)/vco-ff
	$(PYTHON) benches/plot_noise.py $(PLOT_RUNS)/model-tt/spec/model/tt doc/phase_noise.png

test: venv
	$(PYTHON) -m pytest -q

# Every configuration, against the release bars once no sign-off item stands open
RELEASE = $(if $(shell grep -E '^[^\#[:space:]]+:' signoff/pending),,--release)
# The configurations run side by side, so the smaller one fills the cores that the
# larger one's last runs leave idle; each log is printed once both have ended, a failed one last.
check: test layout
	@mkdir -p build/check && rm -f build/check/*.status
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $(RELEASE) $$config > build/check/$$name.log 2>&1; \
		  echo $$? > build/check/$$name.status ) & \
	done; wait
	@status=0; for failed in no yes; do \
		for config in $(CONFIGS); do \
			name=$$(basename $$config .toml); \
			code=$$(cat build/check/$$name.status 2>/dev/null || echo missing); \
			[ "$$code" = 0 ] && this=no || this=yes; \
			[ $$this = $$failed ] || continue; \
			[ $$this = no ] || status=1; \
			echo "signoff run $(RELEASE) $$config"; \
			cat build/check/$$name.log; \
		done; \
	done; exit $$status

clean:
	rm -rf build
