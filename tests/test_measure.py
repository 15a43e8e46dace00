import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def two_tones(first, second, step=2e-9, stop=50e-6):
    time = np.arange(0, stop + step / 2, step)
    signal = (first * np.sin(2 * math.pi * 5.02e6 * time + 0.3)
              + second * np.cos(2 * math.pi * 7.0e6 * time)
              + 0.05 * np.sin(2 * math.pi * 5.0e6 * time))
    return time, signal


# tone amplitude and rejection
def test_tone_amplitude_known():
    time, signal = two_tones(0.125, 0.002)
    assert measure.tone_amplitude(time, signal, 5.02e6, 0, 50e-6) == pytest.approx(0.125, rel=1e-6)
    assert measure.tone_amplitude(time, signal, 7.0e6, 0, 50e-6) == pytest.approx(0.002, rel=1e-4)


def test_rejection_known_and_signed():
    time, signal = two_tones(1.0, 0.01)
    assert measure.rejection_db(time, signal, 5.02e6, 7.0e6, 0, 50e-6) == pytest.approx(40.0, abs=0.01)
    assert measure.rejection_db(time, signal, 7.0e6, 5.02e6, 0, 50e-6) == pytest.approx(-40.0, abs=0.01)


def test_rejection_factor_of_two():
    time, signal = two_tones(1.0, 0.5)
    assert measure.rejection_db(time, signal, 5.02e6, 7.0e6, 0, 50e-6) == pytest.approx(6.0206, abs=0.001)


def test_tone_needs_whole_cycles():
    time, signal = two_tones(1.0, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, signal, 5.02e6, 0, 10.1e-6)


def test_tone_needs_uniform_samples():
    time, signal = two_tones(1.0, 0.01)
    time = time.copy()
    time[100:] += 1e-10
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, signal, 5.02e6, 0, 40e-6)


def test_window_outside_record():
    time, signal = two_tones(1.0, 0.01, stop=20e-6)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, signal, 5.02e6, 0, 50e-6)


# average
def test_average_known():
    time = np.array([0, 1e-6, 1e-6 + 1e-12, 3e-6])
    current = np.array([2e-6, 2e-6, 6e-6, 6e-6])
    assert measure.average(time, current, 0, 3e-6) == pytest.approx((2 * 1 + 6 * 2) / 3 * 1e-6, rel=1e-5)
    assert measure.average(time, current, 0, 1e-6) == pytest.approx(2e-6, rel=1e-9)
    assert measure.average(time, current, 2e-6, 3e-6) == pytest.approx(6e-6, rel=1e-9)


# decode
def chain_record(bits, first_valid_at=21.5e-6, early_valid=False, supply=1.8):
    time = np.arange(0, 53e-6, 10e-9)
    dout = np.zeros_like(time)
    valid = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = 21.5e-6 + index * 10e-6
        dout[time >= start] = bit * supply
    valid[time >= first_valid_at] = supply
    if early_valid:
        valid[(time > 5e-6) & (time < 5.5e-6)] = supply
    return time, dout, valid


DECISIONS = [21e-6, 31e-6, 41e-6, 51e-6]


def test_decode_clean():
    time, dout, valid = chain_record([1, 0, 1, 1])
    errors, read, premature = measure.decode(time, dout, valid, 1.8, DECISIONS, [1, 0, 1, 1], 0.95e-6, 21e-6)
    assert errors == 0 and not premature
    assert read == [(1, 1), (0, 1), (1, 1), (1, 1)]


def test_decode_counts_wrong_bits_either_way():
    time, dout, valid = chain_record([1, 1, 0, 1])
    errors, _, _ = measure.decode(time, dout, valid, 1.8, DECISIONS, [1, 0, 1, 1], 0.95e-6, 21e-6)
    assert errors == 2


def test_decode_missing_valid():
    time, dout, valid = chain_record([1, 0, 1, 1], first_valid_at=35e-6)
    errors, _, _ = measure.decode(time, dout, valid, 1.8, DECISIONS, [1, 0, 1, 1], 0.95e-6, 21e-6)
    assert errors == 2


def test_decode_early_valid():
    time, dout, valid = chain_record([1, 0, 1, 1], early_valid=True)
    errors, _, premature = measure.decode(time, dout, valid, 1.8, DECISIONS, [1, 0, 1, 1], 0.95e-6, 21e-6)
    assert premature and errors == 1


def test_decode_late_update_is_an_error():
    time, dout, valid = chain_record([1, 0, 1, 1])
    errors, read, _ = measure.decode(time, dout, valid, 1.8, DECISIONS, [1, 0, 1, 1], 0.4e-6, 21e-6)

    # read before each update: every bit shows its predecessor, and valid is not up yet
    assert read == [(0, 0), (1, 1), (0, 1), (1, 1)]
    assert errors == 4


def test_decode_undefined_level():
    time, dout, valid = chain_record([1, 0, 1, 1])
    dout[(time > 31.5e-6) & (time < 32.5e-6)] = 0.9
    errors, read, _ = measure.decode(time, dout, valid, 1.8, DECISIONS, [1, 0, 1, 1], 0.95e-6, 21e-6)
    assert errors == 1 and read[1][0] is None


def test_decode_record_too_short():
    time, dout, valid = chain_record([1, 0, 1, 1])
    keep = time < 45e-6
    with pytest.raises(measure.MeasureError):
        measure.decode(time[keep], dout[keep], valid[keep], 1.8, DECISIONS, [1, 0, 1, 1], 0.95e-6, 21e-6)


# tables
def test_read_table_case():
    table = measure.read_table(CASES / "wrdata_good.txt", ["time", "v(dout)"])
    assert list(table["v(dout)"]) == [0.0, 1.8, 1.8]


def test_read_table_missing_file():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "no_such_file.txt", ["time"])


def test_read_table_missing_column():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "wrdata_good.txt", ["time", "v(valid)"])


def test_read_table_garbled():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "wrdata_garbled.txt", ["time", "v(dout)"])


def test_read_table_truncated():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "wrdata_truncated.txt", ["time", "v(dout)"])


def test_first_rise_known():
    time = np.linspace(0, 10e-6, 1001)
    signal = np.where(time > 3e-6, 1.8, 0.0) - np.where(time > 4e-6, 1.8, 0.0) + np.where(time > 7e-6, 1.8, 0.0)
    assert math.isclose(measure.first_rise(time, signal, 0.9, 1e-6), 3e-6 + 5e-9, abs_tol=6e-9)
    assert math.isclose(measure.first_rise(time, signal, 0.9, 5e-6), 7e-6 + 5e-9, abs_tol=6e-9)


def test_first_rise_ignores_a_fall():
    time = np.linspace(0, 10e-6, 1001)
    signal = np.where(time < 2e-6, 1.8, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, signal, 0.9, 0.0)


def test_first_rise_start_outside():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, time, 0.9, 20e-6)


def test_period_error_known():
    time = np.arange(0, 5e-6, 0.5e-9)
    clock = np.where(np.mod(time, 200e-9) < 50e-9, 1.8, 0.0)
    assert measure.period_error(time, clock, 0.9, 0.1e-6, 200e-9) < 1e-9
    # the same clock read against a wrong period, and with one cycle stretched to 300 ns
    assert math.isclose(measure.period_error(time, clock, 0.9, 0.1e-6, 100e-9), 100e-9, abs_tol=1e-9)
    late = clock.copy()
    late[(time >= 2.0e-6) & (time < 2.1e-6)] = 0.0
    late[(time >= 2.1e-6) & (time < 2.15e-6)] = 1.8
    assert math.isclose(measure.period_error(time, late, 0.9, 0.1e-6, 200e-9), 100e-9, abs_tol=1e-9)


def test_period_error_too_few_rises():
    time = np.arange(0, 5e-6, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.period_error(time, np.where(time > 1e-6, 1.8, 0.0), 0.9, 0.0, 200e-9)


def test_pulse_end_known():
    time = np.linspace(0, 10e-6, 1001)
    signal = np.where((time > 2e-6) & (time < 7e-6), 1.8, 0.0)
    assert math.isclose(measure.pulse_end(time, signal, 0.9, 1e-6), 7e-6, abs_tol=2e-8)


def test_pulse_end_skips_a_pulse_before_start():
    time = np.linspace(0, 10e-6, 1001)
    signal = np.where(((time > 0.5e-6) & (time < 1.5e-6)) | ((time > 4e-6) & (time < 6e-6)), 1.8, 0.0)
    assert math.isclose(measure.pulse_end(time, signal, 0.9, 2e-6), 6e-6, abs_tol=2e-8)


def test_pulse_end_high_at_start_is_not_a_pulse():
    time = np.linspace(0, 10e-6, 1001)
    signal = np.where(time < 3e-6, 1.8, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.pulse_end(time, signal, 0.9, 1e-6)


def test_printed_figures_read_each_line_alone():
    output = "rout1_kohm = 177.9\ncout1_ff = 6.32e+01\ncout1_ff_total = 9\nvcm_v = -.55\n"
    assert measure.printed(output, ["cout1_ff", "rout1_kohm", "vcm_v"]) == {
        "cout1_ff": 63.2, "rout1_kohm": 177.9, "vcm_v": -0.55}


@pytest.mark.parametrize("output", [
    "rout1_kohm = 177.9\ncout1_ff = \n",
    "rout1_kohm = 177.9\ncout1_ff = nan\n",
    "rout1_kohm = 177.9\ncout1_ff = 63.2 fF\n",
    "rout1_kohm = 177.9\ncout1_ff_total = 63.2\n",
    "",
])
def test_printed_figures_missing_or_garbled_fail(output):
    with pytest.raises(measure.MeasureError, match="printed no (rout1_kohm|cout1_ff)"):
        measure.printed(output, ["rout1_kohm", "cout1_ff"])


def test_ngspice_returns_what_the_deck_printed(tmp_path):
    deck = "divider\nv1 a 0 1.8\nr1 a b 2k\nr2 b 0 1k\n.control\nop\necho \"vb = $&v(b)\"\n.endc\n.end\n"
    output = measure.ngspice(tmp_path, "divider", deck)
    assert measure.printed(output, ["vb"]) == {"vb": 0.6}
    assert (tmp_path / "divider.log").exists()


def test_ngspice_failure_is_an_error(tmp_path):
    deck = "broken\nv1 a 0 1.8\nr1 a b nowhere\n.control\nop\n.endc\n.end\n"
    with pytest.raises(measure.MeasureError, match="broken.log"):
        measure.ngspice(tmp_path, "broken", deck)
