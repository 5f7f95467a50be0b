PYTHON := .venv/bin/python
CORNER ?= tt
CONFIG := signoff/ribspur.toml
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_NO_CACHE_DIR := 1

.PHONY: setup layout layout-plot extract test cpu-report loop model vco div div-draws pump pump-floor pump-draws monitor monitor-loop monitor-draws logic signoff clean

setup: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Closed loop on transistors at one corner; writes the lock transient plot.
loop: setup
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py loop --plot docs/plots/lock_transient.png

model: setup
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py model

logic: setup
	$(PYTHON) benches/logic.py

vco: setup
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/vco.py

div: setup
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/div.py

# Thirty mismatch draws on seeds 101 to 130, three runs at once; summary in build/div_draws.
div-draws: setup
	$(PYTHON) benches/div_draws.py --corner $(CORNER)

# The pump bench at one corner (ss unless given), on a mismatch seed of our own when SEED is
# given; writes vctrl's spur parts before and after trim. pump-floor: equal codes, no mismatch,
# default and tightened tolerances.
PUMP_CORNER = $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss)
pump: setup
	$(PYTHON) benches/pump.py --corner $(PUMP_CORNER) $(if $(SEED),--seed $(SEED)) --confirm-all --plot docs/plots/pump_spur.png

pump-floor: setup
	$(PYTHON) benches/pump.py --corner $(PUMP_CORNER) --floor

# The pump's up/dn ratio over thirty mismatch draws on seeds 201 to 230, two runs at once;
# summary in build/pump_draws.
pump-draws: setup
	$(PYTHON) benches/pump_draws.py --corner $(CORNER)

# The monitor deck, +5 and -5 ps on slave phase 2 against phase 1, at one corner.
monitor: setup
	$(PYTHON) benches/monitor.py --corner $(CORNER)

# The monitor in the closed loop with cp4 extracted from its layout, +5 and -5 ps on slave
# phase 2 and one trim LSB, at tt, ss and ff (one corner when CORNER is given).
monitor-loop: setup extract
	$(PYTHON) benches/monitor_loop.py $(if $(filter command line environment,$(origin CORNER)),--corner $(CORNER))

# The monitor deck over thirty mismatch draws on seeds 301 to 330, two runs at once, one
# folder a draw; summary in build/monitor_draws. CORNER is ss here unless it is given.
monitor-draws: setup
	$(PYTHON) benches/monitor_draws.py --corner $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss)

# The drawn charge pump; signoff reads build/gds/cp4.gds. layout-plot redraws its PNG.
layout: setup
	$(PYTHON) layout/cp4.py

layout-plot: setup
	$(PYTHON) layout/cp4.py --png docs/plots/cp4_layout.png

# cp4's netlist extracted from build/gds/cp4.gds by sign-off, build/extracted/cp4.spice
extract: layout
	signoff extract signoff/chargepump.toml cp4

# The monitor's closed-loop runs (tests/test_monitor_loop.py) take most of the suite's time
# and run beside the other tests, in a pytest of their own whose report follows theirs.
test: setup extract
	@mkdir -p build
	$(PYTHON) -m pytest tests/test_monitor_loop.py -q -p no:cacheprovider --basetemp=build/pytest_loop \
		> build/test_monitor_loop.log 2>&1 & loop=$$!; \
	$(PYTHON) -m pytest tests -q -p no:cacheprovider --ignore=tests/test_monitor_loop.py; rest=$$?; \
	wait $$loop; status=$$?; echo "tests/test_monitor_loop.py:"; cat build/test_monitor_loop.log; \
	test $$rest -eq 0 && test $$status -eq 0

# CPU minutes of each bench in a sign-off run folder.
RUN ?= build/signoff/ribspur
cpu-report:
	$(PYTHON) benches/cpu_report.py $(RUN)

signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build .venv
