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


def test_synthesis_has_flops_and_latches_only_in_clock_gates():
    print("yosys read_slang and synth of hilpll_logic")
    script = f"read_slang {' '.join(map(str, logic.sources(kit.ROOT)))} --top {logic.TOP}; synth -top {logic.TOP}; tee -o /dev/stdout stat"
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    text = result.stdout
    flops = sum(int(n) for n in re.findall(r"^\s+(\d+)\s+\$_DFFE?_\w+_\s*$", text, re.MULTILINE))
    latches = sum(int(n) for n in re.findall(r"^\s+(\d+)\s+\$_DLATCH_N_\s*$", text, re.MULTILINE))
    print(f"  {flops} flip-flops, {latches} latches")
    assert 150 <= flops <= 260
    # one latch in each clock gate, open while its clock is low
    assert latches == 2
    assert "DLATCH_P" not in text
