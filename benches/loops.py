"""Loop gain from double injection, its crossings and margins, and a step's overshoot."""

import math

import numpy as np

from measure import MeasureError


def tian(vx1, ix1, vx2, ix2):
    """Loop gain T from the two injection runs at one break point (Tian's method).

    Run 1 has the voltage source in series at the break (x on the load side) at 1 and the
    current source into x at 0, run 2 the reverse. vx is v(x) and ix the current through the
    voltage source, from x to the driving side. T is positive for negative feedback, so the
    closed loop goes as 1/(1 + T)."""
    vx1, ix1, vx2, ix2 = (np.asarray(value, dtype=complex) for value in (vx1, ix1, vx2, ix2))
    if not vx1.shape == ix1.shape == vx2.shape == ix2.shape:
        raise MeasureError("the two injection runs hold different numbers of points")
    inner = 2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2
    if np.any(inner == 0) or np.any(inner == 1):
        raise MeasureError("the injection runs give no loop gain at some frequency")
    return -1 / (1 - 1 / inner)


class Crossing:
    def __init__(self, frequency, falling, phase_deg):
        self.frequency = frequency
        self.falling = falling
        self.phase_deg = phase_deg
        # distance of the phase from a half turn either way, so lag past 180 degrees is negative
        self.margin_deg = 180 - abs(phase_deg)


def crossings(frequency, gain):
    """Every unity-gain crossing of a loop gain sampled over rising frequencies.

    The gain is interpolated in dB and the phase linearly, both against log frequency. The
    phase is unwrapped from the first point, which is taken within half a turn of zero."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 3 or gain.shape != frequency.shape:
        raise MeasureError("a loop gain needs at least three frequencies, one value each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasureError("the loop gain has values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies do not rise from above zero")
    if np.any(gain == 0):
        raise MeasureError("the loop gain is zero at some frequency")

    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    logf = np.log10(frequency)
    above = level > 0
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = level[index] / (level[index] - level[index + 1])
        at = 10 ** (logf[index] + fraction * (logf[index + 1] - logf[index]))
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        found.append(Crossing(float(at), bool(above[index]), float(angle)))
    return found


def loop_figures(frequency, gain):
    """Unity-gain frequency (the highest falling crossing), the smallest margin over every
    crossing, and the gain at the lowest frequency in dB. The first two are None for a loop
    that never crosses unity."""
    found = crossings(frequency, gain)
    dc_db = float(20 * math.log10(abs(complex(np.asarray(gain)[0]))))
    if not found:
        return None, None, dc_db
    falling = [crossing.frequency for crossing in found if crossing.falling]
    unity = max(falling) if falling else None
    return unity, min(crossing.margin_deg for crossing in found), dc_db


def peak_db(gain):
    return float(20 * math.log10(np.max(np.abs(np.asarray(gain)))))


def _step_levels(time, signal, edge, tail):
    """The record as arrays, the samples before the edge, and the initial and final values:
    the mean before the edge and the mean of the last tail share."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or len(time) < 16 or signal.shape != time.shape:
        raise MeasureError("a step response needs at least 16 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))) or np.any(np.diff(time) <= 0):
        raise MeasureError("the step record is garbled")
    before = time < edge
    if before.sum() < 2 or not time[-1] > edge:
        raise MeasureError(f"the record does not hold the edge at {edge:g} s with time before it")
    end = time >= time[-1] - tail * (time[-1] - edge)
    initial = float(np.mean(signal[before]))
    final = float(np.mean(signal[end]))
    if final == initial:
        raise MeasureError("the signal does not move")
    return time, signal, before, initial, final


def step_response(time, signal, edge, band=0.05, tail=0.1):
    """Overshoot in percent of the step, and the time from the edge until the signal stays
    within band (a share of the step) of its final value.

    The initial value is the mean of the record before the edge and the final value the mean
    of its last tail share."""
    time, signal, before, initial, final = _step_levels(time, signal, edge, tail)
    step = final - initial

    after = time >= edge
    beyond = float(np.max((signal[after] - final) * np.sign(step)))
    overshoot = 100 * max(beyond, 0.0) / abs(step)

    outside = np.abs(signal - final) > band * abs(step)
    outside[before] = False
    if outside[-1]:
        raise MeasureError("the signal is still outside its band at the end of the record")
    if not np.any(outside):
        return overshoot, 0.0
    last = int(np.nonzero(outside)[0][-1])
    # interpolate the re-entry between the last sample outside and the next
    excess = np.abs(signal[last:last + 2] - final) - band * abs(step)
    fraction = excess[0] / (excess[0] - excess[1])
    settled = time[last] + fraction * (time[last + 1] - time[last])
    return overshoot, float(settled - edge)


def ringing(time, signal, edge, tail=0.1):
    """The largest swing past the final value against the step's direction, after the first
    peak, in percent of the step. A second-order response gives the square of its overshoot
    (as a ratio), and a response that only overshoots once and creeps back gives near zero."""
    time, signal, before, initial, final = _step_levels(time, signal, edge, tail)
    step = final - initial
    after = np.nonzero(~before)[0]
    excess = (signal[after] - final) * np.sign(step)
    peak = int(np.argmax(excess))
    if peak == len(after) - 1:
        return 0.0
    return 100 * max(float(-np.min(excess[peak:])), 0.0) / abs(step)
