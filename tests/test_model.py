# ============================================================================
# test_model.py    Tests of the loop model
# ============================================================================
import math

import pytest

from blendt import model as m
from blendt.model import Loop, ModelError

PS = 1e-12
F_REF = 250e6
T_REF = 1 / F_REF


def loop(**changes):
    values = dict(n=24, f_ref=F_REF, icp_up=100e-6, icp_down=100e-6, r1=2e3, c1=26e-12,
                  c2=1.3e-12, kvco=1.3 * 6e9, vctrl_lock=0.36, reset=40 * PS, delay=0.0)
    values.update(changes)
    return Loop(**values)


def matched_loop(delay=0.0):
    """A loop whose crossover sits at 1/sqrt(tau_zero*tau_pole).

    There |G| = K*tau_zero**1.5*tau_pole**0.5 with K = Icp*Kvco/(N*(C1+C2)),
    so Kvco is chosen to make it 1, and the filter's lead is
    atan(sqrt(b+1)) - atan(1/sqrt(b+1)) with b = C1/C2 = 20.
    """
    r1, c1, c2, icp, n = 2e3, 26e-12, 1.3e-12, 100e-6, 24
    zero = r1 * c1
    pole = r1 * c1 * c2 / (c1 + c2)
    gain = 1 / (zero ** 1.5 * pole ** 0.5)
    kvco = gain * n * (c1 + c2) / icp
    omega = 1 / math.sqrt(zero * pole)
    return loop(kvco=kvco, delay=delay), omega


# ----------------------------------------------------------------------------
# Linear loop
# ----------------------------------------------------------------------------
def test_crossover_and_margin_in_closed_form():
    case, omega = matched_loop()
    assert m.bandwidth(case) == pytest.approx(omega / (2 * math.pi), rel=1e-9)
    lead = math.degrees(math.atan(math.sqrt(21)) - math.atan(1 / math.sqrt(21)))
    assert lead == pytest.approx(65.38, abs=0.01)
    sampling = math.degrees(omega * T_REF / 2)
    assert m.phase_margin(case) == pytest.approx(lead - sampling, abs=1e-6)


def test_divider_delay_costs_its_own_phase():
    plain, omega = matched_loop()
    delayed, _ = matched_loop(delay=150 * PS)
    assert m.bandwidth(delayed) == pytest.approx(m.bandwidth(plain), rel=1e-9)
    cost = m.phase_margin(plain) - m.phase_margin(delayed)
    assert cost == pytest.approx(math.degrees(omega * 150 * PS), rel=1e-6)


def test_gain_falls_as_double_integrator_below_the_zero():
    case = loop()
    frequency = 1e3
    expected = case.icp * case.kvco / (case.n * (case.c1 + case.c2) * (2 * math.pi * frequency) ** 2)
    assert abs(m.open_loop_gain(case, frequency)) == pytest.approx(expected, rel=1e-3)


def test_bandwidth_follows_kappa_not_n():
    kappa = 1.3
    wide = loop(n=16, kvco=kappa * 16 * F_REF)
    narrow = loop(n=24, kvco=kappa * 24 * F_REF)
    assert m.bandwidth(wide) == pytest.approx(m.bandwidth(narrow), rel=1e-9)
    assert m.bandwidth(loop(icp_up=200e-6, icp_down=200e-6)) > 1.5 * m.bandwidth(loop())


def test_no_crossing_fails():
    with pytest.raises(ModelError):
        m.bandwidth(loop(kvco=1e20))


# ----------------------------------------------------------------------------
# Transient
# ----------------------------------------------------------------------------
def test_zero_start_stays_at_zero():
    errors = m.transient(loop(delay=120 * PS), 0.0, 0.0)
    assert len(errors) == 48
    assert max(abs(error) for error in errors) < 1e-20


def test_first_cycle_of_an_offset_start():
    # Equal currents cancel while both are on, so the first count runs at
    # f(V) throughout and its period is N/f_lock*exp(-kappa*dv).
    case, offset = loop(delay=80 * PS), 0.0036
    errors = m.transient(case, 0.0, offset)
    assert errors[1] == pytest.approx(T_REF * (math.exp(-case.kappa * offset) - 1), rel=1e-9)
    assert errors[1] < -15 * PS
    lower = m.transient(case, 0.0, -offset)
    assert lower[1] > 15 * PS


@pytest.mark.parametrize("sign", [1, -1])
def test_step_comes_back_with_its_sign(sign):
    step = sign * 222 * PS
    errors = m.transient(loop(), step, 0.0)
    assert errors[0] == step
    assert 0.4 < errors[1] / step < 0.9
    assert abs(errors[-1]) < 10 * PS


@pytest.mark.parametrize("up, down", [(100e-6, 105e-6), (105e-6, 100e-6)])
def test_mismatch_sets_the_static_offset(up, down):
    reset = 40 * PS
    errors = m.transient(loop(icp_up=up, icp_down=down, reset=reset, delay=60 * PS), 0.0, 0.0, 600)
    if down > up:
        expected = reset * (down - up) / up
    else:
        expected = -reset * (up - down) / down
    assert errors[-1] == pytest.approx(expected, rel=1e-3)
    assert abs(expected) == pytest.approx(2 * PS, rel=0.03)


@pytest.mark.parametrize("charge", [0.5e-15, -0.5e-15])
def test_coincident_charge_sets_the_static_offset(charge):
    # extra UP charge on every event must be paid back by FB arriving early
    errors = m.transient(loop(charge=charge, delay=60 * PS), 0.0, 0.0, 600)
    assert errors[-1] == pytest.approx(-charge / 100e-6, rel=1e-3)


def test_residue_is_signed_mean():
    errors = [0.0] * 40 + [1.0, 3.0] * 4
    assert m.residue(errors) == pytest.approx(2.0)
    assert m.residue([-value for value in errors]) == pytest.approx(-2.0)
    with pytest.raises(ModelError):
        m.residue(errors[:47])
    with pytest.raises(ModelError):
        m.residue(errors[:40] + [float("nan")] * 8)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("changes", [
    dict(icp_down=-100e-6), dict(n=0), dict(n=2.5), dict(c1=0.0), dict(kvco=float("nan")),
    dict(reset=2.5e-9), dict(delay=-1e-12), dict(r1="2k"), dict(n=True),
    dict(reset=0.0, charge=1e-15), dict(charge=float("inf")),
])
def test_bad_parameters_fail(changes):
    with pytest.raises(ModelError):
        loop(**changes)


@pytest.mark.parametrize("arguments", [
    (2.1e-9, 0.0, 48), (float("nan"), 0.0, 48), (0.0, 0.9, 48), (0.0, 0.0, 0), (0.0, 0.0, 4.5),
])
def test_bad_transient_inputs_fail(arguments):
    with pytest.raises(ModelError):
        m.transient(loop(), *arguments)


def test_transient_needs_a_loop():
    with pytest.raises(ModelError):
        m.transient({"n": 24}, 0.0, 0.0)


def test_bad_frequency_fails():
    with pytest.raises(ModelError):
        m.open_loop_gain(loop(), -1.0)
