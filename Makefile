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

clean:
	rm -rf build .pytest_cache
