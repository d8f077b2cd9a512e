import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def test_failures_of_the_settle_count_fault():
    text = (CASES / "settle_count_tb.log").read_text()
    assert logic.read_testbench(text) == 104


def test_clean_testbench_and_reset_test():
    assert logic.read_testbench("pass reset\ncases = 52\nchecks = 540\nmissed cases: none\nfailures = 0\n") == 0
    assert logic.read_reset_test("samples = 137486\nunknowns = 0\n") == 0
    assert logic.read_reset_test("  unknown output at 2.37 ns\nsamples = 20\nunknowns = 3\n") == 3


@pytest.mark.parametrize("text", [
    "cases = 52\nchecks = 540\n",
    "cases = 52\nchecks = 540\nfailures =\n",
    "cases = 52\nchecks = 540\nfailures = x\n",
    "cases = 52\nchecks = 540\nfailures = -1\n",
    "cases = 52\nchecks = 540\nfailures = 1.5\n",
    "cases = 52\nchecks = 540\nfailures = 0\nfailures = 2\n",
    "cases = 52\nchecks = 540\nfailures = 3 of 540\n",
    "cases = 0\nchecks = 0\nfailures = 0\n",
    "checks = 540\nfailures = 0\n",
    "",
])
def test_missing_or_garbled_testbench_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_testbench(text)


@pytest.mark.parametrize("text", [
    "samples = 100\n",
    "samples = 0\nunknowns = 0\n",
    "unknowns = 0\n",
    "samples = 100\nunknowns = x\n",
    "samples = 100\nunknowns = 0\nunknowns = 0\n",
])
def test_missing_or_garbled_reset_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_reset_test(text)



def test_testbench_without_its_count_fails_the_script(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "TESTBENCH", CASES / "silent_tb.sv")
    assert logic.main(["--out", str(tmp_path)]) == 1
    assert "failures" not in capsys.readouterr().out


def test_testbench_that_does_not_compile_fails_the_script(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "TESTBENCH", tmp_path / "absent_tb.sv")
    assert logic.main(["--out", str(tmp_path)]) == 1
    assert "failures" not in capsys.readouterr().out
