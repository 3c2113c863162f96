# ============================================================================
# loop_model_bench.py    Block-parameter stand-in for the loop bench tests
# ============================================================================
from dataclasses import dataclass

calls = []


@dataclass
class Loop:
    n: int
    f_ref: float
    icp_up: float
    icp_down: float
    r1: float
    c1: float
    c2: float
    kvco: float
    vctrl_lock: float
    reset: float
    delay: float = 0.0


def block_parameters(folder, vdd, n, vctrl_lock, kvco):
    calls.append((folder, vdd, n, vctrl_lock, kvco))
    return Loop(n, 250e6, 100e-6, 100e-6, 2e3, 36e-12, 1.8e-12, kvco, vctrl_lock, 30e-12, 50e-12)
