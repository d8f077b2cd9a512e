import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import results  # noqa: E402

CASES = ROOT / "tests" / "cases" / "results"


def make(tmp_path, values=None, table=None):
    folder = tmp_path / "spec"
    folder.mkdir()
    shutil.copy(CASES / "values.csv", folder / "values.csv")
    shutil.copy(CASES / "table.md", folder / "table.md")
    if values is not None:
        (folder / "values.csv").write_text(values)
    if table is not None:
        (folder / "table.md").write_text(table)
    out = tmp_path / "results.md"
    code = results.main([str(folder / "values.csv"), "--config", str(CASES / "config.toml"), "--root", str(ROOT),
                         "--label", "a test run", "--out", str(out)])
    return code, out


def row(text, about):
    return next(line for line in text.splitlines() if line.startswith(f"| {about} |"))


def test_typical_is_the_tt_figure_and_the_rest_comes_from_the_table(tmp_path):
    code, out = make(tmp_path)
    assert code == 0
    text = out.read_text()
    cells = [cell.strip() for cell in row(text, "ENC at 10 pF").strip("|").split("|")]
    # tt itself, not its mismatch sample; least and greatest as the sign-off printed them
    assert cells[2:5] == ["271.6", "315.7", "380.7"]
    assert cells[-1] == "met on the schematic"
    assert "model, against the extracted core" in row(text, "Model against transistors")
    assert row(text, "Supply rejection").endswith("| missed on the schematic (stretch) |")
    assert "a test run" in text


def test_included_rows_come_first(tmp_path):
    _, out = make(tmp_path)
    rows = [line.split("|")[1].strip() for line in out.read_text().splitlines() if line.startswith("| ") and "---" not in line]
    assert rows[1:] == ["ENC at 10 pF", "Model against transistors", "Supply rejection"]


def test_row_missing_from_the_table_fails(tmp_path):
    table = "\n".join(line for line in (CASES / "table.md").read_text().splitlines() if "Supply" not in line)
    code, _ = make(tmp_path, table=table)
    assert code == 1


def test_garbled_value_fails(tmp_path):
    code, _ = make(tmp_path, values="row,where,value,unit,netlist\nenc_10pf,tt,three hundred,e,schematic\n")
    assert code == 1


def test_missing_table_fails(tmp_path):
    code, _ = make(tmp_path)
    (tmp_path / "spec" / "table.md").unlink()
    code = results.main([str(tmp_path / "spec" / "values.csv"), "--config", str(CASES / "config.toml"),
                         "--root", str(ROOT), "--label", "x", "--out", str(tmp_path / "again.md")])
    assert code == 1
