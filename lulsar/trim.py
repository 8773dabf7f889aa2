"""Comparator offset trim."""

import math

BITS = 6
WORD_MIN = -(1 << (BITS - 1))
WORD_MAX = (1 << (BITS - 1)) - 1
SILICON_VOTES = 63
# Chance that an expected threshold lies anywhere in its bracket instead
UNEXPECTED = 0.05


class TrimError(RuntimeError):
    pass


def word_to_bits(word):
    """Return the trim pins T5..T0 of a two's-complement word, T5 first."""
    if not WORD_MIN <= word <= WORD_MAX:
        raise TrimError(f"trim word {word} outside {WORD_MIN}..{WORD_MAX}")
    code = word & ((1 << BITS) - 1)
    return [(code >> bit) & 1 for bit in reversed(range(BITS))]


def majority(decide, votes):
    """Call decide() votes times and return the majority of its answers."""
    if votes < 1 or votes % 2 == 0:
        raise TrimError(f"votes must be a positive odd count, not {votes}")
    high = 0
    for _ in range(votes):
        if decide():
            high += 1
    return 2 * high > votes


def trim_search(decide, votes=SILICON_VOTES, report=None):
    """Binary-search the trim word with the inputs shorted.

    decide(word) makes one comparator decision at that word and returns True
    when OUTP went high, which means the offset still lies below zero and the
    word must rise. The search keeps each bit, MSB first, that the majority
    asks for, and returns the highest word that still reads high, so the
    residual of a noiseless comparator lies within one step below zero.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = (code | (1 << bit)) + WORD_MIN
        high = majority(lambda: decide(trial), votes)
        if report:
            report(f"trial word {trial:+d}: {'raise' if high else 'lower'}")
        if high:
            code |= 1 << bit
    word = code + WORD_MIN

    # Check both ends of the range, where the bracket was never closed.
    # A comparator whose decision sign is swapped walks to one of them.
    if word == WORD_MIN:
        high = majority(lambda: decide(WORD_MIN), votes)
        if report:
            report(f"check word {WORD_MIN:+d}: {'raise' if high else 'lower'}")
        if not high:
            raise TrimError(
                f"offset still above zero at word {WORD_MIN}: out of the trim "
                "range, or the decision sign is swapped")
    if word == WORD_MAX:
        raise TrimError(
            f"offset still below zero at word {WORD_MAX}: out of the trim "
            "range, or the decision sign is swapped")
    return word


def find_threshold(decide, low, high, resolution, widen=4, report=None,
                   expect=None):
    """Bisect the input at which the decision flips from low to high.

    decide(x) returns True when OUTP goes high at input x. The bracket is
    split into cells no wider than resolution, and the midpoint of the cell
    that holds the flip is returned. The bracket is halved, and its ends are
    decided only when the halving never left them. A flip found outside
    moves the bracket beyond that end with twice the span, on the same
    cells, at most widen times.

    expect=(centre, spread) widens the bracket on the same cells until it
    holds centre, then splits it where half the chance of the flip lies on
    either side rather than in the middle. The flip is taken to lie near
    centre, within about spread, and anywhere in the bracket with a small
    chance. The cell found is the same, in fewer decisions when the flip
    lies where it was expected.
    """
    if not high > low or resolution <= 0:
        raise TrimError(f"bad bracket {low}..{high} or resolution {resolution}")
    # Allow for rounding in the bracket, so that 0.4 mV at 0.05 mV is always
    # 8 cells and never 16
    steps = max(0, math.ceil(math.log2((high - low) / resolution) - 1e-9))
    width = (high - low) / (1 << steps)
    if expect is not None:
        centre, spread = expect
        if not (math.isfinite(centre) and 0 < spread < math.inf):
            raise TrimError(f"bad expected threshold {centre} with spread {spread}")

        # Double the bracket on the same cells until it holds the expected
        # threshold with two spreads to spare
        while centre - 2 * spread < low:
            low -= high - low
        while centre + 2 * spread > high:
            high += high - low
    lower_known = upper_known = False
    for attempt in range(widen + 1):
        cells = round((high - low) / width)

        # Split the bracket down to one cell
        first, last = 0, cells
        while last - first > 1:
            middle = split(first, last, low, high, width, expect)
            if decide(low + middle * width):
                last, upper_known = middle, True
            else:
                first, lower_known = middle, True
        lower, upper = low + first * width, low + last * width

        # Confirm an end that was never left
        span = high - low
        if not lower_known and decide(lower):
            if report:
                report(f"threshold below {lower:+.4g}, moving the bracket")
            low, high = lower - 2 * span, lower
            upper_known = True
            continue
        lower_known = True
        if not upper_known and not decide(upper):
            if report:
                report(f"threshold above {upper:+.4g}, moving the bracket")
            low, high = upper, upper + 2 * span
            continue
        threshold = 0.5 * (lower + upper)
        if report:
            report(f"threshold {threshold:+.4g}")
        return threshold
    raise TrimError(f"no decision flip found near {low}..{high} after "
                    f"moving the bracket {widen} times")


def split(first, last, low, high, width, expect):
    """Return the grid index between first and last to decide next."""
    if expect is None:
        return (first + last) // 2
    centre, spread = expect

    def chance(x):
        # Chance that the flip lies below x: mostly normal about centre,
        # with a floor spread evenly over the bracket
        normal = 0.5 * (1.0 + math.erf((x - centre) / (spread * math.sqrt(2.0))))
        return (1.0 - UNEXPECTED) * normal + UNEXPECTED * (x - low) / (high - low)

    half = 0.5 * (chance(low + first * width) + chance(low + last * width))
    return min(range(first + 1, last),
               key=lambda index: (abs(chance(low + index * width) - half),
                                  abs(2 * index - first - last)))
