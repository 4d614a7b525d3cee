import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import crossings_table  # noqa: E402


def run_folder(root, name, values, log=None):
    folder = root / name
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},x vdd=2.5,{value},{unit},schematic\n" for row, value, unit in values))
    if log is not None:
        bench = name.split("_")[-1]
        (folder / "spec" / bench / "x_vdd_2.5").mkdir(parents=True)
        (folder / "spec" / bench / "x_vdd_2.5" / "run.log").write_text(log)


def full_set(root, ratio_log="on_ratio = 1.60123\n"):
    for corner in crossings_table.CORNERS:
        run_folder(root, f"{corner}_pump", [("pump_rise", "14.2", "ms")])
        run_folder(root, f"{corner}_iref", [("reference_current", "79.5", "pA")])
        run_folder(root, f"{corner}_ratio", [("on_detector_current", "74.4", "pA")], ratio_log)
        run_folder(root, f"{corner}_flyback", [("flyback_efficiency", "90.97", "%")])


def test_table_holds_every_corner_and_the_printed_ratio(tmp_path):
    full_set(tmp_path)
    output = tmp_path / "crossings.rst"
    crossings_table.main(str(tmp_path), "abc1234", str(output))
    text = output.read_text()
    assert "from make crossings on abc1234" in text
    assert text.count("     - 1.601") == len(crossings_table.CORNERS)
    assert "   * - flyback" in text and "     - 90.97" in text


def test_missing_run_fails(tmp_path):
    full_set(tmp_path)
    os.remove(tmp_path / "fast_pump" / "spec" / "values.csv")
    with pytest.raises(SystemExit):
        crossings_table.main(str(tmp_path), "abc1234", str(tmp_path / "out.rst"))


def test_row_without_value_fails(tmp_path):
    full_set(tmp_path)
    run_folder(tmp_path, "x_iref", [("reference_current", "", "pA")])
    with pytest.raises(SystemExit):
        crossings_table.judged(str(tmp_path / "x_iref"))


def test_missing_printed_figure_fails(tmp_path):
    full_set(tmp_path, ratio_log="vs_on = 4.0\n")
    with pytest.raises(SystemExit):
        crossings_table.main(str(tmp_path), "abc1234", str(tmp_path / "out.rst"))
