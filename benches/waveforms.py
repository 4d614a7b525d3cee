"""Figures of the startup, system and flyback benches, read from the waveforms that each deck writes."""

import math
import os
import sys

import numpy as np

import slack

C_RES = 10e-9
C_S = 110e-12
L_FLY = 10e-3
QUARTER_PERIOD = math.pi / 2 * math.sqrt(L_FLY * C_S)
VIBRATION_PERIOD = 2e-3
TRIP_RATIO = (1.536, 1.664)
DIODE_ON = -0.3
DAMPING_SETTLE = 20e-6
FLYBACK_LEAD = 5e-6
COMMAND_LEAD = 20e-9
RECLOSE_SPAN = 20e-6
LOST_EVENT_BLIND = 1e-3
POWER_UP = 0.1e-6
CUT_PEAK = 50e-9
SLOPE_SPAN = 40e-9


class WaveformError(Exception):
    pass


def read(path, names):
    """Columns of an ngspice wrdata file, which holds a time and a value column for every vector."""
    if not os.path.exists(path):
        raise WaveformError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise WaveformError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, value, level, rising):
    """Times at which value passes level upwards (rising) or downwards, interpolated between samples."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, value, instant):
    return float(np.interp(instant, time, value))


def integral(time, value, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([at(time, value, start)], value[inside], [at(time, value, stop)]))
    return float(np.trapezoid(v, t))


def next_phase_zero(instant):
    """First zero of the transducer phase after instant; the phase starts at zero at time zero."""
    return (math.floor(instant / VIBRATION_PERIOD) + 1) * VIBRATION_PERIOD


def flybacks(time, wave):
    """Closing and opening times of each flyback, from the switch state fed back in the vdd domain.

    The first POWER_UP of a run is left out, where every node settles from its starting value.
    """
    state = wave["sw_fb"] - wave["vres"] / 2
    closes = crossings(time, state, 0.0, True)
    closes = closes[closes > time[0] + POWER_UP]
    opens = crossings(time, state, 0.0, False)
    pairs = []
    for close in closes:
        later = opens[opens > close]
        if len(later):
            pairs.append((float(close), float(later[0])))
    return pairs


def switch_timing(time, wave, pairs):
    """Switch opening (lx falling through 0 V) against the inductor-current peak, in percent of T/4.

    A switch that opens while the current still rises cuts the peak off, and the highest current is then the one
    at the opening, within CUT_PEAK of lx's fall; the peak is then the one that the resonance would have reached
    (natural_peak).
    """
    figures = []
    for close, open_ in pairs:
        falls = crossings(time, wave["lx"], 0.0, False)
        falls = falls[falls >= open_ - 0.2e-6]
        if not len(falls):
            raise WaveformError(f"lx never falls through 0 V after the opening at {open_:.4e} s")
        window = (time >= close) & (time <= open_ + 1e-6)
        peak = time[window][np.argmax(wave["il"][window])]
        if abs(peak - falls[0]) < CUT_PEAK:
            peak = natural_peak(time, wave["il"], falls[0] - CUT_PEAK)
        figures.append(100 * (falls[0] - peak) / QUARTER_PERIOD)
    return figures


def natural_peak(time, il, instant):
    """Time at which a current still rising at instant would peak on the resonance of L and Cs.

    For i = A sin(w t) the phase at instant is atan2(w i, di/dt), read over the SLOPE_SPAN before instant.
    """
    middle = instant - SLOPE_SPAN / 2
    slope = (at(time, il, instant) - at(time, il, instant - SLOPE_SPAN)) / SLOPE_SPAN
    omega = 1 / math.sqrt(L_FLY * C_S)
    phase = math.atan2(omega * at(time, il, middle), slope)
    return middle + (math.pi / 2 - phase) / omega


def closures_per_trip(pairs, span=20e-6):
    """Most switch closures within span of a first closure; one means no re-closing."""
    worst = 0
    for close, _ in pairs:
        worst = max(worst, sum(1 for other, _ in pairs if close <= other < close + span))
    return worst


def edges(time, wave, name, rising):
    """Crossings of a logic level through half of Vres."""
    return crossings(time, wave[name] - wave["vres"] / 2, 0.0, rising)


def first_after(instants, start, stop=math.inf):
    inside = instants[(instants >= start) & (instants <= stop)]
    return float(inside[0]) if len(inside) else None


def timeouts(time, wave, pairs):
    """Flybacks that the timeout ended: tmo rose before the opening.

    tmo resets as soon as the switch is seen open, so it never rises in a flyback that off has ended.
    """
    rises = edges(time, wave, "tmo", True)
    return sum(1 for close, open_ in pairs if first_after(rises, close, open_) is not None)


def rearmed(time, wave, open_):
    """1 once the sequencer arms again after the opening with on low, else 0."""
    rise = first_after(edges(time, wave, "arm", True), open_)
    if rise is None:
        return 0
    return int(at(time, wave["on"], rise) < at(time, wave["vres"], rise) / 2)


def lowside_edges(time, wave, pairs):
    """Start and end of the low-side window after each opening."""
    falls = edges(time, wave, "ls_on", False)
    rises = edges(time, wave, "ls_on", True)
    windows = []
    for _, open_ in pairs:
        start = first_after(rises, open_ - 0.1e-6, open_ + 2e-6)
        stop = first_after(falls, start, open_ + 3e-6) if start is not None else None
        if stop is None:
            raise WaveformError(f"no low-side window after the opening at {open_:.4e} s")
        windows.append((start, stop))
    return windows


def lowside_currents(time, wave, pairs):
    """Inductor current at each low-side turn-off after an opening, in uA."""
    return [at(time, wave["il"], stop) * 1e6 for _, stop in lowside_edges(time, wave, pairs)]


def lowside_windows(time, wave, pairs):
    """Width of the low-side window after each opening, in us."""
    return [(stop - start) * 1e6 for start, stop in lowside_edges(time, wave, pairs)]


def lx_over_vs(time, wave, pairs, span=DAMPING_SETTLE):
    """Highest V(lx) - V(vs) from each opening to span later or the next closing, in V."""
    figures = []
    for k, (_, open_) in enumerate(pairs):
        stop = open_ + span
        if k + 1 < len(pairs):
            stop = min(stop, pairs[k + 1][0])
        after = (time > open_) & (time < stop)
        if not np.any(after):
            raise WaveformError(f"no samples after the opening at {open_:.4e} s")
        figures.append(float(np.max(wave["lx"][after] - wave["vs"][after])))
    return figures


def mid_differences(time, wave, pairs):
    """off_detector mid-node difference (inp - inn) just before its reset falls at each closing, in mV."""
    falls = edges(time, wave, "rst", False)
    figures = []
    for close, _ in pairs:
        # A fall inside the step that holds the closing is accepted, because the interlock orders the two within a
        # few nanoseconds and a step of the system deck can span the whole chain; a later fall is refused.
        step_end = time[np.searchsorted(time, close)]
        before = falls[(falls <= step_end) & (falls > close - 5e-6)]
        if not len(before):
            raise WaveformError(f"the off_detector reset does not fall before the closing at {close:.4e} s")
        # the last sample with the reset still fully on, so that no step across the release is interpolated
        held = np.nonzero((time < before[-1]) & (wave["rst"] > 0.9 * wave["vres"]))[0]
        if not len(held):
            raise WaveformError(f"the off_detector reset is never fully on before the closing at {close:.4e} s")
        index = held[-1]
        figures.append((wave["inp"][index] - wave["inn"][index]) * 1e3)
    return figures


def outside_flybacks(time, wave, pairs, start, stop):
    """Mean current drawn from Cres through the inductor outside the flybacks, over start to stop.

    Each flyback is left out from its closing to DAMPING_SETTLE after the off_detector reset rises again (the
    damping switch closed). il is positive into Cres, so the current drawn is -il.
    """
    rises = edges(time, wave, "rst", True)
    keep = (time >= start) & (time <= stop)
    for close, open_ in pairs:
        closed = first_after(rises, open_)
        if closed is None:
            raise WaveformError(f"the damping switch never closes after the opening at {open_:.4e} s")
        keep &= ~((time >= close) & (time <= closed + DAMPING_SETTLE))
    drawn = np.where(keep, -wave["il"], 0.0)
    return integral(time, drawn, start, stop) / (stop - start)


def cres_energy(time, wave, instant):
    """Energy of Cres at instant, corrected for the charge held on Cs valued at Vres."""
    vres = at(time, wave["vres"], instant)
    return 0.5 * C_RES * vres**2, C_S * at(time, wave["vs"], instant), vres


def system_figures(time, wave):
    """Figures of the first five flybacks at or above the trip ratio; flybacks below it are counted apart."""
    pairs, false = [], []
    for close, open_ in flybacks(time, wave):
        ratio = at(time, wave["vs"], close - 1e-6) / at(time, wave["vres"], close)
        (pairs if ratio >= TRIP_RATIO[0] else false).append((close, open_))
    if len(pairs) < 5:
        raise WaveformError(f"{len(pairs)} flybacks, five needed")
    first, fifth = next_phase_zero(pairs[0][1]), next_phase_zero(pairs[4][1])
    if fifth > time[-1]:
        raise WaveformError("the run ends before the phase zero after the fifth flyback")
    energy1, charge1, vres1 = cres_energy(time, wave, first)
    energy5, charge5, vres5 = cres_energy(time, wave, fifth)
    gain = energy5 - energy1 + 0.5 * (vres1 + vres5) * (charge5 - charge1)
    supply = integral(time, wave["ivdd"], first, fifth) / (fifth - first)
    inductor = outside_flybacks(time, wave, pairs, first, fifth)
    return {
        "net_gain_pj": [gain * 1e12],
        "switch_timing_pct": switch_timing(time, wave, pairs[:5]),
        "quiescent_na": [(supply + inductor) * 1e9],
        "quiescent_vdd_na": [supply * 1e9],
        "quiescent_lx_na": [inductor * 1e9],
        "closures_per_trip": [closures_per_trip(pairs[:5])],
        "false_flybacks": [len(false)],
        "flyback_period_ms": [(pairs[4][0] - pairs[0][0]) / 4 * 1e3],
        "closings_ms": [close * 1e3 for close, _ in pairs[:5]],
        "timeouts": [timeouts(time, wave, pairs[:5])],
        "il_lowside_off_ua": [min(lowside_currents(time, wave, pairs[:5]))],
        "lx_over_vs_v": lx_over_vs(time, wave, pairs[:5]),
        "vs_max_v": [float(np.max(wave["vs"]))],
        "mid_difference_mv": mid_differences(time, wave, pairs[:5]),
    }


def startup_figures(time, wave):
    pairs = flybacks(time, wave)
    ratio = wave["vs"] / wave["vres"]
    figures = Figures({"vs_max_v": [float(np.max(wave["vs"]))]})
    figures.add("trip", lambda: trip_figures(time, wave, pairs))
    figures.add("ok", lambda: {"iref_start_ms": [reference_start(time, wave) * 1e3]})
    figures.add("recovery", lambda: recovery_figures(time, ratio, pairs))
    figures.add("recovery delay", lambda: recovery_delay(time, ratio, pairs))
    return figures


def startup_rise_figures(time, wave):
    """The first flyback after a linear rise of Vres and Vs from 0 V, timed from the end of the rise, its
    efficiency and whether the timeout ended it, and the macro's highest supply current during the rise while ok
    is low.

    Closings during the rise are left out: Vs is held at Vres then, and below about 1 V of supply the switch state
    fed back drifts with no inductor current.
    """
    rise_end = float(time[np.argmax(wave["ramp"] >= np.max(wave["ramp"]))])
    pairs = [pair for pair in flybacks(time, wave) if pair[0] > rise_end]
    if not pairs:
        raise WaveformError("no flyback after the rise")
    close = pairs[0][0]
    figures = Figures({
        "first_flyback_ms": [(close - rise_end) * 1e3],
        "trip_ratio": [at(time, wave["vs"], close) / at(time, wave["vres"], close)],
        "timeouts": [timeouts(time, wave, pairs[:1])],
    })
    figures.add("efficiency", lambda: {"efficiency_pct": [flyback_efficiency(time, wave, *pairs[0])]})
    figures.add("switch timing", lambda: {"switch_timing_pct": switch_timing(time, wave, pairs[:1])})
    figures.add("ok", lambda: {"iref_start_ms": [reference_start(time, wave) * 1e3]})
    # the macro's draw while ok is low, before the charge that its logic takes as ok rises
    held = time <= min(rise_end, figures["iref_start_ms"][0] * 1e-3 if "iref_start_ms" in figures else rise_end)
    figures["rise_draw_ua"] = [float(np.max(wave["ivdd"][held])) * 1e6]
    return figures


def trip_figures(time, wave, pairs):
    valid = [close for close, _ in pairs
             if TRIP_RATIO[0] <= at(time, wave["vs"], close) / at(time, wave["vres"], close) <= TRIP_RATIO[1]]
    if not valid:
        raise WaveformError("no flyback with Vs/Vres at the trip ratio")
    before = time <= valid[0]
    return {
        "first_flyback_ms": [valid[0] * 1e3],
        "false_flybacks": [sum(1 for close, _ in pairs if close < valid[0])],
        "vs_min_v": [float(np.min(wave["vs"][before]))],
    }


def reference_start(time, wave):
    ok = crossings(time, wave["ok"] - wave["vres"] / 2, 0.0, True)
    if not len(ok):
        raise WaveformError("ok never rises")
    return float(ok[0])


def recovery_span(time, ratio, pairs):
    """Samples up to the first flyback from at least the lower trip ratio, or to the end of the run if none comes.

    That flyback is the on-event's or the one that the recovery trip forces. Returns the span and the closing.
    """
    closes = [close for close, _ in pairs if at(time, ratio, close) >= TRIP_RATIO[0]]
    end = closes[0] if closes else None
    return (time <= end if end is not None else np.full(time.shape, True)), end


def recovery_figures(time, ratio, pairs):
    span, _ = recovery_span(time, ratio, pairs)
    return {"vs_ratio_max": [float(np.max(ratio[span]))]}


def recovery_delay(time, ratio, pairs):
    """Delay from Vs first passing the upper trip ratio to the next flyback, zero if Vs never passes it."""
    span, end = recovery_span(time, ratio, pairs)
    passed = crossings(time[span], ratio[span], TRIP_RATIO[1], True)
    if not len(passed):
        return {"recovery_delay_ms": [0.0]}
    if end is None:
        raise WaveformError(f"Vs passes {TRIP_RATIO[1]} Vres at {passed[0]:.4e} s and no flyback follows")
    return {"recovery_delay_ms": [(end - float(passed[0])) * 1e3]}


def lost_event_figures(time, wave):
    """The first on-event after the power-up while the arm latch is held low, the recovery's clear, and the next
    flyback.

    The delay runs from on rising unanswered to the closing of the next flyback, and the highest Vs/Vres is read up
    to that closing.
    """
    pairs = flybacks(time, wave)
    held = (wave["arm"] < wave["vres"] / 2) & (wave["on"] > wave["vres"] / 2) & (time > LOST_EVENT_BLIND)
    if not np.any(held):
        raise WaveformError("on never rises while the sequencer is unarmed after the power-up")
    lost = float(time[np.argmax(held)])
    recover = first_after(edges(time, wave, "recover", True), lost)
    if recover is None:
        raise WaveformError(f"on rises unanswered at {lost:.4e} s and the recovery never clears it")
    closes = [close for close, _ in pairs if close > lost]
    if not closes:
        raise WaveformError(f"on rises unanswered at {lost:.4e} s and no flyback follows")
    before = time <= closes[0]
    return {
        "lost_event_ms": [lost * 1e3],
        "recovery_clear_us": [(recover - lost) * 1e6],
        "next_flyback_us": [(closes[0] - lost) * 1e6],
        "vs_ratio_max": [float(np.max(wave["vs"][before] / wave["vres"][before]))],
        "vs_max_v": [float(np.max(wave["vs"][before]))],
        "flybacks_before": [sum(1 for close, _ in pairs if close < lost)],
    }


class Figures(dict):
    """Figures of one run, with the reason for each group of figures left void."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.void = []

    def add(self, group, reader):
        """Adds the figures that reader returns, or leaves them out and records why.

        A figure left out is missing from the run, so its row fails as unread.
        """
        try:
            self.update(reader())
        except (WaveformError, slack.SlackError) as error:
            self.void.append(f"{group}: {error}")


def flyback_efficiency(time, wave, close, open_):
    """Energy that Cres gains over the energy that Cs gives, in percent, from 0.5 us before the closing to 3 us
    after the opening; Cres also feeds the control meanwhile."""
    start, stop = close - 0.5e-6, open_ + 3e-6
    if stop > time[-1]:
        raise WaveformError("the run ends before the flyback settles")
    lost = 0.5 * C_S * (at(time, wave["vs"], start) ** 2 - at(time, wave["vs"], stop) ** 2)
    gained = 0.5 * C_RES * (at(time, wave["vres"], stop) ** 2 - at(time, wave["vres"], start) ** 2)
    if lost <= 0:
        raise WaveformError("Cs lost no energy")
    return 100 * gained / lost


def flyback_figures(time, wave):
    every = flybacks(time, wave)
    if not every:
        raise WaveformError("no flyback")
    close, open_ = every[0]
    if any(later < open_ + RECLOSE_SPAN for later, _ in every[1:]):
        raise WaveformError(f"the switch closes again within {RECLOSE_SPAN * 1e6:.0f} us of the opening")
    # the feed keeps charging Cs, so a later trip may come before the run ends; only the first flyback is judged
    pairs = every[:1]
    start, stop = close - 0.5e-6, open_ + 3e-6
    efficiency = flyback_efficiency(time, wave, close, open_)
    through_switch = integral(time, wave["il"], close, open_)
    left_vs = C_S * (at(time, wave["vs"], start) - at(time, wave["vs"], stop))
    after = (time > open_) & (time < stop)
    figures = Figures({
        "efficiency_pct": [efficiency],
        "trip_ratio": [at(time, wave["vs"], close) / at(time, wave["vres"], close)],
        "trip_us": [close * 1e6],
        "flyback_us": [(open_ - close) * 1e6],
        "vs_other_pc": [(left_vs - through_switch) * 1e12],
        "lx_over_vs_v": lx_over_vs(time, wave, pairs, stop - open_),
        "lx_min_v": [float(np.min(wave["lx"][after]))],
        "diode_pc": [integral(time, wave["il"] * (wave["lx"] < DIODE_ON), open_, stop) * 1e12],
        "timeouts": [timeouts(time, wave, pairs)],
        "rearmed": [rearmed(time, wave, open_)],
    })

    # a flyback that opens near zero current (one ended by the timeout) can leave these edges out
    figures.add("switch timing", lambda: {"switch_timing_pct": switch_timing(time, wave, pairs)})
    figures.add("low side", lambda: {
        "il_lowside_off_ua": lowside_currents(time, wave, pairs),
        "lowside_window_us": lowside_windows(time, wave, pairs),
    })
    figures.add("slack", lambda: slack_figures(sequencer_margins(time, wave, close, open_)))
    return figures


def slack_figures(margins):
    return {
        "sequencer_slack_ns": [slack.least_margin(margins)[1] * 1e9],
        **{f"slack_{name}_ns": [margin * 1e9] for name, margin in margins.items()},
    }


# ordered pairs of the flyback: (name, device that must stop, device that must start, command edge of the first)
# A command edge is (signal, rising). The low side was last commanded off in the window before the run, so its
# pair with the switch is timed from the damping command that starts this flyback, from which it is already off.
PAIRS = [
    ("damping_switch", "i_dmp", "i_sw", ("damp", False)),
    ("switch_damping", "i_sw", "i_dmp", ("sw_in", False)),
    ("switch_lowside", "i_sw", "i_low", ("sw_in", False)),
    ("lowside_switch", "i_low", "i_sw", ("damp", False)),
    ("damping_lowside", "i_dmp", "i_low", ("damp", False)),
    ("lowside_damping", "i_low", "i_dmp", ("ls_on", False)),
    ("series_reset_vs", "i_ser_s", "i_rst_s", ("sw_in", True)),
    ("reset_series_vs", "i_rst_s", "i_ser_s", ("rst_on", False)),
    ("series_reset_vdd", "i_ser_r", "i_rst_r", ("conn_b", True)),
    ("reset_series_vdd", "i_rst_r", "i_ser_r", ("rst_on", False)),
]


def sequencer_margins(time, wave, close, open_):
    """Break-before-make margin of each ordered pair of one flyback, in s.

    Each device's on current is the largest magnitude of its own drain current from 5 us before the closing to
    5 us after the opening: the inductor current for the switch and the low-side nfet, the ringing current that
    the damping switch takes up as it closes, and the charging current of a divider top plate for the on_detector
    series and reset devices. Commands are taken in the same span, the first edge after the flyback latch rose,
    less COMMAND_LEAD for the gates that it drives directly and whose edges cross half of Vres first.
    """
    span = (time >= close - 5e-6) & (time <= open_ + 5e-6)
    start = first_after(edges(time, wave, "fly", True), close - 5e-6, close)
    if start is None:
        raise WaveformError("the flyback latch does not rise before the closing")
    margins = {}
    for name, first, second, (signal, rising) in PAIRS:
        command = first_after(edges(time, wave, signal, rising), start - COMMAND_LEAD, open_ + 5e-6)
        if command is None:
            raise WaveformError(f"{name}: no command edge on {signal}")
        first_on = float(np.max(np.abs(wave[first][span])))
        second_on = float(np.max(np.abs(wave[second][span])))
        try:
            margins[name] = slack.pair_margin(time, command, wave[first], wave[second], first_on, second_on)[0]
        except slack.SlackError as error:
            raise WaveformError(f"{name}: {error}") from None
    return margins


def sequencer_figures(time, wave):
    """Low-side window of a flyback ended near the current peak, then the delays of one ended by the timeout."""
    pairs = flybacks(time, wave)
    if len(pairs) != 2:
        raise WaveformError(f"{len(pairs)} flybacks, two expected")
    close, open_ = pairs[1]
    tmo = first_after(edges(time, wave, "tmo", True), close, open_)
    en = first_after(edges(time, wave, "en", True), close, open_)
    reset = first_after(edges(time, wave, "rst_on", True), close - 0.1e-6, open_)
    reset_end = first_after(edges(time, wave, "rst_on", False), close, open_) if reset is not None else None
    for name, instant in (("tmo", tmo), ("en", en), ("rst_on", reset), ("rst_on falling", reset_end)):
        if instant is None:
            raise WaveformError(f"no {name} edge inside the flyback")
    return {
        "timeout_us": [(tmo - close) * 1e6],
        "blanking_us": [(en - close) * 1e6],
        "reset_pulse_us": [(reset_end - reset) * 1e6],
        "lowside_window_us": lowside_windows(time, wave, pairs[:1]),
        "il_lowside_off_ua": lowside_currents(time, wave, pairs[:1]),
    }


# in the order of the ammeters in the quiescent deck's wrdata line
CONSUMERS = ["switch", "off", "on", "rec", "iref", "seq"]


def quiescent_figures(time, wave):
    """Current of each block's vdd pin over one flyback period, and its split into charge per flyback and current
    between flybacks, with the inductor's current outside the flyback.

    The period runs from 1 ms before the first closing to 1 ms before the second, so it holds one flyback. The
    flyback's own window runs from FLYBACK_LEAD before its closing to DAMPING_SETTLE after the damping switch is
    seen closed again; the current between flybacks is the mean outside it, and the charge per flyback is what the
    window takes above that current.
    """
    pairs = flybacks(time, wave)
    if len(pairs) < 2:
        raise WaveformError(f"{len(pairs)} flybacks, two needed")
    start, stop = pairs[0][0] - 1e-3, pairs[1][0] - 1e-3
    if start < time[0]:
        raise WaveformError("the first flyback comes less than 1 ms after the start")
    close, open_ = pairs[0]
    closed = first_after(edges(time, wave, "rst", True), open_)
    if closed is None:
        raise WaveformError(f"the damping switch never closes after the opening at {open_:.4e} s")
    window = (close - FLYBACK_LEAD, closed + DAMPING_SETTLE)
    span = window[1] - window[0]
    figures = {}
    for name in CONSUMERS:
        current = wave[f"i_{name}"]
        whole = integral(time, current, start, stop)
        inside = integral(time, current, *window)
        idle = (whole - inside) / (stop - start - span)
        figures[f"q_{name}_pa"] = [whole / (stop - start) * 1e12]
        figures[f"q_{name}_idle_pa"] = [idle * 1e12]
        figures[f"q_{name}_pc"] = [(inside - idle * span) * 1e12]
    figures["q_lx_pa"] = [outside_flybacks(time, wave, pairs[:1], start, stop) * 1e12]
    figures["q_total_pa"] = [sum(figures[f"q_{name}_pa"][0] for name in CONSUMERS) + figures["q_lx_pa"][0]]
    figures["q_total_pc"] = [sum(figures[f"q_{name}_pc"][0] for name in CONSUMERS)]
    figures["q_flyback_period_ms"] = [(pairs[1][0] - pairs[0][0]) * 1e3]
    return figures


FLYBACK = ["vs", "vres", "lx", "il", "sw_fb", "ok", "sw_in", "damp", "ls_on", "rst_on", "conn_b", "fly", "tmo", "off",
           "i_sw", "i_dmp", "i_low", "i_ser_s", "i_rst_s", "i_ser_r", "i_rst_r", "arm", "on"]

BENCHES = {
    "system": (system_figures, ["vs", "vres", "lx", "il", "sw_fb", "ivdd", "tmo", "off", "ls_on", "rst", "inp", "inn"]),
    "startup": (startup_figures, ["vs", "vres", "sw_fb", "ok"]),
    "startup_rise": (startup_rise_figures, ["vs", "vres", "lx", "il", "sw_fb", "ok", "ramp", "ivdd", "tmo"]),
    "lost_event": (lost_event_figures, ["vs", "vres", "sw_fb", "on", "arm", "recover", "seen"]),
    "flyback": (flyback_figures, FLYBACK),
    "sequencer": (sequencer_figures, ["vres", "lx", "il", "sw_fb", "tmo", "ls_on", "en", "rst_on"]),
    "quiescent": (quiescent_figures, ["vres", "sw_fb", "rst", "il"] + [f"i_{name}" for name in CONSUMERS]),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: waveforms.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    figures, names = BENCHES[argv[1]]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, wave = read(os.path.join(folder, f"{argv[1]}.txt"), names)
        result = figures(time, wave)
    except WaveformError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for reason in getattr(result, "void", []):
        print(f"{argv[1]}: void {reason}", file=sys.stderr)
    for name, values in result.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
