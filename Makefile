# ----------------------------------------------------------------------------------------------
# Makefile: fatmix targets by intent
# ----------------------------------------------------------------------------------------------
# Only SIGNOFF PASS from `signoff run` is signed off.

SHELL   := /bin/bash
VENV    := .venv
PY      := $(VENV)/bin/python
KLAYOUT ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
JOBS    ?= 8

# ---- the kit ----
# Magic and the benches read SKY130 from $PDK_ROOT. Without it signoff gets as far as Magic, which
# stops on a path under HOME, so every target that simulates or draws checks it here first.
PDK_GOALS := all sim stab startup spur model cosim off wake gds layout layout-png signoff test \
             trim-target crossings crossings-power crossings-match flatness p1db lo-power rf-band spectra wake-full lo-turn-on
PDK_FILES := sky130A/libs.tech/combined/sky130.lib.spice sky130A/libs.tech/magic/sky130A.tech \
             sky130A/libs.tech/magic/sky130A.magicrc
PDK_NEEDS := $$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice and the Magic tech under \
             $$PDK_ROOT/sky130A/libs.tech/magic (sky130A.tech, sky130A.magicrc)
ifneq ($(filter $(PDK_GOALS),$(or $(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: it must name the folder that holds $(PDK_NEEDS))
endif
ifneq ($(words $(wildcard $(addprefix $(PDK_ROOT)/,$(PDK_FILES)))),$(words $(PDK_FILES)))
$(error PDK_ROOT is $(PDK_ROOT), which does not hold $(PDK_NEEDS))
endif
endif

.PHONY: all venv sim test pytest gds layout layout-png signoff stab startup spur model cosim logic flow spreads trim-target crossings crossings-power crossings-match flatness p1db lo-power rf-band spectra lo-turn-on wake-full off wake plots clean

all: sim

$(PY): requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PY)

venv: $(PY)

# ---- design ----
sim: $(PY) layout
	signoff sim signoff/fatmix.toml conv zin --corner $(CORNER) --samples 0

stab startup spur model cosim off wake: $(PY) layout
	signoff sim signoff/fatmix.toml $@ --corner $(CORNER)

# ---- trim register: its bench and reset test, and the stock OpenROAD flow ----
logic flow: $(PY)
	signoff sim signoff/fatmix.toml $@

# ---- layout ----
# gds draws the core; layout also extracts it (Magic, through signoff) and merges its parallel
# fingers into the netlist that the benches simulate.
EXTRACTED := build/extracted/fatmix_core.reduced.spice

gds: build/layout/fatmix_core.gds
layout: $(EXTRACTED)

build/layout/fatmix_core.gds: layout/*.py
	$(KLAYOUT) layout/core.py

$(EXTRACTED): build/layout/fatmix_core.gds $(wildcard cells/*.spice) layout/reduce.py layout/extract.toml | $(PY)
	signoff extract layout/extract.toml fatmix_core
	$(PY) layout/reduce.py build/extracted/fatmix_core.spice $@

layout-png: build/layout/fatmix_core.gds
	$(KLAYOUT) layout/plot.py

# ---- what CI runs ----
pytest: $(PY)
	$(PY) -m pytest -q tests

# every configuration whole; FAIL or ERROR fails, PASS or OPEN passes (OPEN: all that failed is
# on signoff/pending, printed first)
signoff: $(PY) layout | build
	@echo "== signoff/pending (figures not yet met, and parts not built) =="; cat signoff/pending; echo
	@set -o pipefail; for config in $(CONFIGS); do \
	  echo "== signoff run $$config =="; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || exit 1; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$last"; exit 1;; esac; \
	done

test: pytest | build
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory spreads

build:
	mkdir -p build

spreads: $(PY)
	$(PY) -m trim.spreads build/signoff/fatmix/spec/values.csv

# ---- trim target ----
# Each pass runs zin at every corner and sample and rescales the target so that the trimmed
# spread centres on 100 ohm; codes move in steps, so two passes are run and the second is kept.
trim-target: $(PY) layout | build
	for pass in 1 2; do \
	  signoff sim signoff/fatmix.toml zin -j $(JOBS) > build/trim-target.log || true; \
	  $(PY) -m trim.derive build/signoff/fatmix.sim.zin/spec/values.csv || exit 1; \
	done

# ---- crossings of the ranges (outside CI, results in doc/) ----
CROSSINGS := ss_fastrc_hiv_cold,ff_slowrc_lowv_hot,sf_cold,sf_hot,fs_cold,fs_hot
crossings: $(PY) layout
	signoff sim sweeps/crossings.toml zin conv stab startup --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

# the off and wake benches at the eight crossings of slow and fast devices, both supplies and both
# temperatures, with the passives against them
CROSSINGS_POWER := ss_fastrc_hiv_cold,ss_fastrc_lowv_cold,ss_fastrc_hiv_hot,ss_fastrc_lowv_hot,ff_slowrc_hiv_cold,ff_slowrc_lowv_cold,ff_slowrc_hiv_hot,ff_slowrc_lowv_hot
crossings-power: $(PY) layout
	signoff sim sweeps/crossings.toml off wake --corner $(CROSSINGS_POWER) --samples 0 -j $(JOBS) --out build/crossings_power

# the match at every crossing of the supply and temperature ranges (both ends and the middle) with
# typical, slow and fast devices on their own passives, at the benches' 6 ps and at half of it
crossings-match: $(PY) layout
	signoff sim signoff/fatmix.toml zin --corner tt,ss_cold,ff_cold --at vdd=1.62,1.8,1.98 --at temp=-40,27,85 --at step_ps=3,6 --samples 0 -j $(JOBS) --out build/crossings_match

# ---- gain flatness over the IF band (outside CI, results in doc/) ----
flatness: $(PY) layout
	signoff sim sweeps/flatness.toml flat --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j $(JOBS) --out build/flatness

# ---- long sweeps (outside CI, results in doc/characterisation.md) ----
p1db: $(PY) layout
	signoff sim sweeps/p1db.toml p1db --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j $(JOBS) --out build/p1db

lo-power: $(PY) layout
	signoff sim sweeps/lo_power.toml lo_power --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j $(JOBS) --out build/lo_power

rf-band: $(PY) layout
	signoff sim sweeps/rf_band.toml rf_band --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j $(JOBS) --out build/rf_band

# The typical part lands in spec/spectrum/tt (read by make plots), the samples in tt_sample_N.
spectra: $(PY) layout
	signoff sim sweeps/spectrum.toml spectrum --corner tt --samples 10 -j $(JOBS) --out build/spectra

wake-full: $(PY) layout
	signoff sim sweeps/wake_full.toml wake_full --corner tt --samples 0 --out build/wake_full

lo-turn-on: $(PY) layout
	signoff sim sweeps/turn_on.toml turn_on --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j $(JOBS) --out build/lo_turn_on

# ---- the datasheet's plots, from a sign-off run and the sweeps ----
plots: $(PY)
	$(PY) doc/plots.py --spectrum build/spectra/spec/spectrum/tt/spectrum.csv

clean:
	rm -rf build
