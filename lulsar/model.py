"""Real-number model runs and their figures."""

import math
import os
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BINARY = os.path.join(ROOT, "build", "model", "model_tb")

CODES = 1024
BITS = 9
COMMON_MODES = [0.5, 0.25, 0.125, 0.0625, 0.0]
LSB_IDEAL_V = 2.0 / CODES

# Coherent sine: 4096 samples at 100 kS/s, bin 1843 (odd, so every code
# phase is visited) is 44.995 kHz
SINE_RECORD = 4096
SINE_BIN = 1843
SINE_AMPLITUDE_V = 0.95

# Ramp a little past full scale at a 72nd of an ideal LSB a conversion, so
# that every inner code gets more than 64 hits even at a 1% gain error
RAMP_FROM_V = -1.01
RAMP_STEPS_PER_LSB = 72


class ModelError(RuntimeError):
    pass


def parameter_lines(params):
    """Return the model's "name value" lines for a parameter dict."""
    lines = []
    for side in "pn":
        caps = params[f"cap_{side}"]
        if len(caps) != BITS:
            raise ModelError(f"cap_{side} has {len(caps)} bits, expected {BITS}")
        # Bits are listed 8 down to 0, as the array's ports are
        for bit, value in zip(reversed(range(BITS)), caps):
            lines.append(f"cap_{side}{bit} {value:.6f}")
        lines.append(f"cap_{side}d {params[f'cap_{side}d']:.6f}")
        lines.append(f"par_{side} {params[f'par_{side}']:.6f}")
    offsets = params["offset_table_mv"]
    if len(offsets) != len(COMMON_MODES):
        raise ModelError(f"offset table has {len(offsets)} points, "
                         f"expected {len(COMMON_MODES)}")
    for index, value in enumerate(offsets):
        lines.append(f"offset_cm{index} {value:.6f}")
    for name in ("vref", "word_held", "trim_step_mv", "noise_mv", "temp_c",
                 "ktc_enabled", "seed"):
        value = params[name]
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.6f}" if isinstance(value, float)
                     else f"{name} {value}")
    return lines


def write_parameters(path, params):
    with open(path, "w") as handle:
        handle.write("\n".join(parameter_lines(params)) + "\n")


def read_codes(path, count):
    """Read one code a line, exactly count of them, each within 0..1023."""
    if not os.path.exists(path):
        raise ModelError(f"no code file {path}")
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            try:
                code = int(text)
            except ValueError:
                raise ModelError(f"{path}:{number}: not a code: {text!r}") from None
            if not 0 <= code < CODES:
                raise ModelError(f"{path}:{number}: code {code} outside 0..{CODES - 1}")
            codes.append(code)
    if len(codes) != count:
        raise ModelError(f"{path}: {len(codes)} codes, expected {count}")
    return np.array(codes)


def run(run_dir, params_path, mode, count, binary=BINARY, **plusargs):
    """Run the model testbench in one mode and return its codes."""
    if not os.path.exists(binary):
        raise ModelError(f"no model binary {binary}: run make model")
    out = os.path.join(run_dir, f"model_{mode}.txt")
    if os.path.exists(out):
        os.remove(out)
    command = [binary, f"+mode={mode}", f"+out={out}",
               f"+model_params={params_path}"]
    command += [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model testbench failed ({result.returncode}):\n"
                         + (result.stdout + result.stderr)[-2000:])
    return read_codes(out, count)


def ramp_settings():
    step = LSB_IDEAL_V / RAMP_STEPS_PER_LSB
    count = int(math.ceil(-2.0 * RAMP_FROM_V / step)) + 1
    return count, RAMP_FROM_V, step


def dnl(codes, first=1, last=CODES - 2):
    """Histogram DNL of a ramp's codes over first..last, in LSB.

    Each code's width is its hit count over the mean count of the inner
    codes, so a missing code reads -1. The end codes collect the overrange
    and are left out.
    """
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ModelError("no codes")
    counts = np.bincount(codes, minlength=CODES)[first:last + 1].astype(float)
    mean = counts.mean()
    if mean < 1.0:
        raise ModelError(f"mean of {mean:.2f} hits a code is too few")
    return counts / mean - 1.0, mean


def monotonic(codes):
    """True when a rising ramp's codes never step down by more than noise."""
    return bool(np.all(np.diff(codes) >= -2))


class ModelVotes:
    """Comparator answers of the model with the inputs shorted at 0.5 V.

    Each trial word runs the model for votes conversions and hands out the
    MSB of each, one a call, so that the production search takes its own
    majority. Each run draws new noise from its own seed.
    """

    def __init__(self, run_dir, params_path, votes, seed, binary=BINARY):
        self.run_dir = run_dir
        self.params_path = params_path
        self.votes = votes
        self.seed = seed
        self.binary = binary
        self.word = None
        self.answers = []
        self.runs = 0

    def decide(self, word):
        if word != self.word or not self.answers:
            codes = run(self.run_dir, self.params_path, "votes", self.votes,
                        binary=self.binary, conversions=self.votes,
                        word=word, seed=self.seed + self.runs)
            self.runs += 1
            self.word = word
            self.answers = [bool(code >> (BITS)) for code in codes]
        return self.answers.pop(0)
