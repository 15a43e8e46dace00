#!/usr/bin/env python3
"""The datasheet's plots, from the chain bench's run at tt and the model's records (make plots)."""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CHAIN = ROOT / "build/main/chain/spec/chain/tt/chain.dat"
RECORDS = ROOT / "build/records/model"
OUT = ROOT / "doc"

# the chain bench's pattern
PATTERN = [1, 0, 1, 1]
FIRST_BIT = 11e-6
DECISIONS = [21e-6, 31e-6, 41e-6, 51e-6]


def read_csv(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise measure.MeasureError(f"{path} is empty")
    return rows


def figure(width=6.0, height=3.2):
    fig, axis = plt.subplots(figsize=(width, height), dpi=110)
    axis.grid(True, alpha=0.3)
    return fig, axis


def response():
    model = read_csv(RECORDS / "response.csv")
    extracted = read_csv(RECORDS / "response_extracted.csv")
    fig, axis = figure()
    axis.plot([float(row["frequency_mhz"]) for row in model], [float(row["model_gain_db"]) for row in model],
              "-o", markersize=3, label="model")
    axis.plot([float(row["frequency_mhz"]) for row in extracted], [float(row["extracted_gain_db"]) for row in extracted],
              "s", markersize=6, fillstyle="none", label="extracted filter, transient")
    axis.set_xlabel("input frequency (MHz)")
    axis.set_ylabel("gain to the stage-2 output (dB)")
    axis.set_title("Filter response at tt, 2 mV peak input")
    axis.legend()
    fig.tight_layout()
    fig.savefig(OUT / "jamrel_response.png")


def decode():
    table = measure.read_table(CHAIN, ["time", "v(dout)", "v(valid)", "v(xdut.vint)", "v(xdut.vdump)"])
    time = table["time"] * 1e6
    envelope = [1.0 if FIRST_BIT <= t * 1e-6 < FIRST_BIT + 10e-6 * len(PATTERN)
                and PATTERN[int((t * 1e-6 - FIRST_BIT) / 10e-6)] else 0.0 for t in time]
    fig, axes = plt.subplots(3, 1, figsize=(6.0, 4.6), dpi=110, sharex=True)
    axes[0].plot(time, [2 * level for level in envelope])
    axes[0].set_ylabel("input (mV pk)")
    axes[1].plot(time, (table["v(xdut.vint)"] - table["v(xdut.vdump)"]) * 1e3)
    for edge in DECISIONS:
        axes[1].axvline(edge * 1e6, color="grey", linewidth=0.6, linestyle=":")
    axes[1].set_ylabel("vint - vdump (mV)")
    axes[2].plot(time, table["v(dout)"], label="dout")
    axes[2].plot(time, table["v(valid)"] + 0.05, label="valid (drawn 50 mV up)", linestyle="--")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us), enable edge at 1 us")
    axes[2].legend(loc="upper left")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].set_title("Decode of 1011 at tt, transistors with the extracted filter")
    fig.tight_layout()
    fig.savefig(OUT / "jamrel_decode.png")


def sensitivity():
    rows = read_csv(RECORDS / "sensitivity.csv")
    level = [float(row["input_mv"]) for row in rows]
    margin = [float(row["margin_mv"]) for row in rows]
    errors = [int(row["bit_errors"]) for row in rows]
    fig, axis = figure()
    axis.semilogx(level, margin, "-o", markersize=3, label="worst integrator margin")
    axis.semilogx([x for x, e in zip(level, errors) if e], [m for m, e in zip(margin, errors) if e], "x",
                  color="red", markersize=8, label="wrong bits")
    axis.axhline(50, color="grey", linestyle=":", label="50 mV")
    axis.set_xlabel("input level (mV peak differential)")
    axis.set_ylabel("margin (mV)")
    axis.set_title("Decode of 10110010 against input level, model at tt")
    axis.legend()
    fig.tight_layout()
    fig.savefig(OUT / "jamrel_sensitivity.png")


if __name__ == "__main__":
    try:
        response()
        sensitivity()
        decode()
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"plots: {error}")
