"""Run ngspice decks and read what they write."""

import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

from hilpll import kit


# The kit's varactor evaluates cosh of a large argument while gmin stepping searches the operating
# point; ngspice prints this as an error, clips the value and goes on, so it alone is let through.
BENIGN = re.compile(r"^Error: \S+ out of range for cosh$")
STOP = re.compile(r"^\d+ : condition met: stop\s+when ")
FATAL = ("Error", "error:", "Timestep too small", "singular matrix", "aborted", "interrupted")


class SimulationError(RuntimeError):
    pass


def run(deck_text, folder, name="deck", timeout=3600, stops=False):
    """Write DECK_TEXT into FOLDER and run ngspice in batch mode; return its log.

    STOPS lets through the interruption of a transient that a stop condition of the deck ends.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.spice"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"

    # Outside signoff, give ngspice the start-up file that signoff gives it, so figures match.
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        write_startup(folder)
        env["SPICE_USERINIT_DIR"] = str(folder)
    with open(log, "w") as out:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            env=env,
            stdout=out,
            stderr=subprocess.STDOUT,
            timeout=timeout,
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}:\n{text[-3000:]}")
    stopped = stops and any(STOP.match(line) for line in text.splitlines())
    for line in text.splitlines():
        if BENIGN.search(line) or (stopped and line.strip() == "tran simulation interrupted"):
            continue
        for marker in FATAL:
            if marker in line:
                raise SimulationError(f"ngspice reported '{line.strip()}' on {deck}:\n{text[-3000:]}")
    return text


def write_startup(folder):
    """Put signoff's ngspice start-up file in FOLDER.

    Parallel runs share a folder, and a file rewritten in place can be read empty by another run's
    ngspice, which then runs on its default settings (0.2 % higher tank frequency at ff_cold). So the
    file is written once and replaced whole.
    """
    text = "\n".join(kit.SPICEINIT) + "\n"
    path = Path(folder) / ".spiceinit"
    if path.is_file() and path.read_text() == text:
        return
    fresh = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    fresh.write_text(text)
    os.replace(fresh, path)


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of COLUMNS vectors into (time, {name: values})."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing simulation output {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(
            f"{path} has {data.shape[1]} columns, expected {2 * len(columns)} for {columns}"
        )
    if data.shape[0] < 2:
        raise SimulationError(f"{path} holds fewer than two points")
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        raise SimulationError(f"{path} holds more than one sweep")

    # drop repeated time points that event-driven models leave, keeping the later value
    keep = np.append(step > 0, True)
    return time[keep], {name: data[keep, 2 * k + 1] for k, name in enumerate(columns)}


def measures(log_text, names):
    """Values of ngspice .meas results NAMES printed in LOG_TEXT; a missing or failed one raises."""
    values = {}
    for line in log_text.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0].lower() in names:
            try:
                values[parts[0].lower()] = float(parts[2])
            except ValueError:
                pass
    missing = [n for n in names if n not in values]
    if missing:
        raise SimulationError(f"measures did not run: {', '.join(missing)}")
    return values


def read_points(path):
    """Every real vector of an ASCII raw file, by name, as an array over its points."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing simulation output {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{path} is not an ASCII raw file") from error
    names = []
    for line in lines[start : start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise SimulationError(f"{path}: unparsed variable line {line!r}")
        names.append(fields[1])
    numbers = " ".join(lines[values_at:]).split()
    if points < 1 or len(numbers) != points * (count + 1):
        raise SimulationError(f"{path} holds {len(numbers)} numbers, expected {points * (count + 1)}")
    try:
        table = np.array([float(value.split(",")[0]) for value in numbers]).reshape(points, count + 1)
    except ValueError as error:
        raise SimulationError(f"{path}: unparsed value") from error
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def read_last_point(path):
    """Every real vector of the last point of an ASCII raw file, by name."""
    return {name: float(values[-1]) for name, values in read_points(path).items()}


def read_final_state(path):
    """Node voltages at the last point of an ASCII raw file, by node name."""
    vectors = read_last_point(path)
    return {name[2:-1]: value for name, value in vectors.items() if name.startswith("v(") and name.endswith(")")}

