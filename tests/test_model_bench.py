"""Order of the model bench's comparator runs."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import comp_trim  # noqa: E402
import model as model_bench  # noqa: E402


class FakeComparator:
    """A comparator of known offset and step that records each decision."""

    def __init__(self, run_dir, offset_mv=3.3, step_mv=0.4):
        self.offset_mv = offset_mv
        self.step_mv = step_mv
        self.temp = self.vdd = self.word = None
        self.log = []
        self.decisions = 0
        self.retries = 0

    def configure(self, temp=None, vdd=None, word=None):
        if temp is not None:
            self.temp = temp
        if vdd is not None:
            self.vdd = vdd
        if word is not None:
            self.word = word

    def decide(self, cm, diff):
        self.decisions += 1
        self.log.append((self.temp, self.vdd, self.word, cm, diff))
        threshold = self.offset_mv + self.step_mv * self.word + 0.5 * (0.5 - cm)
        return diff * 1e3 > threshold

    def close(self):
        return 0

    def summary(self):
        return f"{self.decisions} decisions"


@pytest.fixture
def fake(monkeypatch):
    made = []

    def build(run_dir):
        made.append(FakeComparator(run_dir))
        return made[-1]
    monkeypatch.setattr(comp_trim, "ComparatorBench", build)
    monkeypatch.setattr(comp_trim, "write_run_files", lambda *args: None)
    return made


@pytest.mark.parametrize("corner", [(27.0, 1.2), (-10.0, 1.08)])
def test_word_found_before_the_table(fake, tmp_path, corner):
    temp, vdd = corner
    print(f"comparator runs at {vdd} V, {temp:g} C")
    figures = model_bench.comparator_runs(str(tmp_path), "h", "n", "k", vdd, temp)
    log = fake[0].log

    # 3.3 mV + 0.4 mV x word is below zero first at word -9
    assert figures["word_held"] == -9
    search = [entry for entry in log if entry[3] == 0.5 and entry[4] == 0.0]
    first_other = next(index for index, entry in enumerate(log)
                       if entry not in search)
    assert all(entry[:2] == (27.0, 1.2) for entry in log[:first_other])
    assert log.index(search[-1]) < first_other

    # The table holds the found word at the corner's own supply and temperature
    table = [entry for entry in log if entry[:2] == (temp, vdd) and entry[3] != 0.5]
    assert table and all(entry[2] == -9 for entry in table)
    assert figures["trim_step_mv"] == pytest.approx(0.4, abs=0.01)
    offsets = figures["offset_table_mv"]
    assert offsets[-1] - offsets[0] == pytest.approx(0.25, abs=0.1)


def test_held_word_is_measured_not_the_last_trial(fake, monkeypatch, tmp_path):
    # 3.7 mV + 0.4 mV x word is below zero first at word -10, and the
    # search's last trial is -9, which reads low
    def build(run_dir):
        fake.append(FakeComparator(run_dir, offset_mv=3.7))
        return fake[-1]

    monkeypatch.setattr(comp_trim, "ComparatorBench", build)
    figures = model_bench.comparator_runs(str(tmp_path), "h", "n", "k", 1.2, 27.0)
    log = fake[0].log
    trials = [entry[2] for entry in log if entry[3] == 0.5 and entry[4] == 0.0]
    print(f"trial words {trials}, held word {figures['word_held']}")
    assert figures["word_held"] == -10
    assert trials[-1] == -9
    assert figures["offset_trim_mv"] == pytest.approx(-0.3, abs=0.05)
    offsets = figures["offset_table_mv"]
    assert offsets[0] == figures["offset_trim_mv"]
    assert offsets[1] - offsets[0] == pytest.approx(0.125, abs=0.1)
