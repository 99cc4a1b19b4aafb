PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN ?= bucor_fbota bucor_lshift bucor_pair
CONFIG ?= signoff/bucor.toml
BENCH ?= track
CORNER ?= tt

.PHONY: setup bench test layout signoff results crossings plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

layout:
	$(KLAYOUT_PYTHON) layout/draw_core.py $(DRAWN)

signoff: layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

results:
	$(PYTHON) tools/results.py $(foreach cell,$(DRAWN),--cell signoff/$(cell).toml)

crossings:
	@for fast in 0 1; do \
	  signoff sim sweeps/crossings.toml track gmsweep loop gmloop step startup --at fast=$$fast --out build/crossings/fast$$fast; \
	done
	signoff sim sweeps/crossings.toml modeswitch --out build/crossings/modeswitch

plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	$(PYTHON) tools/plots.py --run "signoff run of $$(date +%F) on $$(git log -1 --format=%h -- cells benches layout signoff/bucor.toml), extracted core"
	$(KLAYOUT_PYTHON) layout/draw_core.py $(DRAWN) --png doc/plots
