#!/usr/bin/env python3
"""Comparator trim bench."""

import argparse
import math
import os
import re
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lulsar import comparator_deck, trim  # noqa: E402
from lulsar.ngspice import NgspiceError, Session  # noqa: E402

OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
DECK_NAME = "comp_trim.sp"

TRIM_VDD = 1.2
TRIM_TEMP = 27.0
TRIM_CM = 0.5
SUPPLIES = [1.08, 1.2, 1.32]
TEMPERATURES = [-10.0, 27.0, 70.0]
COMMON_MODES = [0.5, 0.25, 0.125, 0.0625, 0.0]
STEP_WORDS = (-32, 31)
# Word pairs across the bank's major carries, where every bit below one
# changes: -1 to 0, 7 to 8 and 15 to 16, and their images -9 to -8 and -17
# to -16 in two's complement, plus -8 to -7 and -16 to -15 by magnitude
CARRY_PAIRS = [(-17, -16), (-16, -15), (-9, -8), (-8, -7), (-1, 0), (7, 8),
               (15, 16)]
CARRY_BRACKET_MV = 0.4
CARRY_RESOLUTION_MV = 0.02

RESOLUTION_MV = 0.05
RAW_BRACKET_MV = 6.4
NEAR_BRACKET_MV = 0.2
CM_BRACKET_MV = 0.4
FAR_BRACKET_MV = 0.8
STEP_BRACKET_MV = 2.0
# The step is the change over 63 words, so 0.2 mV at each end is 0.003 mV
# of step
STEP_RESOLUTION_MV = 0.2
NOMINAL_STEP_MV = 0.42

# Expected offsets, which only order the decisions of each bisection. The
# brackets and their cells stay as above, so a wrong expectation costs
# decisions and never moves a result. On the extracted cell the mean step
# over the range is 0.392 to 0.402 mV at every corner, and a single step
# 0.28 to 0.50 mV. Near word 0 the bank is steeper on the negative side,
# about 0.45 mV a step against 0.35 mV. The trim weight grows by 2 to 3.5%
# from 0.5 to 0 V common mode.
RANGE_STEP_MV = 0.40
NEGATIVE_STEP_MV = 0.45
POSITIVE_STEP_MV = 0.35
WEIGHT_CM_CHANGE = 0.028
RAW_SPREAD_MV = 0.2
FIRST_RESIDUAL_SPREAD_MV = 0.3
ROW_SPREAD_MV = 0.15
SUPPLY_SPREAD_MV = 0.1
TRACKED_SPREAD_MV = 0.05
SAME_POINT_SPREAD_MV = 0.02
FIRST_CM_SPREAD_MV = 0.08
CM_SPREAD_MV = 0.04
FIRST_END_SPREAD_MV = 0.15
SECOND_END_SPREAD_MV = 0.08
CM0_END_SPREAD_MV = 0.15
CARRY_SPREAD_MV = 0.06
CARRY_SPREAD_PER_WORD_MV = 0.02
CARRY_SLOPE_WORDS = 4

# ngspice is noiseless in transient, so one vote decides each trial word.
# Silicon uses trim.SILICON_VOTES against the comparator's noise.
BENCH_VOTES = 1

CLOCK_PERIOD_NS = 1e3 / 1.2
CLOCK_EDGE_NS = 2.0
FALL_NS = 5.0
# Stop each evaluation once SET or CLEAR has passed VDD/2 and the outputs
# have followed to within 10% of the rails. A decision must be seen by
# 250 ns, within the 417 ns that the converter gives it: at ss, 1.08 V and
# -10 C an input within 0.1 mV of the threshold takes more than 120 ns.
TIMEOUT_NS = 250.0
SETTLED_FRACTION = 0.1
HIGH_FRACTION = 0.8
LOW_FRACTION = 0.2

# Tighten reltol: the header's 1e-4 leaves up to 0.6 mV of numerical error
# in the offset at 0 V common mode, 2e-5 is within 0.03 mV of 3e-6.
RELTOL = 2e-5
TMAX_NS = 20.0

THERMOMETER_VGS = 0.4

STOP_LINE = re.compile(r"^\s*(\d+)\s+stop\s+when\s+v\(xdut\.(set|clear)\)",
                       re.MULTILINE | re.IGNORECASE)
STOP_MET = re.compile(r"^\s*(\d+)\s*:\s*condition met", re.MULTILINE)


def clock_pulse(vdd, unit="n"):
    low = CLOCK_PERIOD_NS / 2 - CLOCK_EDGE_NS
    return " ".join([f"{vdd:.4f}", "0"] + [
        f"{value:.3f}{unit}" for value in
        (FALL_NS, CLOCK_EDGE_NS, CLOCK_EDGE_NS, low, CLOCK_PERIOD_NS)])


def trim_levels(word, vdd):
    """Return {pin: volts} for the trim pins T5..T0."""
    pins = range(trim.BITS - 1, -1, -1)
    return {pin: vdd * bit for pin, bit in zip(pins, trim.word_to_bits(word))}


def write_run_files(run_dir, header, netlist, pdk_root):
    osdi = os.path.join(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi")
    with open(os.path.join(run_dir, ".spiceinit"), "w") as init:
        init.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        for model in OSDI_MODELS:
            init.write(f"osdi {os.path.join(osdi, model)}\n")
    with open(os.path.join(run_dir, DECK_NAME), "w") as deck:
        deck.write(comparator_deck.fill(
            header, netlist, pdk_root, "comparator trim decisions",
            vdd=TRIM_VDD, vref=1.0, cm=TRIM_CM, diff=0,
            thermometer=THERMOMETER_VGS))


def decision(out_p, out_n, vdd):
    """Read a decision from the two outputs held after an evaluation."""
    if out_p > HIGH_FRACTION * vdd and out_n < LOW_FRACTION * vdd:
        return True
    if out_n > HIGH_FRACTION * vdd and out_p < LOW_FRACTION * vdd:
        return False
    raise NgspiceError(
        f"no clean decision: OUTP {out_p:.3f} V, OUTN {out_n:.3f} V "
        f"at VDD {vdd} V")


def stop_numbers(status):
    """Return {'set': n, 'clear': n}, the decision stops that status lists."""
    found = {}
    for number, side in STOP_LINE.findall(status):
        side = side.lower()
        if side in found:
            raise NgspiceError(f"two stops on {side.upper()}")
        found[side] = int(number)
    missing = [side.upper() for side in ("set", "clear") if side not in found]
    if missing:
        raise NgspiceError(f"no stop on {' or '.join(missing)}")
    return found


def stopped_side(reply, stops):
    """Return 'set' or 'clear', the side whose stop paused the transient."""
    met = [int(number) for number in STOP_MET.findall(reply)]
    if not met:
        raise NgspiceError(f"no decision within {TIMEOUT_NS:g} ns")
    if len(met) > 1:
        raise NgspiceError(f"stops {met} met at once")
    for side, number in stops.items():
        if number == met[0]:
            return side
    raise NgspiceError(f"transient paused at stop {met[0]}, not a decision stop")


class ComparatorBench:
    """One ngspice session that makes single comparator decisions.

    Each decision is a short transient from the reset operating point: the
    clock falls once and the run stops when the decision has reached the
    outputs. Sources are altered between transients only, never while one
    runs. Each decision is kept for its temperature, supply, word and common
    mode, and an input beyond one already decided, on its side, is answered
    from it without a transient.
    """

    def __init__(self, run_dir):
        self.session = Session(DECK_NAME, run_dir,
                               os.path.join(run_dir, "ngspice.log"))
        # Go straight to gmin stepping: the first Newton attempt on the
        # reset state fails after 100 iterations at every corner.
        self.session.command("option noinit", "option noopiter",
                             "set num_threads=1", f"option reltol={RELTOL}",
                             "save v(xdut.set) v(xdut.clear)")
        self.temp = None
        self.vdd = None
        self.word = None
        self.stops = {}
        self.known = {}
        self.decisions = 0
        self.recalled = 0
        self.retries = 0
        self.slowest_ns = 0.0
        self.thermometer = {}

    def close(self):
        return self.session.close()

    def configure(self, temp=None, vdd=None, word=None):
        lines = []
        if temp is not None and temp != self.temp:
            lines.append(f"option temp={temp}")
            self.temp = temp
        supply = vdd is not None and vdd != self.vdd
        if supply:
            lines += [f"alter vsupply dc = {vdd:.4f}",
                      f"alter vlogic dc = {vdd:.4f}",
                      f"alter @vclock[pulse] = [ {clock_pulse(vdd, 'e-9')} ]"]
            self.vdd = vdd
            self.word = None
        if word is not None and word != self.word:
            for pin, volts in trim_levels(word, self.vdd).items():
                lines.append(f"alter vt{pin} dc = {volts:.4f}")
            self.word = word
        if lines:
            self.session.command(*lines)
        if supply:
            self.set_stops()

    def set_stops(self):
        """Replace the stops on SET and CLEAR by those for this supply."""
        if self.stops:
            self.session.command(
                "delete " + " ".join(str(number) for number in self.stops.values()))
        half = 0.5 * self.vdd
        high = (1.0 - SETTLED_FRACTION) * self.vdd
        low = SETTLED_FRACTION * self.vdd
        reply = self.session.command(
            f"stop when v(xdut.set) > {half:.4f} "
            f"when v(outp) > {high:.4f} when v(outn) < {low:.4f}",
            f"stop when v(xdut.clear) > {half:.4f} "
            f"when v(outn) > {high:.4f} when v(outp) < {low:.4f}",
            "status")
        self.stops = stop_numbers(reply)

    def decide(self, cm, diff):
        """Return True when OUTP goes high for v(INP)-v(INN) = diff volts."""
        if None in (self.temp, self.vdd, self.word):
            raise NgspiceError("temperature, supply and word must be set first")
        inp, inn = f"{cm + diff / 2:.9f}", f"{cm - diff / 2:.9f}"
        applied = float(inp) - float(inn)
        known = self.known.setdefault((self.temp, self.vdd, self.word, cm),
                                      [-math.inf, math.inf])
        if not known[0] < applied < known[1]:
            self.recalled += 1
            return applied >= known[1]
        self.session.command(f"alter vinp dc = {inp}", f"alter vinn dc = {inn}")
        try:
            values = self.evaluate()
        except NgspiceError as error:
            # Retry once at a tighter tolerance: a few transients out of
            # thousands stall on the supply node during regeneration, and
            # any change of the step sequence clears them.
            if "timestep too small" not in str(error).lower():
                raise
            say(f"transient stalled, retrying at reltol {RELTOL / 2:g}")
            self.session.command(f"option reltol={RELTOL / 2}")
            try:
                values = self.evaluate()
            finally:
                self.session.command(f"option reltol={RELTOL}")
            self.retries += 1
        self.check_thermometer(values["thermometer_a"])
        high = self.check_decision(values)
        self.decisions += 1
        self.slowest_ns = max(self.slowest_ns, values["end_ns"] - FALL_NS)
        known[1 if high else 0] = applied
        return high

    def evaluate(self):
        reply = self.session.command(
            "destroy all", f"tran 1n {TIMEOUT_NS}e-9 0 {TMAX_NS}e-9")
        side = stopped_side(reply, self.stops)
        self.session.command(
            "let out_p = v(outp)[length(time) - 1]",
            "let out_n = v(outn)[length(time) - 1]",
            "let set_v = v(xdut.set)[length(time) - 1]",
            "let clear_v = v(xdut.clear)[length(time) - 1]",
            "let end_ns = time[length(time) - 1] * 1e9",
            "let thermometer_a = -i(vthermometer)[0]")
        values = self.session.scalars("out_p", "out_n", "set_v", "clear_v",
                                      "end_ns", "thermometer_a")
        values["side"] = side
        return values

    def check_decision(self, values):
        """Return the decision read at a stop, after checking that it holds."""
        if not FALL_NS < values["end_ns"] < TIMEOUT_NS:
            raise NgspiceError(f"transient stopped at {values['end_ns']} ns")
        high = decision(values["out_p"], values["out_n"], self.vdd)
        if high != (values["side"] == "set"):
            raise NgspiceError(
                f"stopped on {values['side'].upper()} with OUTP "
                f"{values['out_p']:.3f} V, OUTN {values['out_n']:.3f} V")
        other = values["clear_v" if high else "set_v"]
        if other > LOW_FRACTION * self.vdd:
            raise NgspiceError(f"SET and CLEAR both high at {values['end_ns']:.1f} ns")
        return high

    def check_thermometer(self, current):
        known = self.thermometer.setdefault(self.temp, current)
        if abs(known - current) > 1e-3 * abs(known):
            raise NgspiceError(
                f"thermometer moved at {self.temp} C: {known} then {current} A")
        ordered = [self.thermometer[t] for t in sorted(self.thermometer)]
        if any(b <= a for a, b in zip(ordered, ordered[1:])):
            raise NgspiceError(
                f"temperature change did not take effect: {self.thermometer}")

    def summary(self):
        return (f"{self.decisions} decisions, {self.recalled} answered from "
                f"earlier ones, {self.retries} retried, slowest "
                f"{self.slowest_ns:.0f} ns")


def kit_root():
    """Return PDK_ROOT, which must hold the ihp-sg13g2 kit."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise NgspiceError("PDK_ROOT is not set")
    if not os.path.isdir(os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice")):
        raise NgspiceError(f"PDK_ROOT={root} holds no ihp-sg13g2 kit")
    return root


def say(text):
    print(f"  {text}", flush=True)


def measure_offset(bench, cm, guess_mv, bracket_mv, resolution_mv=RESOLUTION_MV,
                   expect=None):
    """Bisect the differential input at which the decision flips, in mV."""
    return trim.find_threshold(
        lambda mv: bench.decide(cm, mv * 1e-3),
        guess_mv - bracket_mv, guess_mv + bracket_mv, resolution_mv,
        report=say, expect=expect)


def expected_residual(residuals, temp, vdd):
    """Return (centre, spread) of a residual from those measured before it.

    A row follows the supply as the row before did, and a new row starts
    from the row before at the same supply, continued by half its change.
    """
    row = sorted((v, r) for (t, v), r in residuals.items() if t == temp)
    earlier = [t for t in TEMPERATURES if t < temp]
    if not row:
        if not earlier:
            return -0.5 * RANGE_STEP_MV, FIRST_RESIDUAL_SPREAD_MV
        centre = residuals[(earlier[-1], vdd)]
        if len(earlier) > 1:
            centre += 0.5 * (centre - residuals[(earlier[-2], vdd)])
        return centre, ROW_SPREAD_MV
    (last_vdd, last), step = row[-1], None
    if len(row) > 1:
        step = (last - row[-2][1]) / (last_vdd - row[-2][0]) * (vdd - last_vdd)
    elif earlier:
        before = earlier[-1]
        step = residuals[(before, vdd)] - residuals[(before, last_vdd)]
    if step is None:
        return last, SUPPLY_SPREAD_MV
    return last + step, TRACKED_SPREAD_MV


def expected_end(raw, ends, cm, end_word):
    """Return (centre, spread) of the offset at an end word of the range."""
    low, high = STEP_WORDS
    if cm == TRIM_CM:
        if not ends:
            return raw + RANGE_STEP_MV * end_word, FIRST_END_SPREAD_MV
        step = (ends[(cm, low)] - raw) / low
        return raw + step * end_word, SECOND_END_SPREAD_MV
    near = ends[(TRIM_CM, end_word)]
    if (cm, low) not in ends:
        return near + WEIGHT_CM_CHANGE * (near - raw), CM0_END_SPREAD_MV
    change = (ends[(cm, low)] - ends[(TRIM_CM, low)]) / (ends[(TRIM_CM, low)] - raw)
    return near + change * (near - raw), SECOND_END_SPREAD_MV


def expected_carry(offsets, word):
    """Return (centre, spread) of the offset at a word from the words done.

    The step is the mean over the two words furthest apart on the word's
    own side of zero, and the spread grows with the distance to the
    nearest word done.
    """
    side = sorted(done for done in offsets if (done < 0) == (word < 0))
    step = NEGATIVE_STEP_MV if word < 0 else POSITIVE_STEP_MV
    if len(side) > 1 and side[-1] - side[0] >= CARRY_SLOPE_WORDS:
        step = (offsets[side[-1]] - offsets[side[0]]) / (side[-1] - side[0])
    nearest = min(offsets, key=lambda done: abs(done - word))
    distance = abs(word - nearest)
    return (offsets[nearest] + step * (word - nearest),
            CARRY_SPREAD_MV + CARRY_SPREAD_PER_WORD_MV * distance)


def measure_carries(bench):
    """Print the offset step across each major carry of the trim word."""
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    print(f"trim steps at the carries, {TRIM_CM} V common mode, "
          f"{corner_vdd} V, {corner_temp:g} C", flush=True)
    bench.configure(temp=corner_temp, vdd=corner_vdd, word=0)
    offsets = {0: measure_offset(bench, TRIM_CM, 0.0, RAW_BRACKET_MV,
                                 CARRY_RESOLUTION_MV)}

    # Take the words nearest to those done first, so that each is expected
    # from a neighbour
    words = {word for pair in CARRY_PAIRS for word in pair} - {0}
    while words:
        word = min(words, key=lambda w: (min(abs(w - done) for done in offsets), w))
        words.remove(word)
        bench.configure(word=word)
        guess = offsets[0] + NOMINAL_STEP_MV * word
        offsets[word] = measure_offset(bench, TRIM_CM, guess,
                                       CARRY_BRACKET_MV * 4,
                                       CARRY_RESOLUTION_MV,
                                       expect=expected_carry(offsets, word))
    for word in sorted(offsets):
        if word:
            print(f"offset at word {word:+d}: {offsets[word]:+.4f} mV",
                  flush=True)
    for low, high in CARRY_PAIRS:
        step = offsets[high] - offsets[low]
        print(f"step from word {low:+d} to {high:+d}: {step:+.4f} mV",
              flush=True)
        print(f"trim_carry_step_mv = {step:.4f}", flush=True)


def measure_trim(bench, raw_only):
    """Find and hold the word, or measure the untrimmed offset alone."""
    # Search the word with the inputs shorted
    bench.configure(temp=TRIM_TEMP, vdd=TRIM_VDD, word=0)
    if not raw_only:
        print("trim search, inputs shorted at 0.5 V", flush=True)

        def decide_word(word):
            bench.configure(word=word)
            return bench.decide(TRIM_CM, 0.0)

        word = trim.trim_search(decide_word, votes=BENCH_VOTES, report=say)
        print(f"trim_word = {word}", flush=True)

    # Measure the untrimmed offset, expected where the word's own
    # correction would bring it to half a step below zero
    print("untrimmed offset, word 0, 27 C, 1.2 V", flush=True)
    bench.configure(word=0)
    expect = None
    if not raw_only:
        step = NEGATIVE_STEP_MV if word < 0 else POSITIVE_STEP_MV
        expect = (-(word + 0.5) * step, RAW_SPREAD_MV)
    raw = measure_offset(bench, TRIM_CM, 0.0, RAW_BRACKET_MV, expect=expect)
    print(f"raw_offset_mv = {raw:.4f}", flush=True)
    if raw_only:
        return

    # Hold the word over supply and temperature
    residuals = {}
    guess = 0.0
    for temp in TEMPERATURES:
        bracket = FAR_BRACKET_MV
        for vdd in SUPPLIES:
            print(f"residual at {vdd} V, {temp:g} C", flush=True)
            bench.configure(temp=temp, vdd=vdd, word=word)
            guess = measure_offset(bench, TRIM_CM, guess, bracket,
                                   expect=expected_residual(residuals, temp, vdd))
            residuals[(temp, vdd)] = guess
            print(f"residual_offset_mv = {guess:.4f}", flush=True)
            bracket = NEAR_BRACKET_MV

    # Hold the word over common mode at the corner's own supply and
    # temperature, where the conversion's decisions fall. The first
    # point is one of the residuals, which its decisions mostly settle.
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    bench.configure(temp=corner_temp, vdd=corner_vdd, word=word)
    guess = residuals.get((corner_temp, corner_vdd),
                          residuals[(TRIM_TEMP, TRIM_VDD)])
    spread = ROW_SPREAD_MV
    if (corner_temp, corner_vdd) in residuals:
        spread = SAME_POINT_SPREAD_MV
    offsets = []
    for cm in COMMON_MODES:
        print(f"trimmed offset at {cm} V common mode, {corner_vdd} V, "
              f"{corner_temp:g} C", flush=True)
        guess = measure_offset(bench, cm, guess, CM_BRACKET_MV,
                               expect=(guess, spread))
        offsets.append(guess)
        print(f"trimmed_offset_cm_mv = {guess:.4f}", flush=True)
        spread = FIRST_CM_SPREAD_MV if len(offsets) == 1 else CM_SPREAD_MV
    print(f"offset_cm_shift_mv = {max(offsets) - min(offsets):.4f}",
          flush=True)

    # Measure the step at 27 C and 1.2 V
    bench.configure(temp=TRIM_TEMP, vdd=TRIM_VDD, word=word)

    # Measure the step between the ends of the range
    slope, bracket = NOMINAL_STEP_MV, STEP_BRACKET_MV
    if abs(word) >= 4:
        slope = (residuals[(TRIM_TEMP, TRIM_VDD)] - raw) / word
        bracket = STEP_BRACKET_MV / 2
    steps = {}
    ends = {}
    for cm in (TRIM_CM, 0.0):
        for end_word in STEP_WORDS:
            print(f"offset at word {end_word:+d}, {cm} V common mode",
                  flush=True)
            bench.configure(word=end_word)
            ends[(cm, end_word)] = measure_offset(
                bench, cm, raw + slope * end_word, bracket,
                STEP_RESOLUTION_MV, expect=expected_end(raw, ends, cm, end_word))
        low, high = STEP_WORDS
        steps[cm] = (ends[(cm, high)] - ends[(cm, low)]) / (high - low)
        print(f"range {ends[(cm, low)]:+.3f} mV at word {low:+d} to "
              f"{ends[(cm, high)]:+.3f} mV at word {high:+d}", flush=True)
    print(f"trim_step_mv = {steps[TRIM_CM]:.4f}", flush=True)
    print(f"trim_step_cm0_mv = {steps[0.0]:.4f}", flush=True)
    change = 100.0 * (steps[0.0] / steps[TRIM_CM] - 1.0)
    print(f"trim_weight_cm_change_pct = {change:.2f}", flush=True)


def run(raw_only, carries=False):
    run_dir = os.environ["SIGNOFF_DIR"]
    write_run_files(run_dir, os.environ["SIGNOFF_HEADER"],
                    os.environ["SIGNOFF_NETLIST"], kit_root())
    print(f"comp_trim at {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"seed {os.environ.get('SIGNOFF_SEED', '?')}", flush=True)
    bench = ComparatorBench(run_dir)
    try:
        if carries:
            measure_carries(bench)
        else:
            measure_trim(bench, raw_only)
    finally:
        print(bench.summary(), flush=True)
        code = bench.close()
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.0f} s",
              flush=True)
    if code != 0:
        raise NgspiceError(f"ngspice exited with {code}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw-only", action="store_true",
                        help="measure the untrimmed offset and stop")
    parser.add_argument("--carries", action="store_true",
                        help="measure the trim steps across the word's "
                             "major carries and stop")
    args = parser.parse_args()
    try:
        run(args.raw_only, args.carries)
    except (NgspiceError, trim.TrimError, KeyError, OSError) as error:
        print(f"comp_trim failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
