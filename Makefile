# ----------------------------------------------------------------------------
# Makefile: characterisation, production target and tests of Ductrim
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN     := bgr_core bgr_amp bgr_startup
EXTRACTED := $(DRAWN:%=build/extracted/%.sim.spice)
BENCHES   := function psrr noise loop loop_loaded ramp hung release powerdown load codes trim amp target model

KLAYOUT ?= klayout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: characterise target test pytest latchup signoff gds layout model gmid plots spread crossings loop-coupling trim-large startup-samples noise-record load-record clean

# ---------------------------------------------------------------- main job
# The target bench prints the production target beside the committed one.
# Only `make target` rewrites the committed file.
characterise: $(EXTRACTED) model
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/ductrim.toml $$bench --corner typical || exit 1; \
	done
	@echo "characterise: target/production_target.toml is unchanged; \`make target\` rewrites it"

target: layout model
	$(PYTHON) -m ductrim.bench target --write

# ---------------------------------------------------------------- layout
# Rebuilt on every call, so a patched copy of the scripts always takes effect.
# signoff extract refuses a layout that does not match, so a layout fault
# builds the GDS alone.
# The kit's PCell library writes its preprocessed modules under fixed names
# in the temporary folder and deletes them, so parallel builds (the copies of
# the fault runs) broke each other. Each tree gets a folder of its own, and
# the old device file goes first, so a failed KLayout run stops the build.
gds:
	@mkdir -p build/gds build/klayout-tmp
	rm -f build/gds/devices.gds
	TMPDIR=$(CURDIR)/build/klayout-tmp KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -rd output=build/gds/devices.gds -r layout/devices.py
	$(PYTHON) layout/bgr_core.py
	$(PYTHON) layout/bgr_amp.py
	$(PYTHON) layout/bgr_startup.py

# The project's netlists are made from signoff's own extraction, so extract
# with netlist empty first; signoff run then judges the project's files.
layout: gds
	@for cell in $(DRAWN); do \
	  $(SIGNOFF) extract -D netlist= signoff/$$cell.toml $$cell || exit 1; \
	done
	$(PYTHON) -m ductrim.extracted $(DRAWN)

# A fresh clone has no drawn block, so the main job and the tests draw them once.
$(EXTRACTED) &: layout/*.py $(DRAWN:%=cells/%.spice) $(DRAWN:%=signoff/%.toml)
	$(MAKE) layout

# ---------------------------------------------------------------- model
OPENVAF ?= openvaf

model: build/ductrim.osdi

build/ductrim.osdi: models/ductrim.va
	@mkdir -p build
	$(OPENVAF) $< -o $@

# ---------------------------------------------------------------- tests
test: pytest latchup signoff

# The planted latch-up case draws a patched copy of bgr_amp from the kit's devices.
pytest: model $(EXTRACTED)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# LU.b part by part, which the kit's deck checks only area by area
latchup: $(EXTRACTED)
	$(PYTHON) layout/latchup.py $(DRAWN)

signoff: $(EXTRACTED) model
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# ---------------------------------------------------------------- design aids
gmid:
	$(PYTHON) -m ductrim.gmid

plots: layout
	$(PYTHON) -m ductrim.plots
	$(KLAYOUT) -zz -rd input=build/gds/bgr_core.gds -rd output=doc/bgr_core_layout.png -r layout/picture.py
	$(KLAYOUT) -zz -rd input=build/gds/bgr_amp.gds -rd output=doc/bgr_amp_layout.png -r layout/picture.py
	$(KLAYOUT) -zz -rd input=build/gds/bgr_startup.gds -rd output=doc/bgr_startup_layout.png -r layout/picture.py

# ---------------------------------------------------------------- records outside CI
crossings:
	$(PYTHON) -m ductrim.crossings

loop-coupling: $(EXTRACTED)
	$(PYTHON) -m ductrim.loop_coupling

trim-large:
	$(PYTHON) -m ductrim.large $(SAMPLES)

startup-samples:
	$(PYTHON) -m ductrim.samples

spread: layout model
	$(PYTHON) -m ductrim.spread

noise-record: $(EXTRACTED)
	$(PYTHON) -m ductrim.noise --record

load-record: $(EXTRACTED)
	$(PYTHON) -m ductrim.load

clean:
	rm -rf build
