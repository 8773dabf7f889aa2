"""Real-number model and its figures."""

import os

import numpy as np
import pytest

from lulsar import model, sfdr, trim

UNIT_FF = 14.0
LSB_V = 2.0 / 1024


def ideal(**changes):
    params = dict(
        cap_p=[UNIT_FF * 2**bit for bit in reversed(range(9))],
        cap_n=[UNIT_FF * 2**bit for bit in reversed(range(9))],
        cap_pd=UNIT_FF, cap_nd=UNIT_FF, par_p=0.0, par_n=0.0,
        offset_table_mv=[0.0] * 5, vref=1.0, word_held=0, trim_step_mv=0.4,
        noise_mv=0.0, temp_c=27.0, ktc_enabled=0, seed=1)
    params.update(changes)
    return params


@pytest.fixture
def run_model(tmp_path):
    if not os.path.exists(model.BINARY):
        pytest.fail(f"no model binary {model.BINARY}: run make model")

    def convert(params, inputs=None, mode="codes", count=None, **plusargs):
        path = tmp_path / "params.txt"
        model.write_parameters(path, params)
        if inputs is not None:
            listing = tmp_path / "inputs.txt"
            listing.write_text("\n".join(f"{value:.9f}" for value in inputs) + "\n")
            plusargs["inputs"] = listing
            count = len(inputs)
        return model.run(str(tmp_path), str(path), mode, count, **plusargs)
    return convert


def ramp(run_model, params):
    count, start, step = model.ramp_settings()
    codes = run_model(params, mode="ramp", count=count, conversions=count,
                      step=f"{step:.9e}", **{"from": start})
    return model.dnl(codes)


# Conversions with known answers

def test_ideal_codes(run_model):
    print("ideal model on code centres across the range")
    codes = [0, 1, 255, 511, 512, 768, 1022, 1023]
    inputs = [-1.0 + (code + 0.5) * LSB_V for code in codes]
    assert list(run_model(ideal(), inputs)) == codes


def test_overrange_saturates(run_model):
    print("inputs beyond full scale give the end codes")
    assert list(run_model(ideal(), [-1.3, 1.3])) == [0, 1023]


@pytest.mark.parametrize("offset_mv, expected", [(3.0, 510), (-3.0, 514)])
def test_offset_sign(run_model, offset_mv, expected):
    print(f"offset of {offset_mv} mV at every common mode")
    centre = 0.5 * LSB_V
    params = ideal(offset_table_mv=[offset_mv] * 5)
    assert list(run_model(params, [centre])) == [expected]


def test_trim_word_moves_offset(run_model):
    print("word +5 at 0.4 mV a step adds 2 mV of offset")
    params = ideal()
    assert list(run_model(params, [0.5 * LSB_V], word=5)) == [511]
    assert list(run_model(params, [0.5 * LSB_V], word=-5)) == [513]


def test_offset_table_order(run_model):
    print("first point of the table is 0.5 V, where the MSB is decided")
    # 3.5 LSB above zero is the centre of code 515. A 2 LSB offset at the
    # MSB alone changes nothing, and one at the later decisions near 0 V
    # common mode takes two codes off.
    centre = 3.5 * LSB_V
    assert list(run_model(ideal(), [centre])) == [515]
    at_top = ideal(offset_table_mv=[4.0, 0.0, 0.0, 0.0, 0.0])
    assert list(run_model(at_top, [centre])) == [515]
    at_bottom = ideal(offset_table_mv=[0.0, 0.0, 0.0, 0.0, 4.0])
    assert list(run_model(at_bottom, [centre])) == [513]


def test_parasitic_reduces_full_scale(run_model):
    print("a 2% top-plate parasitic scales every DAC step")
    params = ideal(par_p=0.02 * 512 * UNIT_FF, par_n=0.02 * 512 * UNIT_FF)
    # Full scale is then 1/1.02 V, so 0.5 V reads 512 + 256 * 1.02
    assert list(run_model(params, [0.5])) == [773]


def test_comparator_noise_spreads_codes(run_model):
    print("1 mV rms of comparator noise on a code centre")
    inputs = [0.5 * LSB_V] * 2000
    quiet = run_model(ideal(), inputs)
    assert np.all(quiet == 512)
    noisy = run_model(ideal(noise_mv=1.0, seed=7), inputs)
    # 0.51 LSB of noise and the quantizer give about 0.59 LSB
    assert 0.45 < noisy.std() < 0.75
    again = run_model(ideal(noise_mv=1.0, seed=7), inputs)
    assert np.array_equal(noisy, again)


def test_sampled_ktc_noise(run_model):
    print("kT/C noise of a 1 fF top plate at 27 C")
    caps = [2**bit / 512 for bit in reversed(range(9))]
    params = ideal(ktc_enabled=1, seed=11, cap_p=caps, cap_n=list(caps),
                   cap_pd=1 / 512, cap_nd=1 / 512)
    codes = run_model(params, [0.5 * LSB_V] * 4000)
    # sqrt(2kT/C) is 2.88 mV, 1.47 LSB, and the quantizer adds 1/12 LSB^2
    assert 1.35 < codes.std() < 1.65


# Figures

def test_ideal_sine_sndr(run_model):
    print("coherent sine at -0.45 dBFS on the ideal model")
    codes = run_model(ideal(), mode="sine", count=model.SINE_RECORD,
                      record=model.SINE_RECORD, bin=model.SINE_BIN,
                      amplitude=model.SINE_AMPLITUDE_V)
    value = sfdr.sndr_db(codes, model.SINE_BIN)
    assert 61.2 < value < 62.2


def test_ideal_ramp_dnl(run_model):
    print("ramp DNL of the ideal model")
    dnl, mean = ramp(run_model, ideal())
    assert mean == pytest.approx(72.0, abs=0.5)
    assert np.abs(dnl).max() < 0.05


def test_missing_unit_in_bit_7(run_model):
    print("one unit short in bit 7 of both arrays")
    caps = [UNIT_FF * 2**bit for bit in reversed(range(9))]
    caps[1] -= UNIT_FF
    dnl, _ = ramp(run_model, ideal(cap_p=caps, cap_n=list(caps)))
    # 1 LSB short at each bit-7 transition: a code lost or doubled there
    assert dnl.min() < -0.9 or dnl.max() > 0.9


def test_model_votes_search(run_model, tmp_path):
    print("production search with 63 votes on the model, 0.35 mV noise")
    params = ideal(offset_table_mv=[2.1] * 5, noise_mv=0.35, seed=5)
    path = tmp_path / "params.txt"
    model.write_parameters(path, params)
    votes = model.ModelVotes(str(tmp_path), str(path), trim.SILICON_VOTES, 5)
    word = trim.trim_search(votes.decide, votes=trim.SILICON_VOTES)
    # 2.1 mV + 0.4 mV x word is below zero first at word -6
    assert word == -6


# DNL arithmetic

def test_dnl_known_histogram():
    print("histogram with one missing and one double code")
    codes = np.repeat(np.arange(1024), 10)
    codes = codes[codes != 300]
    codes = np.concatenate([codes, np.full(10, 700)])
    dnl, mean = model.dnl(codes)
    assert dnl[300 - 1] == pytest.approx(-1.0)
    assert dnl[700 - 1] == pytest.approx(1.0)
    assert mean == pytest.approx(10.0)


@pytest.mark.parametrize("wide", [200, 800])
def test_dnl_extremes_either_order(wide):
    print(f"wide code at {wide}, narrow code at {1000 - wide}")
    counts = np.full(1024, 20)
    counts[wide] = 30
    counts[1000 - wide] = 12
    codes = np.repeat(np.arange(1024), counts)
    dnl, _ = model.dnl(codes)
    assert dnl.max() == pytest.approx(0.5, abs=0.01)
    assert dnl.min() == pytest.approx(-0.4, abs=0.01)


def test_dnl_rejects_empty():
    with pytest.raises(model.ModelError):
        model.dnl([])


# Files

def test_codes_file_missing(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_codes(tmp_path / "none.txt", 4)


def test_codes_file_garbled(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("1\n2\nx3\n4\n")
    with pytest.raises(model.ModelError):
        model.read_codes(path, 4)


def test_codes_file_short_or_out_of_range(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("1\n2\n3\n")
    with pytest.raises(model.ModelError):
        model.read_codes(path, 4)
    path.write_text("1\n2\n3\n1024\n")
    with pytest.raises(model.ModelError):
        model.read_codes(path, 4)


def test_unknown_parameter_fails(tmp_path):
    print("a parameter file with an unknown name stops the model")
    path = tmp_path / "params.txt"
    path.write_text("vref 1.0\ngain 2.0\n")
    with pytest.raises(model.ModelError):
        model.run(str(tmp_path), str(path), "codes", 1, inputs=path)


def test_garbled_parameter_fails(tmp_path):
    print("a parameter line without a number stops the model")
    path = tmp_path / "params.txt"
    path.write_text("vref 1.0\nnoise_mv high\n")
    inputs = tmp_path / "inputs.txt"
    inputs.write_text("0.0\n")
    with pytest.raises(model.ModelError):
        model.run(str(tmp_path), str(path), "codes", 1, inputs=inputs)


def test_parameter_lines_need_every_bit():
    params = ideal()
    params["cap_p"] = params["cap_p"][:8]
    with pytest.raises(model.ModelError):
        model.parameter_lines(params)
