#!/usr/bin/env python3
"""Records too long for CI, on the real-number model: decode against input level, carrier phase,
carrier offset and clock duty, and the filter's response from 1 to 10 MHz beside a few
extracted transient points.

Usage: records.py RUN OUT [JOBS]. RUN is a folder of the model bench at one corner, which holds
the model's parameters and signoff's header and netlist; OUT receives the tables."""

import csv
import multiprocessing
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
from characterise import MeasureError  # noqa: E402

# eight bits: a 0 after a 1, a 1 after a 0, and runs of both
PATTERN = [1, 0, 1, 1, 0, 0, 1, 0]
DECISIONS = [21e-6 + 10e-6 * index for index in range(len(PATTERN))]
STOP_US = 92.5

LEVELS_MV = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 3.0, 5.0, 10.0, 20.0]
PHASES = list(range(0, 360, 10))
OFFSETS_KHZ = list(range(-50, 51, 10))
DUTIES = [0.45, 0.5, 0.55]

# every tone on the 20 kHz grid, so that 50 us holds whole cycles of it and its mixing products
RESPONSE_MHZ = ([1.0 + 0.5 * index for index in range(7)] + [round(4.52 + 0.1 * index, 2) for index in range(11)]
                + [6.0 + 0.5 * index for index in range(9)])
EXTRACTED_MHZ = [1.0, 3.0, 5.02, 6.0, 7.0, 10.0]


def decode_case(arguments):
    folder, executable, name, options = arguments
    settings = {"amplitude": 2e-3, "phase": 37, "carrier": 5.02e6, "duty": 0.5}
    settings.update(options)
    record = bench.run_model(folder, executable, f"{name}.dat", pattern="".join(map(str, PATTERN)),
                             stop_us=STOP_US, record_step_ns=10, **settings)
    errors, margins = bench.decode(record, PATTERN, DECISIONS)
    (folder / f"{name}.dat").unlink()
    return name, settings, errors, min(margins)


def tone_case(arguments):
    folder, executable, frequency = arguments
    name = f"tone_{frequency / 1e6:.2f}"
    gain = bench.model_gain_db(folder, executable, frequency, name)
    (folder / f"{name}.dat").unlink()
    return frequency, gain


def extracted_case(arguments):
    folder, run, frequency = arguments
    header = run / "header.spice"
    gain = bench.extracted_gain_db(folder, header, run / "cells.spice", supply(header),
                                   clock_gap(run / "jamrel_model_params.svh"), frequency,
                                   f"extracted_{frequency / 1e6:.2f}")
    return frequency, gain


def supply(header):
    """The corner's supply, from signoff's header."""
    for line in header.read_text().splitlines():
        if line.replace(" ", "").startswith(".paramvdd="):
            return float(line.split("=", 1)[1])
    raise MeasureError(f"{header} sets no vdd")


def clock_gap(params):
    """The non-overlap gap that the model was given, ns."""
    for line in params.read_text().splitlines():
        if "CLOCK_GAP_NS" in line:
            return float(line.split("=")[1].strip(" ;"))
    raise MeasureError(f"{params} has no CLOCK_GAP_NS")


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def first_error(levels, errors):
    """Lowest level above which every level decodes, and the level of the first error below it."""
    ordered = sorted(zip(levels, errors), reverse=True)
    if ordered[0][1] != 0:
        raise MeasureError("the highest level does not decode")
    clean = ordered[0][0]
    for level, count in ordered[1:]:
        if count:
            return clean, level
        clean = level
    return clean, None


def main(run, out, jobs):
    out.mkdir(parents=True, exist_ok=True)
    executable = bench.compile_model(out, run)

    cases = [(f"level_{level}", {"amplitude": level * 1e-3}) for level in LEVELS_MV]
    cases += [(f"phase_{phase}", {"phase": phase}) for phase in PHASES]
    cases += [(f"offset_{offset}", {"carrier": 5e6 + offset * 1e3}) for offset in OFFSETS_KHZ]
    cases += [(f"duty_{duty}", {"duty": duty}) for duty in DUTIES]

    with multiprocessing.Pool(jobs) as pool:
        extracted = pool.map_async(extracted_case, [(out, run, frequency * 1e6) for frequency in EXTRACTED_MHZ])
        decoded = pool.map(decode_case, [(out, executable, name, options) for name, options in cases])
        response = pool.map(tone_case, [(out, executable, frequency * 1e6) for frequency in RESPONSE_MHZ])
        extracted = extracted.get()

    results = {name: (settings, errors, margin) for name, settings, errors, margin in decoded}

    def rows(prefix, key, scale):
        return [[settings[key] * scale, errors, f"{margin * 1e3:.1f}"]
                for name, (settings, errors, margin) in results.items() if name.startswith(prefix)]

    write(out / "sensitivity.csv", ["input_mv", "bit_errors", "margin_mv"], rows("level_", "amplitude", 1e3))
    write(out / "phase.csv", ["phase_deg", "bit_errors", "margin_mv"], rows("phase_", "phase", 1))
    write(out / "offset.csv", ["carrier_offset_khz", "bit_errors", "margin_mv"],
          [[round((settings["carrier"] - 5e6) / 1e3), errors, f"{margin * 1e3:.1f}"]
           for name, (settings, errors, margin) in results.items() if name.startswith("offset_")])
    write(out / "duty.csv", ["duty", "bit_errors", "margin_mv"], rows("duty_", "duty", 1))
    write(out / "response.csv", ["frequency_mhz", "model_gain_db"], [[f"{f / 1e6:.2f}", f"{g:.2f}"] for f, g in response])
    write(out / "response_extracted.csv", ["frequency_mhz", "extracted_gain_db"],
          [[f"{f / 1e6:.2f}", f"{g:.2f}"] for f, g in extracted])

    levels = [settings["amplitude"] * 1e3 for name, (settings, _, _) in results.items() if name.startswith("level_")]
    counts = [errors for name, (_, errors, _) in results.items() if name.startswith("level_")]
    clean, failing = first_error(levels, counts)
    print(f"sensitivity: every level from {clean} mV up decodes; first error at {failing} mV")
    for prefix in ("phase_", "offset_", "duty_"):
        group = {name: value for name, value in results.items() if name.startswith(prefix)}
        wrong = sum(errors for _, errors, _ in group.values())
        worst = min(margin for _, _, margin in group.values())
        print(f"{prefix[:-1]}: {len(group)} runs, {wrong} wrong bits, worst margin {worst * 1e3:.1f} mV")
    centre = max(response, key=lambda item: item[1])
    print(f"response: peak {centre[1]:.2f} dB at {centre[0] / 1e6:.2f} MHz")
    for frequency, gain in extracted:
        model = min(response, key=lambda item: abs(item[0] - frequency))
        print(f"extracted {frequency / 1e6:.2f} MHz: {gain:.2f} dB, model {model[1]:.2f} dB at {model[0] / 1e6:.2f} MHz")


if __name__ == "__main__":
    try:
        main(pathlib.Path(sys.argv[1]).resolve(), pathlib.Path(sys.argv[2]).resolve(), int(sys.argv[3]) if len(sys.argv) > 3 else 4)
    except (MeasureError, IndexError) as error:
        sys.exit(f"records: {error}")
