#!/usr/bin/env python3
# ==============================================================================
# plots.py    datasheet plots from bench records and gm/ID tables
# ==============================================================================
"""Draw the datasheet's figures into doc/img/.

    python3 tools/plots.py --sine RUN_FOLDER --dc RUN_FOLDER [--model MODEL_FOLDER]
                           [--label RUN] [--out doc/img]

RUN_FOLDER is a bench's run folder at one corner (it holds adc_sine.dat or
adc_dc.dat). MODEL_FOLDER holds the model bench's run folders, one a corner
and sample, each with its model.json. The gm/ID figure is drawn from
doc/gmid/.
"""

import argparse
import csv
import json
import os
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import adc_record, converter, post_adc_dc, post_adc_sine  # noqa: E402

FCLK_TT = 130e6
VDD_TT = 1.2


def _figure():
    fig, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.grid(True, alpha=0.3)
    return fig, axis


def _note(axis, text):
    axis.text(0.01, 0.01, text, transform=axis.transAxes, fontsize=7, color="0.4",
              va="bottom")


# ------------------------------------------------------------------------------
# Sine conversions
# ------------------------------------------------------------------------------

def plot_sine(folder, out, label):
    record = adc_record.read_record(os.path.join(folder, "adc_sine.dat"),
                                    adc_record.CONVERSION_COLUMNS)
    kept = post_adc_sine.SAMPLES
    results = adc_record.conversions(record, VDD_TT)[1:1 + kept]
    sine_hz = post_adc_sine.input_hz(FCLK_TT)
    times = np.array([instant for instant, _, _ in results])
    codes = np.array([code for _, _, code in results])
    amplitude, phase, offset, residuals = converter.sine_fit(times, codes, sine_hz)
    dense = np.linspace(times[0], times[-1], 400)
    fig, axis = _figure()
    axis.plot(dense * 1e9, offset + amplitude * np.sin(2 * np.pi * sine_hz * dense + phase),
              color="0.6", label="fitted sine")
    axis.plot(times * 1e9, codes, "o", color="C0", label="codes")
    axis.set_xlabel("sampling instant (ns)")
    axis.set_ylabel("code")
    axis.set_title(f"{sine_hz / 1e6:.2f} MHz, -1 dBFS at 10 MS/s: largest fit error "
                   f"{np.max(np.abs(residuals)):.2f} LSB", fontsize=9)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    _note(axis, f"adc_sine at tt, {label}")
    fig.tight_layout()
    fig.savefig(out / "adc_sine_tt.png")
    plt.close(fig)


# ------------------------------------------------------------------------------
# Held inputs
# ------------------------------------------------------------------------------

def plot_dc(folder, out, label):
    record = adc_record.read_record(os.path.join(folder, "adc_dc.dat"),
                                    adc_record.CONVERSION_COLUMNS)
    results = adc_record.conversions(record, VDD_TT)[1:1 + post_adc_dc.CONVERSIONS]
    inputs = np.array([vdiff for _, vdiff, _ in results])
    codes = np.array([code for _, _, code in results])
    inl, gain, deviations = converter.endpoint_line(inputs, codes)
    fixed = slice(0, post_adc_dc.FIXED)
    carry = slice(post_adc_dc.FIXED, None)
    fig, axis = _figure()
    axis.plot(codes[fixed], deviations[fixed], "o", color="C0", label="levels over the range")
    axis.plot(codes[carry], deviations[carry], "s", color="C1", markersize=4,
              label="six codes around each b8 and b7 carry")
    for limit in (-2, 2):
        axis.axhline(limit, color="C3", linewidth=0.8, linestyle="--")
    axis.axhline(0, color="0.3", linewidth=0.8)
    axis.set_xlim(0, 1023)
    reach = max(3.5, float(np.max(np.abs(deviations))) + 0.5)
    axis.set_ylim(-reach, reach)
    axis.set_xlabel("code")
    axis.set_ylabel("deviation from endpoint line (LSB)")
    axis.set_title(f"Held inputs: largest deviation {inl:.2f} LSB, gain error {gain:.2f}%",
                   fontsize=9)
    axis.legend(loc="upper left", fontsize=7)
    _note(axis, f"adc_dc at tt, {label}")
    fig.tight_layout()
    fig.savefig(out / "adc_dc_tt.png")
    plt.close(fig)


# ------------------------------------------------------------------------------
# gm/ID
# ------------------------------------------------------------------------------

def plot_gmid(out):
    path = pathlib.Path("doc/gmid/sg13_lv_nmos_tt.csv")
    with open(path) as table:
        rows = [row for row in csv.DictReader(line for line in table if not line.startswith("#"))]
    fig, axis = _figure()
    for length in ("0.13", "0.5", "1"):
        chosen = [row for row in rows if row["l_um"] == length]
        density = np.array([float(row["id_ua_per_um"]) for row in chosen])
        gm_id = np.array([float(row["gm_id"]) for row in chosen])
        keep = density > 1e-3
        axis.semilogx(density[keep], gm_id[keep], label=f"L = {length} um")
    axis.set_xlabel("ID / W (uA/um)")
    axis.set_ylabel("gm / ID (1/V)")
    axis.set_title("sg13_lv_nmos at tt, |VDS| = 0.6 V", fontsize=9)
    axis.legend(fontsize=8)
    _note(axis, "schematic device sweep, tools/gmid.py")
    fig.tight_layout()
    fig.savefig(out / "gmid_nmos_tt.png")
    plt.close(fig)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def _model_runs(folder):
    runs = [json.loads(path.read_text()) for path in sorted(pathlib.Path(folder).glob("*/model.json"))]
    if not runs:
        raise SystemExit(f"plots: no model.json under {folder}")
    return runs


def plot_model(folder, out, label):
    runs = _model_runs(folder)
    nominal = {run["corner"]: run for run in runs if not run["seed"]}

    # decision time against input, nominal runs
    fig, axis = _figure()
    for index, corner in enumerate(CORNERS):
        if corner not in nominal:
            continue
        run = nominal[corner]
        fit = run["fit"]
        inputs = np.array([abs(vin) for vin, _ in run["slots"]])
        times = np.array([tdec for _, tdec in run["slots"]])
        dense = np.geomspace(0.5e-3, 0.15, 200)
        slower = fit["t0"] + fit["tau"] * np.log1p(fit["vsat"] / dense) + abs(fit["skew"])
        axis.semilogx(dense * 1e3, slower * 1e9, color=f"C{index}", lw=1)
        axis.semilogx(inputs * 1e3, times * 1e9, "o", color=f"C{index}", ms=4, label=corner)
    axis.axvline(1.0, color="0.6", ls=":", lw=1)
    axis.set_xlabel("|differential input| (mV)")
    axis.set_ylabel("decision time (ns)")
    axis.legend(fontsize=8, title="points: extracted core, lines: model", title_fontsize=7)
    _note(axis, f"{label}; the 1 mV points are not in the fit")
    fig.tight_layout()
    fig.savefig(out / "model_tdec.png")
    plt.close(fig)

    # spectrum of the worst run
    worst = min(runs, key=lambda run: run["figures"]["sndr_db"])
    power = np.array(worst["power_db"])
    signal = power[worst["signal_bin"]]
    bins = np.arange(len(power))
    fig, axis = _figure()
    axis.plot(bins[1:] / (2 * (len(power) - 1)) * 10, power[1:] - signal, lw=0.6)
    axis.set_xlabel("frequency (MHz, at 10 MS/s)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-140, 5)
    sample = f"sample {worst['seed']}" if worst["seed"] else "no mismatch"
    axis.set_title(f"model, {worst['corner']} {sample}: SNDR {worst['figures']['sndr_db']:.2f} dB, "
                   f"4096 samples", fontsize=9)
    _note(axis, label)
    fig.tight_layout()
    fig.savefig(out / "model_spectrum.png")
    plt.close(fig)

    # SNDR of every corner and sample
    fig, axis = _figure()
    for index, corner in enumerate(CORNERS):
        values = [run["figures"]["sndr_db"] for run in runs if run["corner"] == corner and run["seed"]]
        axis.plot([index] * len(values), values, "o", color=f"C{index}", ms=5)
    axis.axhline(56, color="C3", lw=1, label="sndr, 56 dB")
    axis.axhline(58, color="C1", lw=1, ls="--", label="sndr_stretch, 58 dB")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("SNDR (dB)")
    axis.legend(fontsize=8)
    _note(axis, f"{label}; model, 5 mismatch samples a corner")
    fig.tight_layout()
    fig.savefig(out / "model_sndr.png")
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--sine")
    parser.add_argument("--dc")
    parser.add_argument("--model")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--label", default="", help="the run, as printed under each plot")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if args.sine:
        plot_sine(args.sine, out, args.label or args.sine)
    if args.dc:
        plot_dc(args.dc, out, args.label or args.dc)
    if args.model:
        plot_model(args.model, out, args.label or args.model)
    plot_gmid(out)


if __name__ == "__main__":
    main()
