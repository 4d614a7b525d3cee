import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import halved_table  # noqa: E402


def write_run(folder, closings, timings):
    run = folder / "spec" / "system" / "tt_vdd_3.0"
    run.mkdir(parents=True)
    lines = [f"closings_ms = {value}" for value in closings] + [f"switch_timing_pct = {value}" for value in timings]
    (run / "post.log").write_text("\n".join(lines) + "\n")


def test_compare_takes_the_largest_difference_in_either_order():
    first = ([13.57, 27.48], [6.25, 6.62])
    second = ([13.60, 27.48], [6.25, 7.02])
    assert halved_table.compare(first, second) == pytest.approx((0.03, 0.4))
    assert halved_table.compare(second, first) == pytest.approx((0.03, 0.4))


def test_compare_refuses_a_lost_flyback():
    with pytest.raises(SystemExit):
        halved_table.compare(([13.57, 27.48], [6.2, 6.6]), ([13.57], [6.2]))


def test_table_marks_each_case(tmp_path):
    for corner, vdd in halved_table.CASES:
        write_run(tmp_path / f"{corner}_{vdd}_own", [13.57, 27.48], [6.25, 6.62])
        shifted = 0.2 if corner == "fast" else 0.0
        write_run(tmp_path / f"{corner}_{vdd}_halved", [13.57 + shifted, 27.48], [6.25, 6.62])
    output = tmp_path / "table.rst"
    halved_table.main(str(tmp_path), "abc1234", str(output))
    text = output.read_text()
    assert "make halved on abc1234" in text
    assert text.count("- yes") == 3
    assert text.count("- no") == 1


def test_table_fails_on_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(SystemExit):
        halved_table.main(str(tmp_path), "", str(tmp_path / "table.rst"))
    folder = tmp_path / "tt_3.0_own" / "spec" / "system" / "tt_vdd_3.0"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("the run stopped\n")
    with pytest.raises(SystemExit):
        halved_table.printed(str(tmp_path / "tt_3.0_own"), "closings_ms")
