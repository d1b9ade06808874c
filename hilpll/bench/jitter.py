"""Random jitter of the locked loop"""

import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import model
from hilpll import measure, spice
from hilpll.bench import pn, pump, vco
from model import noise

# VCO tuning nodes, points a decade and the ends in Hz; 1 MHz must be a point
VCO_SWEEP = (5, 1e4, 1e8)
# pump output, far enough past the reset pulse's rate for its aliases
PUMP_SWEEP = (10, 1e3, 1e11)

# divider chain driven by a tank stand-in, as the divider block bench
TANK_LEVEL, TANK_SWING = 0.5, 0.35
RELEASE = 1e-9
CHAIN_TIME = 26e-9
CHAIN_STEP = 5e-12
EARLIEST_EDGE = 10e-9
WIRE_SIDES = {"pre_p": 0.95, "pre_n": 0.95, "fb_2g": 1.07, "div1_rst_n": 0.80, "fb_1g": 0.80,
              "fb_500m": 0.80, "fb_250m": 0.80, "fb_125m": 1.58, "pfd_input": 2.7, "fb_count": 2.2,
              "p": 1.6, "n": 1.6}

# The feedback edge at the PFD is a rising fb_125m. Each stage's nodes on its path, latest first,
# with the direction of their edge; the first TSPC stage's clock is the converter's output.
STAGES = (
    ("xdiv4", "tspc_div2_pfd", (("q", "rise"), ("state", "fall"), ("clock", "rise"), ("clock_b", "fall"))),
    ("xdiv3", "tspc_div2", (("q", "rise"), ("state", "fall"), ("clock", "rise"), ("clock_b", "fall"))),
    ("xdiv2", "tspc_div2", (("q", "rise"), ("state", "fall"), ("clock", "rise"), ("clock_b", "fall"))),
    ("xdiv1", "tspc_div2", (("q", "rise"), ("state", "fall"), ("clock", "rise"), ("clock_b", "fall"))),
    ("xfbconv", "cml2cmos", (("out", "rise"), ("drive", "fall"), ("middle", "rise"), ("first_p", "fall"))),
    ("xprescale", "cml_div2", (("outn", "fall"),)),
)
# 10 mV of 1 MHz ripple on the supply; the feedback edge is pushed by a 20 mV step, since the
# chain's delay moves by about a picosecond and the crossings are read to well under that
RIPPLE_V, RIPPLE_HZ = 10e-3, 1e6
EDGE_PUSH_V = 20e-3
# reference path: its edges from 1 ns, and the second one read
REFERENCE_START = 1e-9
REFERENCE_TIME = 12e-9
REFERENCE_CASES = {"follows": "following the supply", "held": "held at the corner's supply"}
GROUPS = {"xdiv4": "tspc", "xdiv3": "tspc", "xdiv2": "tspc", "xdiv1": "tspc", "xfbconv": "converter",
          "xprescale": "prescaler"}


# pump

def pump_noise_deck(ctx, vctrl):
    """Pump and its bias with both sources steered to the output, held at VCTRL."""
    vdd = ctx.corner.vdd
    low, high = PUMP_SWEEP[1], PUMP_SWEEP[2]
    return (
        "* pump noise\n"
        + pump.includes(ctx)
        + f"vdd vdd 0 {vdd}\n"
        + pump.static_drive(vdd)
        + pump.reference_lines("bias", "icp_ref")
        + "* enabled, preset off, up and down on\n"
        + "xpump vdd 0 icp_ref high low high low high low pump_out charge_pump\n"
        + f"vout out 0 dc {vctrl:.5f} ac 1\n"
        + "vmeter pump_out out 0\n"
        + "hmeter meter 0 vmeter 1\n"
        + ".control\n"
        + "set num_threads=1\n"
        + "set filetype=ascii\n"
        + f"noise v(meter) vout dec {PUMP_SWEEP[0]} {low:.3e} {high:.3e} 1\n"
        + "setplot noise1\n"
        + "write pump_noise.raw\n"
        + ".endc\n"
        + ".end\n"
    )


def pump_density(points):
    """Output current density (A^2/Hz) over frequency, and the share of it from the bias, from a noise1 plot."""
    try:
        frequency, total = points["frequency"], points["onoise_spectrum"] ** 2
    except KeyError as error:
        raise spice.SimulationError(f"the pump noise holds no {error}") from error
    generators = pn.generator_densities(points)
    bias = sum(value for name, value in generators.items() if re.sub(r"^[a-z]\.", "", name).startswith("xbias."))
    if not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise spice.SimulationError("the pump noise is not a positive number at every frequency")
    return frequency, total, np.asarray(bias, dtype=float) / total


# divider

def chain_deck(ctx, f_hz, vdd=None):
    """The feedback chain from a tank stand-in at F_HZ to the PFD's load, with the counter stage."""
    vdd = ctx.corner.vdd if vdd is None else vdd
    mim = "sky130_fd_pr__cap_mim_m3_1"
    lines = [
        "* feedback divider chain",
        pump.includes(ctx).rstrip(),
        ".options method=trap",
        f"vdd vdd 0 {vdd}",
        pump.static_drive(vdd).rstrip(),
        pump.reference_lines("bias", "icp_ref").rstrip(),
        "xpump_switch pump_source 0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16",
        "xpump_diode icp_ref icp_ref pump_source vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16",
        f"vreset reset_source 0 pwl(0 0 {RELEASE:.3e} 0 {RELEASE + 50e-12:.3e} {vdd})",
        "xreset reset_source rst_n 0 sky130_fd_pr__res_high_po_0p35 l=1",
        "* tank stand-in, 300 Ohm each side",
        f"vtank_p tank_p 0 sin({TANK_LEVEL} {TANK_SWING} {f_hz:.6e})",
        f"vtank_n tank_n 0 sin({TANK_LEVEL} {-TANK_SWING} {f_hz:.6e})",
        "xrtank_p tank_p p 0 sky130_fd_pr__res_high_po_2p85 l=1.5",
        "xrtank_n tank_n n 0 sky130_fd_pr__res_high_po_2p85 l=1.5",
        "xprescale vdd 0 bias_nbias high p n pre_p pre_n cml_div2",
        "xfbconv vdd 0 bias_nbias high pre_p pre_n fb_2g cml2cmos",
        "xsync vdd 0 fb_2g rst_n div1_rst_n release_sync",
        "xdiv1 vdd 0 fb_2g div1_rst_n fb_1g tspc_div2",
        "xdiv2 vdd 0 fb_1g rst_n fb_500m tspc_div2",
        "xdiv3 vdd 0 fb_500m rst_n fb_250m tspc_div2",
        "xdiv4 vdd 0 fb_250m rst_n fb_125m tspc_div2_pfd",
        "xdiv5 vdd 0 fb_125m rst_n fb_count tspc_div2",
        "* wires, the PFD's input and the counter's load",
    ]
    for node, side in WIRE_SIDES.items():
        target = "fb_125m" if node == "pfd_input" else node
        lines.append(f"xwire_{node} {target} 0 {mim} w={side} l={side}")
    return "\n".join(lines) + "\n"


def ports(netlist, subckt):
    header = pn.subckt_lines(netlist, subckt)[0].split()
    return [name.lower() for name in header[2:]]


def node_devices(netlist, subckt, node):
    """Instance lines of the MOS devices of SUBCKT whose drain is NODE."""
    found = []
    for line in pn.subckt_lines(netlist, subckt)[1:]:
        fields = line.split("$")[0].split()
        if len(fields) > 5 and fields[0].lower().startswith("x") and "fet" in fields[5] and fields[1].lower() == node:
            found.append(" ".join(fields))
    if not found:
        raise spice.SimulationError(f"no transistor drives {node} in {subckt}")
    return found


def chain_instances(deck_text):
    """Connections of each chain instance in the deck, by instance name."""
    connections = {}
    for line in deck_text.splitlines():
        fields = line.split()
        if fields and fields[0] in GROUPS:
            connections[fields[0]] = [name.lower() for name in fields[1:-1]]
    return connections


def net_name(instance, local, port_names, connections):
    """Top-level name of LOCAL inside INSTANCE."""
    if local in port_names:
        return connections[port_names.index(local)]
    return f"{instance}.{local}"


def crossing_before(time_axis, values, level, edge, before):
    """Latest EDGE crossing of LEVEL before BEFORE, with the slope there."""
    found = measure.crossings(time_axis, values, level, edge)
    found = found[found < before]
    if found.size == 0:
        raise spice.SimulationError(f"no {edge} crossing of {level:.3f} V before {before * 1e9:.3f} ns")
    moment = float(found[-1])
    slope = float(np.interp(moment, time_axis, np.gradient(values, time_axis)))
    return moment, abs(slope)


def trace_edges(time_axis, waves, nodes, vdd, last):
    """Crossing time, slew and swing of each node of the path, latest first, from the edge before LAST.

    NODES is [(net, edge)], the CML output last, whose crossing is the differential one.
    """
    found, before = [], last
    for net, edge in nodes:
        if net == "pre_n":
            moment, _ = crossing_before(time_axis, waves["pre_p"] - waves["pre_n"], 0.0, "rise", before)
            slew = abs(float(np.interp(moment, time_axis, np.gradient(waves["pre_n"], time_axis))))
        else:
            moment, slew = crossing_before(time_axis, waves[net], 0.5 * vdd, edge, before)
        window = (time_axis >= moment - 8e-9) & (time_axis <= moment + 1e-9)
        swing = float(np.ptp(waves[net][window]))
        if not (slew > 0 and swing > 0):
            raise spice.SimulationError(f"{net} has no edge at {moment * 1e9:.3f} ns")
        found.append((moment, slew, swing))
        before = moment
    return found


def feedback_edge(ctx, folder, f_hz, vdd, name, saved=("fb_125m",)):
    """Waves of one chain run and the time of its last feedback edge after the first cycles."""
    deck = chain_deck(ctx, f_hz, vdd)
    control = [".control", "set num_threads=1", f"tran 2p {CHAIN_TIME:.3e} 0 {CHAIN_STEP:.3e}",
               f"wrdata {name}.txt " + " ".join(f"v({net})" for net in saved), ".endc", ".end"]
    spice.run(deck + "\n".join(control) + "\n", folder, name)
    time_axis, waves = spice.read_wrdata(folder / f"{name}.txt", list(saved))
    rises = measure.crossings(time_axis, waves["fb_125m"], 0.5 * vdd, "rise")
    rises = rises[(rises > EARLIEST_EDGE) & (rises < time_axis[-1] - 1e-9)]
    if rises.size == 0:
        raise spice.SimulationError(f"{name} gave no feedback edge after its first cycles")
    return time_axis, waves, float(rises[-1])


def reference_deck(ctx, vdd, swing=None):
    """The reference from a kit resistor through the retimer's replica and the matched path to the PFD's load.

    REF_CLK swings from 0 to SWING, or to the supply VDD when SWING is None.
    """
    mim = "sky130_fd_pr__cap_mim_m3_1"
    swing = vdd if swing is None else swing
    return "\n".join([
        "* reference path to the PFD",
        pump.includes(ctx).rstrip(),
        ".options method=trap",
        f"vdd vdd 0 {vdd}",
        pump.static_drive(vdd).rstrip(),
        f"vref ref_source 0 pulse(0 {swing} {REFERENCE_START:.3e} 50p 50p 3.95n 8n)",
        "xrref ref_source ref_clk 0 sky130_fd_pr__res_high_po_0p35 l=1",
        "xretime vdd 0 high ref_clk high ref_retimed div_rst_q pfd_rst_q ref_retime",
        "xmatch vdd 0 ref_retimed ref_pfd ref_match",
        "* wires and the PFD's input, as in the analog top",
        f"xwire_ref_retimed ref_retimed 0 {mim} w=0.95 l=0.95",
        f"xwire_ref_pfd ref_pfd 0 {mim} w=1.58 l=1.58",
        f"xpfd_input ref_pfd 0 {mim} w=2.7 l=2.7",
        f"xwire_div_rst_q div_rst_q 0 {mim} w=2.30 l=2.30",
        f"xwire_pfd_rst_q pfd_rst_q 0 {mim} w=1.58 l=1.58",
    ]) + "\n"


def reference_edge(ctx, folder, vdd, name, swing=None):
    """Time of the reference path's last rising edge at the PFD in a short run at supply VDD, REF_CLK to SWING."""
    control = [".control", "set num_threads=1", f"tran 2p {REFERENCE_TIME:.3e} 0 {CHAIN_STEP:.3e}",
               f"wrdata {name}.txt v(ref_pfd)", ".endc", ".end"]
    spice.run(reference_deck(ctx, vdd, swing) + "\n".join(control) + "\n", folder, name)
    time_axis, waves = spice.read_wrdata(folder / f"{name}.txt", ["ref_pfd"])
    rises = measure.crossings(time_axis, waves["ref_pfd"], 0.5 * vdd, "rise")
    rises = rises[rises > REFERENCE_START + 8e-9]
    if rises.size == 0:
        raise spice.SimulationError(f"{name} gave no reference edge at the PFD after its first cycle")
    return float(rises[-1])


def divider_noise(ctx, folder, f_hz, offsets):
    """Edge jitter of the feedback chain, by group: {group: (s^2 a edge, s^2/Hz at OFFSETS)}, and its last edge."""
    netlist = ctx.netlist.resolve()
    deck = chain_deck(ctx, f_hz)
    connections = chain_instances(deck)

    # path nodes and their devices
    path, nets = [], set()
    for instance, subckt, nodes in STAGES:
        names = ports(netlist, subckt)
        for local, edge in nodes:
            devices = node_devices(netlist, subckt, local)
            terminals = [[net_name(instance, name.lower(), names, connections[instance]) for name in line.split()[1:5]]
                         for line in devices]
            path.append((instance, subckt, local, edge, net_name(instance, local, names, connections[instance]),
                         devices, terminals))
            nets.update(name for row in terminals for name in row)
    nets.update(("pre_p", "pre_n"))
    saved = sorted(name for name in nets if name != "0")

    # one run of the chain
    print(f"divider: chain from a {f_hz / 1e9:.3f} GHz tank stand-in, {CHAIN_TIME * 1e9:.0f} ns", flush=True)
    time_axis, waves, last = feedback_edge(ctx, folder, f_hz, ctx.corner.vdd, "divider_chain", saved)
    waves["0"] = np.zeros(time_axis.size)
    edges = trace_edges(time_axis, waves, [(row[4], row[3]) for row in path], ctx.corner.vdd, last + 1e-12)

    # device noise at each node's crossing
    jobs = {}
    for (instance, subckt, local, _, _, devices, terminals), (moment, _, _) in zip(path, edges):
        for line, nodes in zip(devices, terminals):
            point = tuple(float(np.interp(moment, time_axis, waves[name])) for name in nodes)
            jobs.setdefault((subckt, line), []).append(((instance, local), point))
    print(f"divider: noise of {sum(len(points) for points in jobs.values())} devices at their crossings", flush=True)
    header = ctx.header.resolve()

    def device_run(index, key):
        subckt, line = key
        deck_text = pn.device_deck(header, line, [point for _, point in jobs[key]], f_hz, quantity="id")
        rows = pn.printed_values(spice.run(deck_text, folder, f"divider_device{index}"), "DENSITY", 4)
        if len(rows) != len(jobs[key]):
            raise spice.SimulationError(f"{line.split()[0]} printed {len(rows)} of {len(jobs[key])} points")
        return [(where, row[1] ** 2, row[2] ** 2, abs(row[3])) for (where, _), row in zip(jobs[key], rows)]

    with ThreadPoolExecutor(vco.PARALLEL) as pool:
        results = list(pool.map(lambda item: device_run(*item), enumerate(jobs)))
    by_node = {}
    for rows in results:
        for where, low, high, current in rows:
            white, flicker, largest = by_node.get(where, (0.0, 0.0, 0.0))
            by_node[where] = (white + high, flicker + max(low - high, 0.0), max(largest, current))

    # jitter of each node on its own current and edge
    groups = {}
    for (instance, _, local, *_), (moment, slew, swing) in zip(path, edges):
        white, flicker, current = by_node[(instance, local)]
        variance, slow = noise.edge_jitter(white, flicker, current, slew, swing, offsets, pn.OFFSET_HZ)
        total_variance, total_slow = groups.get(GROUPS[instance], (0.0, 0.0))
        groups[GROUPS[instance]] = (total_variance + variance, total_slow + slow)
    return groups, last


# supply

def supply_deck(body):
    """The VCO bench with its supply driven for AC; echoes the rail, MN's gate and the wells."""
    lines = ["VCO supply transfer", body, ".control", "set num_threads=1", f"ac lin 1 {RIPPLE_HZ:.6e} {RIPPLE_HZ:.6e}"]
    shown = []
    for label, node in supply_nodes():
        lines += [f"let {label}_re = real(v({node}))", f"let {label}_im = imag(v({node}))"]
        shown += [f"$&{label}_re", f"$&{label}_im"]
    lines += ["echo SUPPLY " + " ".join(shown), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def supply_nodes():
    return [("rail", "vdd_vco"), ("gate", pn.GATE)] + [(f"well{k}", node) for k, node in enumerate(pn.WELLS)]


def supply_transfer(log):
    """Complex transfer from the supply to the rail, the gate and the wells' mean, from the echo line."""
    rows = pn.printed_values(log, "SUPPLY", 2 * len(supply_nodes()))
    if len(rows) != 1:
        raise spice.SimulationError(f"the supply AC run printed {len(rows)} lines, not 1")
    parts = [complex(real, imaginary) for real, imaginary in zip(rows[0][::2], rows[0][1::2])]
    return {"rail": parts[0], "gate": parts[1], "wells": complex(np.mean(parts[2:]))}


def well_share(state):
    """Mean DC level of the varactor wells over the rail's, from operating-point node levels STATE."""
    rail = float(state["vdd_vco"])
    levels = np.array([float(state[node]) for node in pn.WELLS])
    if not rail > 0 or not np.all(np.isfinite(levels)):
        raise ValueError(f"rail {rail} V and wells {levels} V give no share")
    share = float(np.mean(levels)) / rail
    if not -0.01 <= share <= 1.01:
        raise ValueError(f"the wells sit at {share:.3f} of the rail, outside it")
    return share


def supply_gain(transfer, rail_hz_per_v, gate_hz_per_v, kvco_hz_per_v, share, gate_follow=0.0):
    """VCO frequency per volt of supply at the ripple frequency, complex.

    The wells move together, so their slices add up to the whole KVCO, and a well that rises acts
    as VCTRL falling. The rail push is read on the whole VCO with its wells biased from the pushed
    rail, so it holds the wells' move at their DC SHARE of the rail already; only the wells' move
    beyond that share is added. The same push holds MN's gate following the rail at GATE_FOLLOW
    (V/V), and only the gate's move beyond that is added.
    """
    wells = transfer["wells"] - share * transfer["rail"]
    gate = transfer["gate"] - gate_follow * transfer["rail"]
    return rail_hz_per_v * transfer["rail"] + gate_hz_per_v * gate + abs(kvco_hz_per_v) * wells


def pfd_pushes(feedback_s_per_v, references):
    """The feedback edge's push less the reference path's for each REF_CLK case, and the case of the largest."""
    if not references:
        raise ValueError("no reference path's push")
    pushes = {}
    for case, reference in references.items():
        push = feedback_s_per_v - reference
        if not math.isfinite(push):
            raise ValueError(f"the push at the PFD with REF_CLK {case} is {push!r} s/V")
        pushes[case] = push
    return pushes, max(pushes, key=lambda case: abs(pushes[case]))


def supply_figures(ctx, folder, params, lock, vco_figures, last_edge):
    header, netlist = ctx.header.resolve(), ctx.netlist.resolve()
    print(f"supply: VCO transfer at {RIPPLE_HZ / 1e6:g} MHz and a {EDGE_PUSH_V * 1e3:g} mV push of the chain", flush=True)
    point = vco.operating_point(header, netlist, folder, name="supply_operating_point")
    body, _ = vco.bench_netlist(header, netlist, lock["band"], lock["vctrl"], supply="{vdd} ac 1", state=point["state"],
                                through_filter=False)
    transfer = supply_transfer(spice.run(supply_deck(body), folder, "supply_ac"))
    gain = supply_gain(transfer, vco_figures["rail_mhz_per_v"] * 1e6, vco_figures["gate_mhz_per_v"] * 1e6,
                       lock["kvco_hz_per_v"], well_share(point["state"]), vco_figures["rail_gate_follow"])

    # feedback edge against the supply, at the same edge of the chain
    _, _, pushed = feedback_edge(ctx, folder, lock["f_hz"], ctx.corner.vdd + EDGE_PUSH_V, "divider_supply")
    # A slip of the prescaler's start would move the edge by a whole tank cycle.
    if abs(pushed - last_edge) > 0.25 / lock["f_hz"]:
        raise spice.SimulationError(
            f"the pushed chain's edge lies {(pushed - last_edge) * 1e12:.1f} ps off, over a quarter tank cycle")
    feedback_s_per_v = (pushed - last_edge) / EDGE_PUSH_V

    # reference path's edge for the same push, with REF_CLK's swing following the supply and held
    # The specification leaves REF_CLK's source open, so both cases are run and the worse one is taken.
    nominal = reference_edge(ctx, folder, ctx.corner.vdd, "reference_path")
    pushed_supply = ctx.corner.vdd + EDGE_PUSH_V
    references = {
        "follows": (reference_edge(ctx, folder, pushed_supply, "reference_supply") - nominal) / EDGE_PUSH_V,
        "held": (reference_edge(ctx, folder, pushed_supply, "reference_held", swing=ctx.corner.vdd) - nominal)
        / EDGE_PUSH_V,
    }
    pushes, worse = pfd_pushes(feedback_s_per_v, references)
    reference_s_per_v, edge_s_per_v = references[worse], pushes[worse]
    for case in REFERENCE_CASES:
        print(f"supply: REF_CLK's swing {REFERENCE_CASES[case]}: feedback edge {feedback_s_per_v * 1e9:+.4f} ps/mV, "
              f"reference path {references[case] * 1e9:+.4f} ps/mV, at the PFD {pushes[case] * 1e9:+.4f} ps/mV "
              f"(transistor runs, {EDGE_PUSH_V * 1e3:g} mV push)", flush=True)
    print(f"supply: the supply jitter takes the case with REF_CLK's swing {REFERENCE_CASES[worse]}", flush=True)

    oscillator, edge, total = noise.supply_jitter_s(params, gain, edge_s_per_v, RIPPLE_V, RIPPLE_HZ)
    return {
        "supply_jitter_ps": total * 1e12,
        "supply_jitter_vco_ps": oscillator * 1e12,
        "supply_jitter_divider_ps": edge * 1e12,
        "supply_vco_mhz_per_v": abs(gain) / 1e6,
        "supply_rail_db": 20 * math.log10(max(abs(transfer["rail"]), 1e-12)),
        "supply_gate_db": 20 * math.log10(max(abs(transfer["gate"]), 1e-12)),
        "supply_divider_ps_per_mv": edge_s_per_v * 1e12 / 1e3,
        "supply_feedback_ps_per_mv": feedback_s_per_v * 1e12 / 1e3,
        "supply_reference_ps_per_mv": reference_s_per_v * 1e12 / 1e3,
        "supply_reference_follows_ps_per_mv": references["follows"] * 1e12 / 1e3,
        "supply_reference_held_ps_per_mv": references["held"] * 1e12 / 1e3,
        "supply_divider_follows_ps_per_mv": pushes["follows"] * 1e12 / 1e3,
        "supply_divider_held_ps_per_mv": pushes["held"] * 1e12 / 1e3,
    }


# loop

def run(ctx, params, lock):
    """Jitter figures of the loop at the lock point of PARAMS and LOCK."""
    folder = (ctx.folder / "jitter").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = ctx.header.resolve(), ctx.netlist.resolve()
    f_ref = params.f_ref

    # oscillator, as the pn bench reads it, over the offsets
    print("jitter: VCO noise from the ISF and .noise at the lock point", flush=True)
    vco_figures, spectra = pn.estimate(header, netlist, folder / "vco", lock, VCO_SWEEP)
    offsets = spectra["offset_hz"]
    vco_dbc = pn.add_dbc([spectra[name] for name in pn.ORDER])

    # filter resistors through VCTRL
    filter_dbc = pn.modulation_dbc(params.kvco_hz_per_v, noise.filter_vctrl_density(params, offsets, ctx.corner.temp), offsets)

    # pump with its bias
    print(f"jitter: pump noise at VCTRL {lock['vctrl']:.3f} V", flush=True)
    spice.run(pump_noise_deck(ctx, lock["vctrl"]), folder, "pump_noise")
    frequency, density, bias_share = pump_density(spice.read_points(folder / "pump_noise.raw"))
    # Referred to the input through the loop's own pump gain, the gain at rest, so that the closed loop
    # carries the pump's current noise to the output unchanged.
    pump_dbc = noise.pump_input_dbc(frequency, density, params.reset_pulse, params.pump_gain, f_ref, offsets)

    # divider edges
    groups, last_edge = divider_noise(ctx, folder, lock["f_hz"], offsets)
    divider_dbc = {name: noise.edge_input_dbc(variance, slow, f_ref) for name, (variance, slow) in groups.items()}
    divider_all = pn.add_dbc(list(divider_dbc.values()))

    def jitter_ps(oscillator=None, inputs=()):
        spectrum = None if oscillator is None else (offsets, oscillator)
        return model.integrated_jitter_s(params, spectrum, [(offsets, level) for level in inputs]) * 1e12

    shares = {name: jitter_ps(spectra[name]) for name in pn.ORDER}
    print("jitter: VCO sources alone, ps rms: " + ", ".join(f"{name} {value:.3g}" for name, value in shares.items()),
          flush=True)
    print("jitter: an estimate from .noise and the ISF, because ngspice has no periodic noise analysis and its "
          "devices are silent in transient; the reference's own noise is not included", flush=True)
    at = pn.spot_index(offsets)
    spot = pn.spot_index(frequency)
    variance = sum(value for value, _ in groups.values())
    supply = supply_figures(ctx, folder, params, lock, vco_figures, last_edge)
    print("supply: the oscillator and feedback-edge parts are added as if in phase; the pump's and the PFD's own "
          "supply paths are not included", flush=True)
    return {
        "jitter_ps": jitter_ps(pn.add_dbc([vco_dbc, filter_dbc]), [pump_dbc, divider_all]),
        "jitter_vco_ps": jitter_ps(vco_dbc),
        "jitter_filter_ps": jitter_ps(filter_dbc),
        "jitter_pump_ps": jitter_ps(inputs=[pump_dbc]),
        "jitter_divider_ps": jitter_ps(inputs=[divider_all]),
        "jitter_vco_1mhz_dbc": float(vco_dbc[at]),
        "jitter_vco_100khz_dbc": float(np.interp(5.0, np.log10(offsets), vco_dbc)),
        "jitter_vco_10mhz_dbc": float(np.interp(7.0, np.log10(offsets), vco_dbc)),
        "jitter_pump_density_pa": math.sqrt(density[spot]) * 1e12,
        "jitter_pump_bias_pct": 100 * float(bias_share[spot]),
        "jitter_pump_1mhz_dbc": float(pump_dbc[at]),
        "jitter_divider_edge_fs": math.sqrt(variance) * 1e15,
        **{f"jitter_divider_{name}_fs": math.sqrt(value) * 1e15 for name, (value, _) in groups.items()},
        "jitter_divider_1mhz_dbc": float(divider_all[at]),
        "rail_push_mhz_per_v": vco_figures["rail_mhz_per_v"],
        "gate_push_mhz_per_v": vco_figures["gate_mhz_per_v"],
        "rail_push_move_mv": vco_figures["rail_shift_mv"],
        "gate_push_move_mv": vco_figures["gate_shift_mv"],
        **supply,
    }
