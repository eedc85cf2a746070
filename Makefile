# reuref: main job, tests and sign-off

CONFIG := signoff/reuref.toml
CORNER ?= tt

.PHONY: tails test signoff sim contributors crossed clean

# whole circuit at one corner, trimmed, prints the four tails
tails:
	signoff sim $(CONFIG) tails --corner $(CORNER) --out build/tails

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# one bench while working, e.g. make sim BENCH=loop CORNER=ss_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim-$(BENCH)

# trim-search logic: bench and reset test in Icarus, then the stock OpenROAD flow (about 2 minutes)
.PHONY: logic flow

logic:
	signoff sim $(CONFIG) logic --corner tt --out build/sim-logic

flow:
	signoff sim $(CONFIG) flow --corner tt --out build/sim-flow

# datasheet curves into doc/img and its table into doc/datasheet_table.rst, from the last sign-off run
.PHONY: datasheet
DATASHEET_RUNS ?= build/signoff/reuref

datasheet:
	python3 doc/datasheet.py $(DATASHEET_RUNS)

# layouts into build/gds, and their pictures into doc/img
.PHONY: gds layout-png
PYTHON_EXE ?= python3

gds:
	$(PYTHON_EXE) layout/reuref_layout.py

layout-png: gds
	$(PYTHON_EXE) layout/layout_png.py

# mismatch contributors of the untrimmed tail at tt, written to doc/mismatch_contributors.csv
contributors:
	python3 benches/contributors.py config build/contributors/contributors.toml
	signoff validate build/contributors/contributors.toml
	signoff sim build/contributors/contributors.toml untrimmed --corner tt --samples 30 -j 4 --out build/contributors-untrimmed
	python3 benches/contributors.py table --samples build/contributors-untrimmed/spec/values.csv

# each bench once at the crossed corners, outside CI; results in doc/crossed_corners.rst
CROSSED := ss_hot_low,ss_cold_rlow,ff_hot_low,ff_cold,ff_hot_rhigh,ff_hot_low_rhigh,sf_cold,fs_hot
crossed:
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

model-parameters:
	$(MODEL_SIM)
	python3 -m reuref.model parameters $(MODEL_RUN) reuref/model_parameters.csv --command "$(MODEL_SIM)"

# after-trim error of mismatch draws at every corner, from the model; results in doc/yield.rst
yield:
	python3 -m reuref.model yield
	python3 -m reuref.model delay

clean:
	rm -rf build .pytest_cache
