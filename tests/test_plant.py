# ============================================================================
# test_plant.py    Plant of the logic bench
# ============================================================================
import math

import numpy as np
import pytest

from blendt import plant

WINDOW = (0.27, 0.35, 0.43)
KAPPA = 1.3
BASE_PERIOD = 1 / 9e9
STEP = 8e-12                     # period added by each unit of band code


def band_frequency(band, voltage):
    return math.exp(KAPPA * (voltage - 0.35)) / (BASE_PERIOD + STEP * band)


def ring_table(bands=(0, 1, 2, 4, 8, 16, 31)):
    table = {}
    for band in bands:
        points = (0.0, 0.15, 0.27, 0.35, 0.43, 0.55, 0.70) if band == 0 else WINDOW
        table[band] = [(voltage, band_frequency(band, voltage)) for voltage in points]
    return table


def pump_rows(up=100e-6, mid=100e-6, lsb=1e-6):
    return [(voltage, code, up, mid + lsb * (code - 32))
            for voltage in (0.2, 0.35, 0.5) for code in (0, 16, 32, 48, 63)]


def parameters(**changes):
    values = dict(vdd=0.7, ring=ring_table(), pump=pump_rows(), divider_delay=30e-12,
                  arbiter_offset=0.0, reset=40e-12, reset_long=600e-12, r1=2000.0, c1=25e-12,
                  c2=1.25e-12)
    values.update(changes)
    return plant.Parameters(**values)


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------
def test_ring_sums_single_bit_steps():
    ring = plant.Ring(ring_table())
    for band in (3, 5, 21, 30):
        for voltage in WINDOW:
            assert ring.frequency(band, voltage) == pytest.approx(band_frequency(band, voltage), rel=1e-12)
    assert ring.fit_error[31] < 1e-12


def test_ring_follows_band_zero_beyond_the_window():
    ring = plant.Ring(ring_table())
    # inside the window the ring interpolates between points; outside it takes band 0's steps
    expected = band_frequency(9, 0.43) * band_frequency(0, 0.55) / band_frequency(0, 0.43)
    assert ring.frequency(9, 0.55) == pytest.approx(expected, rel=1e-12)
    assert ring.frequency(9, 0.10) < ring.frequency(9, 0.27)


def test_ring_needs_every_bit_and_a_rising_band_zero():
    table = ring_table()
    del table[4]
    with pytest.raises(plant.PlantError):
        plant.Ring(table)
    table = ring_table()
    table[0] = [(voltage, 9e9) for voltage, _ in table[0]]
    with pytest.raises(plant.PlantError):
        plant.Ring(table)
    with pytest.raises(plant.PlantError):
        plant.Ring(ring_table()).frequency(32, 0.35)


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------
def test_pump_interpolates_code_and_voltage():
    rows = [(voltage, code, 100e-6 + 10e-6 * voltage, 90e-6 + 1e-6 * code)
            for voltage in (0.2, 0.5) for code in (0, 32, 63)]
    pump = plant.Pump(rows)
    up, down = pump.currents(0.35, 40)
    assert up == pytest.approx(103.5e-6)
    assert down == pytest.approx(130e-6)
    assert pump.lsb(0.35) == pytest.approx(1e-6)


def test_pump_rejects_holes_and_codes():
    rows = pump_rows()
    with pytest.raises(plant.PlantError):
        plant.Pump(rows[:-1])
    with pytest.raises(plant.PlantError):
        plant.Pump([row for row in rows if row[1] != 63])
    with pytest.raises(plant.PlantError):
        plant.Pump(rows).currents(0.35, 64)


def test_balance_code_and_seed_sign():
    loop = plant.Plant(parameters(), mismatch=0.10)
    # DN 10% of UP too strong needs ten codes less at 1% a code
    assert loop.balance_code(0.35) == pytest.approx(22.0)
    assert plant.Plant(parameters(), mismatch=-0.10).balance_code(0.35) == pytest.approx(42.0)


def test_bad_record_fails():
    with pytest.raises(plant.PlantError):
        plant.Parameters.from_record({"vdd": 0.7})


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------
def run(loop, controls, cycles):
    return [loop.cycle(controls) for _ in range(cycles)]


def test_held_ring_divides_by_the_ratio():
    loop = plant.Plant(parameters())
    held = plant.Controls(pdn=0, hold=1, pumpen=0, band=5, divsel=0)
    edges = [edge for cycle in run(loop, held, 40) for edge in cycle.edges]
    periods = np.diff(edges)
    assert np.allclose(periods, 16 / band_frequency(5, 0.35), rtol=1e-9)
    assert loop.vctrl == pytest.approx(0.35)


def test_power_down_and_stopped_feedback_give_no_edges():
    loop = plant.Plant(parameters())
    assert not any(cycle.edges for cycle in run(loop, plant.Controls(), 5))
    loop.feedback_stopped = True
    held = plant.Controls(pdn=0, hold=1, pumpen=0, band=5)
    assert not any(cycle.edges for cycle in run(loop, held, 5))


def test_late_follows_the_edge_order_and_the_offset():
    # a ring at exactly 24 x 250 MHz puts FB one divider delay after REF
    frequency = 6e9
    table = {band: [(voltage, frequency) for voltage in (0.0, 0.35, 0.7)] for band in (0, 1, 2, 4, 8, 16)}
    for band in (0, 1, 2, 4, 8, 16):
        table[band] = [(voltage, frequency * math.exp(0.1 * voltage) / math.exp(0.035) / (1 + 1e-3 * band))
                       for voltage in (0.0, 0.27, 0.35, 0.43, 0.7)]
    held = plant.Controls(pdn=0, hold=1, pumpen=0, band=0)
    late = plant.Plant(parameters(ring=table, divider_delay=30e-12, arbiter_offset=0.0))
    early = plant.Plant(parameters(ring=table, divider_delay=30e-12, arbiter_offset=50e-12))
    assert [cycle.late for cycle in run(late, held, 6)][2:] == [1, 1, 1, 1]
    assert [cycle.late for cycle in run(early, held, 6)][2:] == [0, 0, 0, 0]


def settle(mismatch, cycles=1500):
    loop = plant.Plant(parameters(), mismatch=mismatch)
    closed = plant.Controls(pdn=0, hold=0, pumpen=1, long=1, band=8, trim=32)
    errors = []
    for _ in range(cycles):
        for edge in loop.cycle(closed).edges:
            errors.append(edge - round(edge / loop.period) * loop.period)
    return loop, float(np.mean(errors[-50:]))


def test_closed_loop_settles_to_the_pump_offset():
    loop, error = settle(0.0)
    assert abs(error) < 1e-12
    assert band_frequency(8, loop.vctrl) == pytest.approx(6e9, rel=1e-4)
    # with DN 10% strong, UP must run 10% of the 600 ps reset longer, so FB is late
    _, error = settle(0.10)
    assert error == pytest.approx(60e-12, rel=0.1)
    # with DN 10% weak, DN runs from FB and must carry (1/0.9 - 1) of the reset more
    _, error = settle(-0.10)
    assert error == pytest.approx(-600e-12 * (1 / 0.9 - 1), rel=0.1)
