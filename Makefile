# ============================================================================
# Makefile    Build, benches and tests of the Blendt PLL
# ============================================================================
PYTHON  ?= python3
CORNER  ?= tt
CONFIG  := signoff/blendt.toml
CELLS   := refbuf pfd cp lpf v2i ring tapbuf outbuf tspc4 div456 arbiter bias
NETLIST := $(CELLS:%=build/netlist/%.spice)
DATASHEET ?= doc
CALIBRATIONS := a_calibration_n16,a_calibration_n20,a_calibration_n24,d_pump_seed_dn_strong_27pct,e_balanced_pump
CORES   := $(shell nproc)

.PHONY: all netlist test unit checks check-divider check-arbiter check-hold check-powerup run loop ring pump spur divider hold arbiter model logic budget cal calibrations crossings wiresweep mismatch datasheet flow clean

all: netlist

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
netlist: $(NETLIST)

build/netlist/%.spice: cells/%.sch cells/%.sym xschemrc tools/netlist.sh
	tools/netlist.sh $< $@

# ----------------------------------------------------------------------------
# Benches at one corner
# ----------------------------------------------------------------------------
loop ring pump spur divider hold arbiter model logic budget powerup: netlist
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the calibrations and trims of the logic bench at tt, which must pass and
# which the trim-sign fault must fail
calibrations: netlist
	LOGIC_CASES=$(CALIBRATIONS) signoff sim $(CONFIG) logic --corner tt -j 1 --out build/checks/calibrations

# one calibration at N = 24 around the model fitted at the corner, step by step
cal: netlist
	-LOGIC_CASES=a_calibration_n24 signoff sim $(CONFIG) logic --corner $(CORNER) -j 1 --out build/cal
	$(PYTHON) benches/logic.py --sequence build/cal/spec/logic/$(CORNER)/a_calibration_n24.jsonl

# each block's shortest bench at the four range crossings, outside CI
crossings: netlist
	tools/crossings.sh

# the pump's trim on forty seeds beyond the sign-off's ten at ss and ss_wire2x,
# outside CI; seeds run side by side, one ngspice process a worker, in groups
# that each finish within the bench's time limit, and each corner's logs and
# seed table go to build/mismatch/<corner>/
MISMATCH_SEEDS   ?= 11-20 21-30 31-40 41-50
MISMATCH_CORNERS ?= ss ss_wire2x
MISMATCH_WORKERS ?= $(CORES)

mismatch: netlist
	for corner in $(MISMATCH_CORNERS); do \
	    logs=; \
	    for seeds in $(MISMATCH_SEEDS); do \
	        PUMP_SEEDS=$$seeds PUMP_SEEDS_ONLY=1 PUMP_WORKERS=$(MISMATCH_WORKERS) \
	            signoff sim $(CONFIG) pump --corner $$corner -j 1 --out build/mismatch/$$corner/seeds$$seeds; \
	        logs="$$logs build/mismatch/$$corner/seeds$$seeds/spec/pump/$$corner/command.log"; \
	    done; \
	    $(PYTHON) benches/pump.py --summary build/mismatch/$$corner/summary.txt $$logs || exit 1; \
	done

# every block bench with rows at ss and ss_wire2x, margin shifts printed,
# outside CI
wiresweep: netlist
	$(PYTHON) tools/wiresweep.py $(CONFIG) --out build/wiresweep

# the datasheet and its plots from the last sign-off run, into doc/ or, with
# DATASHEET=build/datasheet, beside the build
datasheet:
	$(PYTHON) tools/datasheet.py --run build/signoff/blendt --out $(DATASHEET)

# ----------------------------------------------------------------------------
# Logic flow
# ----------------------------------------------------------------------------
# the logic through OpenROAD-flow-scripts, then the picture of the routed
# block for the datasheet
FLOW_WORK := build/flow

flow:
	tools/flow.sh $(FLOW_WORK)
	klayout -zz -r tools/flow_image.py -rd gds=$(FLOW_WORK)/results/asap7/blendt_ctrl/base/6_final.gds \
	    -rd out=doc/figures/logic_routed.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

# project checks that no row reads: the start-up and the hold path at every
# corner, the dividers at tt, the arbiter at the typical and extreme corners,
# longest first; below 8 cores each takes one, so that make -j $(CORES)
# never runs more simulations than there are cores
checks: check-powerup check-divider check-arbiter check-hold

check_jobs = $(shell echo $$(( $(CORES) < 8 ? 1 : $(1) )))

check-powerup: netlist
	signoff sim $(CONFIG) powerup --corner tt,ss,ff,ss_wire2x -j $(call check_jobs,4) --out build/checks/powerup

check-divider: netlist
	signoff sim $(CONFIG) divider --corner tt -j 1 --out build/checks/divider

check-arbiter: netlist
	signoff sim $(CONFIG) arbiter --corner tt,ss,ff -j $(call check_jobs,3) --out build/checks/arbiter

check-hold: netlist
	signoff sim $(CONFIG) hold --corner tt,ss,ff,ss_wire2x -j $(call check_jobs,4) --out build/checks/hold

run: netlist
	signoff run $(CONFIG)

# The sign-off run, which holds the longest benches and the faults, takes
# every core first, and the checks follow on the same cores: run side by
# side, more simulations than cores spent a third more CPU on a 2-core
# machine. The datasheet is then made from the sign-off run into
# build/datasheet.
test: netlist unit
	$(MAKE) --no-print-directory run
	$(MAKE) --no-print-directory -j $(CORES) checks
	$(MAKE) --no-print-directory datasheet DATASHEET=build/datasheet

clean:
	rm -rf build
