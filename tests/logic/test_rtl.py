"""Lint and synthesis of the logic."""

import re
import subprocess

from hilpll import kit
from hilpll.bench import logic, standby


def test_lint_is_clean():
    print("verilator --lint-only -Wall on rtl/")
    result = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--top-module", logic.TOP, *map(str, logic.sources(kit.ROOT))],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr


def test_synthesis_has_flops_and_the_kit_clock_gates_only():
    print("yosys read_slang and synth of hilpll_logic, the kit's cells read as black boxes")
    liberty = standby.liberty_path()
    script = (f"read_liberty -lib {liberty}; read_slang {' '.join(map(str, logic.sources(kit.ROOT)))} "
              f"--top {logic.TOP}; synth -top {logic.TOP}; flatten; tee -o /dev/stdout stat")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    text = result.stdout
    flops = sum(int(n) for n in re.findall(r"^\s+(\d+)\s+\$_DFFE?_\w+_\s*$", text, re.MULTILINE))
    gates = sum(int(n) for n in re.findall(r"^\s+(\d+)\s+sky130_fd_sc_hd__dlclkp_1\s*$", text, re.MULTILINE))
    print(f"  {flops} flip-flops, {gates} kit clock gates")
    assert 150 <= flops <= 260
    assert gates == 2
    assert "DLATCH" not in text
