"""Figures of the startup, system and flyback benches, read from the waveforms that each deck writes."""

import math
import os
import sys

import numpy as np

C_RES = 10e-9
C_S = 110e-12
L_FLY = 10e-3
QUARTER_PERIOD = math.pi / 2 * math.sqrt(L_FLY * C_S)
VIBRATION_PERIOD = 2e-3
TRIP_RATIO = (1.536, 1.664)
DIODE_ON = -0.3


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
    """Closing and opening times of each flyback, from the switch state fed back in the vdd domain."""
    state = wave["sw_fb"] - wave["vres"] / 2
    closes = crossings(time, state, 0.0, True)
    opens = crossings(time, state, 0.0, False)
    pairs = []
    for close in closes:
        later = opens[opens > close]
        if len(later):
            pairs.append((float(close), float(later[0])))
    return pairs


def switch_timing(time, wave, pairs):
    """Switch opening (lx falling through 0 V) against the inductor-current peak, in percent of T/4."""
    figures = []
    for close, open_ in pairs:
        window = (time >= close) & (time <= open_ + 1e-6)
        peak = time[window][np.argmax(wave["il"][window])]
        falls = crossings(time, wave["lx"], 0.0, False)
        falls = falls[falls >= open_ - 0.2e-6]
        if not len(falls):
            raise WaveformError(f"lx never falls through 0 V after the opening at {open_:.4e} s")
        figures.append(100 * (falls[0] - peak) / QUARTER_PERIOD)
    return figures


def closures_per_trip(pairs, span=20e-6):
    """Most switch closures within span of a first closure; one means no re-closing."""
    worst = 0
    for close, _ in pairs:
        worst = max(worst, sum(1 for other, _ in pairs if close <= other < close + span))
    return worst


def cres_energy(time, wave, instant):
    """Energy of Cres at instant, corrected for the charge held on Cs valued at Vres."""
    vres = at(time, wave["vres"], instant)
    return 0.5 * C_RES * vres**2, C_S * at(time, wave["vs"], instant), vres


def system_figures(time, wave):
    pairs = flybacks(time, wave)
    if len(pairs) < 5:
        raise WaveformError(f"{len(pairs)} flybacks, five needed")
    first, fifth = next_phase_zero(pairs[0][1]), next_phase_zero(pairs[4][1])
    if fifth > time[-1]:
        raise WaveformError("the run ends before the phase zero after the fifth flyback")
    energy1, charge1, vres1 = cres_energy(time, wave, first)
    energy5, charge5, vres5 = cres_energy(time, wave, fifth)
    gain = energy5 - energy1 + 0.5 * (vres1 + vres5) * (charge5 - charge1)
    quiescent = integral(time, wave["ivdd"], first, fifth) / (fifth - first)
    return {
        "net_gain_pj": [gain * 1e12],
        "switch_timing_pct": switch_timing(time, wave, pairs[:5]),
        "quiescent_na": [quiescent * 1e9],
        "closures_per_trip": [closures_per_trip(pairs[:5])],
        "flyback_period_ms": [(pairs[4][0] - pairs[0][0]) / 4 * 1e3],
    }


def startup_figures(time, wave):
    pairs = flybacks(time, wave)
    valid = [close for close, _ in pairs
             if TRIP_RATIO[0] <= at(time, wave["vs"], close) / at(time, wave["vres"], close) <= TRIP_RATIO[1]]
    if not valid:
        raise WaveformError("no flyback with Vs/Vres at the trip ratio")
    ok = crossings(time, wave["ok"] - wave["vres"] / 2, 0.0, True)
    if not len(ok):
        raise WaveformError("ok never rises")
    before = time <= valid[0]
    return {
        "first_flyback_ms": [valid[0] * 1e3],
        "false_flybacks": [sum(1 for close, _ in pairs if close < valid[0])],
        "vs_max_v": [float(np.max(wave["vs"]))],
        "vs_min_v": [float(np.min(wave["vs"][before]))],
        "iref_start_ms": [float(ok[0]) * 1e3],
    }


def flyback_figures(time, wave):
    pairs = flybacks(time, wave)
    if len(pairs) != 1:
        raise WaveformError(f"{len(pairs)} flybacks, exactly one expected")
    close, open_ = pairs[0]
    start, stop = close - 0.5e-6, open_ + 3e-6
    if stop > time[-1]:
        raise WaveformError("the run ends before the flyback settles")
    lost = 0.5 * C_S * (at(time, wave["vs"], start) ** 2 - at(time, wave["vs"], stop) ** 2)
    gained = 0.5 * C_RES * (at(time, wave["vres"], stop) ** 2 - at(time, wave["vres"], start) ** 2)
    if lost <= 0:
        raise WaveformError("Cs lost no energy")
    through_switch = integral(time, wave["il"], close, open_)
    left_vs = C_S * (at(time, wave["vs"], start) - at(time, wave["vs"], stop))
    after = (time > open_) & (time < stop)
    return {
        "efficiency_pct": [100 * gained / lost],
        "trip_ratio": [at(time, wave["vs"], close) / at(time, wave["vres"], close)],
        "vs_other_pc": [(left_vs - through_switch) * 1e12],
        "lx_over_vs_v": [float(np.max(wave["lx"][after] - wave["vs"][after]))],
        "lx_min_v": [float(np.min(wave["lx"][after]))],
        "diode_pc": [integral(time, wave["il"] * (wave["lx"] < DIODE_ON), open_, stop) * 1e12],
        "switch_timing_pct": switch_timing(time, wave, pairs),
    }


BENCHES = {
    "system": (system_figures, ["vs", "vres", "lx", "il", "sw_fb", "ivdd"]),
    "startup": (startup_figures, ["vs", "vres", "sw_fb", "ok"]),
    "flyback": (flyback_figures, ["vs", "vres", "lx", "il", "sw_fb"]),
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
    for name, values in result.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
