"""Lint and synthesis of the logic."""

import re
import subprocess

from hilpll import kit
from hilpll.bench import logic


def test_lint_is_clean():
    print("verilator --lint-only -Wall on rtl/")
    result = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--top-module", logic.TOP, *map(str, logic.sources(kit.ROOT))],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr


def test_synthesis_has_flops_and_no_latch():
    print("yosys read_slang and synth of hilpll_logic")
    script = f"read_slang {' '.join(map(str, logic.sources(kit.ROOT)))} --top {logic.TOP}; synth -top {logic.TOP}; tee -o /dev/stdout stat"
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    text = result.stdout
    flops = sum(int(n) for n in re.findall(r"^\s+(\d+)\s+\$_DFFE?_\w+_\s*$", text, re.MULTILINE))
    print(f"  {flops} flip-flops")
    assert 150 <= flops <= 260
    assert "DLATCH" not in text
