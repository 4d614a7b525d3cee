import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import quiescent_table  # noqa: E402


def write_run(root, corner, values):
    run = root / "spec" / "quiescent" / f"{corner}_vdd_3.0"
    run.mkdir(parents=True)
    (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def known(scale):
    values = {}
    for key, _ in quiescent_table.CONSUMERS:
        values[f"q_{key}_pc"] = 1.5 * scale
        values[f"q_{key}_idle_pa"] = 20.0 * scale
        values[f"q_{key}_pa"] = 120.0 * scale
    values.update({"q_lx_pa": 3.0, "q_total_pc": 9.0 * scale, "q_total_pa": 723.0 * scale})
    return values


def test_table_holds_each_corner_in_its_own_columns(tmp_path):
    write_run(tmp_path, "tt", known(1))
    write_run(tmp_path, "fast", known(2))
    output = tmp_path / "q.rst"
    quiescent_table.main(str(tmp_path), "commit abc1234", str(output))
    text = output.read_text()
    assert "quiescent runs of commit abc1234" in text
    rows = text.split("   * - ")
    sequencer = next(row for row in rows if row.startswith("sequencer"))
    assert [line.strip("- ").strip() for line in sequencer.splitlines()[1:]] == ["1.5", "20.0", "120.0", "3.0", "40.0",
                                                                                 "240.0"]
    total = next(row for row in rows if row.startswith("total"))
    assert "1446.0" in total and "723.0" in total


def test_table_fails_on_a_missing_run_or_figure(tmp_path):
    write_run(tmp_path, "tt", known(1))
    with pytest.raises(SystemExit):
        quiescent_table.main(str(tmp_path), "", str(tmp_path / "q.rst"))
    values = known(1)
    del values["q_seq_pc"]
    write_run(tmp_path, "fast", values)
    with pytest.raises(SystemExit):
        quiescent_table.main(str(tmp_path), "", str(tmp_path / "q.rst"))


def test_table_fails_on_a_garbled_value(tmp_path):
    values = known(1)
    values["q_off_pa"] = "nan?"
    write_run(tmp_path, "tt", values)
    with pytest.raises(SystemExit):
        quiescent_table.figures(str(tmp_path), "tt")
