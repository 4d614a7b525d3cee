import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import waveforms  # noqa: E402

T4 = waveforms.QUARTER_PERIOD


def step(time, edges, high=3.0):
    """A logic level that is high between each pair of edges, with 10 ns ramps."""
    level = np.zeros_like(time)
    for rise, fall in edges:
        level += high * np.clip((time - rise) / 10e-9, 0, 1) * np.clip((fall - time) / 10e-9, 0, 1)
    return level


def flyback_waves(time, closes, peak_lag, open_lag):
    """A flyback at each closing time: il peaks peak_lag later, and lx falls through 0 V open_lag later."""
    il = np.zeros_like(time)
    lx = np.full_like(time, 3.0)
    for close in closes:
        il += 180e-6 * np.exp(-(((time - close - peak_lag) / 0.5e-6) ** 2))
        lx -= 6.0 * np.clip((time - close - open_lag) / 20e-9 + 0.5, 0, 1) * (time < close + open_lag + 0.5e-6)
    return il, lx


def test_crossings_find_each_edge_once():
    time = np.linspace(0, 1e-3, 10001)
    value = np.sin(2 * math.pi * 1e3 * time)
    rising = waveforms.crossings(time, value, 0.5, True)
    falling = waveforms.crossings(time, value, 0.5, False)
    assert rising == pytest.approx([1 / 12 * 1e-3], abs=1e-8)
    assert falling == pytest.approx([5 / 12 * 1e-3], abs=1e-8)


def test_switch_timing_sign_and_scale():
    time = np.linspace(0, 10e-6, 20001)
    for lag, expected in ((0.1 * T4, 10.0), (-0.05 * T4, -5.0)):
        close = 2e-6
        il, lx = flyback_waves(time, [close], 1.6e-6, 1.6e-6 + lag)
        wave = {"il": il, "lx": lx}
        figure = waveforms.switch_timing(time, wave, [(close, close + 1.6e-6 + lag)])
        assert figure == pytest.approx([expected], abs=0.3)


def test_closures_per_trip_in_either_order():
    single = [(0.0, 1.6e-6), (18e-3, 18.0016e-3)]
    again = [(0.0, 1.6e-6), (3e-6, 4e-6), (18e-3, 18.0016e-3)]
    assert waveforms.closures_per_trip(single) == 1
    assert waveforms.closures_per_trip(again) == 2
    assert waveforms.closures_per_trip(list(reversed(again))) == 2


def test_next_phase_zero():
    assert waveforms.next_phase_zero(0.5e-3) == pytest.approx(2e-3)
    assert waveforms.next_phase_zero(2.1e-3) == pytest.approx(4e-3)


def system_record(gain_pj, extra_charge=0.0):
    """Five flybacks 18 ms apart; Cres rises so that the corrected energy grows by gain_pj."""
    closes = [5.3e-3 + 18e-3 * k for k in range(5)]
    fine = [np.linspace(c - 1e-6, c + 5e-6, 6001) for c in closes]
    time = np.unique(np.concatenate([np.linspace(0, 100e-3, 100001), *fine]))
    sw_fb = step(time, [(c, c + 1.65e-6) for c in closes])
    first, fifth = waveforms.next_phase_zero(closes[0] + 1.65e-6), waveforms.next_phase_zero(closes[4] + 1.65e-6)
    v1 = 3.0
    v5 = math.sqrt(v1**2 + 2 * gain_pj * 1e-12 / waveforms.C_RES)
    vres = np.interp(time, [0, first, fifth, 100e-3], [v1, v1, v5, v5])
    vs = np.full_like(time, 3.5) + extra_charge / waveforms.C_S * (time >= fifth - 1e-4)
    il, lx = flyback_waves(time, closes, 1.6e-6, 1.6e-6 + 0.05 * T4)
    ivdd = np.full_like(time, 0.4e-9)
    return time, {"vs": vs, "vres": vres, "lx": lx, "il": il, "sw_fb": sw_fb, "ivdd": ivdd}


def test_system_known_gain_and_current():
    time, wave = system_record(300.0)
    figures = waveforms.system_figures(time, wave)
    assert figures["net_gain_pj"][0] == pytest.approx(300.0, rel=0.01)
    assert figures["quiescent_na"][0] == pytest.approx(0.4, rel=0.01)
    assert figures["closures_per_trip"] == [1]
    assert len(figures["switch_timing_pct"]) == 5
    assert figures["switch_timing_pct"][0] == pytest.approx(5.0, abs=0.5)


def test_system_credits_charge_left_on_cs():
    time, wave = system_record(-40.0, extra_charge=14e-12)
    figures = waveforms.system_figures(time, wave)
    expected = -40.0 + 0.5 * (3.0 + math.sqrt(9 - 80e-12 / waveforms.C_RES)) * 14
    assert figures["net_gain_pj"][0] == pytest.approx(expected, rel=0.01)


def test_system_needs_five_flybacks():
    time, wave = system_record(100.0)
    wave["sw_fb"] = np.where(time < 60e-3, wave["sw_fb"], 0.0)
    with pytest.raises(waveforms.WaveformError):
        waveforms.system_figures(time, wave)


def flyback_record(efficiency):
    time = np.linspace(0, 8e-6, 16001)
    close, open_ = 1e-6, 2.65e-6
    vs = np.interp(time, [0, close, open_, 8e-6], [4.8, 4.8, 3.0, 3.0])
    lost = 0.5 * waveforms.C_S * (4.8**2 - 3.0**2)
    v_end = math.sqrt(9 + 2 * efficiency * lost / waveforms.C_RES)
    vres = np.interp(time, [0, close, open_ + 0.6e-6, 8e-6], [3.0, 3.0, v_end, v_end])
    il, lx = flyback_waves(time, [close], 1.6e-6, 1.65e-6)
    sw_fb = step(time, [(close, open_)])
    return time, {"vs": vs, "vres": vres, "lx": lx, "il": il, "sw_fb": sw_fb}


@pytest.mark.parametrize("efficiency", [0.9, 0.45])
def test_flyback_known_efficiency(efficiency):
    time, wave = flyback_record(efficiency)
    figures = waveforms.flyback_figures(time, wave)
    assert figures["efficiency_pct"][0] == pytest.approx(100 * efficiency, abs=0.2)
    assert figures["trip_ratio"][0] == pytest.approx(1.6, abs=0.01)


def test_flyback_refuses_two_flybacks():
    time, wave = flyback_record(0.9)
    wave["sw_fb"] = step(time, [(1e-6, 2.65e-6), (4e-6, 5e-6)])
    with pytest.raises(waveforms.WaveformError):
        waveforms.flyback_figures(time, wave)


def startup_record(order):
    """A flyback at the wrong ratio and one at the trip, in the given order."""
    time = np.linspace(0, 25e-3, 250001)
    vres = np.full_like(time, 2.5)
    closes = {"false": 6e-3, "true": 17e-3} if order == "false first" else {"true": 6e-3, "false": 17e-3}
    vs = np.full_like(time, 3.0)
    vs[np.abs(time - closes["true"]) < 5e-6] = 4.0
    sw_fb = step(time, [(c, c + 1.6e-6) for c in closes.values()], 2.5)
    ok = step(time, [(2.2e-3, 1.0)], 2.5)
    return time, {"vs": vs, "vres": vres, "sw_fb": sw_fb, "ok": ok}, closes


@pytest.mark.parametrize("order", ["false first", "true first"])
def test_startup_counts_only_a_flyback_at_the_trip(order):
    time, wave, closes = startup_record(order)
    figures = waveforms.startup_figures(time, wave)
    assert figures["first_flyback_ms"][0] == pytest.approx(closes["true"] * 1e3, abs=1e-3)
    assert figures["false_flybacks"] == [1 if order == "false first" else 0]
    assert figures["iref_start_ms"][0] == pytest.approx(2.2, abs=0.01)
    assert figures["vs_max_v"][0] == pytest.approx(4.0)


def test_read_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(waveforms.WaveformError):
        waveforms.read(str(tmp_path / "absent.txt"), ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 x\n")
    with pytest.raises(waveforms.WaveformError):
        waveforms.read(str(garbled), ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(waveforms.WaveformError):
        waveforms.read(str(short), ["a", "b", "c"])
    nan = tmp_path / "nan.txt"
    nan.write_text("0 1\n1e-9 nan\n")
    with pytest.raises(waveforms.WaveformError):
        waveforms.read(str(nan), ["a"])


def test_main_fails_without_a_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waveforms.main(["waveforms.py", "system"]) == 1
    assert waveforms.main(["waveforms.py", "nothing"]) == 2
