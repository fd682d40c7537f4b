"""Shortest clock period of a build"""

import re

STEPS = 4
RESOLUTION_NS = 0.025
START_NS = 5.0

# Windows of STEPS bisection steps tried below or above the start before the search gives up
WINDOWS = 3


class PeriodError(ValueError):
    """A search that found no period at which the build closes, or a bound it did not reach."""


def shortest(slack_at, start=START_NS, steps=STEPS, resolution=RESOLUTION_NS, windows=WINDOWS,
             say=print):
    """The shortest period (ns) at which slack_at(period), the worst ss setup slack of a build at
    that period, is not negative, to within resolution. A window of resolution * 2**steps is
    moved from start until its top closes and its bottom does not, then bisected in steps.
    Returns the period and every period tried with its slack."""
    width = resolution * 2 ** steps
    tried = {}

    def closes(period):
        period = round(period, 6)
        if period <= 0:
            raise PeriodError(f"the search reached {period:g} ns")
        if period not in tried:
            tried[period] = slack_at(period)
            say(f"period: {period:.3f} ns, worst ss slack {tried[period] * 1000:+.1f} ps")
        return tried[period] >= 0

    top = start
    if closes(top):
        for _ in range(windows):
            bottom = top - width
            if not closes(bottom):
                break
            top = bottom
        else:
            raise PeriodError(f"closes at {top:.3f} ns, the lowest period searched "
                              f"({windows} windows of {width * 1000:.0f} ps below {start:g} ns)")
    else:
        for _ in range(windows):
            bottom, top = top, top + width
            if closes(top):
                break
        else:
            raise PeriodError(f"closes at no period from {start:g} to {top:.3f} ns")

    for _ in range(steps):
        middle = (bottom + top) / 2
        if closes(middle):
            top = middle
        else:
            bottom = middle
    return round(top, 6), dict(sorted(tried.items()))


def with_period(sdc_text, period):
    """The SDC with the period of its one create_clock changed."""
    pattern = re.compile(r"(create_clock\b.*-period\s+)([\d.]+)")
    if len(pattern.findall(sdc_text)) != 1:
        raise PeriodError("the SDC must have exactly one create_clock with -period")
    return pattern.sub(lambda match: f"{match.group(1)}{period:g}", sdc_text)
