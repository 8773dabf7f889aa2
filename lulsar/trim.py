"""Comparator offset trim."""

import math

BITS = 6
WORD_MIN = -(1 << (BITS - 1))
WORD_MAX = (1 << (BITS - 1)) - 1
SILICON_VOTES = 63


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


def find_threshold(decide, low, high, resolution, widen=4, report=None):
    """Bisect the input at which the decision flips from low to high.

    decide(x) returns True when OUTP goes high at input x. The bracket is
    centred on a guess, so its ends are decided only when the halving never
    left them. A threshold found outside moves the bracket beyond that end
    with twice the span, at most widen times. The midpoint of a final
    bracket no wider than resolution is returned.
    """
    if not high > low or resolution <= 0:
        raise TrimError(f"bad bracket {low}..{high} or resolution {resolution}")
    lower_known = upper_known = False
    for attempt in range(widen + 1):
        lower, upper = low, high

        # Halve the bracket
        steps = max(0, math.ceil(math.log2((upper - lower) / resolution)))
        for _ in range(steps):
            middle = 0.5 * (lower + upper)
            if decide(middle):
                upper, upper_known = middle, True
            else:
                lower, lower_known = middle, True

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
