# fatmix: make targets named by intent.
#   make sim          the whole mixer at typical: trim, then conversion gain, power and Re(Zin)
#   make test         what CI runs: the Python tests, then `signoff run` on each configuration
#   make stab|startup|spur   one bench at typical, while designing
#   make spreads      untrimmed and trimmed Re(Zin) spreads from the last whole sign-off run
#   make trim-target  re-derive the trim target (trim/target.py) from the typical zin run
# Only SIGNOFF PASS from `signoff run` is signed off.

SHELL := /bin/bash
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all venv sim test pytest signoff stab startup spur spreads trim-target clean

all: sim

$(PY): requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PY)

venv: $(PY)

sim: $(PY)
	signoff sim signoff/fatmix.toml conv zin --corner $(CORNER) --samples 0

stab startup spur: $(PY)
	signoff sim signoff/fatmix.toml $@ --corner $(CORNER)

pytest: $(PY)
	$(PY) -m pytest -q tests

# signoff: every configuration, whole. FAIL or ERROR fails; PASS or OPEN passes (OPEN: all that
# failed is on signoff/pending, which is printed first).
signoff: $(PY)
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

# Each pass runs the typical zin bench and re-derives the target; the code moves with the target,
# so three passes are run and the last result is kept.
trim-target: $(PY) | build
	for pass in 1 2 3; do \
	  signoff sim signoff/fatmix.toml zin --corner tt --samples 0 > build/trim-target.log || true; \
	  $(PY) -m trim.derive build/signoff/fatmix.sim.zin/spec/zin/tt/command.log || exit 1; \
	done

clean:
	rm -rf build
