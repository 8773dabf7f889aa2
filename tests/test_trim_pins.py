"""Trim search through the converter pins."""

import math
import os
import sys

import pytest

from lulsar import converter, trim
from lulsar.converter import (
    CLOCK_PERIOD, ConverterSearch, PausedTransient, Timing, logic_level,
    pin_levels, stop_number)
from lulsar.ngspice import NgspiceError, Session

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.2


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class FakeConverter:
    """Pauses of a converter whose MSB compares the input with its offset.

    The offset at a word is step * word, with the word read back from the
    trim sources as the comparator's T5..T0 would see them.
    """

    def __init__(self, step_mv=0.4, reversed_pins=False, swapped=False,
                 drdy=(0.0, VDD), dout=None, follow_alter=True):
        self.step_mv = step_mv
        self.reversed_pins = reversed_pins
        self.swapped = swapped
        self.drdy = drdy
        self.dout = dout
        self.follow_alter = follow_alter
        self.sources = {f"v{pin}": 0.0 for pin in converter.TRIM_PINS}
        self.sources.update(vinp=0.5, vinn=0.5)
        self.timing = Timing()
        self.now = 0.0
        self.stops = []

    def alter(self, *settings):
        if self.follow_alter:
            self.sources.update(settings)

    def seen_word(self):
        bits = [int(self.sources[f"v{pin}"] > VDD / 2)
                for pin in converter.TRIM_PINS]
        if self.reversed_pins:
            bits.reverse()
        code = int("".join(map(str, bits)), 2)
        return code - 64 if bits[0] else code

    def run_to(self, when):
        self.stops.append(when)
        self.now = when + 1e-9
        values = {f"v({pin})": self.sources[f"v{pin}"]
                  for pin in converter.TRIM_PINS}
        before = len(self.stops) % 2 == 1
        values["v(drdy)"] = self.drdy[0] if before else self.drdy[1]
        offset_mv = (self.sources["vinp"] - self.sources["vinn"]) * 1e3
        high = offset_mv > self.step_mv * self.seen_word()
        if self.swapped:
            high = not high
        values["v(dout9)"] = self.dout if self.dout is not None else VDD * high
        return values


def search_through(fake, offset_mv):
    search = ConverterSearch(fake, VDD, fake.timing)
    search.set_offset(offset_mv * 1e-3)
    return trim.trim_search(search.decide, votes=1), search


# pin levels

def test_logic_levels_read_both_states():
    assert logic_level(1.19, 1.2, "DOUT[9]") == 1
    assert logic_level(0.01, 1.2, "DOUT[9]") == 0
    assert logic_level(0.9, 1.08, "DOUT[9]") == 1
    assert logic_level(0.2, 1.08, "DOUT[9]") == 0


@pytest.mark.parametrize("volts", [0.6, 0.25, 0.95, math.nan])
def test_level_between_thresholds_raises(volts):
    with pytest.raises(NgspiceError, match="DOUT"):
        logic_level(volts, 1.2, "DOUT[9]")


def test_pin_levels_put_the_sign_on_trim5():
    assert pin_levels(21, VDD) == {
        "trim5": 0.0, "trim4": VDD, "trim3": 0.0,
        "trim2": VDD, "trim1": 0.0, "trim0": VDD}
    assert pin_levels(-22, VDD) == {
        "trim5": VDD, "trim4": 0.0, "trim3": VDD,
        "trim2": 0.0, "trim1": VDD, "trim0": 0.0}
    assert pin_levels(1, VDD)["trim0"] == VDD
    assert pin_levels(1, VDD)["trim5"] == 0.0


# conversion timing

def test_timing_matches_the_reset_sequence():
    # 833.333 ns cycles run 0.3 ps a cycle short of 1.2 MHz
    timing = Timing()
    assert timing.release == pytest.approx(8.125e-6, abs=1e-10)
    assert timing.first_p0 == pytest.approx(10.0e-6, abs=1e-10)
    assert timing.sampling(0) == pytest.approx(11.6667e-6, abs=1e-10)
    assert timing.p0(2) == pytest.approx(30.0e-6, abs=1e-10)
    assert timing.after_result(1) == pytest.approx(30.2083e-6, abs=1e-10)
    assert timing.before_result(1) == pytest.approx(29.7917e-6, abs=1e-10)


def test_result_is_read_across_the_next_p0_before_its_sampling():
    timing = Timing()
    for k in range(12):
        assert timing.sampling(k) < timing.before_result(k) < timing.p0(k + 1)
        assert timing.p0(k + 1) < timing.after_result(k)
        assert timing.after_result(k) < timing.sampling(k + 1) - CLOCK_PERIOD
    assert timing.end(12) > timing.after_result(11)


# stop replies

def test_stop_number_is_read_from_a_recorded_reply():
    assert stop_number(read_case("trim_pins_stop_reply.txt")) == 10
    assert stop_number("4 : condition met: stop  when time > 2e-07\n") == 4


def test_transient_that_ran_to_its_end_raises():
    with pytest.raises(NgspiceError, match="did not pause"):
        stop_number(read_case("trim_pins_end_reply.txt"))


def test_two_stops_at_once_raise():
    reply = ("4 : condition met: stop  when time > 2e-07\n"
             "5 : condition met: stop  when time > 1e-07\n")
    with pytest.raises(NgspiceError, match="2 stops"):
        stop_number(reply)


# search through the pins

@pytest.mark.parametrize("offset_mv, word", [(8.6, 21), (-8.6, -22),
                                             (0.2, 0), (-0.2, -1)])
def test_search_through_pins_finds_the_known_word(offset_mv, word):
    fake = FakeConverter()
    found, search = search_through(fake, offset_mv)
    assert found == word
    assert search.conversion == len(fake.stops) // 2
    assert search.conversion in (trim.BITS, trim.BITS + 1)


def test_reversed_pins_move_the_word():
    found, _ = search_through(FakeConverter(reversed_pins=True), 8.6)
    assert abs(found - 21) > 1


def test_swapped_dout_sign_is_caught():
    with pytest.raises(trim.TrimError, match="swapped"):
        search_through(FakeConverter(swapped=True), 8.6)


def test_missing_drdy_raises():
    with pytest.raises(NgspiceError, match="no DRDY"):
        search_through(FakeConverter(drdy=(0.0, 0.0)), 8.6)


def test_stuck_drdy_raises():
    with pytest.raises(NgspiceError, match="already high"):
        search_through(FakeConverter(drdy=(VDD, VDD)), 8.6)


def test_dout_between_levels_raises():
    with pytest.raises(NgspiceError, match="DOUT"):
        search_through(FakeConverter(dout=0.55), 8.6)


def test_trim_pins_that_did_not_move_raise():
    with pytest.raises(NgspiceError, match="TRIM5"):
        search_through(FakeConverter(follow_alter=False), -8.6)


def test_word_set_too_close_to_sampling_raises():
    fake = FakeConverter()
    search = ConverterSearch(fake, VDD, fake.timing)
    fake.now = fake.timing.sampling(0) - 0.5 * CLOCK_PERIOD
    with pytest.raises(NgspiceError, match="too close"):
        search.set_word(5)


# paused transient through ngspice

def test_altered_source_takes_effect_at_the_next_timepoint(tmp_path):
    deck = os.path.join(CASES, "trim_pins_rc.sp")
    with Session(deck, str(tmp_path)) as session:
        run = PausedTransient(session, 1e-9, 1e-6, ["v(b)", "v(d)"])

        # Pause with the clock low and the step not yet applied
        values = run.run_to(200e-9)
        assert 200e-9 < run.now < 201e-9
        assert values["v(b)"] == pytest.approx(0.0, abs=1e-6)
        assert values["v(d)"] == pytest.approx(0.0, abs=1e-3)
        session.command("let paused_at = length(time)")

        # Apply the step and pause with the clock high
        run.alter(("vstep", 1.0))
        values = run.run_to(235e-9)
        assert values["v(b)"] == pytest.approx(1.0, abs=1e-6)
        assert values["v(d)"] == pytest.approx(1.2, abs=1e-3)
        session.command("let first_time = time[paused_at]",
                        "let first_step = v(a)[paused_at]",
                        "let last_held = v(a)[paused_at - 1]")
        first = session.scalars("first_time", "first_step", "last_held")
        assert first["last_held"] == 0.0
        assert first["first_step"] == 1.0
        assert first["first_time"] < 201e-9

        # Refuse stops out of order or past the end
        with pytest.raises(NgspiceError, match="not after"):
            run.run_to(100e-9)
        with pytest.raises(NgspiceError, match="past the end"):
            run.run_to(2e-6)


def test_maximum_step_limits_the_timepoints(tmp_path):
    deck = os.path.join(CASES, "trim_pins_rc.sp")
    counts = {}
    for max_step in (None, 2e-9):
        with Session(deck, str(tmp_path)) as session:
            run = PausedTransient(session, 10e-9, 1e-6, ["v(b)"], max_step)
            run.run_to(500e-9)
            session.command("let points = length(time)")
            counts[max_step] = session.scalars("points")["points"]
    print(f"timepoints to 500 ns: {counts}")
    assert counts[2e-9] >= 250
    assert counts[2e-9] > 2 * counts[None]


def test_bench_fails_without_the_logic_library(tmp_path, monkeypatch, capsys):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import trim_pins
    monkeypatch.setattr(trim_pins, "COSIM_LIBRARY", str(tmp_path / "absent.so"))
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.2"),
                        ("SIGNOFF_TEMP", "27"), ("SIGNOFF_HEADER", "none"),
                        ("SIGNOFF_NETLIST", "none")):
        monkeypatch.setenv(name, value)
    assert trim_pins.main() == 1
    assert "make cosim" in capsys.readouterr().err
    assert not os.path.exists(tmp_path / "trim_pins.sp")


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import trim_pins
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim_pins.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("value", [None, "", "nine"])
def test_bench_fails_without_a_readable_offset(tmp_path, monkeypatch, capsys,
                                               value):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import trim_pins
    monkeypatch.setattr(trim_pins, "COSIM_LIBRARY", __file__)
    for name, text in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.2"),
                       ("SIGNOFF_TEMP", "27"), ("SIGNOFF_HEADER", "none"),
                       ("SIGNOFF_NETLIST", "none")):
        monkeypatch.setenv(name, text)
    if value is None:
        monkeypatch.delenv("SIGNOFF_OFFSET_MV", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_OFFSET_MV", value)
    print(f"offset parameter {value!r}")
    assert trim_pins.main() == 1
    assert "SIGNOFF_OFFSET_MV" in capsys.readouterr().err or value is not None
    assert not os.path.exists(tmp_path / "trim_pins.sp")


def test_offset_is_read_from_the_parameter(monkeypatch):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import trim_pins
    monkeypatch.setenv("SIGNOFF_OFFSET_MV", "-7.95")
    print("offset parameter -7.95")
    assert trim_pins.offsets_mv() == [-7.95]
