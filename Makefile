# reuref: main job, tests and sign-off

CONFIG := signoff/reuref.toml
CORNER ?= tt
PYTHON_EXE ?= python3
SETUP := build/setup.done
GDS_FILES := build/gds/reuref_ptat.gds build/gds/reuref_mirror.gds

.PHONY: tails test signoff sim setup gds contributors crossed clean

# whole circuit at one corner, trimmed, prints the four tails
tails: $(GDS_FILES)
	signoff sim $(CONFIG) tails --corner $(CORNER) --out build/tails

test: $(SETUP)
	python3 -m pytest -q tests

signoff: $(GDS_FILES)
	signoff run $(CONFIG)

# one bench while working, e.g. make sim BENCH=loop CORNER=ss_cold
sim: $(GDS_FILES)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim-$(BENCH)

# Tools and Python packages, once a machine. Every target that runs a tool depends on this step,
# so the main job and the tests work on a fresh clone. apt-get needs root, as in CI.
SIMULATORS := ngspice signoff iverilog vvp openroad yosys

$(SETUP): requirements.txt
	@command -v iverilog >/dev/null || { apt-get update -qq && apt-get install -y -qq iverilog; }
	@python3 -m pip --version >/dev/null 2>&1 || { apt-get update -qq && apt-get install -y -qq python3-pip; }
	@for tool in $(SIMULATORS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@[ -f "$${FLOW_HOME:-}/Makefile" ] || { echo "missing tool: OpenROAD-flow-scripts (FLOW_HOME)" >&2; exit 1; }
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@mkdir -p $(@D) && touch $@

setup: $(SETUP)

# layouts from their script, which every simulation of the drawn cells needs
$(GDS_FILES) &: layout/reuref_layout.py $(SETUP)
	$(PYTHON_EXE) layout/reuref_layout.py

gds: $(GDS_FILES)

# trim-search logic: bench and reset test in Icarus, then the stock OpenROAD flow (about 2 minutes)
.PHONY: logic flow

logic: $(GDS_FILES)
	signoff sim $(CONFIG) logic --corner tt --out build/sim-logic

flow: $(GDS_FILES)
	signoff sim $(CONFIG) flow --corner tt --out build/sim-flow

# datasheet curves into doc/img and its table into doc/datasheet_table.rst, from the last sign-off run
.PHONY: datasheet
DATASHEET_RUNS ?= build/signoff/reuref

datasheet: $(SETUP)
	python3 doc/datasheet.py $(DATASHEET_RUNS)

# pictures of the layouts into doc/img
.PHONY: layout-png

layout-png: $(GDS_FILES)
	$(PYTHON_EXE) layout/layout_png.py

# mismatch contributors of the untrimmed tail at tt, written to doc/mismatch_contributors.csv
contributors: $(GDS_FILES)
	python3 benches/contributors.py config build/contributors/contributors.toml
	signoff validate build/contributors/contributors.toml
	signoff sim build/contributors/contributors.toml untrimmed --corner tt --samples 30 -j 4 --out build/contributors-untrimmed
	python3 benches/contributors.py table --samples build/contributors-untrimmed/spec/values.csv

# each bench once at the crossed corners, outside CI; results in doc/crossed_corners.rst
CROSSED := ss_hot_low,ss_cold_rlow,ff_hot_low,ff_cold,ff_hot_rhigh,ff_hot_low_rhigh,sf_cold,fs_hot
crossed: $(GDS_FILES)
	mkdir -p build
	status=0; for bench in loop startup match tails psrr trim; do \
	  signoff sim benches/crossed.toml $$bench --corner $(CROSSED) --samples 0 -j 4 --out build/crossed-$$bench \
	    > build/crossed-$$bench.log 2>&1 || status=1; \
	  grep -E '^row|^Not' build/crossed-$$bench.log; \
	done; exit $$status

# model parameters at the three corners into reuref/model_parameters.csv (about 2 minutes)
.PHONY: model-parameters yield
MODEL_RUN := build/m-params
MODEL_SIM := signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out $(MODEL_RUN)

model-parameters: $(GDS_FILES)
	$(MODEL_SIM)
	python3 -m reuref.model parameters $(MODEL_RUN) reuref/model_parameters.csv --command "$(MODEL_SIM)"

# after-trim error of mismatch draws at every corner, from the model; results in doc/yield.rst
yield: $(SETUP)
	python3 -m reuref.model yield
	python3 -m reuref.model delay

clean:
	rm -rf build .pytest_cache

# wall and CPU time of every bench and of the planted faults, one after another on 8 cores (about 25 minutes)
.PHONY: runtimes
runtimes: $(GDS_FILES)
	python3 doc/runtimes.py $(CONFIG) -j 8 --out build/runtimes

# every PD pulse width from 0.5 to 60 ns in 0.5 ns steps and ten a decade to 1 us, at tt, ss_cold and
# ff_hot and codes 0 and 15, outside CI; results in doc/pulse_scan.rst (about 16 minutes at 3 jobs)
.PHONY: pulse-scan
PULSE_SCAN_JOBS ?= 6
PULSE_SCAN_RUN := build/pulse-scan
PULSE_SCAN_SIM = signoff sim benches/pulse_scan.toml pulse_scan --corner tt,ss_cold,ff_hot -j $(PULSE_SCAN_JOBS) --out $(PULSE_SCAN_RUN)

# signoff sim exits 1 when a pulse is in neither class; the page is written all the same
pulse-scan: $(GDS_FILES)
	mkdir -p build
	status=0; $(PULSE_SCAN_SIM) > $(PULSE_SCAN_RUN).log 2>&1 || status=1; \
	grep -E '^row|^Not' $(PULSE_SCAN_RUN).log; \
	python3 doc/pulse_scan.py $(PULSE_SCAN_RUN) doc/pulse_scan.rst --command "$(PULSE_SCAN_SIM)" || exit 1; \
	exit $$status

# power-down current of every device and leaf at ff_hot, codes 0 and 15, into doc/leakage_table.rst:
# the leakage bench on the schematics and with the drawn cells extracted, and the wake bench to compare
# with (about 2 minutes). signoff sim exits with 1 when a wake row misses, which this table does not
# judge, so the wake run counts once it has printed its last line.
.PHONY: leakage
LEAKAGE_RUN := build/leak-table
LEAKAGE_SIM := signoff sim benches/leakage.toml leakage --corner ff_hot -j 2

leakage: $(GDS_FILES)
	rm -rf $(LEAKAGE_RUN) $(LEAKAGE_RUN)-extracted $(LEAKAGE_RUN)-wake
	$(LEAKAGE_SIM) --schematic --out $(LEAKAGE_RUN)
	$(LEAKAGE_SIM) --out $(LEAKAGE_RUN)-extracted
	signoff sim $(CONFIG) wake --corner ff_hot -j 2 --out $(LEAKAGE_RUN)-wake > $(LEAKAGE_RUN)-wake.log 2>&1; \
	  tail -n 1 $(LEAKAGE_RUN)-wake.log | grep -q '^Not a sign-off' || { cat $(LEAKAGE_RUN)-wake.log; exit 1; }
	python3 doc/leakage.py $(LEAKAGE_RUN) --extracted $(LEAKAGE_RUN)-extracted --wake $(LEAKAGE_RUN)-wake/spec/values.csv
