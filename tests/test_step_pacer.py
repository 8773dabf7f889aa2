"""Step pacer of the converter decks."""

import os
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PERIOD = 833.333e-9
# Window of the pacer line below: 435 ns to 585 ns of each period
DELAY = 435e-9
WINDOW = 150e-9


def steps(tmp_path, pacer_line, max_step="10n"):
    """Run the RC case with the given pacer instance; return times and steps."""
    pdk_root = os.environ.get("PDK_ROOT", "")
    assert pdk_root, "PDK_ROOT is not set"
    text = open(os.path.join(CASES, "step_pacer_rc.sp")).read()
    text = text.replace("$PDK_ROOT", pdk_root).replace("$ROOT", ROOT)
    deck = text.replace(".end\n", f"""{pacer_line}
.tran 10n {3 * PERIOD} 0 {max_step}
.control
set trtol=2
run
set wr_singlescale
wrdata points.txt v(b)
.endc
.end
""")
    (tmp_path / "pacer.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pacer.sp"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    time = np.loadtxt(tmp_path / "points.txt", ndmin=2)[:, 0]
    print(f"{len(time)} timepoints")
    return time[:-1], np.diff(time)


def in_window(time):
    phase = (time - DELAY) % PERIOD
    return (time > DELAY) & (phase > 5e-9) & (phase < WINDOW - 5e-9)


def between_windows(time):
    phase = (time - DELAY) % PERIOD
    return (phase > WINDOW + 60e-9) & (phase < PERIOD - 50e-9)


def test_pacer_holds_two_nanoseconds_in_its_window(tmp_path):
    time, step = steps(tmp_path, "Xpacer step_pacer delay=435n window=150n "
                                 "period={tclk} fpace=15meg")
    paced = step[in_window(time)]
    free = step[between_windows(time)]
    print(f"in the window: {len(paced)} steps, largest {paced.max():.3e} s; "
          f"between windows: largest {free.max():.3e} s")
    assert 1.0e-9 < paced.max() <= 2.0e-9
    assert len(paced) >= 3 * 75
    assert free.max() == pytest.approx(10e-9, rel=1e-3)


def test_pacer_step_falls_with_its_frequency(tmp_path):
    time, step = steps(tmp_path, "Xpacer step_pacer delay=435n window=150n "
                                 "period={tclk} fpace=30meg")
    paced = step[in_window(time)]
    print(f"at 30 MHz the largest step in the window is {paced.max():.3e} s")
    assert 0.5e-9 < paced.max() <= 1.0e-9


def test_without_a_pacer_the_limit_holds_everywhere(tmp_path):
    time, step = steps(tmp_path, "")
    quiet = step[in_window(time)]
    print(f"no pacer: largest step in the window {quiet.max():.3e} s")
    assert quiet.max() == pytest.approx(10e-9, rel=1e-3)


def test_a_misspelt_pacer_fails_the_run(tmp_path):
    with pytest.raises(AssertionError):
        steps(tmp_path, "Xpacer step_pace delay=435n window=150n period={tclk}")
