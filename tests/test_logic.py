"""SAR logic tests"""

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic.py"
SMOKE_DECK = ROOT / "tests" / "cosim" / "smoke.sp"
COSIM_LIBRARY = ROOT / "build" / "cosim" / "lulsar_sar_cosim.so"
SMOKE_WAVES = ROOT / "build" / "cosim" / "smoke.txt"

VDD = 1.2
THRESHOLD = VDD / 2
VREF = 1.0
PERIOD = 1 / 1.2e6
EDGE_WINDOW = 5e-9

# The deck's comparator stand-in makes ideal decisions, so the four
# conversions that finish give these codes. The third is cut by a reset.
SMOKE_CODES = [665, 194, 972, 25]

# d_cosim holds every output at 0 until the logic first runs, about 1.5 ns
# after time zero, so edges before this time are not judged.
STARTUP = 5e-9


def ideal_code(vin):
    return min(max(math.floor((vin / VREF + 1) * 512), 0), 1023)


# Waveform helpers

def read_waves(path):
    """Return {name: array} from a wrdata file written with wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
    if not names or names[0] != "time":
        raise ValueError(f"{path}: no vector names on the first line")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape} does not match {len(names)} vectors")
    waves = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        waves[name] = data[:, index]
    return waves


def crossings(time, value, rising):
    above = value > THRESHOLD
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (THRESHOLD - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level(waves, name, when):
    return bool(np.interp(when, waves["time"], waves[name]) > THRESHOLD)


def word(waves, prefix, width, when):
    return sum(level(waves, f"{prefix}{bit}", when) << bit for bit in range(width))


def registered_outputs():
    names = ["sample", "drdy"]
    names += [f"dout{bit}" for bit in range(10)]
    names += [f"dacp{bit}" for bit in range(9)] + [f"dacn{bit}" for bit in range(9)]
    return names


# Smoke run checker

def check_smoke(waves):
    """Return a list of failures of the sequence in a smoke run."""
    failures = []
    time = waves["time"]
    rises = crossings(time, waves["clk"], True)
    falls = crossings(time, waves["clk"], False)
    reset_falls = crossings(time, waves["rst_n"], False)

    if len(rises) < 40:
        return [f"only {len(rises)} CLK edges"]
    period = float(np.median(np.diff(rises)))
    if abs(period - PERIOD) > 1e-9:
        failures.append(f"CLK period {period * 1e9:.3f} ns")

    # Follow the expected phase edge by edge
    phase = None
    edges_released = 0
    conversion_code = None
    published = 0
    published_codes = []
    observed_codes = []
    previous_dac = 0
    checkpoints = 0
    for k, rise in enumerate(rises[:-1]):
        since = rises[k - 1] if k else -1.0
        if np.any((reset_falls > since) & (reset_falls <= rise)):
            phase, edges_released, conversion_code = None, 0, None
        drdy_expected = False
        if not level(waves, "rst_n", rise):
            phase, edges_released, conversion_code = None, 0, None
        else:
            edges_released += 1
            drdy_expected = phase == 11 and conversion_code is not None
            if phase is not None:
                phase = (phase + 1) % 12
            elif edges_released == 3:
                phase = 0
            if drdy_expected:
                published = conversion_code
                published_codes.append(conversion_code)
            if phase == 2:
                conversion_code = ideal_code(float(np.interp(rise, time, waves["vin"])))

        for high_half, when in ((True, rise + PERIOD / 4), (False, rise + 3 * PERIOD / 4)):
            checkpoints += 1
            where = f"{when * 1e6:.3f} us, phase {phase}"
            sample = level(waves, "sample", when)
            compclk = level(waves, "compclk", when)
            drdy = level(waves, "drdy", when)
            dout = word(waves, "dout", 10, when)
            dacp = word(waves, "dacp", 9, when)
            dacn = word(waves, "dacn", 9, when)

            if not level(waves, "rst_n", when):
                published = 0
                if sample or not compclk or drdy or dout or dacp or dacn:
                    failures.append(f"{where}: not at reset values in reset")
                continue

            evaluating = not high_half and phase is not None and phase >= 2
            if sample != (phase in (0, 1)):
                failures.append(f"{where}: SAMPLE {int(sample)}")
            if compclk == evaluating:
                failures.append(f"{where}: COMPCLK {int(compclk)}")
            if drdy != drdy_expected:
                failures.append(f"{where}: DRDY {int(drdy)}")
            if dout != published:
                failures.append(f"{where}: DOUT {dout}, expected {published}")
            if drdy and high_half:
                observed_codes.append(dout)

            # Expect the decided capacitors of this conversion's code
            want_p = want_n = 0
            if phase is not None and phase >= 3:
                for j in range(phase - 2):
                    if (conversion_code >> (9 - j)) & 1:
                        want_p |= 1 << (8 - j)
                    else:
                        want_n |= 1 << (8 - j)
            if (dacp, dacn) != (want_p, want_n):
                failures.append(f"{where}: DACP {dacp:09b} DACN {dacn:09b}, "
                                f"expected {want_p:09b} {want_n:09b}")
            dac = dacp << 9 | dacn
            if phase not in (None, 0) and previous_dac & ~dac:
                failures.append(f"{where}: a DAC control fell within the conversion")
            previous_dac = dac

    if published_codes != SMOKE_CODES:
        failures.append(f"codes {published_codes}, expected {SMOKE_CODES}")

    # Check that outputs move only just after their clock or reset edge
    for name in registered_outputs() + ["compclk"]:
        causes = [rises, reset_falls]
        if name == "compclk":
            causes.append(falls)
        cause = np.sort(np.concatenate(causes))
        for rising in (True, False):
            for edge in crossings(time, waves[name], rising):
                if edge < STARTUP:
                    continue
                before = cause[cause <= edge]
                if not len(before) or edge - before[-1] > EDGE_WINDOW:
                    failures.append(f"{name} moved at {edge * 1e6:.4f} us, "
                                    "away from its clock or reset edge")

    # Check the asynchronous clear 10 ns after RST_N falls
    for fall in reset_falls:
        when = fall + 10e-9
        if (level(waves, "sample", when) or not level(waves, "compclk", when)
                or level(waves, "drdy", when) or word(waves, "dout", 10, when)
                or word(waves, "dacp", 9, when) or word(waves, "dacn", 9, when)):
            failures.append(f"outputs not cleared 10 ns after RST_N fell at {fall * 1e6:.3f} us")

    print(f"smoke: {checkpoints} checkpoints, DOUT at DRDY {observed_codes}, "
          f"expected {published_codes}, {len(failures)} failures")
    return failures


# Fixtures

@pytest.fixture(scope="session")
def cosim_library():
    print("building the d_cosim library with make cosim")
    result = subprocess.run(["make", "cosim"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert COSIM_LIBRARY.is_file()
    return COSIM_LIBRARY


@pytest.fixture(scope="session")
def smoke_waves(cosim_library):
    SMOKE_WAVES.unlink(missing_ok=True)
    print(f"running {SMOKE_DECK.relative_to(ROOT)}")
    result = subprocess.run(["ngspice", "-b", str(SMOKE_DECK.relative_to(ROOT))],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    for message in ("Cannot open", "failed to load", "Error"):
        assert message not in log, log[-3000:]
    assert SMOKE_WAVES.is_file(), "the deck wrote no waveforms"
    return read_waves(SMOKE_WAVES)


# Logic bench

def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_bench(root, run_dir):
    print(f"running {BENCH.relative_to(ROOT)} from {root}")
    result = subprocess.run([sys.executable, str(root / "benches" / "logic.py")],
                            cwd=root, env=dict(os.environ, SIGNOFF_DIR=str(run_dir)),
                            capture_output=True, text=True)
    print(result.stdout[-3000:])
    return result


def figures(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            values.setdefault(match.group(1), []).append(match.group(2))
    return values


def test_logic_bench(tmp_path):
    result = run_bench(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": ["0"], "unknown_outputs": ["0"]}


def test_logic_bench_fails_on_compile_error(tmp_path):
    copy = tmp_path / "project"
    for folder in ("benches", "model", "rtl"):
        shutil.copytree(ROOT / folder, copy / folder)
    with open(copy / "rtl" / "lulsar_sar.sv", "a") as handle:
        handle.write("not verilog\n")
    (tmp_path / "run").mkdir()
    result = run_bench(copy, tmp_path / "run")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


BENCH_OUTPUT = """\
tb_logic: 1048 conversions planned, 4 of them cut by a reset
  1044 conversions completed of 1044 planned, 4 abandoned of 4 planned
result failures 3
tb_logic.sv:351: $finish called at 10485425055 (1ps)
"""


def test_result_read():
    bench = load_bench()
    assert bench.read_result(BENCH_OUTPUT, "failures") == 3
    assert bench.read_result("result unknown_outputs 0\nresult failures 7\n",
                             "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    pytest.param("", id="empty"),
    pytest.param(BENCH_OUTPUT.replace("result failures 3", "result unknown_outputs 3"),
                 id="other-figure"),
    pytest.param(BENCH_OUTPUT.replace("result failures 3", ""), id="missing"),
    pytest.param(BENCH_OUTPUT + "result failures 3\n", id="twice"),
    pytest.param(BENCH_OUTPUT.replace("failures 3", "failures 3x"), id="garbled-count"),
    pytest.param(BENCH_OUTPUT.replace("failures 3", "failures -3"), id="negative"),
    pytest.param(BENCH_OUTPUT.replace("failures 3", "failures"), id="no-count"),
    pytest.param(BENCH_OUTPUT.replace("result failures 3", "result failures 3 of 9"),
                 id="trailing-words"),
])
def test_result_rejects(text):
    bench = load_bench()
    with pytest.raises(bench.BenchError):
        bench.read_result(text, "failures")


# Cosim smoke run

def test_cosim_library_loads(smoke_waves):
    time = smoke_waves["time"]
    assert time[-1] > 50e-6
    assert len(crossings(time, smoke_waves["sample"], True)) >= 5


def test_cosim_sequence(smoke_waves):
    failures = check_smoke(smoke_waves)
    assert not failures, "\n".join(failures[:20])


def shifted(waves, name, delay):
    copy = dict(waves)
    copy[name] = np.interp(waves["time"] - delay, waves["time"], waves[name])
    return copy


def swapped(waves, first, second):
    copy = dict(waves)
    copy[first], copy[second] = waves[second], waves[first]
    return copy


def silenced(waves, name):
    copy = dict(waves)
    copy[name] = np.zeros_like(waves[name])
    return copy


@pytest.mark.parametrize("tamper", [
    pytest.param(lambda w: shifted(w, "sample", PERIOD), id="sample-one-cycle-late"),
    pytest.param(lambda w: shifted(w, "compclk", PERIOD / 2), id="compclk-half-cycle-late"),
    pytest.param(lambda w: swapped(w, "dacp8", "dacn8"), id="msb-side-swapped"),
    pytest.param(lambda w: swapped(w, "dout0", "dout1"), id="code-bits-swapped"),
    pytest.param(lambda w: silenced(w, "drdy"), id="no-drdy"),
    pytest.param(lambda w: shifted(w, "drdy", 2 * PERIOD), id="drdy-late"),
    pytest.param(lambda w: shifted(w, "rst_n", -20 * PERIOD), id="reset-moved"),
])
def test_checker_catches(smoke_waves, tamper):
    assert check_smoke(tamper(smoke_waves))


def test_reader_rejects_garbled_file(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        read_waves(empty)

    short = tmp_path / "short.txt"
    short.write_text("time v(clk)\n0 0\n1e-9 1.2\n")
    with pytest.raises(ValueError):
        read_waves(short)

    ragged = tmp_path / "ragged.txt"
    ragged.write_text("time v(clk) v(rst_n)\n" + "0 0\n" * 200)
    with pytest.raises(ValueError):
        read_waves(ragged)
