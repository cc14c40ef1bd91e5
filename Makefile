# ----------------------------------------------------------------------------
# Makefile: characterisation, production target and tests of Ductrim
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function psrr loop ramp codes trim amp target

.PHONY: characterise target test pytest signoff gmid plots clean

# ---------------------------------------------------------------- main job
characterise: target
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/ductrim.toml $$bench --corner typical || exit 1; \
	done

target:
	$(PYTHON) -m ductrim.bench target --write

# ---------------------------------------------------------------- tests
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# ---------------------------------------------------------------- design aids
gmid:
	$(PYTHON) -m ductrim.gmid

plots:
	$(PYTHON) -m ductrim.plots

clean:
	rm -rf build
