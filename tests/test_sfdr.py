"""Tests of the switch spectrum script."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lulsar import sfdr

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
COUNT = 64
SIGNAL_BIN = 29
AMPLITUDE = 0.95


def tone(bin_number, amplitude, phase):
    n = np.arange(COUNT)
    return amplitude * np.sin(2.0 * np.pi * bin_number * n / COUNT + phase)


def carrier():
    return tone(SIGNAL_BIN, AMPLITUDE, 0.3)


def spur(bin_number, level_dbc, phase=1.1):
    return tone(bin_number, AMPLITUDE * 10.0 ** (level_dbc / 20.0), phase)


def run_script(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "lulsar.sfdr"],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
    )


def test_pure_sine():
    value = sfdr.sfdr_db(carrier(), SIGNAL_BIN)
    print(f"pure sine: sfdr {value:.1f} dB")
    assert value > 200.0


def test_harmonic_at_minus_60_dbc():
    # bin 23 is where the third harmonic of bin 29 folds
    value = sfdr.sfdr_db(carrier() + spur(23, -60.0), SIGNAL_BIN)
    print(f"-60 dBc harmonic: sfdr {value:.3f} dB")
    assert value == pytest.approx(60.0, abs=0.1)


def test_offset_is_ignored():
    value = sfdr.sfdr_db(carrier() + spur(23, -60.0) + 0.3, SIGNAL_BIN)
    print(f"0.3 V offset: sfdr {value:.3f} dB")
    assert value == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("spur_bin", [31, 5])
def test_spur_either_side_of_carrier(spur_bin):
    value = sfdr.sfdr_db(carrier() + spur(spur_bin, -60.0), SIGNAL_BIN)
    print(f"spur in bin {spur_bin}: sfdr {value:.3f} dB")
    assert value == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("low_level, high_level", [(-60.0, -70.0), (-70.0, -60.0)])
def test_largest_of_two_spurs(low_level, high_level):
    samples = carrier() + spur(6, low_level) + spur(31, high_level, phase=2.0)
    value = sfdr.sfdr_db(samples, SIGNAL_BIN)
    print(f"spurs of {low_level} and {high_level} dBc: sfdr {value:.3f} dB")
    assert value == pytest.approx(60.0, abs=0.1)


def test_sndr_adds_spurs():
    samples = carrier() + spur(6, -60.0) + spur(31, -70.0, phase=2.0)
    expected = -10.0 * math.log10(1e-6 + 1e-7)
    value = sfdr.sndr_db(samples, SIGNAL_BIN)
    print(f"two spurs: sndr {value:.3f} dB, expected {expected:.3f} dB")
    assert value == pytest.approx(expected, abs=0.05)


def test_fundamental_against_full_scale():
    value = sfdr.fundamental_dbfs(carrier(), SIGNAL_BIN)
    print(f"0.95 V peak: {value:.3f} dBFS")
    assert value == pytest.approx(20.0 * math.log10(AMPLITUDE), abs=0.01)


def test_spur_at_nyquist():
    # sampled at its peaks, a tone at half the rate carries twice the power of a sine
    samples = carrier() + spur(32, -60.0, phase=0.5 * np.pi)
    expected = 60.0 - 10.0 * math.log10(2.0)
    value = sfdr.sfdr_db(samples, SIGNAL_BIN)
    print(f"spur at Nyquist: sfdr {value:.3f} dB, expected {expected:.3f} dB")
    assert value == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("wrong_bin", [23, 35])
def test_wrong_signal_bin_is_caught(wrong_bin):
    samples = carrier() + spur(23, -60.0)
    with pytest.raises(sfdr.SpectrumError):
        sfdr.sfdr_db(samples, wrong_bin)
    print(f"signal bin {wrong_bin} refused")


def test_read_case_file():
    samples = sfdr.read_samples(CASES / "sfdr_harmonic_60db.txt")
    assert samples.size == COUNT
    assert sfdr.sfdr_db(samples, SIGNAL_BIN) == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize(
    "case", ["sfdr_short.txt", "sfdr_empty.txt", "sfdr_text.txt", "sfdr_nan.txt", "no_such_file.txt"]
)
def test_bad_sample_file_fails(case, tmp_path):
    with pytest.raises(sfdr.SpectrumError):
        sfdr.read_samples(CASES / case)
    if (CASES / case).exists():
        shutil.copy(CASES / case, tmp_path / sfdr.SAMPLE_FILE)
    result = run_script(tmp_path)
    print(f"{case}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "sfdr_db" not in result.stdout


def test_script_prints_figures(tmp_path):
    shutil.copy(CASES / "sfdr_harmonic_60db.txt", tmp_path / sfdr.SAMPLE_FILE)
    result = run_script(tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["fundamental_dbfs"] == pytest.approx(20.0 * math.log10(AMPLITUDE), abs=0.01)


def test_script_without_run_folder_fails():
    result = run_script(None)
    print(f"no SIGNOFF_DIR: exit {result.returncode}")
    assert result.returncode != 0
