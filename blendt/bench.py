# ============================================================================
# bench.py    Errors, log and exit of the command benches
# ============================================================================
import resource
import sys

from blendt import measure, ngspice


class BenchError(RuntimeError):
    """The bench could not produce its figures."""


def log(text):
    print(text, file=sys.stderr, flush=True)


def cpu_seconds():
    """User and system CPU time of the finished ngspice runs."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def band_search(frequency_at, target, bands, steps):
    """Binary search over the band code (0 the fastest); the band nearer the target is kept."""
    fast, slow = 0, bands - 1
    if frequency_at(fast) < target:
        return fast
    if frequency_at(slow) > target:
        return slow
    for _ in range(steps):
        if slow - fast <= 1:
            break
        middle = (fast + slow) // 2
        if frequency_at(middle) >= target:
            fast = middle
        else:
            slow = middle
    return min((fast, slow), key=lambda band: abs(frequency_at(band) - target))


def run(main, label, *errors):
    """Run a bench's main(); a failure it names prints as 'label: reason' and exits with 1."""
    try:
        main()
    except (BenchError, ngspice.SimulationError, measure.MeasureError, *errors) as error:
        print(f"{label}: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
