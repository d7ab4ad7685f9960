# gasket-clock
PYTHON_BOOT ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv loop loop8 vco divider tables plots test check clean

all: check

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON_BOOT) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Closed loop on transistors at the typical corner
loop: venv
	signoff sim signoff/pll.toml loop --corner tt

# The same loop in the 0.8 GHz mode
loop8: venv
	$(PYTHON) benches/loop.py --corner tt --ratio 8

vco: venv
	signoff sim signoff/pll.toml vco --corner tt

divider: venv
	signoff sim signoff/pll.toml divider --corner tt

# Sizing tables at the typical corner
tables: venv
	$(PYTHON) benches/char/gmid.py

# Lock transient plot from the last `make loop`
plots: venv
	$(PYTHON) benches/plot_lock.py build/signoff/pll.sim.loop/spec/loop/tt doc/lock_transient.png

test: venv
	$(PYTHON) -m pytest -q

check: test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
