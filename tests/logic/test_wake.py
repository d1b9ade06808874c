"""Standby entry sweeps of the logic in Icarus."""

import re
import subprocess

import pytest

from hilpll import kit
from hilpll.bench import logic

TESTBENCH = kit.ROOT / "tests" / "logic" / "wake_tb.sv"


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("wake") / "wake.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(path), str(TESTBENCH), *map(str, logic.sources(kit.ROOT))],
        capture_output=True, text=True,
    )
    assert compiled.returncode == 0, compiled.stderr
    return path


def sweep(image, state, split):
    """Run one sweep, echoing its progress; return its output."""
    lines = []
    with subprocess.Popen(["vvp", "-n", str(image), f"+state={state}", f"+split={split}"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          cwd=image.parent) as run:
        for line in run.stdout:
            print(f"  {line.rstrip()}", flush=True)
            lines.append(line)
    assert run.returncode == 0, "vvp failed"
    return "".join(lines)


# The split cases move the hold synchroniser's output a cycle against the rest of the logic, as
# a metastable first flop can.
@pytest.mark.parametrize("state, split", [
    ("locked", "none"),
    ("locked", "late"),
    ("locked", "early"),
    ("acquire", "none"),
])
def test_standby_entry_sweep(image, state, split):
    print(f"standby entered at every phase of a count window in {state}, hold synchroniser {split}")
    text = sweep(image, state, split)
    failures = re.findall(r"^failures = (\d+)$", text, re.MULTILINE)
    assert len(failures) == 1, "the sweep printed no result"
    misses = [line.strip() for line in text.splitlines() if line.startswith("  entry ")]
    assert int(failures[0]) == 0, "\n".join(misses[:20])
