# reuref: main job, tests and sign-off

CONFIG := signoff/reuref.toml
CORNER ?= tt

.PHONY: tails test signoff sim clean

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

clean:
	rm -rf build .pytest_cache
