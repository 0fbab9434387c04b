"""Trim code for production test, from the test counter's frames at codes 0 and 63.

The period is taken as linear in the code between the two reads, and the code picked is the one
whose predicted frequency lies nearest 32.768 kHz.
"""
import argparse
import math
import sys
from collections.abc import Mapping
from typing import NamedTuple

import numpy as np

from .bench import TARGET_HZ, TCLK_HZ, WINDOW_PERIODS
from .measure import CODE_MAX, FRAME_BITS, error_pct

END_CODES = (0, CODE_MAX)
SATURATED = 2 ** FRAME_BITS - 1
# the corners and crossings read 1.67 to 1.73, so a ratio outside this band is a swapped or misread pair
RATIO_RANGE = (1.60, 1.80)
# the model's sweeps at tt, slow_cold and fast_hot depart from the line through codes 0 and 63 by
# at most 0.164% of the period (slow_cold, code 15)
BANK_ERROR_PCT = 0.2


class TrimError(ValueError):
    pass


class Pick(NamedTuple):
    code: int
    frequency_hz: float
    error_pct: float
    prediction_pct: float
    bound_pct: float


def counter_counts(period, tclk_hz=TCLK_HZ, window=WINDOW_PERIODS):
    """The two counts the counter can send for a period, one for each phase of tclk."""
    check_tclk(tclk_hz)
    if not (isinstance(period, (int, float, np.floating, np.integer)) and period > 0 and math.isfinite(period)):
        raise TrimError(f"the period must be a positive time in seconds, not {period!r}")
    if not (isinstance(window, (int, np.integer)) and window > 0):
        raise TrimError(f"the window must be a positive number of periods, not {window!r}")
    low = math.floor(window * period * tclk_hz)
    return min(low, SATURATED), min(low + 1, SATURATED)


def prediction_error_pct(code, low_count, high_count):
    """Largest error of the predicted period at code, in percent: one count on each read and the
    bank's departure from its nominal weights."""
    weight = code / CODE_MAX
    return 100 * ((1 - weight) / low_count + weight / high_count) + BANK_ERROR_PCT


def neighbour_bound_pct(best_error_pct, prediction_pct):
    """Error bound of a pick that is the best code or one of its neighbours."""
    return abs(best_error_pct) + 2 * prediction_pct


def pick_code(counts, tclk_hz=TCLK_HZ):
    """The code nearest 32.768 kHz in frequency, from the counts at codes 0 and 63.

    counts is a mapping {code: count} or pairs (code, count), in either order.
    """
    check_tclk(tclk_hz)
    low_count, high_count = end_counts(counts)
    codes = np.arange(CODE_MAX + 1)
    periods = (low_count + (high_count - low_count) * codes / CODE_MAX) / (WINDOW_PERIODS * tclk_hz)
    frequencies = 1 / periods
    code = int(np.argmin(np.abs(frequencies - TARGET_HZ)))
    error = error_pct(float(frequencies[code]), TARGET_HZ)
    prediction = prediction_error_pct(code, low_count, high_count)
    return Pick(code, float(frequencies[code]), error, prediction, abs(error) + prediction)


# input checks

def check_tclk(tclk_hz):
    if isinstance(tclk_hz, bool) or not isinstance(tclk_hz, (int, float, np.integer, np.floating)):
        raise TrimError(f"the tclk frequency must be a number, not {tclk_hz!r}")
    if not (math.isfinite(tclk_hz) and tclk_hz > 0):
        raise TrimError(f"the tclk frequency must be positive and finite, not {tclk_hz!r}")


def check_count(code, count):
    # a float is refused even when whole, because a count arrives from the frame as an integer
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)):
        raise TrimError(f"the count at code {code} must be an integer, not {count!r}")
    if count <= 0:
        raise TrimError(f"the count at code {code} must be positive, not {count}")
    if count == SATURATED:
        raise TrimError(f"the count at code {code} is {SATURATED}, the counter's saturation mark "
                        "(oscillator slower than about 3.9 kHz)")
    if count > SATURATED:
        raise TrimError(f"the count at code {code} is {count}, beyond the {FRAME_BITS}-bit frame")
    return int(count)


def end_counts(counts):
    """Counts at codes 0 and 63, checked."""
    pairs = list(counts.items()) if isinstance(counts, Mapping) else list(counts)
    found = {}
    for pair in pairs:
        try:
            code, count = pair
        except (TypeError, ValueError):
            raise TrimError(f"each read must be a pair (code, count), not {pair!r}") from None
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise TrimError(f"a code must be an integer, not {code!r}")
        if not 0 <= code <= CODE_MAX:
            raise TrimError(f"code {code} is outside 0 to {CODE_MAX}")
        if code not in END_CODES:
            raise TrimError(f"code {code} is not read in the procedure; give the counts at codes 0 and "
                            f"{CODE_MAX} only")
        if int(code) in found:
            raise TrimError(f"code {code} is given twice")
        found[int(code)] = check_count(code, count)

    missing = [code for code in END_CODES if code not in found]
    if len(missing) == 2:
        raise TrimError(f"the counts at codes 0 and {CODE_MAX} are missing")
    if missing:
        raise TrimError(f"the count at code {missing[0]} is missing")

    low_count, high_count = found[0], found[CODE_MAX]
    if low_count == high_count:
        raise TrimError(f"the counts at codes 0 and {CODE_MAX} are equal ({low_count}), so the "
                        "bank had no effect")
    ratio = high_count / low_count
    low, high = RATIO_RANGE
    if not low <= ratio <= high:
        raise TrimError(f"the ratio of the counts at codes {CODE_MAX} and 0 is {ratio:.3f}, outside "
                        f"{low:.2f} to {high:.2f}; check that the counts are not swapped")
    return low_count, high_count


# command line

def parse_read(text):
    code, separator, count = text.partition("=")
    if not separator:
        raise TrimError(f"a read must be given as code=count, not {text!r}")
    try:
        return int(code), int(count)
    except ValueError:
        raise TrimError(f"code and count must be integers, not {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m elvrc.production_trim",
        description="Trim code for 32.768 kHz from the test counter's counts at codes 0 and 63.")
    parser.add_argument("--tclk-hz", type=float, default=TCLK_HZ, help="tester clock (default 1e6)")
    parser.add_argument("reads", nargs="+", metavar="code=count", help="count read at a code")
    arguments = parser.parse_args(argv)
    try:
        pick = pick_code([parse_read(text) for text in arguments.reads], arguments.tclk_hz)
    except TrimError as error:
        print(f"production_trim: {error}", file=sys.stderr)
        return 2

    print(f"code = {pick.code}")
    print(f"frequency_khz = {pick.frequency_hz / 1e3:.4f}")
    print(f"error_pct = {pick.error_pct:+.3f}")
    print(f"prediction_pct = {pick.prediction_pct:.3f}")
    print(f"bound_pct = {pick.bound_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
