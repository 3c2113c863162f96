#!/usr/bin/env python3
# ============================================================================
# loop_fake_ngspice.py    ngspice stand-in for the loop bench tests
# ============================================================================
"""Answers the loop bench's timing and closed-loop decks with made-up waveforms.

The case file named by FAKE_LOOP_CASE (JSON) sets the feedback per counted
cycle, the output ratio, the supply current per cycle, the filter nodes'
drift and how the data file is damaged.
"""
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

VDD = 0.7
PERIOD = 4e-9
RISE = 20e-12
END_MARKER = "blendt run end"


def parse(deck):
    stop = float(re.search(r"^\.tran 1p (\S+)", deck, re.M).group(1))
    words = re.search(r"^wrdata (.+)$", deck, re.M).group(1).split()
    line = re.search(r"^vref refsource 0 (.+)$", deck, re.M).group(1)
    refin = []
    if line.startswith("pwl("):
        numbers = [float(word) for word in line[4:-1].replace("{vdd}", str(VDD)).split()]
        times, levels = numbers[0::2], numbers[1::2]
        refin = [(t0 + t1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], levels, levels[1:])
                 if v0 < VDD / 2 <= v1]
    presets = {name: float(value) for name, value in re.findall(r"v\(([^)]+)\)=(\S+)", deck)}
    return stop, words[0], words[1:], refin, presets


def pulses(edges, width, stop):
    """Breakpoints of 0 to VDD pulses whose rising half-level crossings are the edges."""
    times, levels = [0.0], [0.0]
    for edge in edges:
        for time, level in ((edge - RISE / 2, 0), (edge + RISE / 2, VDD), (edge + RISE / 2 + width, VDD),
                            (edge + width + 1.5 * RISE, 0)):
            times.append(time)
            levels.append(level)
    times.append(stop)
    levels.append(0.0)
    return np.array(times), np.array(levels)


def main():
    deck = Path(sys.argv[-1]).read_text()
    case = json.loads(Path(os.environ["FAKE_LOOP_CASE"]).read_text())
    stop, data, names, refin, presets = parse(deck)
    closed = deck.startswith("loop bench closed loop")
    reference = [edge + case["buffer_delay"] for edge in refin]

    # free-running divider before the loop closes
    feedback = [case["fb_phase"] + index * PERIOD for index in range(int(stop / PERIOD) + 1)]
    current_steps = []
    if closed:
        cycles = reference[-49:]
        errors = [value * 1e-12 for value in case["errors_ps"]]
        errors += [errors[-1]] * (len(cycles) - len(errors))
        feedback = [edge for edge in feedback if edge < cycles[0] - 1e-9]
        for edge, error in zip(cycles, errors):
            feedback.append(edge + error)
            if case["feedback"] == "double":
                feedback.append(edge + error + PERIOD / 2)
            elif case["feedback"] == "glitch":
                feedback.append(edge + error + 300e-12)
        feedback.sort()
        current_steps = [(edge, case["current_base"] + cycle * case["current_slope"])
                         for cycle, edge in enumerate(cycles, start=1)]

    # waveforms on the union of their breakpoints
    clock = 1 / (case["ratio"] / PERIOD)
    waves = {
        "v(refclk)": pulses(reference, 0.3e-9, stop),
        "v(fbclk)": pulses(feedback, 0.1e-9, stop),
        "v(clkout)": pulses(np.arange(0.1e-9, stop - clock, clock), clock / 2 - RISE, stop),
    }
    times, levels = [0.0], [case["current_base"]]
    for edge, current in current_steps:
        times += [edge, edge + 1e-15]
        levels += [levels[-1], current]
    times.append(stop)
    levels.append(levels[-1])
    waves["i(vdd)"] = (np.array(times), -np.array(levels))
    for name, value in presets.items():
        waves[f"v({name})"] = (np.array([0.0, 1e-9, 1.001e-9, stop]),
                               np.array([value, value, value + case["drift"], value + case["drift"]]))
    grid = np.unique(np.concatenate([wave[0] for wave in waves.values()]))
    grid = grid[(grid >= 0) & (grid <= stop)]
    columns = [grid] + [np.interp(grid, *waves[name]) for name in names]

    if case.get("damage") != "missing":
        with open(data, "w") as handle:
            handle.write(" ".join(["time"] + names) + "\n")
            for index, row in enumerate(zip(*columns)):
                line = " ".join(f"{value:.15e}" for value in row)
                if case.get("damage") == "garbled" and index == len(grid) // 2:
                    line = line.replace("e", "x", 1)
                handle.write(line + "\n")
    print(f"fake ngspice on {sys.argv[-1]}")
    print(END_MARKER)


if __name__ == "__main__":
    main()
