#!/usr/bin/env python3
# ============================================================================
# pump.py    Charge pump trim and matching bench
# ============================================================================
"""Pump currents, trim curve, charge mismatch and stack margins at one corner."""

import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blendt import measure, ngspice  # noqa: E402

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
VCTRL_POINTS = (0.27, 0.35, 0.43)
CODES = range(64)
MID_CODE = 32
LEAD = 200e-12
FIRST_EVENT = 0.4e-9
SPACING = 0.6e-9
INPUT_HIGH = 300e-12
EDGE = 15e-12
VCTRL_RAMP = 50e-12
MAX_STEP = 2e-12
WORKERS = 2

# windows relative to the leading detector input edge
CHARGE_WINDOW = (-50e-12, 450e-12)
PLATEAU_WINDOW = (110e-12, 210e-12)
VCTRL_STEP_AT = 470e-12

# stack devices of the cp cell: (figure name, instance, high node, low node)
UP_STACK = [("up_source", "n16", "xc.nodep", "xc.npc"),
            ("up_cascode", "n17", "xc.npc", "out")]
DN_STACK = [("dn_cascode", "n18", "out", "xc.nx"),
            ("dn_source", "n19", "xc.nx", "xc.noden")]

TRACES = ["i(vout)", "v(up)", "v(dn)", "v(xc.upbg)", "v(xc.upx)", "v(xc.dng)", "v(xc.dnx)"]


class BenchError(RuntimeError):
    """The bench could not produce its figures."""


def label(voltage):
    return f"0v{round(voltage * 100):02d}"


def supply():
    return float(os.environ["SIGNOFF_VDD"])


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def trim_sources(code):
    return "\n".join(f"vt{bit} t{bit} 0 {'{vdd}' if (code >> bit) & 1 else '0'}"
                     for bit in range(6))


def bias_and_pump(code, inputs):
    return f"""vdd vdd 0 {{vdd}}
vpdn pdn 0 0
xb vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias
ven en 0 {{vdd}}
{trim_sources(code)}
{inputs}
xc vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas out cp"""


def operating_deck(title, points):
    """Operating points with the pump held on by static inputs, one per entry of points."""
    header = ngspice.environment_header()
    inputs = """.param vctrl=0.35 upon=0 dnon=0
vup up 0 {vdd*upon}
vupb upb 0 {vdd*(1-upon)}
vdn dn 0 {vdd*dnon}
vdnb dnb 0 {vdd*(1-dnon)}"""
    lines = []
    for name, (voltage, up_on, down_on, probes) in points.items():
        lines += [f"alterparam vctrl={voltage}", f"alterparam upon={up_on}",
                  f"alterparam dnon={down_on}", "reset", "op"]
        for probe, expression in probes.items():
            lines.append(f"let {name}_{probe} = {expression}")
            lines.append(f"print {name}_{probe}")
    control = "\n".join(lines)
    return f"""{title}
{header}
.include "{ngspice.netlist_path()}"

{bias_and_pump(MID_CODE, inputs)}
vout out 0 {{vctrl}}

.control
{control}
echo {ngspice.END_MARKER}
.endc
.end
"""


def pwl(points):
    return " ".join(f"{time:.6e} {value}" for time, value in points)


def input_pulses(edges):
    """Full-swing pulses of INPUT_HIGH, one per leading edge, with EDGE transitions."""
    points = [(0.0, 0)]
    for edge in edges:
        points += [(edge, 0), (edge + EDGE, "{vdd}"),
                   (edge + INPUT_HIGH, "{vdd}"), (edge + INPUT_HIGH + EDGE, 0)]
    return pwl(points)


def events():
    """(VCTRL, kind, time of the leading input edge) for every pulse of a run."""
    plan = []
    for index, (voltage, kind) in enumerate((v, k) for v in VCTRL_POINTS for k in ("up", "dn")):
        plan.append((voltage, kind, FIRST_EVENT + index * SPACING))
    return plan


def transient_deck(title, code, initial, data, max_step=MAX_STEP):
    header = ngspice.environment_header()
    plan = events()
    reference = [t if kind == "up" else t + LEAD for _, kind, t in plan]
    feedback = [t + LEAD if kind == "up" else t for _, kind, t in plan]
    levels = [(0.0, plan[0][0])]
    for (previous, _, _), (voltage, _, time) in zip(plan, plan[1:]):
        if voltage != previous:
            step = time - SPACING + VCTRL_STEP_AT
            levels += [(step, previous), (step + VCTRL_RAMP, voltage)]
    # Stop a fraction of a step off the 2 ps grid: a stop time on the grid leaves a last
    # step of a few 1e-24 s that ngspice rejects as too small.
    stop = plan[-1][2] + SPACING + max_step / 4
    inputs = f"""vref refsource 0 pwl({input_pulses(reference)})
rref refsource refin 1k
xrefbuf vdd 0 refin ref refbuf
vfb fbsource 0 pwl({input_pulses(feedback)})
rfb fbsource fbin 1k
xfbbuf vdd 0 fbin fb refbuf
vlong longsource 0 0
rlong longsource long 1k
xpfd vdd 0 ref fb long up upb dn dnb pfd"""
    return f"""{title}
{header}
.include "{ngspice.netlist_path()}"

{bias_and_pump(code, inputs)}
vout out 0 pwl({pwl(levels)})

* The operating point with the detector converges only when given the pump's
* own operating point (pump off) as a start.
.ic {initial}
.options method=trap
.tran 1p {stop:.6e} 0 {max_step:.3e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {data} {' '.join(TRACES)}
echo {ngspice.END_MARKER}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------
def node_voltages(log):
    """{node: volts} from the output of ``print all``."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z0-9_.]+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if not math.isfinite(value):
                raise BenchError(f"node {match.group(1)} reads {match.group(2)}")
            found[match.group(1).lower()] = value
    return found


def initial_state(folder):
    """.ic text from the operating point of bias and pump with the pump off."""
    header = ngspice.environment_header()
    inputs = "vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}"
    deck = f"""pump bench idle operating point
{header}
.include "{ngspice.netlist_path()}"

{bias_and_pump(MID_CODE, inputs)}
vout out 0 {VCTRL_POINTS[0]}

.control
op
print all
echo {ngspice.END_MARKER}
.endc
.end
"""
    log = ngspice.run(deck, folder, "idle")
    voltages = node_voltages(log)
    kept = {node: value for node, value in voltages.items()
            if node.startswith(("xc.", "xb.")) or node in
            ("nbias", "ncas", "pbias", "pcas", "rbias", "vhalf", "up", "upb", "dn", "dnb")}
    if "xb.na" not in kept or "xc.ntrim" not in kept:
        raise BenchError(f"the idle operating point in {folder} lacks the bias nodes")
    return " ".join(f"v({node})={value:.6g}" for node, value in sorted(kept.items()))


def margins(folder):
    """Vds - Vdsat (mV) of every stack device and the switch drops, at both window ends."""
    points = {}
    for voltage in (VCTRL_POINTS[0], VCTRL_POINTS[-1]):
        for name, stack, up_on in (("up", UP_STACK, 1), ("dn", DN_STACK, 0)):
            probes = {"vdd": "v(vdd)", "nodep": "v(xc.nodep)", "noden": "v(xc.noden)"}
            for figure, device, high, low in stack:
                probes[f"{figure}_vds"] = f"v({high}) - v({low})"
                probes[f"{figure}_vdsat"] = f"@n.xc.{device}[vdssat]"
            points[f"{name}{label(voltage)}"] = (voltage, up_on, 1 - up_on, probes)
    log = ngspice.run(operating_deck("pump bench stack margins", points), folder, "margins")
    wanted = [f"{point}_{probe}" for point, (_, _, _, probes) in points.items() for probe in probes]
    value = ngspice.values(log, wanted)
    figures = {}
    for voltage in (VCTRL_POINTS[0], VCTRL_POINTS[-1]):
        for name, stack in (("up", UP_STACK), ("dn", DN_STACK)):
            point = f"{name}{label(voltage)}"
            for figure, _, _, _ in stack:
                margin = value[f"{point}_{figure}_vds"] - value[f"{point}_{figure}_vdsat"]
                figures[f"margin_{figure}_{label(voltage)}_mv"] = 1e3 * margin
        up, down = f"up{label(voltage)}", f"dn{label(voltage)}"
        figures[f"switch_drop_up_{label(voltage)}_mv"] = 1e3 * (value[f"{up}_vdd"] - value[f"{up}_nodep"])
        figures[f"switch_drop_dn_{label(voltage)}_mv"] = 1e3 * value[f"{down}_noden"]
    return figures


# ----------------------------------------------------------------------------
# Transients
# ----------------------------------------------------------------------------
def first_after(time, signal, level, edge, start, stop=None):
    found = measure.crossings(time, signal, level, edge, start=start, stop=stop)
    if found.size == 0:
        raise BenchError(f"no {edge} crossing of {level:.3g} between {start:.4g} s and {stop} s")
    return float(found[0])


def pulse_figures(table, vdd):
    """Charge, plateau current and turn-on delay of every pulse, keyed by (VCTRL, kind)."""
    time, current = table["time"], table["i(vout)"]
    result = {}
    for voltage, kind, start in events():
        charge = measure.charge(time, current, start + CHARGE_WINDOW[0], start + CHARGE_WINDOW[1])
        plateau = measure.charge(time, current, start + PLATEAU_WINDOW[0],
                                 start + PLATEAU_WINDOW[1]) / (PLATEAU_WINDOW[1] - PLATEAU_WINDOW[0])
        # each search ends with its own event, so a missing pulse never borrows the next one
        end = start + SPACING
        command = first_after(time, table[f"v({kind})"], vdd / 2, "rise", start, end)
        if kind == "up":
            onset = first_after(time, current, plateau / 2, "rise", command, end)
        else:
            onset = first_after(time, current, plateau / 2, "fall", command, end)
        result[(voltage, kind)] = {"charge": charge, "current": plateau, "delay": onset - command}
    return result


def delay_td(table, vdd):
    """td of both injection pairs: lag of UPX behind UPBG rising and DNX behind DNG falling."""
    time = table["time"]
    start = events()[0][2]
    rise = first_after(time, table["v(xc.upbg)"], vdd / 2, "rise", start)
    td_up = first_after(time, table["v(xc.upx)"], vdd / 2, "fall", rise) - rise
    fall = first_after(time, table["v(xc.dng)"], vdd / 2, "fall", start)
    td_dn = first_after(time, table["v(xc.dnx)"], vdd / 2, "rise", fall) - fall
    return td_up, td_dn


def run_code(folder, code, initial, vdd):
    name = f"code{code:02d}"
    data = Path(folder) / f"{name}.txt"
    title = f"pump bench trim code {code}"
    try:
        ngspice.run(transient_deck(title, code, initial, data), folder, name)
    except ngspice.SimulationError as error:
        # At ff and -40 C one run stopped on a 2.5e-24 s step near the first
        # DN pulse; the same deck runs through with half the step, so a run
        # that stops on a time step is retried once that way.
        if "Timestep too small" not in str(error):
            raise
        print(f"code {code}: the run stopped on its time step, so it is run again with a "
              f"{MAX_STEP / 2:.1e} s step", file=sys.stderr)
        ngspice.run(transient_deck(title, code, initial, data, MAX_STEP / 2), folder, name + "_fine")
    table = measure.read_table(data, TRACES)
    return pulse_figures(table, vdd), table


def mismatch(pulses, voltage):
    """|Qup - Qdn| / mean in percent at one VCTRL point, Qdn taken as a magnitude."""
    up = pulses[(voltage, "up")]["charge"]
    down = -pulses[(voltage, "dn")]["charge"]
    if up <= 0 or down <= 0:
        raise BenchError(f"pulse charge of the wrong sign at {voltage} V: up {up:.4g} C, dn {-down:.4g} C")
    return 100.0 * abs(up - down) / (0.5 * (up + down))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = supply()

    figures = margins(folder / "op")
    initial = initial_state(folder / "op")

    def job(code):
        return code, run_code(folder / f"code{code:02d}", code, initial, vdd)

    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for code, (pulses, table) in pool.map(job, CODES):
            results[code] = pulses
            if code == MID_CODE:
                td_up, td_dn = delay_td(table, vdd)

    for code in CODES:
        figures[f"idn_code_{code:02d}_ua"] = -1e6 * results[code][(0.35, "dn")]["current"]
    middle = results[MID_CODE]
    for voltage in VCTRL_POINTS:
        figures[f"iup_ua_{label(voltage)}"] = 1e6 * middle[(voltage, "up")]["current"]
    for voltage in VCTRL_POINTS:
        figures[f"idn_ua_{label(voltage)}"] = -1e6 * middle[(voltage, "dn")]["current"]
    for voltage in VCTRL_POINTS:
        figures[f"mismatch_mid_nominal_{label(voltage)}_pct"] = mismatch(middle, voltage)
    figures["mismatch_mid_nominal_pct"] = max(mismatch(middle, v) for v in VCTRL_POINTS)
    for voltage in VCTRL_POINTS:
        skew = middle[(voltage, "up")]["delay"] - middle[(voltage, "dn")]["delay"]
        figures[f"turn_on_skew_{label(voltage)}_ps"] = 1e12 * skew
    figures["turn_on_up_ps"] = 1e12 * middle[(0.35, "up")]["delay"]
    figures["turn_on_dn_ps"] = 1e12 * middle[(0.35, "dn")]["delay"]
    figures["td_up_ps"], figures["td_dn_ps"] = 1e12 * td_up, 1e12 * td_dn

    curve = [figures[f"idn_code_{code:02d}_ua"] for code in CODES]
    steps = [high - low for low, high in zip(curve, curve[1:])]
    figures["trim_lsb_mid_ua"] = curve[MID_CODE] - curve[MID_CODE - 1]
    figures["trim_lsb_mid_pct"] = 100.0 * figures["trim_lsb_mid_ua"] / figures["iup_ua_0v35"]
    figures["trim_step_min_ua"] = min(steps)
    figures["trim_range_low_pct"] = 100.0 * (curve[0] / figures["iup_ua_0v35"] - 1)
    figures["trim_range_high_pct"] = 100.0 * (curve[-1] / figures["iup_ua_0v35"] - 1)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["ngspice_cpu_s"] = cpu.ru_utime + cpu.ru_stime

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, BenchError, KeyError, OSError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
