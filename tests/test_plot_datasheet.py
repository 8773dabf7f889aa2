"""Choice of the datasheet's worst runs."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import plot_datasheet  # noqa: E402


def make_run(bench, name, sndr, dnl_low, dnl_high):
    folder = bench / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        f"model at x\nsndr_db = {sndr}\ndnl_lsb = {dnl_low}\ndnl_lsb = {dnl_high}\n")
    return str(folder)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_runs_either_order(tmp_path, order):
    print(f"two corners, worst given {'first' if order == 0 else 'last'}")
    bench = tmp_path / "model"
    runs = [("tt_1p20_27_sample_1", 59.0, -0.2, 0.3),
            ("ss_1p08_m10_sample_7", 57.5, -0.6, 0.1)]
    if order:
        runs.reverse()
    for name, *values in runs:
        make_run(bench, name, *values)
    (sndr, corner, sample, _), (dnl, dnl_corner, dnl_sample, _) = \
        plot_datasheet.worst_runs(str(bench))
    assert (sndr, corner, sample) == (57.5, "ss_1p08_m10", 7)
    assert (dnl, dnl_corner, dnl_sample) == (0.6, "ss_1p08_m10", 7)


def test_dnl_magnitude_beats_sign(tmp_path):
    print("a DNL of +0.5 is worse than one of -0.4")
    bench = tmp_path / "model"
    make_run(bench, "tt_1p20_27_sample_1", 59.0, -0.4, 0.1)
    make_run(bench, "tt_1p20_27_sample_2", 60.0, -0.1, 0.5)
    _, (dnl, _, sample, _) = plot_datasheet.worst_runs(str(bench))
    assert (dnl, sample) == (0.5, 2)


def test_missing_figure_fails(tmp_path):
    bench = tmp_path / "model"
    folder = bench / "tt_1p20_27_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("sndr_db = 59.0\ndnl_lsb = 0.1\n")
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.worst_runs(str(bench))


def test_garbled_figure_fails(tmp_path):
    bench = tmp_path / "model"
    folder = bench / "tt_1p20_27_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("sndr_db = high\ndnl_lsb = 0.1\ndnl_lsb = 0.2\n")
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.worst_runs(str(bench))


def test_no_runs_fails(tmp_path):
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.worst_runs(str(tmp_path / "model"))


# Long records

import model_records  # noqa: E402


def test_inl_of_a_wide_code():
    print("one code 0.5 LSB wide and its neighbour 0.5 LSB narrow")
    dnl = np.zeros(8)
    dnl[2], dnl[3] = 0.5, -0.5
    integral = model_records.inl(dnl)
    assert integral[2] == pytest.approx(0.5)
    assert integral[3] == pytest.approx(0.0)
    assert integral[-1] == pytest.approx(0.0)


def test_inl_removes_gain():
    print("every code 10% wide is a gain error, not INL")
    assert np.allclose(model_records.inl(np.full(16, 0.1)), 0.0)


def test_coherent_bin_is_odd_and_near():
    for frequency, record in ((45.0, 4096), (45.0, 65536), (1.0, 4096)):
        signal_bin = model_records.coherent_bin(frequency, record)
        print(f"{frequency} kHz in {record} samples: bin {signal_bin}")
        assert signal_bin % 2 == 1
        assert abs(signal_bin - frequency / 100.0 * record) <= 1.0
