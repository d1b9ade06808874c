"""VCO bench."""

import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hilpll import kit, measure, spice
from hilpll.bench import context

STEP = 5e-12
RUN_TIME = 5e-9
WINDOW_START = 2.5e-9
CONFIRM_TIME = 24e-9
CONFIRM_START = 12e-9
VCTRL_POINTS = (0.4, 0.65, 0.9, 1.15, 1.4)
VCTRL_MID = 0.9
TARGET_HZ = 4.0e9
BANDS = tuple(range(32))
TRIM_RESET = 8
KICK_V = 0.01
PARALLEL = 2

# bench loads where a cell is missing
RAIL_V = 1.0
VREF_V = 1.0
UNIT_BIAS_A = 20e-6
CONVERTER_INPUT = 25e-15

NMOS = "m.xvco.xcore.xnmos.msky130_fd_pr__nfet_01v8"
WELL_LEVELS = (0.0, 0.333, 0.667, 1.0)


def mim_side(capacitance):
    """Side in um of a square kit MIM of CAPACITANCE (2 fF/um2, 0.15 um edge growth)."""
    return math.sqrt(capacitance / 2e-15) - 0.15


def defines(netlist, name):
    """True when NETLIST or a file it includes defines subcircuit NAME."""
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}\s", re.IGNORECASE | re.MULTILINE)
    text = Path(netlist).read_text()
    if pattern.search(text):
        return True
    for included in re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', text, re.IGNORECASE | re.MULTILINE):
        path = Path(included)
        if path.is_file() and pattern.search(path.read_text()):
            return True
    return False


def cell_lines(netlist):
    """Includes of the listed cells and of the VCO level above them."""
    lines = f'.include "{netlist}"\n'
    if not defines(netlist, "vco"):
        lines += f'.include "{kit.ROOT / "cells" / "vco.spice"}"\n'
    return lines


def driven(name, node, level, ac=False):
    """A static control input driven through a 1 kOhm kit resistor."""
    return (
        f"v{name} {name}_source 0 {level}{' ac 1' if ac else ''}\n"
        f"X{name}_drive {name}_source {node} 0 sky130_fd_pr__res_high_po_0p35 l=1.1\n"
    )


def bench_netlist(header, netlist, band, vctrl, trim=TRIM_RESET, ac_control=False, bias_cell=True):
    """The loaded VCO between its bias, its rail and its real loads."""
    cells = {name: defines(netlist, name) for name in ("bias_gen", "ldo", "cml_buf", "cml_div2")}
    cells["bias_gen"] = cells["bias_gen"] and bias_cell
    lines = [f'.include "{header}"', cell_lines(netlist), ".options method=trap", "vsupply vdd 0 {vdd}"]

    # Seed the operating point, because a wild Newton step drives the varactor model's cosh out of
    # range and ngspice reports an error before gmin stepping recovers. The wells and the model's
    # inner node start at their tap levels.
    seeds = ["v(p)=0.47", "v(n)=0.47", "v(vdd_vco)=1", "v(vtrim)=0.85"]
    for side in ("p", "n"):
        for slice_index, level in enumerate(WELL_LEVELS, start=1):
            seeds.append(f"v(xvco.xcore.well_{side}{slice_index})={level}")
            seeds.append(f"v(xvco.xcore.xvaractor_{side}{slice_index}.p2)={level}")
    lines.append(".nodeset " + " ".join(seeds))

    # bias
    lines.append(driven("standby", "lp", 0))
    if cells["bias_gen"]:
        lines.append("xbias vdd 0 lp vref nbias icp_ref bias_gen")
        lines.append(
            "Xpump_diode icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 "
            "ad=2.32 as=4.64 pd=16.58 ps=33.16"
        )
    else:
        lines.append(driven("reference", "vref", VREF_V))
        lines.append(f"ibias vdd nbias {UNIT_BIAS_A}")
        lines.append("Xunit nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58")

    # rail, sensed by a zero-volt source
    if cells["ldo"]:
        lines.append("xldo vdd 0 vref nbias lp rail ldo")
    else:
        lines.append(f"vrail rail_source 0 {RAIL_V}")
        lines.append("rrail rail_source rail 1")
    lines.append("vsense rail vdd_vco 0")

    # controls
    lines.append(driven("enable", "en", "{vdd}"))
    for k in range(4):
        lines.append(driven(f"trim{k}", f"trim{k}", "{vdd}" if trim >> k & 1 else 0))
    for k in range(5):
        lines.append(driven(f"band{k}", f"band{k}", "{vdd}" if band >> k & 1 else 0))
    lines.append(driven("control", "vctrl", vctrl, ac_control))

    # oscillator
    lines.append("xtrim vdd 0 vref en trim3 trim2 trim1 trim0 vtrim vco_trim")
    lines.append("xvco vdd_vco 0 p n vctrl vtrim band4 band3 band2 band1 band0 vco")

    # Tank loads. The CML outputs see a MIM of the converter's input and wire, because the converters'
    # fast edges would triple the cost of every tuning run without touching the tank.
    if cells["cml_buf"] and cells["cml_div2"]:
        side = mim_side(CONVERTER_INPUT)
        lines.append("xbuffer vdd 0 nbias en p n buffer_p buffer_n cml_buf")
        lines.append("xprescaler vdd 0 nbias en p n prescale_p prescale_n cml_div2")
        for node in ("buffer_p", "buffer_n", "prescale_p", "prescale_n"):
            lines.append(f"X{node}_load {node} 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}")
    else:
        # two 20 fF inputs and 5 fF of wire on each tank node
        for node in ("p", "n"):
            for k in (1, 2):
                lines.append(f"X{node}_input{k} {node} 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3")
            lines.append(f"X{node}_wire {node} 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43")
    return "\n".join(lines) + "\n", cells


def operating_point(header, netlist, folder):
    """DC levels of the tank and bias, and the small-signal capacitance of the VCTRL port."""
    body, _ = bench_netlist(header, netlist, 16, VCTRL_MID, ac_control=True)
    deck = (
        "VCO operating point\n" + body +
        ".control\nset num_threads=1\nop\n"
        f"let vgs_p = v(vdd_vco) - v(n)\n"
        f"let vdsat_n = @{NMOS}[vdsat]\n"
        "echo OP $&v(p) $&v(n) $&vgs_p $&vdsat_n $&v(vref) $&v(vdd_vco) $&i(vsense)\n"
        "ac lin 1 1e6 1e6\n"
        "let port = imag(i(vcontrol)) / (2 * pi * 1e6)\n"
        "echo PORT $&port\n"
        ".endc\n.end\n"
    )
    log = spice.run(deck, folder, "operating_point")
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if parts and parts[0] in ("OP", "PORT"):
            found[parts[0]] = [float(x) for x in parts[1:]]
    if "OP" not in found or "PORT" not in found or len(found["OP"]) != 7:
        raise spice.SimulationError(f"operating point did not print its values, see {folder}")
    vp, vn, vgs_p, vdsat_n, vref, rail, current = found["OP"]
    return {
        "vp": vp,
        "vn": vn,
        "tank_dc_v": 0.5 * (vp + vn),
        "headroom_v": abs(vgs_p) + vdsat_n,
        "vref_v": vref,
        "rail_dc_v": rail,
        "vctrl_port_ff": abs(found["PORT"][0]) * 1e15,
    }


def tuning_deck(header, netlist, runs, point, stop, name, bias_cell):
    """One deck that runs every (band, vctrl) of RUNS from a kicked tank and writes its waveforms."""
    body, _ = bench_netlist(header, netlist, runs[0][0], runs[0][1], bias_cell=bias_cell)
    vdd = supply_level(header)
    lines = [f"VCO tuning {name}", body, f".ic v(p)={point['vp'] + KICK_V:.5f} v(n)={point['vn'] - KICK_V:.5f}", ".control", "set num_threads=1"]
    for index, (band, vctrl) in enumerate(runs):
        for k in range(5):
            lines.append(f"alter vband{k} dc={vdd if band >> k & 1 else 0}")
        lines.append(f"alter vcontrol dc={vctrl}")
        lines.append(f"echo run {index + 1} of {len(runs)}, band {band}, vctrl {vctrl}")
        lines.append(f"tran {STEP:g} {stop:g} 0 {STEP:g}")
        lines.append(f"wrdata {name}_{index}.txt v(p) v(n) i(vsense) v(vdd_vco)")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_run(folder, name, index, start, stop):
    """Frequency, rail current and rail level of one run over [START, STOP]."""
    time_axis, columns = spice.read_wrdata(Path(folder) / f"{name}_{index}.txt", ["p", "n", "current", "rail"])
    window = time_axis >= start
    frequency = measure.frequency(time_axis, columns["p"] - columns["n"], 0.0, start, stop)
    return {
        "frequency": frequency,
        "current": float(np.mean(columns["current"][window])),
        "rail": float(np.mean(columns["rail"][window])),
    }


def run_points(header, netlist, folder, point, runs, stop=RUN_TIME, start=WINDOW_START, name="tuning", bias_cell=False):
    """Frequencies of RUNS, split over PARALLEL ngspice processes.

    Transient runs bias the loads from a unit diode and take vref from a source, because bias_gen
    nearly doubles their cost and its start-up makes the operating point fall back on gmin stepping,
    where the varactor model can overflow. The operating point deck uses bias_gen.
    """
    groups = [runs[k::PARALLEL] for k in range(PARALLEL)]
    groups = [group for group in groups if group]

    def one(indexed):
        k, group = indexed
        tag = f"{name}{k}"
        spice.run(tuning_deck(header, netlist, group, point, stop, tag, bias_cell), folder, tag)
        return [(run, read_run(folder, tag, i, start, stop)) for i, run in enumerate(group)]

    with ThreadPoolExecutor(len(groups)) as pool:
        results = [item for part in pool.map(one, enumerate(groups)) for item in part]
    return dict(results)


def supply_level(header):
    """The corner's vdd from the header's .param line."""
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise spice.SimulationError(f"no vdd in {header}")
    return float(match.group(1))


def lock_point(header, netlist, folder):
    """Band and VCTRL that give 4.000 GHz on the loaded VCO at this corner, and KVCO there."""
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    point = operating_point(header, netlist, folder)

    # pick the band nearest the target at mid VCTRL
    print("lock point: 32 bands at mid VCTRL", flush=True)
    centre = run_points(header, netlist, folder, point, [(band, VCTRL_MID) for band in BANDS], name="centre")
    band = min(BANDS, key=lambda b: (abs(centre[(b, VCTRL_MID)]["frequency"] - TARGET_HZ), b))

    # interpolate along that band
    print(f"lock point: band {band} over VCTRL", flush=True)
    curve = run_points(header, netlist, folder, point, [(band, v) for v in VCTRL_POINTS], name="curve")
    vctrl = np.array(VCTRL_POINTS)
    freq = np.array([curve[(band, v)]["frequency"] for v in VCTRL_POINTS])
    target_vctrl, kvco = interpolate(vctrl, freq, TARGET_HZ)

    # confirm with a longer run
    print(f"lock point: confirming VCTRL {target_vctrl:.4f} V", flush=True)
    confirm = run_points(
        header, netlist, folder, point, [(band, round(target_vctrl, 5))], CONFIRM_TIME, CONFIRM_START, "confirm"
    )
    result = next(iter(confirm.values()))
    return dict(
        band=int(band),
        vctrl=float(target_vctrl),
        kvco_hz_per_v=float(kvco),
        f_hz=float(result["frequency"]),
        curve_vctrl=vctrl.tolist(),
        curve_hz=freq.tolist(),
        tank_dc_v=float(point["tank_dc_v"]),
        centre_hz=[float(centre[(b, VCTRL_MID)]["frequency"]) for b in BANDS],
        vctrl_port_f=float(point["vctrl_port_ff"]) * 1e-15,
    )


def interpolate(vctrl, freq, target):
    """VCTRL at which FREQ reaches TARGET, by linear interpolation, and the slope there."""
    offset = freq - target
    for j in range(len(vctrl) - 1):
        if offset[j] == 0 or offset[j] * offset[j + 1] < 0:
            slope = (freq[j + 1] - freq[j]) / (vctrl[j + 1] - vctrl[j])
            return float(vctrl[j] - offset[j] / slope), float(abs(slope))
    raise spice.SimulationError(
        f"band does not reach {target / 1e9:.3f} GHz between {freq.min() / 1e9:.4f} and {freq.max() / 1e9:.4f} GHz"
    )


def main(argv=None):
    started = time.time()
    ctx = context.make("vco", argv)
    folder = Path(ctx.folder)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"vco bench at {ctx.corner.name} in {folder}", flush=True)

    # operating point
    point = operating_point(ctx.header, ctx.netlist, folder)
    print(f"operating point: tank {point['tank_dc_v']:.3f} V, headroom {point['headroom_v']:.3f} V", flush=True)

    # tuning table
    runs = [(band, v) for band in BANDS for v in VCTRL_POINTS]
    print(f"tuning table: {len(runs)} runs", flush=True)
    points = run_points(ctx.header, ctx.netlist, folder, point, runs)
    table = {
        band: (np.array(VCTRL_POINTS), np.array([points[(band, v)]["frequency"] for v in VCTRL_POINTS]))
        for band in BANDS
    }
    measure.write_table_csv(folder / "tuning.csv", table)
    cover = measure.coverage(table, TARGET_HZ)

    # confirm the locked point and take its current
    print(f"locked point: band {cover['locked_band']}, VCTRL {cover['locked_vctrl']:.4f} V", flush=True)
    confirm = run_points(
        ctx.header, ctx.netlist, folder, point,
        [(cover["locked_band"], round(cover["locked_vctrl"], 5))], CONFIRM_TIME, CONFIRM_START, "confirm",
    )
    locked = next(iter(confirm.values()))

    figures = {
        "cover_low_ghz": cover["cover_low_hz"] / 1e9,
        "cover_high_ghz": cover["cover_high_hz"] / 1e9,
        "overlap_min_steps": cover["overlap_min_steps"],
        "band_step_mhz": cover["band_step_hz"] / 1e6,
        "kvco_mhz_per_v": cover["kvco_hz_per_v"] / 1e6,
        "locked_band": cover["locked_band"],
        "locked_vctrl_v": cover["locked_vctrl"],
        "locked_frequency_ghz": locked["frequency"] / 1e9,
        "varactor_range_steps": cover["varactor_range_steps"],
        "span_low_ghz": min(low for low, _ in cover["ranges_hz"].values()) / 1e9,
        "span_high_ghz": max(high for _, high in cover["ranges_hz"].values()) / 1e9,
        "core_current_ma": locked["current"] * 1e3,
        "headroom_v": point["headroom_v"],
        "tank_dc_v": point["tank_dc_v"],
        "vref_v": point["vref_v"],
        "rail_v": locked["rail"],
        "vctrl_port_ff": point["vctrl_port_ff"],
        "run_time_s": time.time() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
