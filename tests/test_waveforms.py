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
    for close in closes:
        vs[(time > close - 5e-6) & (time <= close)] = 4.8
    il, lx = flyback_waves(time, closes, 1.6e-6, 1.6e-6 + 0.05 * T4)
    ivdd = np.full_like(time, 0.4e-9)
    wave = {"vs": vs, "vres": vres, "lx": lx, "il": il, "sw_fb": sw_fb, "ivdd": ivdd}
    wave["tmo"] = np.zeros_like(time)
    wave["off"] = step(time, [(c + 1.6e-6, c + 1.7e-6) for c in closes])
    wave["ls_on"] = step(time, [(c + 1.7e-6, c + 2.1e-6) for c in closes])
    wave["rst"] = 3.0 - step(time, [(c - 0.1e-6, c + 3.0e-6) for c in closes])
    wave["inp"] = np.full_like(time, 2.0) + 0.004 * (time > 50e-3)
    wave["inn"] = np.full_like(time, 2.0)
    return time, wave


def test_system_known_gain_and_current():
    time, wave = system_record(300.0)
    figures = waveforms.system_figures(time, wave)
    assert figures["net_gain_pj"][0] == pytest.approx(300.0, rel=0.01)
    assert figures["quiescent_na"][0] == pytest.approx(0.4, rel=0.01)
    assert figures["closures_per_trip"] == [1]
    assert len(figures["switch_timing_pct"]) == 5
    assert figures["switch_timing_pct"][0] == pytest.approx(5.0, abs=0.5)


def test_system_reads_a_known_resistor_on_lx():
    time, wave = system_record(300.0)
    resistance = 10e9
    outside = np.ones_like(time, dtype=bool)
    for close in [5.3e-3 + 18e-3 * k for k in range(5)]:
        outside &= ~((time > close - 1e-6) & (time < close + 30e-6))
    wave["il"] = np.where(outside, -wave["vres"] / resistance, wave["il"])
    figures = waveforms.system_figures(time, wave)
    assert figures["quiescent_lx_na"][0] == pytest.approx(0.3, rel=0.1)
    assert figures["quiescent_na"][0] == pytest.approx(0.7, rel=0.1)


def test_system_timing_figures():
    time, wave = system_record(300.0)
    figures = waveforms.system_figures(time, wave)
    assert figures["timeouts"] == [0]
    assert figures["closings_ms"] == pytest.approx([5.3 + 18 * k for k in range(5)], abs=1e-3)
    assert figures["mid_difference_mv"] == pytest.approx([0, 0, 0, 4, 4], abs=0.01)
    assert figures["vs_max_v"] == [4.8]


def test_system_credits_charge_left_on_cs():
    time, wave = system_record(-40.0, extra_charge=14e-12)
    figures = waveforms.system_figures(time, wave)
    expected = -40.0 + 0.5 * (3.0 + math.sqrt(9 - 80e-12 / waveforms.C_RES)) * 14
    assert figures["net_gain_pj"][0] == pytest.approx(expected, rel=0.01)


def test_system_counts_a_flyback_below_the_trip_apart():
    time, wave = system_record(300.0)
    wave["sw_fb"] = wave["sw_fb"] + step(time, [(1e-3, 1.0016e-3)])
    wave["vs"] = np.where(time < 2e-3, 2.9, wave["vs"])
    figures = waveforms.system_figures(time, wave)
    assert figures["false_flybacks"] == [1]
    assert figures["closings_ms"] == pytest.approx([5.3 + 18 * k for k in range(5)], abs=1e-3)


def test_system_needs_five_flybacks():
    time, wave = system_record(100.0)
    wave["sw_fb"] = np.where(time < 60e-3, wave["sw_fb"], 0.0)
    with pytest.raises(waveforms.WaveformError):
        waveforms.system_figures(time, wave)


def ramp(time, start, stop, rising, high=1.0):
    share = np.clip((time - start) / (stop - start), 0, 1)
    return high * (share if rising else 1 - share)


def flyback_record(efficiency, late_damping=False, end=8e-6):
    """One flyback with its sequencer commands and device currents on 20 ns ramps."""
    time = np.unique(np.concatenate([np.linspace(0, end, int(end / 0.5e-9) + 1), np.linspace(0.9e-6, 3.4e-6, 25001)]))
    close, open_ = 1e-6, 2.65e-6
    vs = np.interp(time, [0, close, open_, end], [4.8, 4.8, 3.0, 3.0])
    lost = 0.5 * waveforms.C_S * (4.8**2 - 3.0**2)
    v_end = math.sqrt(9 + 2 * efficiency * lost / waveforms.C_RES)
    vres = np.interp(time, [0, close, open_ + 0.6e-6, end], [3.0, 3.0, v_end, v_end])
    il, lx = flyback_waves(time, [close], 1.6e-6, 1.65e-6)
    n = 1e-9
    window_end = open_ + 430 * n
    damping_on = window_end + (20 if late_damping else 200) * n
    wave = {
        "vs": vs, "vres": vres, "lx": lx, "il": il,
        "sw_fb": step(time, [(close, open_)]),
        "ok": np.full_like(time, 3.0),
        "fly": step(time, [(close - 100 * n, open_ - 30 * n)]),
        "sw_in": step(time, [(close - 40 * n, open_ - 20 * n)]),
        "damp": step(time, [(0, close - 80 * n), (window_end + 10 * n, end + n)]),
        "ls_on": step(time, [(open_ + 30 * n, window_end)]),
        "rst_on": step(time, [(close + 10 * n, close + 200 * n)]),
        "conn_b": step(time, [(close - 90 * n, open_ + 10 * n)]),
        "tmo": np.zeros_like(time),
        "off": step(time, [(open_ - 40 * n, open_ + 10 * n)]),
        "arm": step(time, [(0, close - 60 * n), (damping_on + 300 * n, end + n)]),
        "on": step(time, [(close - 150 * n, damping_on + 100 * n)]),
    }
    on = 150e-6
    # sw_in falls through half at open_ - 25 ns: switch off 24.8 ns and low side on 55.2 ns later, so the margin
    # is 0.95 * 55.2 - 1.05 * 24.8 = 26.4 ns
    wave["i_sw"] = on * ramp(time, close - 30 * n, close - 10 * n, True) * ramp(time, open_ - 20 * n, open_, False)
    wave["i_low"] = on * ramp(time, open_ + 30 * n, open_ + 50 * n, True) * ramp(time, window_end, window_end + 20 * n, False)
    wave["i_dmp"] = 50e-6 * (ramp(time, close - 90 * n, close - 70 * n, False)
                             + ramp(time, damping_on, damping_on + 20 * n, True))
    wave["i_ser_s"] = 1e-6 * (ramp(time, close - 40 * n, close - 20 * n, False) + ramp(time, open_, open_ + 20 * n, True))
    wave["i_rst_s"] = 1e-6 * ramp(time, close + 20 * n, close + 40 * n, True) * ramp(time, close + 200 * n, close + 220 * n, False)
    wave["i_ser_r"] = 1e-6 * (ramp(time, close - 90 * n, close - 70 * n, False) + ramp(time, open_ + 10 * n, open_ + 30 * n, True))
    wave["i_rst_r"] = 1e-6 * ramp(time, close + 20 * n, close + 40 * n, True) * ramp(time, close + 200 * n, close + 220 * n, False)
    return time, wave


@pytest.mark.parametrize("efficiency", [0.9, 0.45])
def test_flyback_known_efficiency(efficiency):
    time, wave = flyback_record(efficiency)
    figures = waveforms.flyback_figures(time, wave)
    assert figures["efficiency_pct"][0] == pytest.approx(100 * efficiency, abs=0.2)
    assert figures["trip_ratio"][0] == pytest.approx(1.6, abs=0.01)
    assert figures["timeouts"] == [0]


def test_flyback_known_slack():
    time, wave = flyback_record(0.9)
    figures = waveforms.flyback_figures(time, wave)
    assert figures["slack_switch_lowside_ns"][0] == pytest.approx(26.4, abs=0.3)
    assert figures["sequencer_slack_ns"][0] == pytest.approx(26.4, abs=0.3)
    # ls_on falls through half 5 ns before the window ends: low side off 24.8 ns and damping on 25.2 ns later,
    # so the margin is 0.95 * 25.2 - 1.05 * 24.8 = -2.1 ns
    time, wave = flyback_record(0.9, late_damping=True)
    figures = waveforms.flyback_figures(time, wave)
    assert figures["slack_lowside_damping_ns"][0] == pytest.approx(-2.1, abs=0.3)
    assert figures["sequencer_slack_ns"][0] == pytest.approx(-2.1, abs=0.3)


def test_flyback_lowside_window_and_current():
    time, wave = flyback_record(0.9)
    open_ = 2.65e-6
    wave["il"] = np.interp(time, [0, open_, open_ + 0.63e-6, 8e-6], [150e-6, 150e-6, 0.0, 0.0])
    figures = waveforms.flyback_figures(time, wave)
    assert figures["lowside_window_us"][0] == pytest.approx(0.39, abs=0.002)
    assert figures["il_lowside_off_ua"][0] == pytest.approx(150 * (1 - 0.425 / 0.63), abs=0.5)


def test_flyback_rearms_only_with_on_low():
    time, wave = flyback_record(0.9)
    assert waveforms.flyback_figures(time, wave)["rearmed"] == [1]
    wave["on"] = step(time, [(0.85e-6, 8e-6 + 1e-9)])
    assert waveforms.flyback_figures(time, wave)["rearmed"] == [0]
    time, wave = flyback_record(0.9)
    wave["arm"] = step(time, [(0, 0.94e-6)])
    assert waveforms.flyback_figures(time, wave)["rearmed"] == [0]


def test_flyback_counts_a_timeout():
    time, wave = flyback_record(0.9)
    wave["off"] = np.zeros_like(time)
    wave["tmo"] = step(time, [(2.6e-6, 2.7e-6)])
    assert waveforms.flyback_figures(time, wave)["timeouts"] == [1]
    wave["tmo"] = np.zeros_like(time)
    assert waveforms.flyback_figures(time, wave)["timeouts"] == [0]


def test_flyback_leaves_out_the_window_figures_without_a_window():
    time, wave = flyback_record(0.9)
    wave["ls_on"] = np.zeros_like(time)
    figures = waveforms.flyback_figures(time, wave)
    assert "lowside_window_us" not in figures and "il_lowside_off_ua" not in figures
    assert any(reason.startswith("low side") for reason in figures.void)
    assert figures["timeouts"] == [0]


def test_flyback_reads_a_timeout_with_no_lowside_turn_on():
    time, wave = flyback_record(0.9)
    wave["off"] = np.zeros_like(time)
    wave["tmo"] = step(time, [(2.6e-6, 2.7e-6)])
    wave["i_low"] = np.zeros_like(time)
    figures = waveforms.flyback_figures(time, wave)
    assert figures["timeouts"] == [1]
    assert figures["flyback_us"][0] == pytest.approx(1.64, abs=0.002)
    assert "sequencer_slack_ns" not in figures
    assert any(reason.startswith("slack") for reason in figures.void)


def test_main_prints_the_figures_read_and_the_void_groups(tmp_path, monkeypatch, capsys):
    time, wave = flyback_record(0.9)
    wave["i_low"] = np.zeros_like(time)
    columns = []
    for name in waveforms.FLYBACK:
        columns += [time, wave[name]]
    np.savetxt(tmp_path / "flyback.txt", np.column_stack(columns))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waveforms.main(["waveforms.py", "flyback"]) == 0
    out, err = capsys.readouterr()
    assert "timeouts = 0" in out
    assert "sequencer_slack_ns" not in out
    assert "void slack" in err


def test_flyback_refuses_two_flybacks():
    time, wave = flyback_record(0.9)
    wave["sw_fb"] = step(time, [(1e-6, 2.65e-6), (4e-6, 5e-6)])
    with pytest.raises(waveforms.WaveformError):
        waveforms.flyback_figures(time, wave)


def test_flyback_judges_the_first_of_two_distant_flybacks():
    time, wave = flyback_record(0.9, end=40e-6)
    wave["sw_fb"] = step(time, [(1e-6, 2.65e-6), (30e-6, 31e-6)])
    figures = waveforms.flyback_figures(time, wave)
    assert figures["efficiency_pct"][0] == pytest.approx(90, abs=0.2)
    assert figures["flyback_us"][0] == pytest.approx(1.64, abs=0.01)


def test_lx_over_vs_per_opening_in_either_order():
    time = np.linspace(0, 100e-6, 100001)
    vs = np.full_like(time, 3.0)
    pairs = [(5e-6, 10e-6), (55e-6, 60e-6)]
    for heights in ((0.2, 0.5), (0.5, 0.2)):
        lx = np.full_like(time, 3.0)
        for (_, open_), height in zip(pairs, heights):
            lx += height * np.exp(-(((time - open_ - 2e-6) / 0.3e-6) ** 2))
        assert waveforms.lx_over_vs(time, {"lx": lx, "vs": vs}, pairs) == pytest.approx(list(heights), abs=0.01)


def sequencer_record(timeout):
    """A flyback ended near the current peak at 1 us, then one ended by the timeout at 20 us."""
    time = np.linspace(0, 30e-6, 300001)
    close, open_ = 20e-6, 20e-6 + timeout + 30e-9
    second, second_open = 1e-6, 2.65e-6
    wave = {
        "vres": np.full_like(time, 3.0),
        "lx": np.full_like(time, 3.0),
        "il": np.interp(time, [0, second_open, second_open + 0.6e-6, 30e-6], [100e-6, 100e-6, 0.0, 0.0]),
        "sw_fb": step(time, [(close, open_), (second, second_open)]),
        "tmo": step(time, [(close + timeout, open_ + 20e-9)]),
        "ls_on": step(time, [(open_ + 40e-9, open_ + 640e-9), (second_open + 40e-9, second_open + 440e-9)]),
        "en": step(time, [(close + 0.3e-6, open_ + 10e-9), (second + 0.3e-6, second_open + 10e-9)]),
        "rst_on": step(time, [(close + 10e-9, close + 210e-9), (second + 10e-9, second + 210e-9)]),
    }
    return time, wave


@pytest.mark.parametrize("timeout", [2.5e-6, 1.2e-6])
def test_sequencer_known_times(timeout):
    time, wave = sequencer_record(timeout)
    figures = waveforms.sequencer_figures(time, wave)
    assert figures["timeout_us"][0] == pytest.approx(timeout * 1e6, abs=0.01)
    assert figures["blanking_us"][0] == pytest.approx(0.3, abs=0.01)
    assert figures["reset_pulse_us"][0] == pytest.approx(0.19, abs=0.002)
    assert figures["lowside_window_us"] == pytest.approx([0.39], abs=0.002)
    assert figures["il_lowside_off_ua"] == pytest.approx([100 * (1 - 0.435 / 0.6)], abs=0.5)


def test_sequencer_fails_without_a_timeout_or_a_second_flyback():
    time, wave = sequencer_record(2.5e-6)
    wave["tmo"] = np.zeros_like(time)
    with pytest.raises(waveforms.WaveformError):
        waveforms.sequencer_figures(time, wave)
    time, wave = sequencer_record(2.5e-6)
    wave["sw_fb"] = step(time, [(20e-6, 22.53e-6)])
    with pytest.raises(waveforms.WaveformError):
        waveforms.sequencer_figures(time, wave)


def test_flybacks_leave_out_the_power_up():
    time = np.linspace(0, 10e-6, 100001)
    wave = {"vres": np.full_like(time, 3.0), "sw_fb": step(time, [(-1e-9, 5e-9), (2e-6, 3.6e-6)])}
    pairs = waveforms.flybacks(time, wave)
    assert len(pairs) == 1
    assert pairs[0] == pytest.approx((2.005e-6, 3.595e-6), abs=1e-9)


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


def recovery_record(peak, closes, stop=25e-3):
    """Vs rising from 2.5 V to peak at 17 ms, then held, with a flyback at each closing that drops Vs to 2.5 V."""
    time = np.linspace(0, stop, 250001)
    vres = np.full_like(time, 2.5)
    vs = np.interp(time, [0, 17e-3, stop], [2.5, peak, peak])
    for close in closes:
        vs[time > close + 2e-6] = 2.5
    sw_fb = step(time, [(c, c + 1.6e-6) for c in closes], 2.5)
    ok = step(time, [(2.2e-3, 1.0)], 2.5)
    return time, {"vs": vs, "vres": vres, "sw_fb": sw_fb, "ok": ok}


def test_startup_recovery_at_the_trip():
    time, wave = recovery_record(4.0, [17.1e-3])
    figures = waveforms.startup_figures(time, wave)
    assert figures["vs_ratio_max"][0] == pytest.approx(1.6, abs=1e-3)
    assert figures["recovery_delay_ms"] == [0.0]
    assert figures["first_flyback_ms"][0] == pytest.approx(17.1, abs=0.01)


def test_startup_recovery_forced_flyback():
    # vs passes 1.664 * 2.5 = 4.16 V at 17 * 1.66 / 1.8 = 15.68 ms and the forced flyback closes at 17.1 ms
    time, wave = recovery_record(4.3, [17.1e-3])
    figures = waveforms.startup_figures(time, wave)
    assert figures["vs_ratio_max"][0] == pytest.approx(1.72, abs=1e-3)
    assert figures["recovery_delay_ms"][0] == pytest.approx(17.1 - 17 * 1.66 / 1.8, abs=0.01)
    assert "first_flyback_ms" not in figures
    assert any(reason.startswith("trip") for reason in figures.void)


@pytest.mark.parametrize("peaks", [(4.0, 4.3), (4.3, 4.0)])
def test_startup_recovery_reads_up_to_the_first_flyback(peaks):
    time, wave = recovery_record(peaks[0], [17.1e-3])
    later = time > 20e-3
    wave["vs"][later] = np.interp(time[later], [20e-3, 24e-3, 25e-3], [2.5, peaks[1], peaks[1]])
    figures = waveforms.startup_figures(time, wave)
    assert figures["vs_ratio_max"][0] == pytest.approx(peaks[0] / 2.5, abs=1e-3)


def test_startup_recovery_without_a_flyback():
    time, wave = recovery_record(4.3, [])
    figures = waveforms.startup_figures(time, wave)
    assert figures["vs_ratio_max"][0] == pytest.approx(1.72, abs=1e-3)
    assert "recovery_delay_ms" not in figures
    assert any(reason.startswith("recovery delay") for reason in figures.void)


def lost_event_record(lost, recover, closes):
    """Vs at the trip from 16 ms, on rising unanswered at lost, the recovery's clear at recover, and flybacks."""
    time, wave = recovery_record(4.0, closes)
    wave["on"] = step(time, [(lost, recover + 0.2e-6)] + [(c - 1e-6, c + 1e-6) for c in closes], 2.5)
    wave["arm"] = step(time, [(recover + 0.5e-6, c + 1e-6) for c in closes], 2.5)
    wave["recover"] = step(time, [(recover, recover + 0.3e-6)], 2.5)
    wave["seen"] = step(time, [(recover, 1.0)], 2.5)
    return time, wave


def test_lost_event_known_delays():
    time, wave = lost_event_record(16.5e-3, 16.5e-3 + 3e-6, [16.5e-3 + 5e-6])
    figures = waveforms.lost_event_figures(time, wave)
    assert figures["lost_event_ms"][0] == pytest.approx(16.5, abs=1e-4)
    assert figures["recovery_clear_us"][0] == pytest.approx(3.0, abs=0.1)
    assert figures["next_flyback_us"][0] == pytest.approx(5.0, abs=0.1)
    assert figures["flybacks_before"] == [0]


def test_lost_event_leaves_out_the_power_up():
    time, wave = lost_event_record(16.5e-3, 16.5e-3 + 3e-6, [16.5e-3 + 5e-6])
    wave["on"] += step(time, [(0.4e-3, 0.41e-3)], 2.5)
    figures = waveforms.lost_event_figures(time, wave)
    assert figures["lost_event_ms"][0] == pytest.approx(16.5, abs=1e-4)


@pytest.mark.parametrize("missing", ["recover", "flyback"])
def test_lost_event_fails_without_the_recovery_or_the_next_flyback(missing):
    recover, closes = 16.5e-3 + 3e-6, [16.5e-3 + 5e-6]
    time, wave = lost_event_record(16.5e-3, recover, closes if missing == "recover" else [])
    if missing == "recover":
        wave["recover"] = np.zeros_like(time)
    with pytest.raises(waveforms.WaveformError):
        waveforms.lost_event_figures(time, wave)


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


def test_quiescent_breakdown_known_currents():
    time = np.unique(np.concatenate([np.linspace(0, 40e-3, 40001), np.linspace(19.9e-3, 20.2e-3, 30001),
                                     np.linspace(34.9e-3, 35.2e-3, 30001)]))
    closes = [20e-3, 35e-3]
    wave = {"vres": np.full_like(time, 3.0), "sw_fb": step(time, [(c, c + 1.6e-6) for c in closes])}
    wave["rst"] = 3.0 - step(time, [(c - 0.1e-6, c + 3e-6) for c in closes])
    wave["il"] = np.full_like(time, -3.0 / 20e9)
    currents = {"iref": 10, "on": 20, "rec": 30, "off": 40, "seq": 50, "switch": 60}
    charges = {"off": 1.5, "seq": 4.0}
    for name, current in currents.items():
        wave[f"i_{name}"] = np.full_like(time, current * 1e-12)
    for name, charge in charges.items():
        # a 1 us pulse of the given charge, 1 us after the first closing
        wave[f"i_{name}"] += charge * 1e-6 * ((time > 20.001e-3) & (time < 20.002e-3))
    figures = waveforms.quiescent_figures(time, wave)
    period = 15e-3
    assert figures["q_iref_pa"][0] == pytest.approx(10, rel=1e-3)
    assert figures["q_iref_pc"][0] == pytest.approx(0, abs=1e-3)
    assert figures["q_off_pa"][0] == pytest.approx(40 + 1.5e-12 / period * 1e12, rel=1e-2)
    assert figures["q_off_idle_pa"][0] == pytest.approx(40, rel=1e-3)
    assert figures["q_off_pc"][0] == pytest.approx(1.5, rel=2e-2)
    assert figures["q_seq_pc"][0] == pytest.approx(4.0, rel=2e-2)
    assert figures["q_switch_idle_pa"][0] == pytest.approx(60, rel=1e-3)
    assert figures["q_lx_pa"][0] == pytest.approx(150, rel=0.01)
    assert figures["q_total_pa"][0] == pytest.approx(210 + 5.5e-12 / period * 1e12 + 150, rel=0.01)
    assert figures["q_total_pc"][0] == pytest.approx(5.5, rel=2e-2)
    assert figures["q_flyback_period_ms"][0] == pytest.approx(15, rel=1e-3)
    wave["sw_fb"] = step(time, [(20e-3, 20.0016e-3)])
    with pytest.raises(waveforms.WaveformError):
        waveforms.quiescent_figures(time, wave)


def test_quiescent_fails_without_the_damping_closing():
    time = np.linspace(0, 40e-3, 400001)
    closes = [20e-3, 35e-3]
    wave = {"vres": np.full_like(time, 3.0), "sw_fb": step(time, [(c, c + 1.6e-6) for c in closes])}
    wave["rst"] = 3.0 - step(time, [(19.9e-3, 41e-3)])
    wave["il"] = np.zeros_like(time)
    for name in waveforms.CONSUMERS:
        wave[f"i_{name}"] = np.full_like(time, 1e-12)
    with pytest.raises(waveforms.WaveformError):
        waveforms.quiescent_figures(time, wave)


def test_quiescent_columns_follow_the_deck():
    root = os.path.join(os.path.dirname(__file__), "..")
    deck = open(os.path.join(root, "benches", "quiescent.sp")).read()
    written = deck[deck.index("wrdata"):deck.index(".endc")]
    meters = [word[len("i(vm_"):-1] for word in written.split() if word.startswith("i(vm_")]
    assert meters == waveforms.CONSUMERS
    assert waveforms.BENCHES["quiescent"][1][4:] == [f"i_{name}" for name in meters]


def instances(path, rename):
    lines = {}
    for line in open(path):
        words = line.split()
        if words and words[0].startswith("x"):
            lines[words[0]] = [rename.get(word, word) for word in words[1:]]
    return lines


def test_metered_top_matches_the_macro():
    root = os.path.join(os.path.dirname(__file__), "..")
    macro = instances(os.path.join(root, "circuits", "harvester.spice"), {"vss": "0"})
    metered = instances(os.path.join(root, "benches", "quiescent.sp"), {})
    metered.pop("xl")
    metered.pop("xt")
    metered.pop("xhold")
    metered.pop("xend")
    for name, ports in metered.items():
        metered[name] = ["vdd" if port.startswith("vdd_") else port for port in ports]
    assert metered == macro


def reset_record(fall):
    time = np.array([0.0, 1e-6, 2e-6, 2.004e-6, 3e-6, 4e-6])
    wave = {
        "vres": np.full(6, 2.5),
        "rst": np.where(time < fall, 2.5, 0.0),
        "inp": np.array([1.6, 1.6, 1.602, 1.7, 1.7, 1.7]),
        "inn": np.full(6, 1.6),
    }
    return time, wave


def test_reset_fall_inside_the_closing_step_is_accepted():
    time, wave = reset_record(2.002e-6)
    assert waveforms.mid_differences(time, wave, [(2.001e-6, 3.5e-6)]) == pytest.approx([2.0], abs=0.01)


def test_reset_fall_after_the_closing_step_is_refused():
    time, wave = reset_record(2.5e-6)
    with pytest.raises(waveforms.WaveformError):
        waveforms.mid_differences(time, wave, [(2.001e-6, 3.5e-6)])


def startup_rise_record(lag, efficiency=0.9):
    """Vres and Vs raised from 0 V to 2.5 V over 20 ms, a draw of 1 uA peaking at 15 ms, ok at 19 ms with a draw of
    5 uA just after it, and one flyback from Vs = 4.0 V to 2.5 V at 35 ms that passes efficiency of its energy to
    Cres."""
    time = np.concatenate((np.linspace(0, 34.99e-3, 3500), np.linspace(35e-3, 35.01e-3, 100001)[:-1],
                           np.linspace(35.01e-3, 36e-3, 100)))
    ramp = 2.5 * np.clip(time / 20e-3, 0, 1)
    close = 35e-3 + 1e-6
    open_ = close + 1.6e-6 + lag
    vs = ramp.copy()
    vs[(time > 22e-3) & (time < close + 0.1e-6)] = 4.0
    vs = np.where((time >= close + 0.1e-6) & (time < open_), np.interp(time, [close + 0.1e-6, open_], [4.0, 2.5]), vs)
    lost = 0.5 * waveforms.C_S * (4.0**2 - 2.5**2)
    v_end = math.sqrt(2.5**2 + 2 * efficiency * lost / waveforms.C_RES)
    vres = np.where(time < close, ramp, np.interp(time, [close, open_, 1.0], [2.5, v_end, v_end]))
    il, lx = flyback_waves(time, [close], 1.6e-6, 1.6e-6 + lag)
    wave = {"vs": vs, "vres": vres, "lx": lx, "il": il, "sw_fb": step(time, [(close, open_)], 2.5),
            "ok": step(time, [(19e-3, 1.0)], 2.5), "ramp": ramp,
            "ivdd": 1e-6 * np.exp(-(((time - 15e-3) / 1e-3) ** 2)) + 5e-6 * (np.abs(time - 19.2e-3) < 0.05e-3),
            "tmo": np.zeros_like(time)}
    return time, wave


def test_startup_rise_times_the_first_flyback_from_the_end_of_the_rise():
    time, wave = startup_rise_record(0.05 * T4)
    figures = waveforms.startup_rise_figures(time, wave)
    assert figures["first_flyback_ms"][0] == pytest.approx(15.001, abs=1e-3)
    assert figures["trip_ratio"][0] == pytest.approx(1.6, abs=1e-3)
    assert figures["switch_timing_pct"][0] == pytest.approx(5.0, abs=0.3)
    assert figures["iref_start_ms"][0] == pytest.approx(19.0, abs=0.01)
    assert figures["rise_draw_ua"][0] == pytest.approx(1.0, abs=1e-3)
    assert figures["efficiency_pct"][0] == pytest.approx(90.0, abs=0.2)
    assert figures["timeouts"] == [0]
    assert figures.void == []


def test_startup_rise_counts_a_first_flyback_that_the_timeout_ended():
    time, wave = startup_rise_record(-0.1 * T4, efficiency=0.85)
    wave["tmo"] = step(time, [(35e-3 + 1e-6 + 1.4e-6, 35e-3 + 1e-6 + 1.5e-6)], 2.5)
    figures = waveforms.startup_rise_figures(time, wave)
    assert figures["timeouts"] == [1]
    assert figures["efficiency_pct"][0] == pytest.approx(85.0, abs=0.2)


def cut_flyback(cut):
    """A resonant current from the closing at 1 us, with the switch opening cut after the closing: lx falls
    through 0 V then and the current falls from there."""
    time = np.linspace(0, 6e-6, 60001)
    omega = 1 / math.sqrt(waveforms.L_FLY * waveforms.C_S)
    close, fall = 1e-6, 1e-6 + cut
    rising = 180e-6 * np.sin(omega * np.clip(time - close, 0, None))
    il = np.where(time < fall, rising, np.interp(fall, time, rising) * np.clip(1 - (time - fall) / 1e-6, 0, 1))
    il = np.where(time < close, 0.0, il)
    lx = np.where(time < fall, 4.0, -0.3)
    return time, {"il": il, "lx": lx}, close, fall


@pytest.mark.parametrize("cut", [0.7 * T4, 0.88 * T4, 0.99 * T4])
def test_switch_timing_of_an_opening_before_the_peak(cut):
    time, wave, close, fall = cut_flyback(cut)
    timing = waveforms.switch_timing(time, wave, [(close, fall - 10e-9)])
    assert timing[0] == pytest.approx(100 * (cut - T4) / T4, abs=0.3)


def test_switch_timing_of_an_opening_after_the_peak_reads_the_peak():
    time, wave, close, _ = cut_flyback(2 * T4)
    fall = close + 1.07 * T4
    wave["lx"] = np.where(time < fall, 4.0, -0.3)
    timing = waveforms.switch_timing(time, wave, [(close, fall - 10e-9)])
    assert timing[0] == pytest.approx(7.0, abs=0.1)


def test_startup_rise_leaves_out_the_timing_of_an_opening_that_lx_never_shows():
    time, wave = startup_rise_record(0.05 * T4)
    wave["lx"] = np.full_like(time, 2.5)
    figures = waveforms.startup_rise_figures(time, wave)
    assert "switch_timing_pct" not in figures
    assert figures.void and figures.void[0].startswith("switch timing")


def test_startup_rise_leaves_out_a_closing_during_the_rise():
    time, wave = startup_rise_record(0.05 * T4)
    wave["sw_fb"] = wave["sw_fb"] + step(time, [(5e-3, 6e-3)], 1.0)
    figures = waveforms.startup_rise_figures(time, wave)
    assert figures["first_flyback_ms"][0] == pytest.approx(15.001, abs=1e-3)


def test_startup_rise_needs_a_flyback():
    time, wave = startup_rise_record(0.05 * T4)
    wave["sw_fb"] = np.zeros_like(time)
    with pytest.raises(waveforms.WaveformError):
        waveforms.startup_rise_figures(time, wave)
