"""DC transfer fit of the converter."""

import math
import os
import sys

import numpy as np

CLOCK_PERIOD_S = 1.0 / 1.2e6
CYCLES_PER_CONVERSION = 12
CODES = 1024
LSB_PER_VOLT_IDEAL = CODES / 2.0  # 2 V of differential full scale against VREF = 1 V

# The sampling instant (P2 rising edge) lies ten cycles before the DRDY edge
# (P0) that publishes its result.
SAMPLE_CYCLES_BEFORE_DRDY = 10
FLAT_BEFORE_S = 1.0e-6
FLAT_AFTER_S = 0.2e-6
FLAT_TOLERANCE_V = 0.1e-3
DOUT_DELAY_S = 200e-9
DATA_FILE = "adc_dc.txt"
COLUMNS = ["time", "vin", "rst_n", "drdy"] + [f"dout{bit}" for bit in range(10)]


class FitError(Exception):
    pass


def load(path):
    """Read the deck's table: a header of vector names, then rows of numbers."""
    if not os.path.exists(path):
        raise FitError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise FitError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise FitError(f"{path}:{number}: {error}") from None
    names = [name.lower() for name in header]
    wanted = {}
    for column in COLUMNS:
        matches = [index for index, name in enumerate(names) if _vector_name(name) == column]
        if len(matches) != 1:
            raise FitError(f"{path}: column {column} not found once in header {header}")
        wanted[column] = matches[0]
    if len(rows) < 2:
        raise FitError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: non-finite value")
    data = {column: table[:, index] for column, index in wanted.items()}
    if np.any(np.diff(data["time"]) < 0):
        raise FitError(f"{path}: time runs backwards")
    return data


def _vector_name(name):
    # Accept both v(drdy) and drdy
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def rising_edges(time, signal, threshold):
    """Times where signal crosses threshold upwards, interpolated."""
    above = signal > threshold
    indices = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in indices:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges)


def conversions(data, vdd):
    """Every completed conversion: (sampling time, input, code)."""
    threshold = vdd / 2.0
    time = data["time"]
    results = []
    for edge in rising_edges(time, data["drdy"], threshold):
        sample_time = edge - SAMPLE_CYCLES_BEFORE_DRDY * CLOCK_PERIOD_S
        start_time = edge - CYCLES_PER_CONVERSION * CLOCK_PERIOD_S
        if start_time < time[0]:
            raise FitError(f"DRDY at {edge * 1e6:.3f} us has no whole conversion before it")

        # Reject a result from a conversion that a reset cut short
        window = (time >= start_time) & (time <= edge)
        if np.any(data["rst_n"][window] < threshold):
            raise FitError(f"DRDY at {edge * 1e6:.3f} us follows a conversion interrupted by reset")

        # Require a settled input around the sampling instant
        flat = (time >= sample_time - FLAT_BEFORE_S) & (time <= sample_time + FLAT_AFTER_S)
        if not np.any(flat):
            raise FitError(f"no input data around {sample_time * 1e6:.3f} us")
        span = np.ptp(data["vin"][flat])
        if span > FLAT_TOLERANCE_V:
            raise FitError(f"input moved {span * 1e3:.3f} mV around the sample at {sample_time * 1e6:.3f} us")
        vin = float(np.interp(sample_time, time, data["vin"]))

        read_time = edge + DOUT_DELAY_S
        if read_time > time[-1]:
            raise FitError(f"data ends before DOUT can be read after {edge * 1e6:.3f} us")
        code = 0
        for bit in range(10):
            level = float(np.interp(read_time, time, data[f"dout{bit}"]))
            if abs(level - threshold) < 0.25 * vdd:
                raise FitError(f"DOUT[{bit}] at {level:.3f} V is no logic level at {read_time * 1e6:.3f} us")
            code |= (level > threshold) << bit
        results.append((sample_time, vin, code))
    return results


def fit(inputs, codes):
    """Best-fit line code = offset + gain * vin; returns gain, offset and errors in LSB."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(inputs) < 3 or np.ptp(inputs) == 0:
        raise FitError("too few distinct inputs to fit")
    gain, offset = np.polyfit(inputs, codes, 1)
    errors = codes - (offset + gain * inputs)
    return gain, offset, errors


def ideal_code(vin):
    """Code of an ideal converter, offset binary with mid-scale at 0 V."""
    return int(min(CODES - 1, max(0, math.floor((vin + 1.0) * LSB_PER_VOLT_IDEAL))))


def report(data, vdd, levels_expected):
    results = conversions(data, vdd)
    if not results:
        raise FitError("no completed conversion")
    levels = sorted({round(vin, 4) for _, vin, _ in results})
    if len(levels) < levels_expected:
        raise FitError(f"{len(levels)} distinct inputs converted, {levels_expected} expected")
    inputs = [vin for _, vin, _ in results]
    codes = [code for _, _, code in results]
    gain, offset, errors = fit(inputs, codes)
    lines = []
    for (sample_time, vin, code), error in zip(results, errors):
        print(f"# t = {sample_time * 1e6:8.3f} us  vin = {vin:+.5f} V  code = {code:4d}  "
              f"ideal = {ideal_code(vin):4d}  error = {error:+.3f} LSB")
        lines.append(f"code_error_lsb = {error:.4f}")
    lines.append(f"conversions = {len(results)}")
    lines.append(f"gain_error_pct = {(gain / LSB_PER_VOLT_IDEAL - 1.0) * 100.0:.4f}")
    lines.append(f"offset_lsb = {offset - CODES / 2.0:.4f}")
    lines.append(f"full_scale_v = {CODES / 2.0 / gain:.5f}")
    return lines


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if vdd_text is None:
        print("dcfit: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        data = load(os.path.join(run_dir, DATA_FILE))
        for line in report(data, float(vdd_text), levels_expected=16):
            print(line)
    except FitError as error:
        print(f"dcfit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
