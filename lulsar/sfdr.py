"""Spectrum of the held switch samples."""

import math
import os
import sys

import numpy as np

SAMPLE_COUNT = 64
SIGNAL_BIN = 29
FULL_SCALE_V = 1.0
SAMPLE_FILE = "held_samples.txt"


class SpectrumError(Exception):
    pass


def read_samples(path, count=SAMPLE_COUNT):
    """Return the held samples of a file with one number a line."""
    if not os.path.exists(path):
        raise SpectrumError(f"no sample file {path}")
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            try:
                values.append(float(text))
            except ValueError:
                raise SpectrumError(f"{path}:{number}: not a number: {text!r}") from None
    samples = np.array(values)
    if samples.size != count:
        raise SpectrumError(f"{path}: {samples.size} samples, expected {count}")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError(f"{path}: non-finite sample")
    return samples


def power_spectrum(samples):
    """One-sided power of each bin, a sine of amplitude A giving A**2 / 2."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 4 or count % 2:
        raise SpectrumError(f"{count} samples, need an even number of at least 4")
    power = np.abs(np.fft.rfft(samples)) ** 2 / count**2
    power[1:-1] *= 2.0
    return power


def _check_signal_bin(power, signal_bin):
    if not 0 < signal_bin < power.size:
        raise SpectrumError(f"signal bin {signal_bin} outside 1..{power.size - 1}")
    others = np.delete(power[1:], signal_bin - 1)
    if power[signal_bin] <= 0.0 or np.any(others >= power[signal_bin]):
        largest = 1 + int(np.argmax(power[1:]))
        raise SpectrumError(f"bin {largest} is stronger than signal bin {signal_bin}")
    return others


def sfdr_db(samples, signal_bin):
    """Carrier over the largest other bin, DC excluded."""
    power = power_spectrum(samples)
    others = _check_signal_bin(power, signal_bin)
    return 10.0 * math.log10(power[signal_bin] / max(others.max(), 1e-300))


def sndr_db(samples, signal_bin):
    """Carrier over the sum of every other bin, DC excluded."""
    power = power_spectrum(samples)
    others = _check_signal_bin(power, signal_bin)
    return 10.0 * math.log10(power[signal_bin] / max(others.sum(), 1e-300))


def fundamental_dbfs(samples, signal_bin, full_scale=FULL_SCALE_V):
    """Carrier amplitude against a full-scale sine of peak full_scale."""
    power = power_spectrum(samples)
    _check_signal_bin(power, signal_bin)
    amplitude = math.sqrt(2.0 * power[signal_bin])
    return 20.0 * math.log10(amplitude / full_scale)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sfdr: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = os.path.join(folder, SAMPLE_FILE)
    print(f"sfdr: reading {path}")
    try:
        samples = read_samples(path)
        figures = {
            "sfdr_db": sfdr_db(samples, SIGNAL_BIN),
            "sndr_db": sndr_db(samples, SIGNAL_BIN),
            "fundamental_dbfs": fundamental_dbfs(samples, SIGNAL_BIN),
        }
    except SpectrumError as error:
        print(f"sfdr: {error}", file=sys.stderr)
        return 1
    print(f"sfdr: {samples.size} samples, signal in bin {SIGNAL_BIN}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
