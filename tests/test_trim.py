"""Trim search, offset bisection and the ngspice session."""

import math
import os
import random
import re
import subprocess
import sys

import pytest

from lulsar import trim
from lulsar.ngspice import NgspiceError, Session, check_output, parse_scalars

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def kit_models():
    """Return the kit's model folder, which PDK_ROOT must hold."""
    root = os.environ.get("PDK_ROOT", "")
    assert root, "PDK_ROOT is not set"
    models = os.path.join(root, "ihp-sg13g2/libs.tech/ngspice/models")
    assert os.path.isdir(models), f"PDK_ROOT={root} holds no ihp-sg13g2 kit"
    return models


def synthetic_part(raw_mv, step_mv, noise_mv=0.0, seed=0, swapped=False):
    """A comparator whose offset at a word is raw + step * word.

    With the inputs shorted OUTP goes high while the offset is below zero.
    """
    generator = random.Random(seed)

    def decide(word):
        offset = raw_mv + step_mv * word + generator.gauss(0.0, noise_mv)
        high = offset < 0.0
        return not high if swapped else high
    return decide


def best_floor_word(raw_mv, step_mv):
    below = [w for w in range(trim.WORD_MIN, trim.WORD_MAX + 1)
             if raw_mv + step_mv * w < 0.0]
    return max(below)


# word and bit conversion

def test_word_bits_are_twos_complement():
    assert trim.word_to_bits(0) == [0, 0, 0, 0, 0, 0]
    assert trim.word_to_bits(1) == [0, 0, 0, 0, 0, 1]
    assert trim.word_to_bits(-1) == [1, 1, 1, 1, 1, 1]
    assert trim.word_to_bits(-32) == [1, 0, 0, 0, 0, 0]
    assert trim.word_to_bits(31) == [0, 1, 1, 1, 1, 1]
    with pytest.raises(trim.TrimError):
        trim.word_to_bits(32)


# trim search

@pytest.mark.parametrize("raw_mv, step_mv", [
    (-4.6, 0.42), (4.6, 0.42), (-0.13, 0.37), (0.13, 0.37),
    (7.9, 0.48), (-10.2, 0.35), (2.05, 0.5)])
def test_search_lands_on_the_right_word(raw_mv, step_mv):
    word = trim.trim_search(synthetic_part(raw_mv, step_mv), votes=1)
    assert word == best_floor_word(raw_mv, step_mv)
    residual = raw_mv + step_mv * word
    assert -step_mv < residual < 0.0


def test_search_reaches_both_ends():
    assert trim.trim_search(synthetic_part(11.0, 0.35), votes=1) == -32
    with pytest.raises(trim.TrimError, match="word 31"):
        trim.trim_search(synthetic_part(-11.2, 0.35), votes=1)
    with pytest.raises(trim.TrimError, match="word -32"):
        trim.trim_search(synthetic_part(11.3, 0.35), votes=1)


@pytest.mark.parametrize("raw_mv", [-4.6, 4.6, -0.9, 2.2])
def test_swapped_decision_sign_is_caught(raw_mv):
    trials = []
    decide = synthetic_part(raw_mv, 0.42, swapped=True)

    def recorded(word):
        trials.append(word)
        return decide(word)

    with pytest.raises(trim.TrimError, match="swapped"):
        trim.trim_search(recorded, votes=1)
    # The search walked all the way to one end of the range.
    assert trials[-1] in (trim.WORD_MIN, trim.WORD_MAX - 1, trim.WORD_MAX)


def test_majority_of_63_votes_holds_half_a_step():
    # 4.6 mV of correction at 0.4 mV a step leaves the two nearest words at
    # -0.2 and +0.2 mV, so any decision error beyond the last bit shows.
    step = 0.4
    for seed in range(20):
        part = synthetic_part(-4.6, step, noise_mv=0.35, seed=seed)
        word = trim.trim_search(part, votes=63)
        assert abs(-4.6 + step * word) <= step / 2 + 1e-9, (seed, word)


def test_single_vote_can_fail_under_noise():
    # This is why silicon votes: 0.35 mV of noise against 0.4 mV steps sends
    # a one-vote search off by a step or more on some parts.
    step = 0.4
    misses = 0
    for seed in range(200):
        part = synthetic_part(-4.6, step, noise_mv=0.35, seed=seed)
        try:
            word = trim.trim_search(part, votes=1)
        except trim.TrimError:
            misses += 1
            continue
        if abs(-4.6 + step * word) > step / 2 + 1e-9:
            misses += 1
    print(f"one vote missed half a step on {misses} of 200 parts")
    assert misses > 0


def test_majority_counts_votes():
    answers = iter([True, False, True, False, False])
    assert trim.majority(lambda: next(answers), 5) is False
    answers = iter([False, True, True])
    assert trim.majority(lambda: next(answers), 3) is True
    with pytest.raises(trim.TrimError):
        trim.majority(lambda: True, 4)


# offset bisection

@pytest.mark.parametrize("threshold, guess, bracket", [
    (1.234, 0.0, 6.4), (-3.71, 0.0, 6.4), (0.031, 0.0, 0.2),
    (-0.44, -0.3, 0.2), (9.8, 0.0, 6.4), (-12.6, -13.0, 2.0)])
def test_bisection_finds_a_known_threshold(threshold, guess, bracket):
    calls = []

    def decide(x):
        calls.append(x)
        return x > threshold

    found = trim.find_threshold(decide, guess - bracket, guess + bracket, 0.05)
    assert abs(found - threshold) <= 0.025 + 1e-9
    steps = math.ceil(math.log2(2 * bracket / 0.05))
    if abs(threshold - guess) < bracket:
        assert len(calls) <= steps + 2
    else:
        assert len(calls) <= 3 * (steps + 2)


def test_bisection_moves_a_missed_bracket_both_ways():
    for threshold in (2.0, -2.0):
        found = trim.find_threshold(lambda x: x > threshold, -0.2, 0.2, 0.05)
        assert abs(found - threshold) <= 0.025 + 1e-9


def test_bisection_rejects_a_swapped_decision():
    with pytest.raises(trim.TrimError):
        trim.find_threshold(lambda x: x < 0.7, -1.0, 1.0, 0.05)


def test_bisection_rejects_a_stuck_comparator():
    with pytest.raises(trim.TrimError):
        trim.find_threshold(lambda x: False, -1.0, 1.0, 0.05)


@pytest.mark.parametrize("guess", [0.3375, -0.625, 0.075])
def test_bracket_cells_do_not_depend_on_rounding(guess):
    # 0.4 mV at 0.05 mV is 8 cells of 0.05 mV, whatever the last bit of the
    # bracket's width
    calls = []
    threshold = guess + 0.061

    def decide(x):
        calls.append(x)
        return x > threshold

    found = trim.find_threshold(decide, guess - 0.2, guess + 0.2, 0.05)
    print(f"bracket {guess} +- 0.2 mV: {len(calls)} decisions, {found:+.4f} mV")
    assert len(calls) == 3
    assert found == pytest.approx(guess + 0.075, abs=1e-9)


# bisection with an expected threshold

def bisect_both_ways(threshold, low, high, resolution, expect):
    plain_calls, guided_calls = [], []

    def plain(x):
        plain_calls.append(x)
        return x > threshold

    def guided(x):
        guided_calls.append(x)
        return x > threshold

    found = trim.find_threshold(plain, low, high, resolution)
    expected = trim.find_threshold(guided, low, high, resolution, expect=expect)
    return found, expected, len(plain_calls), len(guided_calls)


@pytest.mark.parametrize("threshold, expect", [
    (1.234, (1.23, 0.02)), (1.234, (1.3, 0.1)), (-0.7, (-0.68, 0.05)),
    (0.01, (0.0, 0.3))])
def test_a_right_expectation_takes_few_decisions(threshold, expect):
    found, expected, plain, guided = bisect_both_ways(threshold, -6.4, 6.4, 0.05,
                                                      expect)
    print(f"flip at {threshold}, expected {expect}: {plain} decisions plain, "
          f"{guided} expected, {expected:+.4f} mV")
    assert expected == pytest.approx(found, abs=1e-9)
    assert abs(expected - threshold) <= 0.025 + 1e-9
    assert plain == 8
    assert guided <= 4


@pytest.mark.parametrize("threshold, expect", [
    (5.9, (-5.0, 0.05)), (-6.31, (6.0, 0.1)), (2.0, (-2.0, 0.3)),
    (-9.0, (-9.2, 0.1)), (9.0, (0.0, 0.1))])
def test_a_wrong_expectation_finds_the_same_cell(threshold, expect):
    found, expected, plain, guided = bisect_both_ways(threshold, -6.4, 6.4, 0.05,
                                                      expect)
    print(f"flip at {threshold}, expected {expect}: {plain} decisions plain, "
          f"{guided} expected, {expected:+.4f} mV")
    assert expected == pytest.approx(found, abs=1e-9)
    assert abs(expected - threshold) <= 0.025 + 1e-9
    assert guided <= plain + 6


def test_expectations_never_change_the_cell():
    generator = random.Random(5)
    for _ in range(400):
        resolution = generator.choice([0.0125, 0.05, 0.1, 0.2])
        guess = generator.uniform(-5.0, 5.0)
        bracket = generator.choice([0.2, 0.4, 0.8, 1.0, 2.0, 6.4])
        threshold = guess + generator.gauss(0.0, bracket)
        expect = (threshold + generator.gauss(0.0, 0.3),
                  generator.choice([0.02, 0.1, 0.4]))
        found, expected, plain, guided = bisect_both_ways(
            threshold, guess - bracket, guess + bracket, resolution, expect)
        assert expected == pytest.approx(found, abs=1e-9), (threshold, expect)


def test_expectation_keeps_the_checks():
    with pytest.raises(trim.TrimError):
        trim.find_threshold(lambda x: x < 0.7, -1.0, 1.0, 0.05, expect=(0.7, 0.1))
    with pytest.raises(trim.TrimError):
        trim.find_threshold(lambda x: False, -1.0, 1.0, 0.05, expect=(0.0, 0.1))
    for expect in ((0.0, 0.0), (math.inf, 0.1), (math.nan, 0.1)):
        with pytest.raises(trim.TrimError):
            trim.find_threshold(lambda x: x > 0.0, -1.0, 1.0, 0.05, expect=expect)


# ngspice replies

def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_reply_is_parsed():
    values = parse_scalars(read_case("trim_reply_ok.txt"),
                           ("out_p", "out_n", "end_ns", "thermometer_a"))
    assert values["out_n"] == pytest.approx(1.1999994484)
    assert values["end_ns"] == pytest.approx(120.0)


def test_garbled_reply_raises():
    with pytest.raises(NgspiceError, match="out_n"):
        parse_scalars(read_case("trim_reply_garbled.txt"), ("out_p", "out_n"))


def test_missing_reply_raises():
    with pytest.raises(NgspiceError, match="out_n"):
        parse_scalars(read_case("trim_reply_missing.txt"), ("out_p", "out_n"))


def test_repeated_or_infinite_value_raises():
    with pytest.raises(NgspiceError):
        parse_scalars("out_p = 1.0\nout_p = 1.1\n", ("out_p",))
    with pytest.raises(NgspiceError):
        parse_scalars("out_p = inf\n", ("out_p",))


def test_simulator_error_raises():
    with pytest.raises(NgspiceError, match="Timestep too small"):
        check_output(read_case("trim_reply_error.txt"))


def test_outputs_between_rails_are_no_decision():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import comp_trim
    assert comp_trim.decision(1.19, 0.01, 1.2) is True
    assert comp_trim.decision(0.01, 1.19, 1.2) is False
    with pytest.raises(NgspiceError):
        comp_trim.decision(0.6, 0.6, 1.2)
    with pytest.raises(NgspiceError):
        comp_trim.decision(1.19, 1.19, 1.2)


def comp_trim_module():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import comp_trim
    return comp_trim


def test_decision_stops_are_read_from_the_status():
    comp_trim = comp_trim_module()
    stops = comp_trim.stop_numbers(read_case("trim_stop_status.txt"))
    assert stops == {"set": 10, "clear": 11}
    with pytest.raises(NgspiceError, match="CLEAR"):
        comp_trim.stop_numbers(read_case("trim_stop_status.txt").replace(
            "v(xdut.clear)", "v(xdut.clk)"))
    with pytest.raises(NgspiceError, match="two stops"):
        comp_trim.stop_numbers(read_case("trim_stop_status.txt").replace(
            "xdut.clear", "xdut.set"))


def test_stop_reply_names_the_side():
    comp_trim = comp_trim_module()
    stops = {"set": 10, "clear": 11}
    assert comp_trim.stopped_side(read_case("trim_stop_set.txt"), stops) == "set"
    assert comp_trim.stopped_side(read_case("trim_stop_clear.txt"), stops) == "clear"
    swapped = {"set": 11, "clear": 10}
    assert comp_trim.stopped_side(read_case("trim_stop_set.txt"), swapped) == "clear"


def test_stop_reply_without_a_decision_raises():
    comp_trim = comp_trim_module()
    stops = {"set": 10, "clear": 11}
    with pytest.raises(NgspiceError, match="no decision within 250 ns"):
        comp_trim.stopped_side(read_case("trim_stop_timeout.txt"), stops)
    both = read_case("trim_stop_set.txt") + read_case("trim_stop_clear.txt")
    with pytest.raises(NgspiceError, match="at once"):
        comp_trim.stopped_side(both, stops)
    with pytest.raises(NgspiceError, match="not a decision stop"):
        comp_trim.stopped_side(read_case("trim_stop_set.txt"), {"set": 12, "clear": 13})


class FakeSession:
    """Replies as ngspice does for a comparator of known threshold.

    high overrides the side that the outputs show at the stop, and values
    any of the values read there.
    """

    def __init__(self, threshold_v, **override):
        self.threshold_v = threshold_v
        self.override = override
        self.inputs = {}
        self.transients = 0
        self.high = None

    def command(self, *lines):
        reply = ""
        for line in lines:
            match = re.match(r"alter (vinp|vinn) dc = (\S+)$", line)
            if match:
                self.inputs[match.group(1)] = float(match.group(2))
            if line == "status":
                reply += read_case("trim_stop_status.txt")
            if line.startswith("tran"):
                self.transients += 1
                self.high = self.inputs["vinp"] - self.inputs["vinn"] > self.threshold_v
                reply += read_case("trim_stop_set.txt" if self.high
                                   else "trim_stop_clear.txt")
        return reply

    def scalars(self, *names):
        high = self.override.get("high", self.high)
        values = {"out_p": 1.09 if high else 0.001, "out_n": 0.011 if high else 1.2,
                  "set_v": 1.19 if high else 0.003, "clear_v": 0.003 if high else 1.19,
                  "end_ns": 86.4, "thermometer_a": 2e-6}
        values.update(self.override.get("values", {}))
        return {name: values[name] for name in names}

    def close(self):
        return 0


def fake_bench(monkeypatch, threshold_mv, **override):
    comp_trim = comp_trim_module()
    session = FakeSession(threshold_mv * 1e-3, **override)
    monkeypatch.setattr(comp_trim, "Session", lambda *args: session)
    bench = comp_trim.ComparatorBench("unused")
    bench.configure(temp=27.0, vdd=1.2, word=-3)
    return bench, session


def test_bench_reads_decisions_at_the_stops(monkeypatch):
    bench, session = fake_bench(monkeypatch, 0.3)
    assert bench.decide(0.5, 0.4e-3) is True
    assert bench.decide(0.5, 0.2e-3) is False
    assert session.transients == 2
    print(bench.summary())


def test_bench_answers_from_earlier_decisions(monkeypatch):
    bench, session = fake_bench(monkeypatch, 0.31)
    bench.decide(0.5, 0.4e-3)
    bench.decide(0.5, 0.2e-3)

    # Beyond a decision on its own side, no transient is run
    assert bench.decide(0.5, 0.5e-3) is True
    assert bench.decide(0.5, 0.4e-3) is True
    assert bench.decide(0.5, -1e-3) is False
    assert session.transients == 2

    # Between the two, or at another common mode or word, one is
    assert bench.decide(0.5, 0.35e-3) is True
    assert bench.decide(0.25, 0.5e-3) is True
    bench.configure(word=-2)
    assert bench.decide(0.5, 0.5e-3) is True
    assert session.transients == 5
    assert (bench.decisions, bench.recalled) == (5, 3)

    # A whole bisection
    bench.configure(word=-3)
    comp_trim = comp_trim_module()
    found = comp_trim.measure_offset(bench, 0.5, 0.0, 6.4, expect=(0.2, 0.2))
    assert found == pytest.approx(0.325, abs=1e-9)


@pytest.mark.parametrize("override, message", [
    ({"high": False}, "stopped on SET"),
    ({"values": {"clear_v": 0.7}}, "both high"),
    ({"values": {"out_n": 0.6}}, "no clean decision"),
    ({"values": {"end_ns": 250.0}}, "stopped at 250"),
])
def test_bench_rejects_a_doubtful_stop(monkeypatch, override, message):
    bench, session = fake_bench(monkeypatch, 0.3, **override)
    with pytest.raises(NgspiceError, match=message):
        bench.decide(0.5, 0.4e-3)


def test_session_reads_values_and_raises_on_errors(tmp_path):
    deck = os.path.join(CASES, "trim_rc.sp")
    with Session(deck, str(tmp_path)) as session:
        session.command("op")
        session.command("let v_out = v(out)")
        assert session.scalars("v_out")["v_out"] == pytest.approx(1.0)
        session.command("alter vin dc = 0.25", "op", "let v_out = v(out)")
        assert session.scalars("v_out")["v_out"] == pytest.approx(0.25)
        with pytest.raises(NgspiceError):
            session.command("let missing = v(nowhere)")
        with pytest.raises(NgspiceError):
            session.scalars("never_defined")


# the bench itself, through ngspice

def raw_offset(run_dir, seed):
    models = kit_models()
    os.makedirs(run_dir)
    header = os.path.join(run_dir, "header.spice")
    with open(header, "w") as handle:
        handle.write(f"* tt sample {seed}\n"
                     f".lib {models}/cornerMOSlv.lib mos_tt_mismatch\n"
                     f".lib {models}/cornerRES.lib res_typ\n"
                     f".lib {models}/cornerCAP.lib cap_typ_mismatch\n"
                     f".option seed={seed} method=gear reltol=1e-4\n"
                     ".temp 27\n.param vdd=1.2\n.param vref=1.0\n")
    netlist = os.path.join(run_dir, "cells.spice")
    with open(netlist, "w") as handle:
        for cell in ("lulsar_comparator", "lulsar_cdac"):
            with open(os.path.join(ROOT, "spice", f"{cell}.sp")) as source:
                handle.write(source.read())
    environment = dict(os.environ, SIGNOFF_DIR=run_dir, SIGNOFF_HEADER=header,
                       SIGNOFF_NETLIST=netlist, SIGNOFF_CORNER="tt_1p20_27",
                       SIGNOFF_SEED=str(seed))
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "benches", "comp_trim.py"),
         "--raw-only"], cwd=ROOT, env=environment, capture_output=True,
        text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = re.findall(r"^raw_offset_mv = (\S+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1
    return float(found[0])


def test_same_seed_gives_the_same_untrimmed_offset(tmp_path):
    # Two runs of about 6 s each, the raw offset alone.
    first = raw_offset(str(tmp_path / "first"), 3)
    second = raw_offset(str(tmp_path / "second"), 3)
    assert first == second
    assert abs(first) < 10.0


@pytest.mark.parametrize("value", ["", "nokit"])
def test_bench_fails_without_the_kit(tmp_path, value):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER="none", SIGNOFF_NETLIST="none",
                       PDK_ROOT=str(tmp_path / value) if value else "")
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "benches", "comp_trim.py")],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    print(f"PDK_ROOT {value!r}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert "PDK_ROOT" in result.stderr


class FakeBench:
    """A comparator bench whose offset at each word comes from a table."""

    def __init__(self, offsets_mv):
        self.offsets_mv = offsets_mv
        self.word = None

    def configure(self, temp=None, vdd=None, word=None):
        if word is not None:
            self.word = word

    def decide(self, cm, diff):
        return diff * 1e3 > self.offsets_mv(self.word)


def carry_steps(offsets_mv, monkeypatch, capsys):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import comp_trim
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    comp_trim.measure_carries(FakeBench(offsets_mv))
    out = capsys.readouterr().out
    steps = [float(value) for value in
             re.findall(r"^trim_carry_step_mv = (\S+)$", out, re.MULTILINE)]
    return comp_trim.CARRY_PAIRS, steps


def test_carry_steps_of_a_linear_bank(monkeypatch, capsys):
    pairs, steps = carry_steps(lambda word: 1.3 + 0.4 * word, monkeypatch,
                               capsys)
    assert len(steps) == len(pairs) == 7
    for step in steps:
        assert step == pytest.approx(0.4, abs=0.03)


@pytest.mark.parametrize("carry", [(7, 8), (-9, -8), (15, 16)])
def test_a_backward_carry_reads_negative(monkeypatch, capsys, carry):
    low, high = carry

    def offsets(word):
        # the bits above the carry weigh 0.6 mV less than their count
        return 0.4 * word - (0.6 if word >= high else 0.0)

    pairs, steps = carry_steps(offsets, monkeypatch, capsys)
    by_pair = dict(zip(pairs, steps))
    assert by_pair[carry] == pytest.approx(-0.2, abs=0.03)
    others = [step for pair, step in by_pair.items() if pair != carry]
    assert all(step == pytest.approx(0.4, abs=0.03) for step in others)
