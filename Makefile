# ============================================================================
# Makefile    Build, benches and tests of the Blendt PLL
# ============================================================================
PYTHON  ?= python3
CORNER  ?= tt
CONFIG  := signoff/blendt.toml
CELLS   := refbuf pfd cp lpf v2i ring tapbuf outbuf tspc4 div456 arbiter bias
NETLIST := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist test unit checks check-divider check-arbiter check-hold run loop ring pump spur divider hold arbiter model crossings clean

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
loop ring pump spur divider hold arbiter model: netlist
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# each block's shortest bench at the four range crossings, outside CI
crossings: netlist
	tools/crossings.sh

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

# project checks that no row reads: the arbiter at the typical and extreme
# corners, the hold path at every corner, the dividers at tt
checks: check-divider check-arbiter check-hold

check-divider: netlist
	signoff sim $(CONFIG) divider --corner tt -j 1 --out build/checks/divider

check-arbiter: netlist
	signoff sim $(CONFIG) arbiter --corner tt,ss,ff -j 3 --out build/checks/arbiter

check-hold: netlist
	signoff sim $(CONFIG) hold --corner tt,ss,ff,ss_wire2x -j 2 --out build/checks/hold

run: netlist
	signoff run $(CONFIG)

# the checks run beside the sign-off run, which is bound by the loop bench
test: netlist unit
	$(MAKE) --no-print-directory -j 4 checks run

clean:
	rm -rf build
