import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import slack  # noqa: E402

ON = 100e-6


def ramp(time, start, stop, rising):
    """Drain current of a device whose gate ramps linearly between start and stop."""
    share = np.clip((time - start) / (stop - start), 0, 1)
    return ON * (share if rising else 1 - share)


@pytest.fixture
def time():
    return np.linspace(0, 200e-9, 20001)


def test_gap_between_two_ramps(time):
    # first off (below 1 uA) at 10 + 0.99 * 20 = 29.8 ns, second on (above 1 uA) at 50 + 0.01 * 20 = 50.2 ns
    first = ramp(time, 10e-9, 30e-9, False)
    second = ramp(time, 50e-9, 70e-9, True)
    margin, off, on = slack.pair_margin(time, 0.0, first, second, ON, ON)
    assert off == pytest.approx(29.8e-9, abs=0.05e-9)
    assert on == pytest.approx(50.2e-9, abs=0.05e-9)
    assert margin == pytest.approx(0.95 * 50.2e-9 - 1.05 * 29.8e-9, abs=0.1e-9)


def test_known_overlap_is_negative(time):
    # the second starts 10 ns before the first has stopped
    first = ramp(time, 10e-9, 40e-9, False)
    second = ramp(time, 30e-9, 60e-9, True)
    margin, off, on = slack.pair_margin(time, 0.0, first, second, ON, ON)
    assert off == pytest.approx(39.7e-9, abs=0.05e-9)
    assert on == pytest.approx(30.3e-9, abs=0.05e-9)
    assert margin == pytest.approx(0.95 * 30.3e-9 - 1.05 * 39.7e-9, abs=0.1e-9)
    assert margin < 0


def test_derate_fails_a_bare_gap(time):
    # a 1 ns gap after a 60 ns delay passes plain and fails once each path is derated by 5 %
    first = ramp(time, 40e-9, 60e-9, False)
    second = ramp(time, 60.8e-9, 80e-9, True)
    margin, off, on = slack.pair_margin(time, 0.0, first, second, ON, ON)
    assert on - off > 0
    assert margin < 0


def test_delays_count_from_the_command_edge(time):
    first = ramp(time, 30e-9, 50e-9, False)
    second = ramp(time, 70e-9, 90e-9, True)
    margin, off, on = slack.pair_margin(time, 20e-9, first, second, ON, ON)
    assert off == pytest.approx(29.8e-9, abs=0.05e-9)
    assert on == pytest.approx(50.2e-9, abs=0.05e-9)


def test_sign_of_current_is_ignored(time):
    first = -ramp(time, 10e-9, 30e-9, False)
    second = -ramp(time, 50e-9, 70e-9, True)
    margin, _, _ = slack.pair_margin(time, 0.0, first, second, ON, ON)
    assert margin == pytest.approx(0.95 * 50.2e-9 - 1.05 * 29.8e-9, abs=0.1e-9)


def test_on_current_scales_the_threshold(time):
    # with a tenfold on current the second counts as on at 10 %, not 1 %, of its ramp
    first = ramp(time, 10e-9, 30e-9, False)
    second = ramp(time, 50e-9, 70e-9, True)
    _, _, on = slack.pair_margin(time, 0.0, first, second, ON, 10 * ON)
    assert on == pytest.approx(52e-9, abs=0.05e-9)


def test_second_already_on_at_the_command(time):
    first = ramp(time, 10e-9, 30e-9, False)
    second = np.full_like(time, ON)
    margin, _, on = slack.pair_margin(time, 0.0, first, second, ON, ON)
    assert on == 0.0
    assert margin < 0


def test_least_margin_in_either_order():
    margins = {"switch_damping": 5e-9, "switch_lowside": -2e-9, "damping_lowside": 12e-9}
    assert slack.least_margin(margins) == ("switch_lowside", -2e-9)
    assert slack.least_margin(dict(reversed(list(margins.items())))) == ("switch_lowside", -2e-9)


def test_missing_edge_fails(time):
    first = np.full_like(time, ON)
    second = ramp(time, 50e-9, 70e-9, True)
    with pytest.raises(slack.SlackError):
        slack.pair_margin(time, 0.0, first, second, ON, ON)
    with pytest.raises(slack.SlackError):
        slack.pair_margin(time, 0.0, ramp(time, 10e-9, 30e-9, False), np.zeros_like(time), ON, ON)


def test_garbled_input_fails(time):
    first = ramp(time, 10e-9, 30e-9, False)
    second = ramp(time, 50e-9, 70e-9, True)
    second[100] = np.nan
    with pytest.raises(slack.SlackError):
        slack.pair_margin(time, 0.0, first, second, ON, ON)
    with pytest.raises(slack.SlackError):
        slack.pair_margin(time, 0.0, first[:-5], second, ON, ON)
    with pytest.raises(slack.SlackError):
        slack.pair_margin(time, 500e-9, first, ramp(time, 50e-9, 70e-9, True), ON, ON)
    with pytest.raises(slack.SlackError):
        slack.least_margin({})
    with pytest.raises(slack.SlackError):
        slack.least_margin({"a": float("nan")})
