import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import results_table  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first flyback | at most 20 | 17.506 | ms | slow vdd=2.5 | 13.95 | 17.506 | met on the schematic |
| model against transistors | at least -5, at most 5 |  | % |  |  |  | not measured |
"""


def test_rows_keep_every_cell_and_empty_ones(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = results_table.rows(path)
    assert rows[0] == ["first flyback", "at most 20", "17.506", "ms", "slow vdd=2.5", "13.95", "17.506",
                       "met on the schematic"]
    assert rows[1][2] == "" and rows[1][7] == "not measured"


@pytest.mark.parametrize("text", ["", TABLE.replace("| ms |", "|")])
def test_missing_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(SystemExit):
        results_table.rows(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results_table.rows(tmp_path / "none.md")
