# ============================================================================
# Makefile    Build, benches and tests of the Blendt PLL
# ============================================================================
PYTHON  ?= python3
CORNER  ?= tt
CONFIG  := signoff/blendt.toml
CELLS   := refbuf pfd cp lpf v2i ring tapbuf outbuf tspc4 div456 arbiter bias
NETLIST := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist test unit loop ring pump divider model signoff clean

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
loop ring pump divider model: netlist
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

test: netlist unit divider
	signoff run $(CONFIG)

clean:
	rm -rf build
