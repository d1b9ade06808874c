"""Tests of the logic bench: reset test, case runner and result reading."""

import shutil
import subprocess
from pathlib import Path

import pytest

from hilpll import kit
from hilpll.bench import logic

CASES = kit.ROOT / "tests" / "cases"


def patched_copy(folder, patch):
    """Copy the RTL and the logic tests into FOLDER and apply PATCH there."""
    for part in ("rtl", "tests/logic", "tests/cases"):
        shutil.copytree(kit.ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True)
    return folder


def test_reset_clean(tmp_path):
    print("reset test on the design as it stands")
    assert logic.run_reset(kit.ROOT, tmp_path) == 0


def test_reset_catches_unreset_register(tmp_path):
    print("reset test on a copy whose TRIM register has no reset")
    copy = patched_copy(tmp_path / "copy", CASES / "logic_unreset_trim.patch")
    # trim and its register read back unknown
    assert logic.run_reset(copy, tmp_path / "run") == 2
    assert "unknown output trim" in (tmp_path / "run" / "reset.log").read_text()


def test_reset_without_sources_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    with pytest.raises(logic.BenchError, match="no SystemVerilog"):
        logic.run_reset(tmp_path, tmp_path / "run")


def test_figure_parsing():
    assert logic.figure("x\nunknown_outputs = 3\n", "unknown_outputs") == 3
    with pytest.raises(logic.BenchError):
        logic.figure("unknown_outputs = \n", "unknown_outputs")
    with pytest.raises(logic.BenchError):
        logic.figure("unknown_outputs = 0\nunknown_outputs = 2\n", "unknown_outputs")


def test_results_failed_and_missing():
    print("one failed and one missing case in a JUnit file, in either order of names")
    names = ["lock_tt", "tie_fast", "tie_slow"]
    assert logic.read_results(CASES / "logic_results.xml", names) == (["tie_fast"], ["tie_slow"])
    assert logic.read_results(CASES / "logic_results.xml", names[::-1]) == (["tie_fast"], ["tie_slow"])


def test_results_unreadable(tmp_path):
    with pytest.raises(logic.BenchError, match="not readable"):
        logic.read_results(CASES / "logic_results_truncated.xml", ["lock_tt"])
    with pytest.raises(logic.BenchError, match="no results"):
        logic.read_results(tmp_path / "results.xml", ["lock_tt"])


def test_case_runner_passes_and_fails(tmp_path):
    print("one cocotb case on the design, then on the copy with the band search reversed")
    assert logic.run_cases(kit.ROOT, tmp_path / "clean", ["lock_tt"]) == ([], [])
    copy = patched_copy(tmp_path / "copy", kit.ROOT / "tests" / "faults" / "logic_search_backwards.patch")
    assert logic.run_cases(copy, tmp_path / "fault", ["lock_tt"]) == (["lock_tt"], [])


def test_case_runner_unknown_case(tmp_path):
    with pytest.raises(logic.BenchError, match="no case named"):
        logic.run_cases(kit.ROOT, tmp_path, ["no_such_case"])


def test_case_runner_catches_reversed_tie(tmp_path):
    print("the tie case on the copy whose tie decision is reversed")
    copy = patched_copy(tmp_path / "copy", kit.ROOT / "tests" / "faults" / "logic_tie_reversed.patch")
    assert logic.run_cases(copy, tmp_path / "fault", ["tie_fast"]) == (["tie_fast"], [])
