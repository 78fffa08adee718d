# IWAKE build and checks

PYTHON ?= python3
# KLayout's Python, with the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETUP := build/setup.done

.PHONY: sim test pytest signoff devices ramp sweep crossings layout picture curves datasheet clean

# install Python packages once
$(SETUP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# pump core layout
layout: build/layout/iwake_pump.gds

build/layout/iwake_pump.gds: layout/iwake_pump.py
	@mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/iwake_pump.py --out $@

# picture of the drawn core for the design notes
picture: layout
	$(KLAYOUT_PYTHON) layout/plot.py

# start-up bench at the typical corner
# The rows' verdicts belong to make test, so this target fails only when the bench
# prints no figures for its main point.
sim: $(SETUP) layout
	signoff sim signoff/iwake.toml startup --corner tt --at vdd=0.35 --at iload=1e-6 | tee build/sim.log
	grep -q '^startup tt iload=1e-06 vdd=0.35: vout_v=' build/sim.log

# unit tests, then every sign-off configuration, then the open items
test: $(SETUP) layout
	$(PYTHON) -m pytest -v tests
	$(PYTHON) doc/results.py --stamp
	@status=0; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

pytest: $(SETUP) layout
	$(PYTHON) -m pytest -v tests

# device currents per micron at the three corners
devices: $(SETUP)
	for corner in tt ss_cold ff_hot; do signoff sim signoff/iwake.toml devices --corner $$corner; done

# READY on VOUT ramps at 1, 2.5 and 5 times the typical restart slope, outside CI
ramp: $(SETUP)
	for corner in tt ss_cold ff_hot; do signoff sim benches/sweep/ready_ramp.toml ramp -j 3 --out build/ramp/$$corner --corner $$corner --at slope=0.714,1.785,3.57 || exit 1; done

# pump sizing sweep at ss_cold, outside CI
sweep: $(SETUP)
	$(PYTHON) benches/sweep/sweep.py

# each block's shortest bench at the crossing corners, outside CI
crossings: $(SETUP) layout
	$(PYTHON) benches/crossings/crossings.py

clean:
	rm -rf build

# datasheet curves from the model bench's run folders
curves: $(SETUP)
	$(PYTHON) model/curves.py

# datasheet curves and results table, from the last make test's sign-off runs
datasheet: curves
	$(PYTHON) doc/results.py
