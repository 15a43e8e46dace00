"""Measurements on ngspice waveform tables, shared by the benches' post scripts."""

import math
import pathlib
import re
import subprocess

import numpy as np


class MeasureError(Exception):
    """The waveform cannot give the figure: missing, garbled or too short."""


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as arrays."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (header: {' '.join(header)})")
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} rows")
    try:
        values = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from error
    if values.shape[1] != len(header) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} has short rows or values that are not finite")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise MeasureError(f"{path}: its time column does not rise")
    return {name: values[:, header.index(name)] for name in columns}


def window(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    return (time >= start) & (time <= stop)


def tone_amplitude(time, signal, frequency, start, stop):
    """Peak amplitude of one tone over a window of uniform samples (a single DFT bin).

    The window must hold whole cycles of the tone and of everything else in the signal,
    because no taper is applied."""
    window(time, start, stop)  # only its check that the window lies within the record
    steps = np.diff(time)
    step = float(np.median(steps))
    if len(time) < 16 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise MeasureError("tone_amplitude needs at least 16 uniform samples (linearize the record)")

    # exactly the samples that span the window once, counted rather than compared in time
    count = int(round((stop - start) / step))
    first = int(round((start - time[0]) / step))
    if count < 16 or first + count > len(time):  # rounding at the record's closing sample
        raise MeasureError(f"the window {start:g} to {stop:g} s holds too few samples")
    t, x = time[first:first + count], signal[first:first + count]
    cycles = frequency * count * step
    if abs(cycles - round(cycles)) > 0.01:
        raise MeasureError(f"{frequency:g} Hz makes {cycles:.3f} cycles in the window, not a whole number")
    bin_value = np.sum(x * np.exp(-2j * math.pi * frequency * (t - t[0])))
    return 2 * abs(bin_value) / len(t)


def rejection_db(time, signal, wanted, unwanted, start, stop):
    """Ratio in dB of the wanted tone's amplitude to the unwanted tone's."""
    high = tone_amplitude(time, signal, wanted, start, stop)
    low = tone_amplitude(time, signal, unwanted, start, stop)
    if low <= 0 or high <= 0:
        raise MeasureError("a tone has zero amplitude")
    return 20 * math.log10(high / low)


def average(time, signal, start, stop):
    """Mean of a waveform over [start, stop], trapezoidal on the simulator's own points."""
    inside = window(time, start, stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum(np.diff(t) * (y[1:] + y[:-1]) / 2) / (stop - start))


def rises(time, signal, level, start):
    """Every time at which the signal rises through level after start, interpolated."""
    if start < time[0] or start > time[-1]:
        raise MeasureError(f"start {start:g} s is outside the record")
    after = time >= start
    t, y = time[after], signal[after] - level
    index = np.nonzero((y[:-1] <= 0) & (y[1:] > 0))[0]
    return t[index] + (t[index + 1] - t[index]) * -y[index] / (y[index + 1] - y[index])


def first_rise(time, signal, level, start):
    """Time at which the signal first rises through level after start, interpolated."""
    found = rises(time, signal, level, start)
    if len(found) == 0:
        raise MeasureError(f"the signal never rises through {level:g} after {start:g} s")
    return float(found[0])


def period_error(time, signal, level, start, period):
    """Largest distance of any cycle from its period, from the rises after start."""
    found = rises(time, signal, level, start)
    if len(found) < 3:
        raise MeasureError(f"fewer than three rises through {level:g} after {start:g} s")
    return float(np.max(np.abs(np.diff(found) - period)))


def pulse_end(time, signal, level, start):
    """Time at which the first pulse above level that rises after start falls again.

    Crossings are interpolated linearly between samples."""
    after = time >= start
    if not np.any(after) or start < time[0]:
        raise MeasureError(f"start {start:g} s is outside the record")
    t, y = time[after], signal[after] - level
    rises = np.nonzero((y[:-1] <= 0) & (y[1:] > 0))[0]
    if len(rises) == 0:
        raise MeasureError(f"the signal never rises through {level:g} after {start:g} s")
    falls = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise MeasureError(f"the signal rises through {level:g} and never falls again")
    index = falls[0]
    return float(t[index] + (t[index + 1] - t[index]) * y[index] / (y[index] - y[index + 1]))


def logic_level(value, supply):
    """1, 0, or None for a level between 20% and 80% of the supply."""
    if value >= 0.8 * supply:
        return 1
    if value <= 0.2 * supply:
        return 0
    return None


def decode(time, dout, valid, supply, decisions, pattern, settle, first_valid):
    """Bit errors of a decoded pattern.

    decisions are the bit-clock rises at which each bit of pattern is decided; dout and valid
    are read settle seconds after each. A wrong or undefined bit, or valid not high, is one
    error each. valid above 20% of the supply at any time before first_valid is one more."""
    if len(decisions) != len(pattern):
        raise MeasureError("one decision time is needed for each bit")
    errors, read = 0, []
    for edge, bit in zip(decisions, pattern):
        at = edge + settle
        if not time[0] <= at <= time[-1]:
            raise MeasureError(f"decision at {edge:g} s is read at {at:g} s, outside the record")
        got = logic_level(float(np.interp(at, time, dout)), supply)
        flag = logic_level(float(np.interp(at, time, valid)), supply)
        errors += (got != bit) + (flag != 1)
        read.append((got, flag))

    early = time < first_valid
    if not np.any(early):
        raise MeasureError("the record starts after the first decision")
    premature = bool(np.max(valid[early]) > 0.2 * supply)
    return errors + premature, read, premature


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(output, names):
    """{name: value} of the figures that a run printed as "name = number", each line alone."""
    found = {}
    for name in names:
        match = re.search(rf"^{name} = ({NUMBER})\s*$", output, re.MULTILINE)
        if not match:
            raise MeasureError(f"the run printed no {name}")
        found[name] = float(match.group(1))
    return found


def ngspice(folder, name, deck):
    """Write deck as NAME.sp in folder, run it, keep its log, and return what it printed."""
    folder = pathlib.Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^Error", log, re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"ngspice failed, see {folder / (name + '.log')}")
    return done.stdout
