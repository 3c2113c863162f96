#!/usr/bin/env python3
# ============================================================================
# bench_decks.py    Bench decks at fixed arguments, for text comparison
# ============================================================================
"""Writes, or returns, the deck text of every bench at fixed arguments.

The decks are built under a made-up signoff environment. Its run folder and
the project's root are replaced by <run> and <root>, so the text does not
depend on where the project is checked out.
"""

import importlib
import os
import sys
import tempfile
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from blendt import ngspice  # noqa: E402

HEADER = ".param vdd=0.7\n.param res_scale=1.0\n.param cap_scale=1.0\n.param wire_cap=0.1f\n"
VDD = "0.7"


def bench(name):
    return importlib.import_module(name)


# ----------------------------------------------------------------------------
# Made-up environment
# ----------------------------------------------------------------------------
@contextmanager
def environment():
    """SIGNOFF_* set to files in a new folder, and ngspice.run replaced by a recorder."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    saved = {name: os.environ.get(name) for name in names}
    run = ngspice.run
    with tempfile.TemporaryDirectory() as temporary:
        folder = Path(temporary).resolve()
        (folder / "header.spice").write_text(HEADER)
        (folder / "cells.spice").write_text("* cells\n")
        os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                          SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_VDD=VDD)
        recorded = []

        def record(text, where, name):
            recorded.append(text)
            return "xb.na = 0.3\nxc.ntrim = 0.2\n" + ngspice.END_MARKER + "\n"

        ngspice.run = record
        try:
            yield folder, recorded
        finally:
            ngspice.run = run
            for name, value in saved.items():
                if value is None:
                    os.environ.pop(name, None)
                else:
                    os.environ[name] = value


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def arbiter_decks():
    arbiter = bench("arbiter")
    yield "arbiter_probe", arbiter.deck(20, 1, 0, 1.25e9, [1e-9], None, 6.3e-9, "header.sp",
                                        "cells.spice", "probe20.txt")
    yield "arbiter_long", arbiter.deck(24, 0, 1, 1.5e9, [2.1e-9, 6.0993e-9, 10.1007e-9], 9.5e-9,
                                       14.2e-9, "header.sp", "cells.spice", "arbiter24.txt")


def divider_decks():
    divider = bench("divider")
    for ratio, select0, select1 in ((16, 0, 0), (24, 0, 1)):
        yield f"divider_{ratio}", divider.deck(ratio, select0, select1, "header.sp", "cells.spice",
                                               f"divide{ratio}.txt")


def ring_decks():
    ring = bench("ring")
    yield "ring_band10", ring.deck(10, ring.dwell_times([2e-10, 1.9e-10, 1.8e-10]), "header.sp",
                                   "cells.sp", 4e-12)
    yield "ring_band00", ring.deck(0, ring.dwell_times(ring.expected_periods([])), "header.sp",
                                   "cells.sp")
    yield "ring_margins", ring.margin_deck("header.sp", "cells.sp")


def hold_decks():
    hold = bench("hold")
    yield "hold_settle_low", hold.settle_deck(0.0, "header.sp", "cells.spice", 0.7, "settle_low.txt")
    yield "hold_settle_high", hold.settle_deck(0.7, "header.sp", "cells.spice", 0.7, "settle_high.txt",
                                               hold.FIRST_STEPS[1], "v(nbias)=0.31 v(xcp.nip)=0.29")
    yield "hold_settled", hold.settled_deck("header.sp", "cells.spice", 0.7)
    yield "hold_leakage", hold.leakage_deck("header.sp", "cells.spice", 0.7)


def model_decks():
    model = bench("model")
    yield "model_ring_vhalf", model.ring_deck(5, None, [1.1e-9], "ring01.txt")
    yield "model_ring_steps", model.ring_deck(12, [0.335, 0.365], [1.2e-9, 0.9e-9], "ring02.txt")
    yield "model_pump", model.pump_deck(0.35, 5, 1, 0, {"pbias": 0.41, "xc.nip": 0.31})
    yield "model_bias_on", model.bias_deck("header.sp", "cells.spice", 0.36, 1)
    yield "model_bias_off", model.bias_deck("header.sp", "cells.spice", 0.3636, 0)
    yield "model_detector", model.detector_deck(0.35, "detector.txt", 48e-9, [15e-9, 16e-9, 20.1e-9],
                                                [15e-9, 16e-9, 20e-9], {"pbias": 0.41, "xc.nip": 0.31})
    yield "model_detector_idle", model.idle_deck("detector_idle.raw", 1e-9, 0.1e-9)
    yield "model_divider", model.divider_deck(6e9, 0, 1, "divider24.txt", 12e-9)


def spur_decks():
    spur = bench("spur")
    yield "spur", spur.spur_deck(3e-12, 4, "spur.txt", {"vctrl": 0.35, "xc.nip": 0.3})
    yield "spur_early", spur.spur_deck(-0.25e-12, 12, "balance2.txt", {"pumpout": 0.36})


def loop_decks():
    loop = bench("loop")
    stimulus = loop.reference_source() + "\nvforce vctrl 0 pwl(0.000000e+00 0.350000 2.499000e-09 0.350000)"
    yield "loop_open", loop.deck("loop bench open loop open01", "cells.spice", 5, 32, 0, stimulus,
                                 2.5e-9, "open01.dat")
    edges = [0.5e-9, 22e-9] + [26e-9 + 4e-9 * cycle for cycle in range(3)]
    initial = ngspice.initial_conditions({"vctrl": 0.36, "xcore.xlpf.zero": 0.361, "xcore.pbias": 0.43})
    yield "loop_closed", loop.deck("loop bench closed loop", "cells.spice", 10, 33, 23e-9,
                                   loop.reference_source(edges, 22e-9), 34.3e-9, "closed.dat", initial,
                                   loop.SAVED + ["v(xcore.xlpf.zero)"])


def pump_decks(folder, recorded):
    pump = bench("pump")
    points = {"up0v27": (0.27, 1, 0, {"vdd": "v(vdd)", "up_source_vds": "v(xc.nodep) - v(xc.npc)"}),
              "dn0v35": (0.35, 0, 1, {"unit0_gm": "@n.xc.n47[gm]"})}
    yield "pump_operating", pump.operating_deck("pump bench stack margins", points)
    yield "pump_leakage", pump.operating_deck("pump bench idle leakage", points, pump.LEAK_TEMP)
    yield "pump_transient", pump.transient_deck("pump bench trim code 5 at 0.43 V", 5, 0.43, pump.MID_KINDS,
                                                "v(xc.na)=0.3", "code05_0v43.txt")
    yield "pump_transient_fine", pump.transient_deck("pump bench trim code 40 at 0.35 V", 40, 0.35,
                                                     pump.TRIM_KINDS, "v(xc.na)=0.3", "code40_0v35.txt",
                                                     pump.MAX_STEP / 2, pump.CURVE_SPACING, pump.CURVE_SPAN)
    yield "pump_step", pump.step_deck("v(xc.na)=0.3 v(pbias)=0.4", "step.txt")
    pump.initial_state(folder, 0.43)
    yield "pump_idle", recorded.pop()
    netlist = "seed03/cells.spice"
    text, _ = pump.seed_deck("pump bench seed 3 code32_0v35", netlist, 0.35, 32,
                             [(False, pump.MID_KINDS, 0.0), (True, ("long",), 1.5e-12)], "v(xc.na)=0.3",
                             "code32_0v35.txt")
    yield "pump_seed", text
    yield "pump_arbiter", pump.arbiter_deck(netlist, pump.ARBITER_SETTLING + pump.ARBITER_SWEEP, "arbiter.txt")
    yield "pump_curve", pump.curve_deck(netlist, 0.35)


def decks():
    """{name: deck text} of every bench deck at its fixed arguments."""
    found = {}
    with environment() as (folder, recorded):
        for group in (arbiter_decks(), divider_decks(), ring_decks(), hold_decks(), model_decks(),
                      spur_decks(), loop_decks(), pump_decks(folder, recorded)):
            for name, text in group:
                found[name] = text.replace(str(folder), "<run>").replace(str(ROOT), "<root>")
    return found


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: bench_decks.py FOLDER")
    target = Path(sys.argv[1])
    target.mkdir(parents=True, exist_ok=True)
    for name, text in decks().items():
        (target / f"{name}.sp").write_text(text)
