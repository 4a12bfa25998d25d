#!/usr/bin/env python3
"""Draw the filter's datasheet figures from a sign-off spec folder."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from haiku_ladder import netlist, post, spectrum, zdomain  # noqa: E402
from tools.characteristics import CharacteristicsError, load_config, read_values  # noqa: E402

GENERATOR = "tools/datasheet_plots.py"
SIZE_INCHES = (6.4, 4.0)
DPI = 100
CORNER_ORDER = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
OTHER_COLORS = ("tab:green", "tab:purple", "tab:orange", "tab:brown")
MARKERS = ("o", "s", "^", "D", "v", "P")
RESPONSE_COLUMNS = ["frequency_hz", "model_db", "ideal_db"]
NOISE_COLUMNS = ["frequency_hz", "welch_v2_per_hz", "analytic_v2_per_hz"]
SPECTRUM_BINS = 51  # DC to Nyquist of the 100-sample record
SPECTRUM_FLOOR_DB = -160
BIN_HZ = zdomain.CLOCK_HZ / post.SAMPLES
SAMPLE_PLACE = re.compile(r"^(\S+) sample (\d+)$")

plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})


class InputError(Exception):
    pass


# INPUTS
def corner_folders(folder):
    if not folder.is_dir():
        raise InputError(f"{folder}: no such folder")
    names = [path.name for path in folder.iterdir() if path.is_dir()]
    if not names:
        raise InputError(f"{folder}: holds no corner folder")
    order = {name: index for index, name in enumerate(CORNER_ORDER)}
    return sorted(names, key=lambda name: (order.get(name, len(order)), name))


def color(corner):
    if corner in COLORS:
        return COLORS[corner]
    return OTHER_COLORS[sum(corner.encode()) % len(OTHER_COLORS)]


def read_columns(path, columns):
    """{column: array} of a model CSV, with increasing frequency and finite numbers."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [name.strip() for name in lines[0]] != columns:
        raise InputError(f"{path}: header is not {','.join(columns)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise InputError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: cannot read a number") from None
        if not all(math.isfinite(value) for value in row):
            raise InputError(f"{path}:{number}: value not finite")
        rows.append(row)
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise InputError(f"{path}: frequency is not increasing")
    return {name: data[:, index] for index, name in enumerate(columns)}


def tone_gains(run_dir):
    samples = post.output_samples(run_dir)
    frequencies = np.array([index * BIN_HZ for index in post.TONE_BINS.values()])
    gains = np.array(list(post.tone_gains_db(samples, post.TONE_BINS).values()))
    return frequencies, gains


def spectrum_db(samples):
    """Bins 0 to 50 in dB relative to the fundamental, with the one-sided amplitude of each bin."""
    amplitudes = spectrum.amplitudes(samples)
    if amplitudes[post.THD_BIN] <= 0:
        raise InputError("no fundamental in the record")
    relative = amplitudes[:SPECTRUM_BINS] / amplitudes[post.THD_BIN]
    return np.maximum(20 * np.log10(np.maximum(relative, 1e-300)), SPECTRUM_FLOOR_DB)


def sample_offsets(values, row):
    """{sample number: mV} of a row measured at mismatch samples."""
    offsets = {}
    for name, where, text, _ in values:
        if name != row:
            continue
        match = SAMPLE_PLACE.match(where)
        if not match:
            raise InputError(f"{row} at '{where}' is not at a mismatch sample")
        if text is None:
            raise InputError(f"{row} at {where} has no value")
        sample = int(match.group(2))
        if sample in offsets:
            raise InputError(f"{row} holds sample {sample} twice")
        offsets[sample] = float(text)
    if not offsets:
        raise InputError(f"values.csv holds no {row} row")
    return offsets


# FIGURES
def response_figure(spec):
    counts, _ = netlist.read_counts(ROOT / "design/caparray.spice")
    models = {corner: read_columns(spec / "model" / corner / "model_response.csv", RESPONSE_COLUMNS)
              for corner in corner_folders(spec / "model")}
    tones = {corner: tone_gains(spec / "response" / corner) for corner in corner_folders(spec / "response")}
    frequencies = np.linspace(0, 5000, 1001)
    ideal = zdomain.gain_db(counts, frequencies)

    figure, (whole, passband) = plt.subplots(1, 2, figsize=SIZE_INCHES, dpi=DPI)
    for axes in (whole, passband):
        axes.plot(frequencies / 1e3, ideal, color="0.7", linewidth=3, label="ideal, capacitor counts")
        for corner, data in models.items():
            axes.plot(data["frequency_hz"] / 1e3, data["model_db"], color=color(corner), linewidth=1,
                      label=f"model, {corner}")
        for (corner, (tone_hz, gains)), marker in zip(tones.items(), MARKERS):
            axes.plot(tone_hz / 1e3, gains, linestyle="none", marker=marker, markersize=5, markerfacecolor="none",
                      color=color(corner), label=f"transistors, {corner}")
        axes.grid(True, linewidth=0.4, color="0.85")
        axes.set_xlabel("Frequency (kHz)")

    whole.set(xlim=(0, 5), ylim=(-60, 5), ylabel="Gain (dB)", title="Whole band")
    passband.set(xlim=(0, 1.3), ylim=(-1.5, 0.5), title="Passband")
    whole.legend(loc="lower left", frameon=True, framealpha=0.9)
    figure.suptitle("Magnitude response, 10 kHz clock", fontsize=10)
    return figure


def divided_tone_gains(run_dir):
    samples = post.divided_samples(run_dir)
    bin_hz = post.DIVIDED_CLOCK_HZ / post.SAMPLES
    frequencies = np.array([index * bin_hz for index in post.DIVIDED_TONE_BINS.values()])
    gains = np.array(list(post.tone_gains_db(samples, post.DIVIDED_TONE_BINS).values()))
    return frequencies, gains


def modes_figure(spec, divided_spec=None):
    counts, _ = netlist.read_counts(ROOT / "design/caparray.spice")
    modes = (("div low, 10 kHz clock", zdomain.CLOCK_HZ, spec, "response", tone_gains, "-"),
             ("div high, 5 kHz clock", post.DIVIDED_CLOCK_HZ, divided_spec or spec, "response_div2",
              divided_tone_gains, "--"))

    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    for label, clock_hz, folder, bench, gains_of, style in modes:
        frequencies = np.linspace(0, clock_hz / 2, 1001)
        axes.plot(frequencies / 1e3, zdomain.gain_db(counts, frequencies, clock_hz), color="0.6", linewidth=1.5,
                  linestyle=style, label=f"ideal, {label}")
        for corner, marker in zip(corner_folders(folder / bench), MARKERS):
            tone_hz, gains = gains_of(folder / bench / corner)
            axes.plot(tone_hz / 1e3, gains, linestyle="none", marker=marker, markersize=5, markerfacecolor="none",
                      color=color(corner), label=f"transistors, {corner}, {label}")

    axes.set(xlim=(0, 5), ylim=(-60, 5), xlabel="Frequency (kHz)", ylabel="Gain (dB)",
             title="Magnitude response in both modes")
    axes.grid(True, linewidth=0.4, color="0.85")
    axes.legend(loc="upper right", frameon=True, framealpha=0.9)
    return figure


def noise_figure(spec):
    densities = {corner: read_columns(spec / "model" / corner / "model_noise.csv", NOISE_COLUMNS)
                 for corner in corner_folders(spec / "model")}

    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    for corner, data in densities.items():
        # Drop the DC bin, which a log axis cannot show.
        keep = data["frequency_hz"] > 0
        if not keep.any():
            raise InputError(f"model_noise.csv of {corner} holds no frequency above DC")
        if np.any(data["welch_v2_per_hz"] < 0) or np.any(data["analytic_v2_per_hz"] < 0):
            raise InputError(f"model_noise.csv of {corner} holds a negative density")
        frequencies = data["frequency_hz"][keep]
        axes.semilogx(frequencies, np.sqrt(data["welch_v2_per_hz"][keep]) * 1e9, color=color(corner),
                      linewidth=1, label=f"{corner}, Welch")
        axes.semilogx(frequencies, np.sqrt(data["analytic_v2_per_hz"][keep]) * 1e9, color=color(corner),
                      linewidth=1.5, linestyle="--", label=f"{corner}, analytic")

    axes.set(xlabel="Frequency (Hz)", ylabel="Output noise (nV/\u221aHz)", ylim=(0, None),
             title="Output noise density, the model's estimate with OTA noise from .noise")
    axes.grid(True, which="both", linewidth=0.4, color="0.85")
    axes.legend(loc="best")
    return figure


def thd_figure(spec):
    corners = corner_folders(spec / "thd")
    records = {corner: post.output_samples(spec / "thd" / corner, post.THD_SETTLE) for corner in corners}
    bins = np.arange(SPECTRUM_BINS)

    figure, panels = plt.subplots(len(corners), 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, squeeze=False)
    for axes, (corner, samples) in zip(panels[:, 0], records.items()):
        levels = spectrum_db(samples)
        thd_db = 20 * math.log10(spectrum.thd(samples, post.THD_BIN))
        axes.vlines(bins * BIN_HZ / 1e3, SPECTRUM_FLOOR_DB, levels, color=color(corner), linewidth=1.2)
        axes.plot(bins * BIN_HZ / 1e3, levels, linestyle="none", marker="o", markersize=2.5, color=color(corner))
        axes.text(0.99, 0.92, f"{corner}, THD {thd_db:.1f} dB", transform=axes.transAxes, ha="right", va="top")
        axes.set(ylim=(SPECTRUM_FLOOR_DB, 20), ylabel="dBc")
        axes.set_yticks(range(SPECTRUM_FLOOR_DB, 21, 40))
        axes.grid(True, axis="y", linewidth=0.4, color="0.85")
    panels[-1, 0].set(xlim=(-0.1, 5.1), xlabel="Frequency (kHz), 100 Hz bins, DC is agnd")
    figure.suptitle("Output spectrum, 1 Vpp at 200 Hz, 100 samples", fontsize=10)
    return figure


def offset_figure(spec):
    values = read_values(spec / "values.csv")
    untrimmed = sample_offsets(values, "offset_untrimmed")
    trimmed = sample_offsets(values, "offset_trimmed")
    if set(untrimmed) != set(trimmed):
        raise InputError("offset_untrimmed and offset_trimmed hold different samples")
    limits = {row["name"]: row for row in load_config()[1]}.get("offset_trimmed", {})
    if "min" not in limits or "max" not in limits:
        raise InputError("the configuration gives no limits of offset_trimmed")
    samples = sorted(untrimmed)
    before = np.array([untrimmed[sample] for sample in samples])
    after = np.array([trimmed[sample] for sample in samples])

    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.axhspan(limits["min"], limits["max"], color="tab:green", alpha=0.12, linewidth=0)
    axes.axhline(limits["min"], color="tab:green", linestyle="--", linewidth=1)
    axes.axhline(limits["max"], color="tab:green", linestyle="--", linewidth=1,
                 label=f"trimmed limit, {limits['min']:g} to {limits['max']:g} mV")
    axes.vlines(samples, before, after, color="0.7", linewidth=1)
    axes.plot(samples, before, linestyle="none", marker="o", markerfacecolor="none", color="tab:red",
              label="untrimmed")
    axes.plot(samples, after, linestyle="none", marker="o", color="black", label="trimmed")
    axes.axhline(0, color="0.5", linewidth=0.6)
    reach = 1.15 * max(np.abs(before).max(), np.abs(after).max(), abs(limits["min"]), abs(limits["max"]))
    axes.set(xlabel="Mismatch sample, typical corner", ylabel="Output offset (mV)", ylim=(-reach, reach),
             xticks=samples, title="Output offset before and after trim, 3.3 V, 27 C")
    axes.legend(loc="upper left", ncols=3)
    return figure


FIGURES = {
    "response.png": response_figure,
    "modes.png": modes_figure,
    "noise.png": noise_figure,
    "thd.png": thd_figure,
    "offset.png": offset_figure,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="sign-off spec folder, e.g. build/signoff/filter/spec")
    parser.add_argument("--output-dir", type=Path, default=Path("doc"))
    parser.add_argument("--divided-spec", type=Path,
                        help="spec folder that holds the response_div2 runs, where they ran apart from the rest")
    parser.add_argument("--run", required=True, help="label of the run, printed in a corner of every figure")
    args = parser.parse_args(argv)
    if not args.spec.is_dir():
        print(f"datasheet_plots: {args.spec}: no such folder", file=sys.stderr)
        return 1
    args.output_dir.mkdir(parents=True, exist_ok=True)

    failures = []
    for name, draw in FIGURES.items():
        try:
            figure = draw(args.spec, args.divided_spec) if draw is modes_figure else draw(args.spec)
        except (InputError, CharacteristicsError, OSError, ValueError) as error:
            plt.close("all")
            failures.append(f"{name} not written: {error}")
            continue
        figure.text(0.995, 0.005, args.run, ha="right", va="bottom", fontsize=6, color="0.4")
        metadata = {"Software": GENERATOR, "Description": f"Generated by {GENERATOR} from {args.run}; do not edit."}
        figure.savefig(args.output_dir / name, dpi=DPI, metadata=metadata)
        plt.close(figure)
        print(f"wrote {args.output_dir / name}")

    for failure in failures:
        print(f"datasheet_plots: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
