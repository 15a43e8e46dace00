import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loops  # noqa: E402
from measure import MeasureError  # noqa: E402


def injection_runs(forward, source_impedance, load_admittance):
    """Both injection runs at a break whose driving side is forward times v(x) behind a source
    impedance, and whose load side is an admittance: what ngspice would give."""
    d = 1 + forward + source_impedance * load_admittance
    vx1 = 1 / d
    ix1 = -load_admittance * vx1
    vx2 = source_impedance / d
    ix2 = 1 - load_admittance * vx2
    return vx1, ix1, vx2, ix2


def two_pole(frequency, dc=100.0, first=10e3, second=1e6):
    s = 2j * math.pi * frequency
    return dc / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


# Tian's combination
def test_tian_gives_the_loaded_loop_gain():
    frequency = np.logspace(1, 8, 141)
    s = 2j * math.pi * frequency
    forward = two_pole(frequency)
    source = 2e3 + s * 0  # diode-like driving side
    load = 1 / 50e3 + s * 1e-12
    gain = loops.tian(*injection_runs(forward, source, load))
    assert gain == pytest.approx(forward / (1 + source * load), rel=1e-9)
    # negative feedback gives a positive gain at DC
    assert gain[0].real > 90 and abs(gain[0].imag) < 0.2


def test_tian_is_not_the_voltage_ratio_with_a_heavy_load():
    frequency = np.array([1e3, 1e4, 1e5])
    forward = two_pole(frequency)
    vx1, ix1, vx2, ix2 = injection_runs(forward, 10e3, 1 / 10e3)
    gain = loops.tian(vx1, ix1, vx2, ix2)
    # half of the forward gain is lost in the divider, which the voltage run alone misses
    assert abs(gain[0]) == pytest.approx(abs(forward[0]) / 2, rel=1e-9)
    assert (1 - vx1[0]) / vx1[0] == pytest.approx(forward[0] + 1, rel=1e-9)


def test_tian_sign_of_positive_feedback():
    vx1, ix1, vx2, ix2 = injection_runs(np.array([-0.05, -0.05, -0.05]), 1e3, 1e-6)
    gain = loops.tian(vx1, ix1, vx2, ix2)
    assert gain[0].real == pytest.approx(-0.05 / 1.001)


def test_tian_refuses_runs_of_unequal_length():
    with pytest.raises(MeasureError, match="different numbers"):
        loops.tian([1, 2], [1, 2], [1, 2], [1])


# crossings and margins
def test_two_pole_crossing_and_margin():
    frequency = np.logspace(1, 8, 176)
    unity, margin, dc_db = loops.loop_figures(frequency, two_pole(frequency))
    # |T| = 1 solved as a quadratic in f squared
    f1, f2 = 10e3, 1e6
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    a = 1 / (f1 ** 2 * f2 ** 2)
    expected = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - 100 ** 2))) / (2 * a))
    phase = -math.degrees(math.atan(expected / f1) + math.atan(expected / f2))
    assert unity == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(180 + phase, abs=0.5)
    assert dc_db == pytest.approx(40.0, abs=0.01)
    assert 50 < margin < 60


def test_a_third_pole_takes_margin_below_zero():
    frequency = np.logspace(1, 9, 201)
    s = 2j * math.pi * frequency
    gain = two_pole(frequency, dc=1e4, first=1e3, second=1e6) / (1 + s / (2 * math.pi * 2e6))
    unity, margin, _ = loops.loop_figures(frequency, gain)
    # lag past half a turn at the crossing reads as a negative margin, not as a lead
    assert margin < 0
    assert 1e6 < unity < 5e6


def band_pass(frequency, gain, low, high, order=1, extra=None):
    s = 2j * math.pi * frequency
    rising = ((s / (2 * math.pi * low)) / (1 + s / (2 * math.pi * low))) ** order
    shape = gain * rising / (1 + s / (2 * math.pi * high))
    if extra:
        shape = shape / (1 + s / (2 * math.pi * extra))
    return shape


def dense_crossings(shape):
    frequency = np.logspace(1, 9, 400001)
    level = np.abs(shape(frequency))
    index = np.nonzero((level[:-1] > 1) != (level[1:] > 1))[0]
    return frequency[index]


def test_two_crossings_worst_at_the_falling_one():
    def shape(f):
        return band_pass(f, 20, 10e3, 100e3, extra=300e3)
    frequency = np.logspace(1, 9, 201)
    found = loops.crossings(frequency, shape(frequency))
    expected = dense_crossings(shape)
    assert [crossing.falling for crossing in found] == [False, True]
    assert [crossing.frequency for crossing in found] == pytest.approx(list(expected), rel=0.01)
    unity, margin, dc_db = loops.loop_figures(frequency, shape(frequency))
    assert unity == pytest.approx(expected[1], rel=0.01)
    assert margin == pytest.approx(found[1].margin_deg)
    assert found[1].margin_deg < found[0].margin_deg
    assert dc_db < -20


def test_two_crossings_worst_at_the_rising_one():
    def shape(f):
        return band_pass(f, 400, 100e3, 1e3, order=2)
    frequency = np.logspace(1, 9, 201)
    found = loops.crossings(frequency, shape(frequency))
    assert [crossing.falling for crossing in found] == [False, True]
    unity, margin, _ = loops.loop_figures(frequency, shape(frequency))
    # the rising edge comes with nearly two zeros' lead, the falling one with one pole's lag
    assert found[0].margin_deg < found[1].margin_deg
    assert margin == pytest.approx(found[0].margin_deg)
    assert unity == pytest.approx(found[1].frequency)
    assert unity == pytest.approx(dense_crossings(shape)[1], rel=0.01)


def test_the_highest_falling_crossing_is_the_unity_gain_frequency():
    frequency = np.logspace(1, 9, 201)
    gain = band_pass(frequency, 20, 1e3, 10e3) + band_pass(frequency, 20, 1e6, 10e6)
    found = loops.crossings(frequency, gain)
    falling = [crossing.frequency for crossing in found if crossing.falling]
    assert len(falling) >= 2
    unity, _, _ = loops.loop_figures(frequency, gain)
    assert unity == max(falling) and unity > 50e6


def test_a_loop_that_never_crosses_has_no_figures():
    frequency = np.logspace(1, 8, 50)
    unity, margin, dc_db = loops.loop_figures(frequency, two_pole(frequency, dc=0.8))
    assert unity is None and margin is None
    assert dc_db == pytest.approx(20 * math.log10(0.8), abs=0.01)


@pytest.mark.parametrize("frequency, gain, message", [
    ([1e3, 1e4], [2, 0.5], "at least three"),
    ([1e3, 1e4, 1e5], [2, 0.5], "at least three"),
    ([1e3, 1e4, 1e4], [2, 1.5, 0.5], "do not rise"),
    ([0, 1e4, 1e5], [2, 1.5, 0.5], "do not rise"),
    ([1e3, 1e4, 1e5], [2, float("nan"), 0.5], "not finite"),
    ([1e3, 1e4, 1e5], [2, 0, 0.5], "zero"),
])
def test_garbled_loop_gains_fail(frequency, gain, message):
    with pytest.raises(MeasureError, match=message):
        loops.loop_figures(frequency, gain)


# step response
def second_order(time, edge, damping, natural, initial, step):
    t = np.clip(time - edge, 0, None)
    damped = natural * math.sqrt(1 - damping ** 2)
    angle = math.acos(damping)
    shape = 1 - np.exp(-damping * natural * t) * np.sin(damped * t + angle) / math.sqrt(1 - damping ** 2)
    return initial + step * shape


def test_second_order_overshoot():
    time = np.linspace(0, 40e-6, 40001)
    signal = second_order(time, 5e-6, 0.5, 2 * math.pi * 1e6, 0.55, 5e-3)
    overshoot, settle = loops.step_response(time, signal, 5e-6)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), abs=0.05)
    assert overshoot == pytest.approx(16.30, abs=0.05)
    assert 0.5e-6 < settle < 3e-6


def test_second_order_ringing_is_the_overshoot_squared():
    time = np.linspace(0, 40e-6, 40001)
    for damping in (0.5, 0.3):
        signal = second_order(time, 5e-6, damping, 2 * math.pi * 1e6, 0.55, 5e-3)
        overshoot = math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
        assert loops.ringing(time, signal, 5e-6) == pytest.approx(100 * overshoot ** 2, abs=0.05)
    falling = second_order(time, 5e-6, 0.3, 2 * math.pi * 1e6, 0.56, -5e-3)
    assert loops.ringing(time, falling, 5e-6) == pytest.approx(100 * math.exp(-2 * math.pi * 0.3 / math.sqrt(0.91)), abs=0.05)


def test_one_overshoot_that_creeps_back_does_not_ring():
    time = np.linspace(0, 30e-6, 30001)
    t = np.clip(time - 2e-6, 0, None)
    signal = 0.55 + 5e-3 * (1 - np.exp(-t / 50e-9)) + 2e-3 * (np.exp(-t / 100e-9) - np.exp(-t / 50e-9)) * 4
    overshoot, _ = loops.step_response(time, signal, 2e-6)
    assert overshoot > 20
    assert loops.ringing(time, signal, 2e-6) == pytest.approx(0, abs=1e-6)
    assert loops.ringing(time, 0.55 + 5e-3 * (1 - np.exp(-t / 1e-6)), 2e-6) == pytest.approx(0, abs=1e-6)


def test_falling_step_reads_the_same():
    time = np.linspace(0, 40e-6, 40001)
    rising = loops.step_response(time, second_order(time, 5e-6, 0.3, 2 * math.pi * 1e6, 0.55, 5e-3), 5e-6)
    falling = loops.step_response(time, second_order(time, 5e-6, 0.3, 2 * math.pi * 1e6, 0.56, -5e-3), 5e-6)
    assert falling == pytest.approx(rising, rel=1e-6)
    assert rising[0] == pytest.approx(100 * math.exp(-math.pi * 0.3 / math.sqrt(0.91)), abs=0.05)


def test_first_order_settles_at_three_time_constants():
    time = np.linspace(0, 30e-6, 30001)
    tau = 1e-6
    signal = 0.55 + 5e-3 * (1 - np.exp(-np.clip(time - 2e-6, 0, None) / tau))
    overshoot, settle = loops.step_response(time, signal, 2e-6)
    assert overshoot == pytest.approx(0, abs=1e-6)
    assert settle == pytest.approx(tau * math.log(20), rel=0.01)
    # the band is a share of the step
    assert loops.step_response(time, signal, 2e-6, band=0.02)[1] == pytest.approx(tau * math.log(50), rel=0.01)


def test_step_record_that_has_not_settled_fails():
    time = np.linspace(0, 10e-6, 1001)
    signal = 0.55 + 5e-3 * (time > 2e-6) * np.sin(2 * math.pi * 1e6 * time) ** 2
    with pytest.raises(MeasureError, match="outside its band"):
        loops.step_response(time, signal, 2e-6)


@pytest.mark.parametrize("time, signal, edge, message", [
    (np.linspace(0, 1e-6, 10), np.ones(10), 0.5e-6, "16 samples"),
    (np.linspace(0, 1e-6, 100), np.ones(99), 0.5e-6, "16 samples"),
    (np.linspace(0, 1e-6, 100), np.full(100, np.nan), 0.5e-6, "garbled"),
    (np.linspace(0, 1e-6, 100), np.ones(100), 0.0, "does not hold the edge"),
    (np.linspace(0, 1e-6, 100), np.ones(100), 2e-6, "does not hold the edge"),
    (np.linspace(0, 1e-6, 100), np.ones(100), 0.5e-6, "does not move"),
])
def test_garbled_steps_fail(time, signal, edge, message):
    with pytest.raises(MeasureError, match=message):
        loops.step_response(time, signal, edge)
    with pytest.raises(MeasureError, match=message):
        loops.ringing(time, signal, edge)


def test_peak_of_a_band_pass():
    frequency = np.logspace(1, 9, 801)
    gain = band_pass(frequency, 0.5, 10e3, 10e6)
    assert loops.peak_db(gain) == pytest.approx(20 * math.log10(0.5), abs=0.05)
    assert loops.loop_figures(frequency, gain)[:2] == (None, None)
