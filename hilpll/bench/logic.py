"""Logic bench: Icarus reset test and the cocotb cases around the plant."""

import argparse
import importlib
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from hilpll import kit, spice
from hilpll.bench import standby

TOP = "hilpll_logic"
HARNESS = "logic_harness"
CASES_MODULE = "logic_cases"


class BenchError(RuntimeError):
    pass


def sources(root):
    found = sorted((Path(root) / "rtl").glob("*.sv"))
    if not found:
        raise BenchError(f"no SystemVerilog sources in {Path(root) / 'rtl'}")
    return found


def figure(text, name):
    """The single integer printed as 'NAME = N' in TEXT."""
    values = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of '{name} = N' in the output, one expected")
    return int(values[0])


def run_reset(root, folder):
    """Compile and run the reset testbench; return the count of unknown outputs."""
    root, folder = Path(root), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    testbench = root / "tests" / "logic" / "reset_tb.sv"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(testbench), *map(str, sources(root))],
        capture_output=True, text=True,
    )
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited {ran.returncode} on the reset test:\n{ran.stdout[-2000:]}")
    for line in ran.stdout.splitlines():
        if line.startswith("unknown output"):
            print(f"  {line}", flush=True)
    return figure(ran.stdout, "unknown_outputs")


def case_names(root):
    folder = str(Path(root) / "tests" / "logic")
    if folder not in sys.path:
        sys.path.insert(0, folder)
    module = importlib.import_module(CASES_MODULE)
    return list(module.CASE_NAMES)


def read_results(path, names):
    """Failed and missing cases from cocotb's JUnit file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"cocotb wrote no results at {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path} is not readable: {error}") from None
    outcome = {}
    for test in tree.getroot().iter("testcase"):
        failed = test.find("failure") is not None or test.find("error") is not None
        outcome[test.get("name")] = not failed
    failed = [name for name in names if outcome.get(name) is False]
    missing = [name for name in names if name not in outcome]
    return failed, missing


def built_harness(root, folder):
    """An Icarus runner with the logic in its harness, built under FOLDER."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(
        sources=[Path(root) / "tests" / "logic" / "harness.sv", *sources(root)],
        hdl_toplevel=HARNESS,
        build_dir=Path(folder) / "build",
        build_args=["-g2012"],
        timescale=("1ps", "1fs"),
        always=True,
        log_file=Path(folder) / "build.log",
    )
    return runner


def run_cases(root, folder, only=None):
    """Run the cocotb cases, or the ONLY ones named; return (failed, missing) case names."""
    root, folder = Path(root), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # cocotb's runner hands the parent's sys.path to the simulator, so the import puts the
    # cases' folder there as well
    names = case_names(root)
    if only:
        unknown = sorted(set(only) - set(names))
        if unknown:
            raise BenchError(f"no case named {', '.join(unknown)}")
        names = list(only)
    runner = built_harness(root, folder)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    # The runner exits on a failed case under pytest and on a simulator crash anywhere; the
    # results file then tells a failed case from one that never ran.
    try:
        runner.test(
            test_module=CASES_MODULE,
            hdl_toplevel=HARNESS,
            build_dir=folder / "build",
            test_dir=folder,
            results_xml=str(results),
            seed=1,
            testcase=only,
            extra_env={"COCOTB_ANSI_OUTPUT": "0"},
        )
    except SystemExit as stop:
        print(f"cocotb runner exited with {stop.code}", flush=True)
    return read_results(results, names)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic's reset test and cocotb cases.")
    parser.add_argument("--case", action="append", help="run only this cocotb case (repeatable)")
    args = parser.parse_args(argv)
    root = kit.ROOT
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "work" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    print(f"logic bench in {folder}", flush=True)
    complete = True

    # reset test in Icarus
    print("reset test", flush=True)
    try:
        unknown = run_reset(root, folder / "reset")
        print(f"unknown_outputs = {unknown}", flush=True)
    except BenchError as error:
        print(f"reset test could not run: {error}", flush=True)
        complete = False

    # cocotb cases around the plant
    print("cocotb cases", flush=True)
    try:
        failed, missing = run_cases(root, folder / "cases", args.case)
        for name in failed:
            print(f"failed case: {name}", flush=True)
        for name in missing:
            print(f"case that did not run: {name}", flush=True)
        print(f"failures = {len(failed) + len(missing)}", flush=True)
        if missing:
            complete = False
    except Exception as error:
        print(f"cocotb cases could not run: {type(error).__name__}: {error}", flush=True)
        complete = False

    # clocks that stay on in standby, from a synthesis of the RTL
    print("standby clocking", flush=True)
    clocked = {}
    try:
        clocked = standby.report(sources(root), TOP, folder / "standby")
        for name, value in clocked.items():
            print(f"{name} = {value}", flush=True)
    except (standby.StandbyError, OSError) as error:
        print(f"standby clocking could not run: {error}", flush=True)
        complete = False

    # REF stages of the analog top that run in standby, on transistors
    print("standby REF stages", flush=True)
    try:
        stages = standby.analog_report(folder / "standby_analog")
        for name, value in stages.items():
            print(f"{name} = {value}", flush=True)
        if "standby_logic_uw" in clocked:
            total = clocked["standby_logic_uw"] + stages["standby_ref_stages_uw"]
            print(f"standby_clocked_uw = {total:.2f}", flush=True)
    except (standby.StandbyError, spice.SimulationError, RuntimeError, OSError) as error:
        print(f"standby REF stages could not run: {error}", flush=True)
        complete = False

    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
