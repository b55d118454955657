#!/usr/bin/env python3
"""Draw the datasheet's curves from the run folders of one signoff run."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
LEVELS = range(1, 9)
FULL_SCALE_MV = 30.0
LSB_MV = 400.0 / 256
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class RunDataError(Exception):
    pass


# RUN FOLDERS

def run_folder(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        raise RunDataError(f"{folder}: no run of {bench} at {corner}")
    return folder


def figures(folder):
    """Every 'name = number' line that the deck, its post script or its command printed."""
    values = {}
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise RunDataError(f"{folder}: no log")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def need(values, name, folder):
    if name not in values:
        raise RunDataError(f"{folder}: {name} was not printed")
    return values[name]


def codes(spec, corner):
    folder = run_folder(spec, "channel", corner)
    values = figures(folder)
    return [need(values, f"code_lvl{level}", folder) for level in LEVELS]


def gain_curve(spec, corner):
    folder = run_folder(spec, "gm_ac", corner)
    points = sorted((int(name.rsplit("_", 1)[1]), value) for name, value in figures(folder).items()
                    if re.fullmatch(r"gain_at_vod_\d+", name))
    if len(points) < 2:
        raise RunDataError(f"{folder}: fewer than two gain points")
    return np.array(points, dtype=float).T


def droop_window(spec, corner, release_ns=10.0):
    path = run_folder(spec, "droop", corner) / "droop_window.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RunDataError(f"{path}: {error}") from None
    if data.shape[1] < 2 or len(data) < 10:
        raise RunDataError(f"{path}: not a time and voltage table")
    return data[:, 0] * 1e9 - release_ns, data[:, 1] * 1e3


# PLOTS

def finish(figure, axes, path):
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def plot_codes(spec, out, plt):
    figure, axes = plt.subplots(figsize=(5, 3.6))
    inputs = [FULL_SCALE_MV * level / 8 for level in LEVELS]
    for corner in CORNERS:
        axes.plot(inputs, codes(spec, corner), "o-", label=corner)
    axes.plot([0, FULL_SCALE_MV], [0, 300 / LSB_MV], "k:", label="300 mV at 30 mV")
    axes.set_xlabel("DC-equivalent differential input (mV)")
    axes.set_ylabel("code")
    finish(figure, axes, out / "datasheet_codes.png")


def plot_droop(spec, out, plt):
    figure, axes = plt.subplots(figsize=(5, 3.6))
    for corner in CORNERS:
        time, vod = droop_window(spec, corner)
        keep = (time >= -2) & (time <= 52)
        axes.plot(time[keep], vod[keep], label=corner)
    axes.set_xlabel("time from reset release (ns)")
    axes.set_ylabel("differential output (mV)")
    finish(figure, axes, out / "datasheet_droop.png")


def plot_gain(spec, out, plt):
    figure, axes = plt.subplots(figsize=(5, 3.6))
    for corner in CORNERS:
        swing, gain = gain_curve(spec, corner)
        axes.plot(swing, gain, "o-", markersize=3, label=corner)
    axes.axhline(55, color="k", linestyle=":", label="55 dB")
    axes.set_xlabel("differential output (mV)")
    axes.set_ylabel("Gm cell DC gain (dB)")
    finish(figure, axes, out / "datasheet_gain.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a signoff run, e.g. build/signoff/zardi/spec")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        for plot in (plot_codes, plot_droop, plot_gain):
            plot(args.spec, Path(args.out), plt)
    except RunDataError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
