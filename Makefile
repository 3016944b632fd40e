# thorn-edge build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH      := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))
SUBCKTS  := $(patsubst xschem/%.sch,build/cells/%.spice,$(SCH))
PYTHON   ?= python3

.PHONY: all netlist sim signoff test plots clean

all: netlist

netlist: $(NETLISTS) $(SUBCKTS)

# xschem exits 10 on success in batch mode, so the netlist itself is checked
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	-@cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $*.sch >/dev/null 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem gave no netlist for $*"; exit 1; }

# the same netlist with its .subckt lines restored, for standalone benches
build/cells/%.spice: build/xschem/%.spice
	@mkdir -p $(@D)
	sed -e 's/^\*+/+/' -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

clean:
	rm -rf build

# the main job: the closed loop at tt, printing its figures
sim: netlist
	signoff sim signoff/mdll.toml loop --corner tt

signoff: netlist
	signoff run signoff/mdll.toml

test:
	$(PYTHON) -m pytest -q tests

# Benches that no row reads, so the sign-off leaves them out: the pump from CP_EN's rise, and the
# acquisition on transistors from SEARCH's preset. Each runs at every corner side by side, its
# report in build/signoff/BENCH_CORNER and its log in build/BENCH_CORNER.log.
CORNERS := tt ss ff

.PHONY: pump acquire

pump acquire: netlist
	@mkdir -p build; pids=""; \
	for corner in $(CORNERS); do \
	  signoff sim signoff/mdll.toml $@ --corner $$corner --out build/signoff/$@_$$corner > build/$@_$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(CORNERS); do echo "--- $@ at $$corner"; tail -n 3 build/$@_$$corner.log; done; exit $$status

# The model's parameters at each corner, characterised on the blocks' transistors, committed so
# that a sign-off run whose inputs are the same (the digest on each file's second line) reads them
# in place of characterising again: model/params_CORNER.txt from the corner's whole run, which the
# loop bench's step response and trim search read too, and model/params_CORNER_drift_TEMP.txt from
# the drift row's runs at -40 and 125 C. A file whose inputs differ is characterised again in the
# run; row model_params_current holds the whole run's file to the committed one.
.PHONY: params

params: netlist
	@mkdir -p build; pids=""; \
	for corner in $(CORNERS); do \
	  signoff sim signoff/mdll.toml model --corner $$corner --out build/signoff/params_$$corner > build/params_$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid; done; status=0; \
	for corner in $(CORNERS); do \
	  for run in build/signoff/params_$$corner/spec/model/*/; do \
	    folder=$$(basename $$run); \
	    case $$folder in \
	      $$corner) name=params_$$corner.txt ;; \
	      $${corner}_temp_*) temp=$${folder#$${corner}_temp_}; name=params_$${corner}_drift_$${temp%.0}.txt ;; \
	      *) continue ;; \
	    esac; \
	    if [ -f $$run/model_params.txt ]; then cp $$run/model_params.txt model/$$name; echo "model/$$name from $$run"; \
	    else echo "no parameters written in $$run: see build/params_$$corner.log"; status=1; fi; \
	  done; \
	done; exit $$status

# tuning curves and lock transient at tt, from the last sign-off run (make signoff) or the
# last single-bench runs (signoff sim ... --corner tt)
TUNING_CSV = $(firstword $(wildcard build/signoff/mdll/spec/ring/tt/tuning.csv build/signoff/mdll.sim.ring/spec/ring/tt/tuning.csv))
LOCK_CSV   = $(firstword $(wildcard build/signoff/mdll/spec/loop/tt/lock.csv build/signoff/mdll.sim.loop/spec/loop/tt/lock.csv))

plots:
	@test -n "$(TUNING_CSV)" -a -n "$(LOCK_CSV)" || { echo "no ring or loop run at tt yet: run make signoff first"; exit 1; }
	@mkdir -p doc/img
	$(PYTHON) tools/plots.py tuning $(TUNING_CSV) doc/img/tuning_tt.png "Tuning curves, ring bench, tt, schematic"
	$(PYTHON) tools/plots.py lock $(LOCK_CSV) doc/img/lock_tt.png "Lock transient, loop bench, tt, schematic"

# the logic: Verilator lint and Yosys synthesis. abc prints one warning of its own on every run
# ("The network is combinational"), because Yosys hands it the logic between flops alone; any
# other warning, a latch or a problem found by check fails the target.
RTL := $(wildcard rtl/*.sv)

.PHONY: rtl logic

rtl:
	verilator --lint-only -Wall --top-module thorn_logic $(RTL)
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/yosys.log -p 'read_slang $(RTL) --top thorn_logic; synth -top thorn_logic; check -assert; select -assert-none t:$$_DLATCH* t:$$dlatch*; stat' >/dev/null
	@! grep -i 'warning' build/rtl/yosys.log | grep -v -e 'ABC: Warning: The network is combinational' -e '^Build succeeded: 0 errors, 0 warnings'
	@echo "rtl: lint and synthesis clean (build/rtl/yosys.log)"

# the logic bench around the model, and the reset test
logic:
	$(PYTHON) benches/logic.py

# the logic through the stock ORFS flow (flow/config.mk); one thread, since it runs beside the
# sign-off's simulations
FLOW_WORK ?= build/flow

.PHONY: flow flow-plot

flow:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=1

# routed logic as a PNG, from the last make flow
flow-plot:
	$(PYTHON_EXE) tools/flow_plot.py $(FLOW_WORK)/results/sky130hd/thorn_logic/base/6_final.gds doc/img/logic_layout.png
