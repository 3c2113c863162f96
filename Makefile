# ============================================================================
# Makefile    Build, benches and tests of the Blendt PLL
# ============================================================================
PYTHON  ?= python3
CORNER  ?= tt
CONFIG  := signoff/blendt.toml
CELLS   := refbuf pfd cp lpf v2i ring tapbuf outbuf tspc4 div456 arbiter bias
NETLIST := $(CELLS:%=build/netlist/%.spice)
CHECKS  := divider arbiter hold

.PHONY: all netlist test unit checks loop ring pump divider hold arbiter model crossings signoff clean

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
loop ring pump divider hold arbiter model: netlist
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# each block's shortest bench at the four range crossings, outside CI
crossings: netlist
	tools/crossings.sh

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

# project checks that no row reads, at every corner
checks: netlist
	signoff sim $(CONFIG) $(CHECKS) --corner tt,ss,ff,ss_wire2x -j 8

test: netlist unit checks
	signoff run $(CONFIG)

clean:
	rm -rf build
