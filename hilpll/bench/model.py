"""Loop model bench"""

import math
import os
import sys
import tomllib
from dataclasses import replace


import model
from hilpll import kit, spice
from hilpll.bench import context, pump, vco

STEP = 1e-9
SETTLE_BAND = 5e-12
SETTLE_CYCLES = 1000
LOW_HZ = 1e3
MID_HZ = 1e6
BIAS_V = 0.9
# VCTRL wire to the VCO and the monitor, about 100 um at 0.1 fF/um
VCTRL_WIRE = 10e-15
MIM_F_PER_UM2 = 2e-15
MIM_EDGE_UM = 0.15


def parts(name, *entries):
    """Control lines that echo the real and imaginary admittance of each (index, source) under NAME."""
    lines, shown = [], []
    for index, source in entries:
        lines.append(f"let {name}{index}_re = real(-i({source}))")
        lines.append(f"let {name}{index}_im = imag(-i({source}))")
        shown += [f"$&{name}{index}_re", f"$&{name}{index}_im"]
    lines.append(f"echo {name.upper()} " + " ".join(shown))
    return lines


def filter_deck(ctx):
    """The filter cell driven at one port with the other held, to read its admittance matrix."""
    side = math.sqrt(VCTRL_WIRE / MIM_F_PER_UM2) - MIM_EDGE_UM
    lines = [
        "* loop filter admittances",
        f'.include "{ctx.header}"',
        f'.include "{ctx.netlist}"',
        "* pump node driven, VCTRL held",
        "xdrive_pump 0 a_vcp a_vctrl loop_filter",
        f"va_drive a_vcp 0 dc {BIAS_V} ac 1",
        f"va_hold a_vctrl 0 dc {BIAS_V}",
        f"xa_wire a_vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}",
        "* VCTRL driven, pump node held",
        "xdrive_vctrl 0 b_vcp b_vctrl loop_filter",
        f"vb_hold b_vcp 0 dc {BIAS_V}",
        f"vb_drive b_vctrl 0 dc {BIAS_V} ac 1",
        f"xb_wire b_vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}",
        *parts("low", ("11", "va_drive"), ("21", "va_hold")),
        f"ac lin 1 {MID_HZ:g} {MID_HZ:g}",
        *parts("mid", ("11", "va_drive"), ("21", "va_hold"), ("22", "vb_drive")),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_admittances(log):
    """Y11 and Y21 at LOW_HZ, Y11, Y21 and Y22 at MID_HZ from the deck's echo lines."""
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if parts and parts[0] in ("LOW", "MID"):
            try:
                found[parts[0]] = [float(value) for value in parts[1:]]
            except ValueError as error:
                raise spice.SimulationError(f"unparsed admittance line {line!r}") from error
    if len(found.get("LOW", [])) != 4 or len(found.get("MID", [])) != 6:
        raise spice.SimulationError("the filter AC run did not print its admittances")
    low, mid = found["LOW"], found["MID"]
    return {
        "low11": complex(low[0], low[1]),
        "low21": complex(low[2], low[3]),
        "mid11": complex(mid[0], mid[1]),
        "mid21": complex(mid[2], mid[3]),
        "mid22": complex(mid[4], mid[5]),
    }


def filter_values(admittance, low_hz=LOW_HZ, mid_hz=MID_HZ):
    """R1, C1, C2, R3 and C3 of the network from its admittance matrix.

    R3 is the transfer conductance, C3 what VCTRL adds beyond it, and C1 + C2 the pump node's shunt
    capacitance at LOW_HZ. At MID_HZ the shunt left after C1 + C2 is A = w^2 tau C1 / (1 + j w tau)
    with tau = R1 C1, which gives tau and C1 in closed form.
    """
    values = {key: complex(value) for key, value in admittance.items()}
    if any(not (math.isfinite(v.real) and math.isfinite(v.imag)) for v in values.values()):
        raise ValueError("an admittance is not a finite number")
    low = 2 * math.pi * low_hz
    omega = 2 * math.pi * mid_hz
    if values["mid21"].real >= 0:
        raise ValueError("the transfer admittance has no negative conductance, so R3 is not there")
    r3 = -1 / values["mid21"].real
    c3 = (values["mid22"] - 1 / r3).imag / omega
    c12 = (values["low11"] + values["low21"]).imag / low
    shunt = values["mid11"] + values["mid21"] - 1j * omega * c12
    if shunt.real <= 0 or shunt.imag >= 0:
        raise ValueError(f"the pump node's shunt {shunt:.4g} S does not fit R1 in series with C1")
    tau = -shunt.imag / (omega * shunt.real)
    c1 = (shunt.real - omega * tau * shunt.imag) / (omega**2 * tau)
    fitted = {"r1": tau / c1, "c1": c1, "c2": c12 - c1, "r3": r3, "c3": c3}
    for name, value in fitted.items():
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"the filter fit gives {name} = {value!r}")
    return fitted


def bandwidth_window(path=None):
    """The bandwidth row's limits in Hz, from the project's copy of the locked limits."""
    path = path or kit.ROOT / "signoff" / "hilpll.limits.toml"
    with open(path, "rb") as stream:
        rows = tomllib.load(stream).get("spec", [])
    for row in rows:
        if row.get("figure") == "model.bandwidth_mhz" and "min" in row and "max" in row:
            return float(row["min"]) * 1e6, float(row["max"]) * 1e6
    raise ValueError(f"{path} holds no bandwidth row with both limits")


def lock_points(lock):
    """Lock points of the band's curve, one per table segment, as (VCTRL, KVCO magnitude).

    The search can leave the loop anywhere in the VCTRL monitor's window, so every segment of the
    locked band's table (0.4 to 1.4 V in 0.25 V steps) is a lock point, at its centre and with its
    slope as KVCO.
    """
    table = model.TuningTable(lock["curve_vctrl"], lock["curve_hz"])
    centres = 0.5 * (table.vctrl[1:] + table.vctrl[:-1])
    return [(float(v), float(abs(k))) for v, k in zip(centres, table.slopes())]


def sweep(params, points):
    """Bandwidth, crossover and phase margin at each lock point."""
    rows = []
    for vctrl, kvco in points:
        here = replace(params, kvco_hz_per_v=kvco)
        rows.append(
            {
                "vctrl": vctrl,
                "kvco": kvco,
                "bandwidth": model.bandwidth_hz(here),
                "crossover": model.crossover_hz(here),
                "margin": model.phase_margin_deg(here),
            }
        )
    return rows


def settle_from_step(params, lock, points):
    """Time for a 1 ns phase step to fall under 5 ps at each lock point, by the edge-by-edge model.

    Each point runs on a straight curve of its own KVCO through 4.0 GHz at its VCTRL. The reset
    pulse is left out, because this bench does not measure it and with the measured pump mismatch
    it moves the settled error by well under a picosecond.
    """
    table = model.TuningTable(lock["curve_vctrl"], lock["curve_hz"])
    sign = -1.0 if table.falling else 1.0
    target = params.divide * params.f_ref
    times = []
    for vctrl, kvco in points:
        here = replace(params, kvco_hz_per_v=kvco)
        line = model.TuningTable(table.vctrl, target + sign * kvco * (table.vctrl - vctrl))
        response = model.phase_step_response(here, line, STEP, SETTLE_CYCLES)
        try:
            times.append(model.settle_time(response.time, response.phase_error, SETTLE_BAND))
        except ValueError:
            print(f"lock point {vctrl:.3f} V: still outside 5 ps after {SETTLE_CYCLES} cycles", file=sys.stderr, flush=True)
            times.append(float(response.time[-1] - response.time[0]))
    return times


def cpu_seconds():
    """CPU time of this process and the ngspice runs it waited for."""
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


def measure_blocks(ctx):
    """Loop parameters at the context's corner, with the VCO lock point and the filter fit."""
    # filter cell at the corner
    print("filter: AC run of the cell", flush=True)
    log = spice.run(filter_deck(ctx), ctx.folder, "filter_ac")
    fitted = filter_values(read_admittances(log))

    # pump currents and R1
    print("pump: DC sweep of the output", flush=True)
    currents = pump.run_dc(ctx)

    # oscillator lock point and tuning curve
    print("vco: lock point", flush=True)
    lock = vco.lock_point(ctx.header, ctx.netlist, ctx.folder / "vco")

    params = model.parameters_from_benches(currents, lock, {**fitted, "r1": currents["r1_ohm"]})
    return params, lock, fitted


def main(argv=None):
    ctx = context.make("model", argv)
    print(f"model bench at {ctx.corner.name} in {ctx.folder}", flush=True)

    params, lock, fitted = measure_blocks(ctx)

    # sweep the lock points
    rows = sweep(params, lock_points(lock))
    for row in rows:
        print(
            f"lock point {row['vctrl']:.3f} V: KVCO {row['kvco'] / 1e6:.1f} MHz/V, "
            f"bandwidth {row['bandwidth'] / 1e6:.3f} MHz, margin {row['margin']:.1f} deg",
            flush=True,
        )
    settling = settle_from_step(params, lock, lock_points(lock))

    # pick the worst and print
    low, high = bandwidth_window()
    bandwidths = [row["bandwidth"] for row in rows]
    worst_margin = min(rows, key=lambda row: row["margin"])

    figures = {
        "bandwidth_mhz": model.worst_in_window(bandwidths, low, high) / 1e6,
        "phase_margin_deg": model.worst_low([row["margin"] for row in rows]),
        "bandwidth_low_mhz": min(bandwidths) / 1e6,
        "bandwidth_high_mhz": max(bandwidths) / 1e6,
        "crossover_mhz_at_worst_margin": worst_margin["crossover"] / 1e6,
        "kvco_low_mhz_per_v": min(row["kvco"] for row in rows) / 1e6,
        "kvco_high_mhz_per_v": max(row["kvco"] for row in rows) / 1e6,
        "locked_vctrl_v": lock["vctrl"],
        "locked_kvco_mhz_per_v": lock["kvco_hz_per_v"] / 1e6,
        "locked_bandwidth_mhz": model.bandwidth_hz(params) / 1e6,
        "locked_phase_margin_deg": model.phase_margin_deg(params),
        "icp_up_ua": params.icp_up * 1e6,
        "icp_dn_ua": params.icp_down * 1e6,
        "r1_kohm": params.r1 / 1e3,
        "r1_ac_kohm": fitted["r1"] / 1e3,
        "c1_pf": params.c1 * 1e12,
        "c2_pf": params.c2 * 1e12,
        "r3_kohm": params.r3 / 1e3,
        "c3_pf": params.c3 * 1e12,
        "varactor_port_pf": params.varactor_port * 1e12,
        "settle_1ns_worst_us": max(settling) * 1e6,
        "cpu_s": cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
