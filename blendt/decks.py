# ============================================================================
# decks.py    Sources, loads and control blocks of the bench decks
# ============================================================================
from blendt import ngspice

PIN_RESISTANCE = "1k"
CLOCK_RESISTANCE = "200"

RING_START = """* The ring's operating point is its metastable state, so the run starts
* from these tap levels with every other node at 0 V.
.ic v(p1)=0 v(p2)={vdd} v(p3)=0"""


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
def level(value):
    """Source value of a pin: 1 and 0 are the rails, text stands as written."""
    if isinstance(value, str):
        return value
    return "{vdd}" if value else "0"


def driver(name, node, value, resistance, drive=None):
    """Source v<name> on the drive node, and r<name> from there to the node."""
    drive = drive or f"drive_{node}"
    return f"v{name} {drive} 0 {value}\nr{name} {drive} {node} {resistance}"


def static_pins(levels, resistance=PIN_RESISTANCE):
    """Every pin from its own source through the resistance."""
    return "\n".join(driver(f"pin_{pin}", pin, level(value), resistance) for pin, value in levels.items())


def supply(levels):
    """The supply, then the static pins."""
    return "vdd vdd 0 {vdd}\n" + static_pins(levels)


def clock(name, node, period, drive, edge, delay=None, resistance=CLOCK_RESISTANCE):
    """Square clock through the resistance, first rising at delay (half a period unless given)."""
    delay = period / 2 if delay is None else delay
    pulse = f"pulse(0 {{vdd}} {delay:.6e} {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})"
    return driver(name, node, pulse, resistance, drive)


def pulses(rises, width, edge, centred=False):
    """PWL points of full-swing pulses, one rising at each time and high for its width.

    width is one value for all pulses or one per pulse. Centred edges straddle
    their times; otherwise each edge starts at its time.
    """
    widths = width if isinstance(width, (list, tuple)) else [width] * len(rises)
    lead = edge / 2 if centred else 0.0
    points = ["0 0"]
    for rise, high in zip(rises, widths):
        points += [f"{rise - lead:.6e} 0", f"{rise + (edge - lead):.6e} {{vdd}}",
                   f"{rise + high - lead:.6e} {{vdd}}", f"{rise + high + (edge - lead):.6e} 0"]
    return " ".join(points)


# ----------------------------------------------------------------------------
# Wire loads
# ----------------------------------------------------------------------------
def wire_loads(nets):
    """A wire load on each net, numbered cw1 up, with the ground column aligned."""
    names = [f"cw{index} {net}" for index, net in enumerate(nets, start=1)]
    width = max(len(name) for name in names) + 1
    return "\n".join(f"{name:<{width}}0 {{wire_cap}}" for name in names)


def net_wire_loads(nets, prefix, width):
    """A wire load on each net, named after the net, in columns of the given width."""
    return "\n".join(f"{prefix}{net:<{width}} {net:<{width}} 0 {{wire_cap}}" for net in nets)


# ----------------------------------------------------------------------------
# Control blocks
# ----------------------------------------------------------------------------
def control(*steps):
    """.control block of the steps, closed by the end marker, and the deck's .end."""
    return "\n".join((".control", *steps, f"echo {ngspice.END_MARKER}", ".endc", ".end")) + "\n"


def tran(step, stop, max_step, initial=False):
    """tran statement; a step given as text (1p) stands as written."""
    first = step if isinstance(step, str) else f"{step:.3e}"
    return f"tran {first} {stop:.6e} 0 {max_step:.3e}" + (" uic" if initial else "")


def joined(traces):
    return traces if isinstance(traces, str) else " ".join(traces)


def transient(traces, data, stop, step, max_step=None, initial=True):
    """.save of the traces and a .control block that runs the transient and writes them to data."""
    traces = joined(traces)
    return f".save {traces}\n" + control(tran(step, stop, step if max_step is None else max_step, initial),
                                       "set wr_singlescale", "set wr_vecnames", f"wrdata {data} {traces}")


def written_run(traces, data, save=False):
    """.control block that runs the deck's own analysis and writes the traces to data."""
    traces = joined(traces)
    saved = [f"save {traces}"] if save else []
    return control("set wr_singlescale", "set wr_vecnames", *saved, "run", f"wrdata {data} {traces}")
