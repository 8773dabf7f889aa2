#!/usr/bin/env python3
"""Datasheet curves from a sign-off run."""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lulsar import model, sfdr  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
RUN = re.compile(r"^(?P<corner>\w+?)(?:_sample_(?P<sample>\d+))?$")


class RunError(RuntimeError):
    pass


def figures(log_path):
    """Return {name: [values]} of the "name = value" lines of a run's log."""
    if not os.path.exists(log_path):
        raise RunError(f"no log {log_path}")
    found = {}
    with open(log_path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise RunError(f"{log_path}: unreadable figure {line.strip()!r}") from None
            found.setdefault(match.group(1), []).append(value)
    return found


def runs(bench_dir):
    """Return [(corner, sample, folder)] of a bench's runs."""
    if not os.path.isdir(bench_dir):
        raise RunError(f"no runs in {bench_dir}")
    found = []
    for name in sorted(os.listdir(bench_dir)):
        match = RUN.match(name)
        if match and os.path.isdir(os.path.join(bench_dir, name)):
            found.append((match.group("corner"), int(match.group("sample") or 0),
                          os.path.join(bench_dir, name)))
    if not found:
        raise RunError(f"no runs in {bench_dir}")
    return found


def worst_runs(bench_dir):
    """Pick the run of least SNDR and the run of largest DNL magnitude."""
    sndr, dnl = [], []
    for corner, sample, folder in runs(bench_dir):
        values = figures(os.path.join(folder, "command.log"))
        if "sndr_db" not in values or len(values.get("dnl_lsb", [])) != 2:
            raise RunError(f"{folder}: no sndr_db and two dnl_lsb")
        sndr.append((values["sndr_db"][0], corner, sample, folder))
        dnl.append((max(abs(v) for v in values["dnl_lsb"]), corner, sample, folder))
    return min(sndr), max(dnl)


def plot_spectrum(folder, title, output):
    import matplotlib.pyplot as plt
    codes = np.loadtxt(os.path.join(folder, "sine_codes.txt"))
    power = sfdr.power_spectrum(codes - codes.mean())
    full_scale = (model.CODES / 2.0) ** 2 / 2.0
    frequency = np.arange(power.size) * 100.0 / codes.size
    figure, axes = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    axes.plot(frequency, 10.0 * np.log10(np.maximum(power, 1e-20) / full_scale),
              linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, 50)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_dnl(folder, title, output):
    import matplotlib.pyplot as plt
    dnl = np.loadtxt(os.path.join(folder, "ramp_dnl.txt"))
    codes = np.arange(1, 1 + dnl.size)
    figure, axes = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    axes.plot(codes, dnl, linewidth=0.6)
    axes.axhline(0.8, color="red", linewidth=0.8, linestyle="--")
    axes.axhline(-0.8, color="red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_ylim(-1.0, 1.0)
    axes.set_xlim(0, 1023)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_offset(bench_dir, output):
    import matplotlib.pyplot as plt
    by_corner = {}
    for corner, _, folder in runs(bench_dir):
        values = figures(os.path.join(folder, "command.log"))
        offsets = values.get("trimmed_offset_cm_mv", [])
        if len(offsets) != len(model.COMMON_MODES):
            raise RunError(f"{folder}: {len(offsets)} trimmed offsets over common mode")
        by_corner.setdefault(corner, []).append(offsets)
    figure, panels = plt.subplots(1, len(by_corner), figsize=(7.5, 2.8), dpi=100,
                                  sharey=True)
    order = sorted(by_corner, key=lambda name: (not name.startswith("tt"), name))
    for axes, corner in zip(np.atleast_1d(panels), order):
        for offsets in by_corner[corner]:
            axes.plot(model.COMMON_MODES, offsets, linewidth=0.6, marker=".",
                      markersize=3)
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("common mode (V)")
        axes.grid(alpha=0.3)
    np.atleast_1d(panels)[0].set_ylabel("trimmed offset (mV)")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/lulsar/spec",
                        help="spec folder of a signoff run")
    parser.add_argument("-o", "--output", default="doc",
                        help="folder for the PNG files")
    args = parser.parse_args()
    try:
        model_dir = os.path.join(args.spec, "model")
        (sndr, corner, sample, folder), (dnl, dnl_corner, dnl_sample, dnl_folder) = \
            worst_runs(model_dir)
        print(f"least SNDR {sndr:.2f} dB at {corner} sample {sample}")
        plot_spectrum(folder, f"model, {corner}, sample {sample}: SNDR {sndr:.1f} dB",
                      os.path.join(args.output, "datasheet_spectrum.png"))
        print(f"largest DNL {dnl:.3f} LSB at {dnl_corner} sample {dnl_sample}")
        plot_dnl(dnl_folder, f"model, {dnl_corner}, sample {dnl_sample}: "
                 f"|DNL| at most {dnl:.2f} LSB",
                 os.path.join(args.output, "datasheet_dnl.png"))
        plot_offset(os.path.join(args.spec, "comp_trim"),
                    os.path.join(args.output, "datasheet_offset_cm.png"))
        print("trimmed offset against common mode plotted")
    except (RunError, OSError, ValueError, sfdr.SpectrumError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
