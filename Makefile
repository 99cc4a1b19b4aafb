PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN ?= bucor_fbota bucor_lshift bucor_pair
CONFIG ?= signoff/bucor.toml
BENCH ?= track
CORNER ?= tt

.PHONY: setup bench test layout netlists signoff results crossings datasheet thd plots clean cosim logic-bench flow-bench \
  offset-shares

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

bench: netlists cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

layout:
	$(KLAYOUT_PYTHON) layout/draw_core.py $(DRAWN)

# The simulated netlist of a drawn cell is Magic's extraction, simplified without changing the circuit.
# The supply bench meters each leaf through bucor with the leaves' supply pins brought out.
netlists: layout
	@for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell >/dev/null || exit 1; \
	  $(PYTHON) tools/simplify_extraction.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done
	$(PYTHON) -m bucor.supplies cells/bucor.spice build/supply/bucor_metered.spice

signoff: netlists cosim
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

results:
	$(PYTHON) tools/results.py $(foreach cell,$(DRAWN),--cell signoff/$(cell).toml)
	$(PYTHON) tools/supply_table.py --runs build/signoff/bucor/spec/supply --command "signoff run signoff/bucor.toml"

crossings:
	@for fast in 0 1; do \
	  signoff sim sweeps/crossings.toml track gmsweep loop gmloop step startup --at fast=$$fast --out build/crossings/fast$$fast; \
	done
	signoff sim sweeps/crossings.toml modeswitch --out build/crossings/modeswitch

datasheet:
	signoff sim sweeps/datasheet.toml psrr --at fast=0,1 --out build/datasheet/psrr
	signoff sim sweeps/datasheet.toml loop --corner ff_cold --at fast=0,1 --at cload=2p,5p,10p --out build/datasheet/load

thd:
	signoff sim sweeps/thd.toml thd --at fast=0,1 --out build/thd

# Untrimmed offset at tt with mismatch in one block at a time, on 2 cores
offset-shares: netlists
	$(PYTHON) tools/offset_shares.py -j 2

plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	$(PYTHON) tools/plots.py --run "signoff run of $$(date +%F) on $$(git log -1 --format=%h), extracted core" \
	  --datasheet-run "make datasheet of $$(date +%F) on $$(git log -1 --format=%h), extracted core"
	$(KLAYOUT_PYTHON) layout/draw_core.py $(DRAWN) --png doc/plots

# The burst bench runs bucor_ctrl in ngspice through d_cosim, which loads this file.
cosim:
	mkdir -p build/cosim
	iverilog -g2012 -o build/cosim/bucor_ctrl.vvp logic/bucor_ctrl.sv

# The bench must print its own closing line, so a run that stops early never reads as a pass.
logic-bench:
	@mkdir -p build/logic
	@iverilog -g2012 -Wall -o build/logic/bucor_ctrl_tb.vvp -s bucor_ctrl_tb \
	  logic/bucor_ctrl.sv logic/tb/bucor_settle_model.sv logic/tb/bucor_ctrl_tb.sv \
	  > build/logic/compile.log 2>&1 || { cat build/logic/compile.log >&2; exit 1; }
	@cd build/logic && vvp -n bucor_ctrl_tb.vvp > bench.log 2>&1 || { tail -n 20 bench.log >&2; exit 1; }
	@grep -qx 'bench finished' build/logic/bench.log || { tail -n 20 build/logic/bench.log >&2; echo 'logic bench did not finish' >&2; exit 1; }
	@test $$(grep -cE '^(failures|unknown_outputs) = [0-9]+$$' build/logic/bench.log) -eq 2 || { echo 'logic bench figures missing' >&2; exit 1; }
	@grep -E '^(failures|unknown_outputs) = [0-9]+$$' build/logic/bench.log

flow-bench:
	@bash logic/flow/run_flow.sh
