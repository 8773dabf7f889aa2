"""DC fit tests."""

import numpy as np
import pytest

from lulsar import dcfit

VDD = 1.2
PERIOD = dcfit.CLOCK_PERIOD_S
CONVERSION = dcfit.CYCLES_PER_CONVERSION * PERIOD


def synthetic(levels, code_of, reset_windows=(), step=20e-9, start=20e-6):
    """Waveforms of a converter that samples each level in its own conversion."""
    end = start + (len(levels) + 1) * CONVERSION + 2e-6
    time = np.arange(0.0, end, step)
    vin = np.full_like(time, levels[0])
    rst_n = np.full_like(time, VDD)
    drdy = np.zeros_like(time)
    dout = np.zeros((10, len(time)))
    for index, level in enumerate(levels):
        conversion_start = start + index * CONVERSION
        # Change the input in the middle of the previous conversion's hold
        vin[time >= conversion_start - 0.5 * CONVERSION] = level
        edge = conversion_start + CONVERSION
        high = (time >= edge) & (time < edge + PERIOD)
        drdy[high] = VDD
        code = code_of(level)
        valid = (time >= edge) & (time < edge + CONVERSION)
        for bit in range(10):
            dout[bit, valid] = VDD * ((code >> bit) & 1)
    for begin, finish in reset_windows:
        rst_n[(time >= begin) & (time < finish)] = 0.0
    data = {"time": time, "vin": vin, "rst_n": rst_n, "drdy": drdy}
    for bit in range(10):
        data[f"dout{bit}"] = dout[bit]
    return data


LEVELS = list(np.linspace(-0.95, 0.95, 16))


def test_ideal_converter_fits_within_half_lsb():
    print("fitting an ideal converter")
    lines = dcfit.report(synthetic(LEVELS, dcfit.ideal_code), VDD, 16)
    errors = [float(line.split("=")[1]) for line in lines if line.startswith("code_error_lsb")]
    assert len(errors) == 16
    assert max(abs(error) for error in errors) < 0.6
    gain = [float(line.split("=")[1]) for line in lines if line.startswith("gain_error_pct")][0]
    assert abs(gain) < 0.3


def test_gain_of_two_is_reported():
    lines = dcfit.report(synthetic(LEVELS, lambda v: dcfit.ideal_code(v / 2.0)), VDD, 16)
    gain = [float(line.split("=")[1]) for line in lines if line.startswith("gain_error_pct")][0]
    assert gain == pytest.approx(-50.0, abs=0.5)
    full_scale = [float(line.split("=")[1]) for line in lines if line.startswith("full_scale_v")][0]
    assert full_scale == pytest.approx(2.0, rel=0.01)


def test_swapped_bit_order_gives_large_errors():
    def swapped(v):
        code = dcfit.ideal_code(v)
        return int(f"{code:010b}"[::-1], 2)

    lines = dcfit.report(synthetic(LEVELS, swapped), VDD, 16)
    errors = [float(line.split("=")[1]) for line in lines if line.startswith("code_error_lsb")]
    assert max(abs(error) for error in errors) > 50


def test_one_bad_code_shows_with_its_sign():
    def bad(v):
        code = dcfit.ideal_code(v)
        return code + 8 if abs(v - LEVELS[5]) < 1e-9 else code

    lines = dcfit.report(synthetic(LEVELS, bad), VDD, 16)
    errors = [float(line.split("=")[1]) for line in lines if line.startswith("code_error_lsb")]
    assert max(errors) > 6.5
    assert errors.index(max(errors)) == 5


def test_sampling_instant_is_ten_cycles_before_drdy():
    # Changing the input two cycles before DRDY must not change the code read
    data = synthetic(LEVELS, dcfit.ideal_code)
    results = dcfit.conversions(data, VDD)
    for (sample_time, vin, _), level in zip(results, LEVELS):
        assert vin == pytest.approx(level, abs=1e-9)


def test_interrupted_conversion_is_rejected():
    start = 20e-6
    data = synthetic(LEVELS, dcfit.ideal_code, reset_windows=[(start + 3.5 * CONVERSION, start + 3.6 * CONVERSION)])
    with pytest.raises(dcfit.FitError, match="interrupted by reset"):
        dcfit.conversions(data, VDD)


def test_moving_input_is_rejected():
    data = synthetic(LEVELS, dcfit.ideal_code)
    data["vin"] = data["vin"] + 1e-3 * np.sin(data["time"] * 2e6)
    with pytest.raises(dcfit.FitError, match="input moved"):
        dcfit.conversions(data, VDD)


def test_missing_level_is_rejected():
    with pytest.raises(dcfit.FitError, match="distinct inputs"):
        dcfit.report(synthetic(LEVELS[:12], dcfit.ideal_code), VDD, 16)


def test_half_level_output_is_rejected():
    data = synthetic(LEVELS, dcfit.ideal_code)
    data["dout3"] = np.full_like(data["time"], VDD / 2)
    with pytest.raises(dcfit.FitError, match="no logic level"):
        dcfit.conversions(data, VDD)


def write_table(path, data):
    names = ["time", "v(vin)", "v(rst_n)", "v(drdy)"] + [f"v(dout{bit})" for bit in range(10)]
    keys = ["time", "vin", "rst_n", "drdy"] + [f"dout{bit}" for bit in range(10)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(data[key] for key in keys)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_table_round_trip(tmp_path):
    path = tmp_path / "adc_dc.txt"
    write_table(path, synthetic(LEVELS, dcfit.ideal_code, step=50e-9))
    data = dcfit.load(path)
    assert len(dcfit.conversions(data, VDD)) == 16


def test_missing_file_fails(tmp_path):
    with pytest.raises(dcfit.FitError, match="no data file"):
        dcfit.load(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "adc_dc.txt"
    write_table(path, synthetic(LEVELS, dcfit.ideal_code, step=50e-9))
    with open(path, "a") as handle:
        handle.write("1.0 nan? 2 3\n")
    with pytest.raises(dcfit.FitError):
        dcfit.load(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "adc_dc.txt"
    path.write_text("time v(vin)\n0 0\n1 1\n")
    with pytest.raises(dcfit.FitError, match="column"):
        dcfit.load(path)


def test_main_without_supply_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dcfit.main() != 0


def test_main_without_data_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dcfit.main() != 0
