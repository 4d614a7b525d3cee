"""Break-before-make margins of the flyback's ordered device pairs, read from drain currents."""

import numpy as np

OFF_SHARE = 0.01
EARLY = 0.95
LATE = 1.05


class SlackError(Exception):
    pass


def first_crossing(time, value, level, rising, after):
    """First time after the instant `after` at which value passes level, interpolated between samples.

    A value already past the level at `after` crosses at `after` itself.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise SlackError("time and value differ in length or hold fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SlackError("a sample is not a number")
    if after < time[0] or after > time[-1]:
        raise SlackError(f"the command edge at {after:.4e} s lies outside the run")
    start = at(time, value, after)
    past = (lambda v: v > level) if rising else (lambda v: v < level)
    if past(start):
        return float(after)
    inside = time > after
    t = np.concatenate(([after], time[inside]))
    v = np.concatenate(([start], value[inside]))
    hit = np.nonzero(past(v[1:]))[0]
    if not len(hit):
        raise SlackError(f"no {'rising' if rising else 'falling'} crossing of {level:.3e} after {after:.4e} s")
    k = hit[0]
    t0, t1, v0, v1 = t[k], t[k + 1], v[k], v[k + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def at(time, value, instant):
    return float(np.interp(instant, time, value))


def pair_margin(time, command, first, second, first_on, second_on):
    """Margin of a pair in which the first device must stop before the second starts.

    Both delays run from the first device's command edge. The first counts as off once its current falls below
    1 % of its on current, the second as on once its current passes 1 % of its own. The late path (first off)
    is derated up and the early path (second on) down by 5 %. Returns the margin and both delays, in seconds.
    """
    if not (first_on > 0 and second_on > 0):
        raise SlackError("on currents must be positive")
    first_off = first_crossing(time, np.abs(first), OFF_SHARE * first_on, False, command) - command
    second_start = first_crossing(time, np.abs(second), OFF_SHARE * second_on, True, command) - command
    return EARLY * second_start - LATE * first_off, first_off, second_start


def least_margin(margins):
    """The pair with the least margin, as (name, margin)."""
    if not margins:
        raise SlackError("no pair was measured")
    for name, value in margins.items():
        if not np.isfinite(value):
            raise SlackError(f"{name}: margin is not a number")
    name = min(margins, key=margins.get)
    return name, margins[name]
