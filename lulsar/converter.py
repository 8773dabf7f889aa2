"""Converter driven through its pins."""

import re

from lulsar import trim
from lulsar.ngspice import NgspiceError

CLOCK_PERIOD = 833.333e-9
CYCLES = 12
CONVERSION = CYCLES * CLOCK_PERIOD
CLOCK_START = 2.5e-6
SUPPLY_RAMP = 1e-6
EDGE = 2e-9
COMMON_MODE = 0.5

TRIM_PINS = ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
SEARCH_VECTORS = ["v(drdy)", "v(dout9)"] + [f"v({pin})" for pin in TRIM_PINS]

# Read DRDY a quarter cycle either side of the P0 edge that publishes a
# result: low in the LSB evaluation, high while CLK is still high in P0.
READ_OFFSET = 0.25 * CLOCK_PERIOD

# A stop lands on the first accepted timepoint past its time, at most one
# 10 ns output step later.
STOP_SLACK = 20e-9

LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8

STOP_MET = re.compile(r"^\s*(\d+)\s*:\s*condition met", re.MULTILINE)


class Timing:
    """Reset release and conversion instants of a run from power-up.

    RST_N is released three quarters of a cycle after a rising CLK edge, so
    the first P0 is the third rising edge after release.
    """

    def __init__(self, clock_start=CLOCK_START):
        self.clock_start = clock_start
        self.release = clock_start + 6.75 * CLOCK_PERIOD
        self.first_p0 = clock_start + 9 * CLOCK_PERIOD

    def p0(self, conversion):
        return self.first_p0 + conversion * CONVERSION

    def sampling(self, conversion):
        """Return the P2 edge, where SAMPLE falls."""
        return self.p0(conversion) + 2 * CLOCK_PERIOD

    def before_result(self, conversion):
        return self.p0(conversion + 1) - READ_OFFSET

    def after_result(self, conversion):
        return self.p0(conversion + 1) + READ_OFFSET

    def end(self, conversions):
        """Return a stop time that leaves room for that many results."""
        return self.after_result(conversions - 1) + CLOCK_PERIOD


def logic_level(volts, vdd, name):
    """Return 0 or 1 for a pin voltage, or raise between the thresholds."""
    if volts != volts:
        raise NgspiceError(f"{name} is not a number")
    if volts < LOW_FRACTION * vdd:
        return 0
    if volts > HIGH_FRACTION * vdd:
        return 1
    raise NgspiceError(
        f"{name} at {volts:.3f} V is neither low nor high at VDD {vdd} V")


def stop_number(reply):
    """Return the number of the single stop that paused the transient."""
    found = STOP_MET.findall(reply)
    if not found:
        raise NgspiceError("transient did not pause at its stop")
    if len(found) > 1:
        raise NgspiceError(f"{len(found)} stops met at once")
    return int(found[0])


def pin_levels(word, vdd):
    """Return {pin: volts} for TRIM5..TRIM0 at a two's-complement word."""
    return dict(zip(TRIM_PINS, (vdd * bit for bit in trim.word_to_bits(word))))


class PausedTransient:
    """One transient, paused with ngspice stops and resumed.

    Sources changed with alter while the run is paused take effect at the
    next timepoint, so a pin can be set between two conversions.
    """

    def __init__(self, session, step, end, vectors, max_step=None):
        self.session = session
        self.step = step
        self.end = end
        self.max_step = max_step
        self.vectors = list(vectors)
        self.started = False
        self.now = 0.0

    def run_to(self, when):
        """Run past time when and return the last value of each vector."""
        if when <= self.now:
            raise NgspiceError(f"stop at {when:.4e} s is not after {self.now:.4e} s")
        if when >= self.end:
            raise NgspiceError(f"stop at {when:.4e} s is past the end {self.end:.4e} s")

        # Pause at the stop, then remove it, because a met stop fires again
        # at every later timepoint
        start = f"tran {self.step:.4e} {self.end:.6e}"
        if self.max_step:
            start += f" 0 {self.max_step:.4e}"
        if self.started:
            start = "resume"
        reply = self.session.command(f"stop when time > {when:.9e}", start)
        self.started = True
        self.session.command(f"delete {stop_number(reply)}")

        # Read the last timepoint
        names = ["pause_time"]
        lines = ["let pause_time = time[length(time) - 1]"]
        for index, vector in enumerate(self.vectors):
            names.append(f"pause_{index}")
            lines.append(f"let pause_{index} = {vector}[length(time) - 1]")
        self.session.command(*lines)
        values = self.session.scalars(*names)
        self.now = values["pause_time"]
        if not when < self.now < when + STOP_SLACK:
            raise NgspiceError(
                f"transient paused at {self.now:.6e} s for a stop at {when:.6e} s")
        return {vector: values[f"pause_{index}"]
                for index, vector in enumerate(self.vectors)}

    def alter(self, *settings):
        """Set DC sources, given as (name, volts) pairs, from now on."""
        self.session.command(*(f"alter {name} dc = {value:.9g}"
                               for name, value in settings))


class ConverterSearch:
    """Whole conversions in one transient, each deciding one trial word.

    The deck drives pin trimN from source vtrimN and the inputs from vinp
    and vinn, and the run reads SEARCH_VECTORS. The word and the input for
    conversion k are altered while the run is paused in P0 of conversion k,
    before its sampling instant, and its DOUT[9] is read in P0 of
    conversion k + 1, once DRDY has risen.
    """

    def __init__(self, run, vdd, timing, report=None):
        self.run = run
        self.vdd = vdd
        self.timing = timing
        self.report = report
        self.conversion = 0
        self.word = None
        self.offset = None

    def check_before_sampling(self, what):
        sampling = self.timing.sampling(self.conversion)
        if self.run.now >= sampling - CLOCK_PERIOD:
            raise NgspiceError(
                f"{what} for conversion {self.conversion} set at "
                f"{self.run.now:.4e} s, too close to its sampling at {sampling:.4e} s")

    def set_offset(self, offset):
        """Set v(VINP) - v(VINN) in volts around the 0.5 V common mode."""
        if offset == self.offset:
            return
        self.check_before_sampling("input")
        self.run.alter(("vinp", COMMON_MODE + offset / 2),
                       ("vinn", COMMON_MODE - offset / 2))
        self.offset = offset

    def set_word(self, word):
        if word == self.word:
            return
        self.check_before_sampling("trim word")
        self.run.alter(*((f"v{pin}", volts)
                         for pin, volts in pin_levels(word, self.vdd).items()))
        self.word = word

    def check_pins(self, values):
        for pin, volts in pin_levels(self.word, self.vdd).items():
            level = logic_level(values[f"v({pin})"], self.vdd, pin.upper())
            if level != (volts > 0):
                raise NgspiceError(
                    f"{pin.upper()} reads {level} with word {self.word:+d}")

    def convert(self):
        """Finish the current conversion and return its DOUT[9]."""
        if self.word is None:
            raise NgspiceError("no trim word set before the conversion")
        conversion = self.conversion

        # Check the pins and DRDY in the LSB evaluation
        before = self.run.run_to(self.timing.before_result(conversion))
        self.check_pins(before)
        if logic_level(before["v(drdy)"], self.vdd, "DRDY") != 0:
            raise NgspiceError(
                f"DRDY already high before conversion {conversion} ends")

        # Read the result in the next P0
        after = self.run.run_to(self.timing.after_result(conversion))
        if logic_level(after["v(drdy)"], self.vdd, "DRDY") != 1:
            raise NgspiceError(f"no DRDY after conversion {conversion}")
        msb = logic_level(after["v(dout9)"], self.vdd, "DOUT[9]")
        self.conversion += 1
        if self.report:
            self.report(f"conversion {conversion}, read at "
                        f"{self.run.now * 1e6:.2f} us: DOUT[9] {msb}")
        return msb

    def decide(self, word):
        """Return True when the conversion at this word reads DOUT[9] high."""
        self.set_word(word)
        return self.convert() == 1
