"""Tests of the jitter estimate's spectra and referrals"""

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import model
from hilpll import spice
from hilpll.bench import jitter, pn
from model import noise

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23
OFFSETS = np.logspace(4, 8, 21)
F_REF = 125e6


def plan_loop(**changes):
    values = dict(
        icp_up=200e-6, icp_down=200e-6, r1=15e3, c1=33e-12, c2=1.6e-12, r3=8e3,
        c3=0.5e-12, varactor_port=0.25e-12, kvco_hz_per_v=75e6, reset_pulse=200e-12,
    )
    values.update(changes)
    return model.LoopParameters(**values)


def slope_per_decade(levels, offsets=OFFSETS, low=1e5, high=1e6):
    at = lambda f: float(np.interp(math.log10(f), np.log10(offsets), levels))
    return (at(high) - at(low)) / math.log10(high / low)


def isf(dc=0.2):
    grid = np.arange(pn.GRID) * 2 * math.pi / pn.GRID
    return (dc + np.cos(grid)) / 0.5e-12


# VCO spectrum

def test_white_tank_noise_falls_20_db_a_decade():
    print("white tank current on an ISF with a dc moment")
    levels = pn.tank_white_dbc(isf(), 1e-22, OFFSETS)
    assert slope_per_decade(levels) == pytest.approx(-20.0, abs=0.01)


def test_white_device_noise_falls_20_db_a_decade():
    white = np.full(pn.GRID, 1e-22)
    levels = pn.cyclic_spectrum(isf(), white, white, OFFSETS)
    assert slope_per_decade(levels) == pytest.approx(-20.0, abs=0.01)


def test_flicker_device_noise_falls_30_db_a_decade():
    print("flicker alone, through the ISF's dc moment")
    levels = pn.cyclic_spectrum(isf(), np.full(pn.GRID, 1e-20), np.zeros(pn.GRID), OFFSETS)
    assert slope_per_decade(levels) == pytest.approx(-30.0, abs=0.01)
    assert slope_per_decade(levels, low=1e4, high=1e5) == pytest.approx(-30.0, abs=0.01)


def test_flicker_without_a_dc_moment_gives_no_close_in_rise():
    levels = pn.cyclic_spectrum(isf(0.0), np.full(pn.GRID, 1e-20), np.full(pn.GRID, 1e-22), OFFSETS)
    assert slope_per_decade(levels, low=1e4, high=1e5) == pytest.approx(-20.0, abs=0.05)


def test_twice_the_noise_current_gives_6_db():
    low, white = np.full(pn.GRID, 1e-20), np.full(pn.GRID, 1e-22)
    once = pn.cyclic_spectrum(isf(), low, white, OFFSETS)
    twice = pn.cyclic_spectrum(isf(), 4 * low, 4 * white, OFFSETS)
    assert twice - once == pytest.approx(np.full(OFFSETS.size, 20 * math.log10(2)), abs=1e-9)
    assert pn.tank_white_dbc(isf(), 4e-22, OFFSETS) - pn.tank_white_dbc(isf(), 1e-22, OFFSETS) == pytest.approx(
        np.full(OFFSETS.size, 20 * math.log10(2)), abs=1e-9)


def test_spectrum_meets_the_spot_figure_at_1_mhz():
    low, white = np.full(pn.GRID, 3e-21), np.full(pn.GRID, 1e-22)
    levels = pn.cyclic_spectrum(isf(), low, white, OFFSETS)
    assert levels[pn.spot_index(OFFSETS)] == pytest.approx(pn.cyclic_dbc(isf(), low, white), abs=1e-12)


def test_modulation_spectrum_of_a_white_rail():
    print("134 nV/rtHz on a -513 MHz/V rail")
    levels = pn.modulation_dbc(-513e6, np.full(OFFSETS.size, (134e-9) ** 2), OFFSETS)
    assert levels[pn.spot_index(OFFSETS)] == pytest.approx(pn.modulation_dbc(-513e6, (134e-9) ** 2), abs=1e-12)
    assert slope_per_decade(levels) == pytest.approx(-20.0, abs=0.01)
    doubled = pn.modulation_dbc(-1026e6, np.full(OFFSETS.size, (134e-9) ** 2), OFFSETS)
    assert doubled - levels == pytest.approx(np.full(OFFSETS.size, 20 * math.log10(2)), abs=1e-9)


def test_modulation_refuses_a_garbled_density():
    with pytest.raises(ValueError):
        pn.modulation_dbc(1e9, np.array([1e-16, np.nan]), np.array([1e5, 1e6]))
    with pytest.raises(ValueError):
        pn.modulation_dbc(1e9, np.array([1e-16, -1e-16]), np.array([1e5, 1e6]))


def test_flicker_density_splits_at_the_white_floor():
    assert pn.flicker_density(11.0, 1.0, 1e6) == pytest.approx(11.0)
    assert pn.flicker_density(11.0, 1.0, 1e5) == pytest.approx(101.0)
    assert pn.flicker_density(0.5, 1.0, 1e5) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        pn.flicker_density(-1.0, 1.0, 1e5)


def test_spot_index_refuses_a_sweep_without_1_mhz():
    assert pn.spot_index(OFFSETS) == 10
    with pytest.raises(spice.SimulationError):
        pn.spot_index(np.logspace(4, 8, 12))


def test_noise_deck_sweeps_only_when_asked():
    assert "itest lin 1 1.000000e+06 1.000000e+06 1" in pn.noise_deck("* body", 4e9)
    swept = pn.noise_deck("* body", 4e9, jitter.VCO_SWEEP)
    assert "itest dec 5 1.000000e+04 1.000000e+08 1" in swept
    assert "itest lin 1 4.000000e+09 4.000000e+09 1" in swept


def test_device_deck_holds_the_body_when_given():
    deck = pn.device_deck("/kit/header.spice", "Xthird_down_clk state clock third_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15",
                          [(0.9, 1.8, 0.1, 0.0)], 4e9, quantity="id")
    assert "xdut drain gate source body sky130_fd_pr__nfet_01v8 w=2 l=0.15" in deck
    assert "alter vbody dc=0.000000" in deck
    assert "@m.xdut.msky130_fd_pr__nfet_01v8[id]" in deck
    with pytest.raises(ValueError):
        pn.device_deck("/kit/header.spice", "Xa d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15", [(0.9, 1.8, 0.1, 0.0), (1, 1, 0)], 4e9)


# pump

def test_pump_white_noise_at_its_pulse_share():
    print("white pump noise over a 200 ps pulse of an 8 ns period")
    frequency = np.logspace(3, 11, 81)
    density = np.full(frequency.size, (20e-12) ** 2)
    levels = noise.pump_input_dbc(frequency, density, 200e-12, 200e-6, F_REF, OFFSETS)
    expected = 0.5 * (200e-12 * F_REF) * (20e-12) ** 2 * (2 * math.pi / 200e-6) ** 2
    assert levels == pytest.approx(np.full(OFFSETS.size, 10 * math.log10(expected)), abs=0.05)


def test_pump_white_noise_halves_with_half_the_pulse():
    frequency = np.logspace(3, 11, 81)
    density = np.full(frequency.size, (20e-12) ** 2)
    full = noise.pulsed_density(frequency, density, 200e-12, F_REF, OFFSETS)
    half = noise.pulsed_density(frequency, density, 100e-12, F_REF, OFFSETS)
    assert half / full == pytest.approx(np.full(OFFSETS.size, 0.5), rel=0.01)


def test_pump_slow_noise_takes_the_square_of_the_share():
    print("pump noise that stops well below the reference")
    frequency = np.logspace(3, 11, 81)
    density = np.where(frequency < 20e6, 1e-20, 0.0)
    full = noise.pulsed_density(frequency, density, 200e-12, F_REF, np.array([1e4, 1e5]))
    half = noise.pulsed_density(frequency, density, 100e-12, F_REF, np.array([1e4, 1e5]))
    assert full == pytest.approx(np.full(2, (200e-12 * F_REF) ** 2 * 1e-20), rel=0.01)
    assert half / full == pytest.approx(np.full(2, 0.25), rel=0.01)


def test_pump_referral_refuses_a_short_or_garbled_density():
    frequency = np.logspace(3, 11, 81)
    density = np.full(frequency.size, 1e-22)
    with pytest.raises(ValueError):
        noise.pump_input_dbc(frequency[:50], density[:50], 200e-12, 200e-6, F_REF, OFFSETS)
    with pytest.raises(ValueError):
        noise.pump_input_dbc(frequency[20:], density[20:], 200e-12, 200e-6, F_REF, OFFSETS)
    garbled = density.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        noise.pump_input_dbc(frequency, garbled, 200e-12, 200e-6, F_REF, OFFSETS)
    with pytest.raises(ValueError):
        noise.pump_input_dbc(frequency, density, 9e-9, 200e-6, F_REF, OFFSETS)
    with pytest.raises(ValueError):
        noise.pump_input_dbc(frequency, density, 200e-12, 0.0, F_REF, OFFSETS)


def test_pump_density_reads_the_total_and_the_bias_share():
    frequency, density, share = jitter.pump_density(spice.read_points(CASES / "jitter_pump_noise.txt"))
    assert frequency == pytest.approx([1e5, 1e6, 1e7])
    assert density == pytest.approx([(50e-12) ** 2, (10e-12) ** 2, (10e-12) ** 2])
    assert share == pytest.approx([0.36, 0.36, 0.0])


@pytest.mark.parametrize("name", ["jitter_pump_noise_garbled.txt", "jitter_pump_noise_short.txt"])
def test_pump_density_refuses_a_garbled_or_short_file(name):
    with pytest.raises(spice.SimulationError):
        jitter.pump_density(spice.read_points(CASES / name))


# divider

def test_edge_jitter_known_answer():
    print("4 pA/rtHz on a 100 uA edge of 1.8 V at 20 V/ns")
    variance, slow = jitter_case()
    assert variance == pytest.approx((4e-12) ** 2 * 90e-12 / (2 * (100e-6) ** 2), rel=1e-9)
    assert slow[pn.spot_index(OFFSETS)] == pytest.approx((45e-12 / 100e-6) ** 2 * (30e-12) ** 2, rel=1e-9)
    assert slope_per_decade(10 * np.log10(slow)) == pytest.approx(-10.0, abs=1e-6)


def jitter_case(white=(4e-12) ** 2, slew=20e9):
    return noise.edge_jitter(white, (30e-12) ** 2, 100e-6, slew, 1.8, OFFSETS)


def test_edge_jitter_follows_slew_and_noise():
    base, _ = jitter_case()
    assert jitter_case(slew=40e9)[0] == pytest.approx(base / 2, rel=1e-9)
    assert jitter_case(white=(8e-12) ** 2)[0] == pytest.approx(4 * base, rel=1e-9)


def test_edge_referral_of_1_ps():
    print("1 ps of independent edge jitter at 125 MHz")
    levels = noise.edge_input_dbc(1e-24, np.zeros(OFFSETS.size), F_REF)
    assert levels == pytest.approx(np.full(OFFSETS.size, 10 * math.log10((2 * math.pi) ** 2 * F_REF * 1e-24)), abs=1e-9)
    assert levels[0] == pytest.approx(-143.07, abs=0.01)


@pytest.mark.parametrize("current, slew, swing", [(0.0, 20e9, 1.8), (1e-4, 0.0, 1.8), (1e-4, 20e9, float("nan"))])
def test_edge_jitter_refuses_a_garbled_edge(current, slew, swing):
    with pytest.raises(ValueError):
        noise.edge_jitter(1e-23, 1e-22, current, slew, swing, OFFSETS)


def test_edge_jitter_refuses_a_negative_density():
    with pytest.raises(ValueError):
        noise.edge_jitter(-1e-23, 1e-22, 1e-4, 20e9, 1.8, OFFSETS)


def ramps(times, edges, vdd=1.8, width=50e-12):
    """Waveforms that cross vdd/2 with the given (time, direction) edges."""
    waves = {}
    for name, moments in edges.items():
        level = np.zeros(times.size)
        state = 0.0
        for moment, direction in moments:
            target = vdd if direction == "rise" else 0.0
            ramp = np.clip((times - moment) / width + 0.5, 0, 1)
            level = np.where(times >= moment - width / 2, state + (target - state) * ramp, level)
            state = target
        waves[name] = level
    return waves


def test_trace_edges_walks_back_along_the_path():
    times = np.arange(0, 20e-9, 1e-12)
    waves = ramps(times, {"q": [(5e-9, "rise"), (9e-9, "fall"), (13e-9, "rise")],
                          "state": [(4.8e-9, "fall"), (8.8e-9, "rise"), (12.8e-9, "fall")]})
    found = jitter.trace_edges(times, waves, [("q", "rise"), ("state", "fall")], 1.8, 15e-9)
    assert [moment for moment, _, _ in found] == pytest.approx([13e-9, 12.8e-9], abs=2e-12)
    assert found[0][1] == pytest.approx(1.8 / 50e-12, rel=0.05)
    assert found[0][2] == pytest.approx(1.8, rel=1e-6)


def test_trace_edges_refuses_a_missing_edge():
    times = np.arange(0, 20e-9, 1e-12)
    waves = ramps(times, {"q": [(5e-9, "rise")], "state": [(6e-9, "fall")]})
    with pytest.raises(spice.SimulationError):
        jitter.trace_edges(times, waves, [("q", "rise"), ("state", "fall")], 1.8, 15e-9)


def test_node_devices_and_their_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        "\n.subckt stage vdd vss clk q\n"
        "Xup q mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ pull up\n"
        "Xdown q mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n"
        "Xin mid clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n"
        "Xcap q vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n"
        ".ends stage\n"
    )
    devices = jitter.node_devices(netlist, "stage", "q")
    assert [line.split()[0] for line in devices] == ["Xup", "Xdown"]
    names = jitter.ports(netlist, "stage")
    assert names == ["vdd", "vss", "clk", "q"]
    connections = ["vdd", "0", "fb_1g", "fb_500m"]
    assert jitter.net_name("xdiv2", "q", names, connections) == "fb_500m"
    assert jitter.net_name("xdiv2", "mid", names, connections) == "xdiv2.mid"
    with pytest.raises(spice.SimulationError):
        jitter.node_devices(netlist, "stage", "clk")


def test_chain_deck_names_every_stage_of_the_path():
    connections = jitter.chain_instances(
        "xprescale vdd 0 nb high p n pre_p pre_n cml_div2\nxdiv1 vdd 0 fb_2g rst_n fb_1g tspc_div2\nxother a b c\n")
    assert connections == {"xprescale": ["vdd", "0", "nb", "high", "p", "n", "pre_p", "pre_n"],
                           "xdiv1": ["vdd", "0", "fb_2g", "rst_n", "fb_1g"]}


def test_reference_deck_runs_the_retimer_enabled_into_the_matched_path():
    print("the reference path at 1.71 V: retimer enabled and released, then ref_match into the PFD's load")
    ctx = SimpleNamespace(header=Path("/h/header.spice"), netlist=Path("/h/netlist.spice"))
    deck = jitter.reference_deck(ctx, 1.71)
    assert '.include "/h/header.spice"' in deck and '.include "/h/netlist.spice"' in deck
    assert "vdd vdd 0 1.71\n" in deck and "pulse(0 1.71 " in deck
    assert "xretime vdd 0 high ref_clk high ref_retimed div_rst_q pfd_rst_q ref_retime\n" in deck
    assert "xmatch vdd 0 ref_retimed ref_pfd ref_match\n" in deck
    assert "xpfd_input ref_pfd 0 " in deck



def test_reference_deck_holds_the_swing_when_given():
    print("REF_CLK held at 1.8 V while the supply is pushed to 1.82 V")
    ctx = SimpleNamespace(header=Path("/h/header.spice"), netlist=Path("/h/netlist.spice"))
    deck = jitter.reference_deck(ctx, 1.82, swing=1.8)
    assert "vdd vdd 0 1.82\n" in deck and "pulse(0 1.8 " in deck and "pulse(0 1.82 " not in deck


def test_pfd_pushes_known_answer():
    print("feedback -0.713 ps/mV against the reference path's -0.770 and -0.736 ps/mV")
    pushes, worse = jitter.pfd_pushes(-0.713e-9, {"follows": -0.770e-9, "held": -0.736e-9})
    assert pushes["follows"] == pytest.approx(0.057e-9) and pushes["held"] == pytest.approx(0.023e-9)
    assert worse == "follows"


@pytest.mark.parametrize("follows, held, expected", [
    (-0.70e-9, -0.75e-9, "held"), (-0.75e-9, -0.70e-9, "follows"),
    (-0.68e-9, -0.76e-9, "held"), (-0.76e-9, -0.68e-9, "follows"),
])
def test_pfd_pushes_take_the_larger_size_in_both_orders(follows, held, expected):
    print(f"reference path {follows * 1e9:+.2f} and {held * 1e9:+.2f} ps/mV against -0.71 ps/mV")
    _, worse = jitter.pfd_pushes(-0.71e-9, {"follows": follows, "held": held})
    assert worse == expected


@pytest.mark.parametrize("references", [{}, {"follows": float("nan"), "held": -0.7e-9}, {"held": float("inf")}])
def test_pfd_pushes_refuse_a_missing_or_garbled_push(references):
    print(f"reference path pushes {references}")
    with pytest.raises(ValueError):
        jitter.pfd_pushes(-0.71e-9, references)


# filter and loop

def test_filter_noise_at_low_frequency_is_the_capacitive_divide():
    print("R1 and R3 noise at 10 Hz, where the capacitors divide it")
    params = plan_loop()
    thermal = 4 * BOLTZMANN * (27 + 273.15)
    pump_node = params.c1 + params.c2
    expected = thermal * (params.r1 * (params.c1 / (pump_node + params.c3_total)) ** 2
                          + params.r3 * (pump_node / (pump_node + params.c3_total)) ** 2)
    found = noise.filter_vctrl_density(params, np.array([10.0, 20.0]), 27.0)
    assert found[0] == pytest.approx(expected, rel=1e-3)


def test_filter_noise_grows_with_temperature():
    params = plan_loop()
    cold = noise.filter_vctrl_density(params, OFFSETS, -40.0)
    hot = noise.filter_vctrl_density(params, OFFSETS, 105.0)
    assert hot / cold == pytest.approx(np.full(OFFSETS.size, (105 + 273.15) / (-40 + 273.15)), rel=1e-9)


def test_integrated_jitter_adds_its_sources_in_power():
    params = plan_loop()
    vco = (OFFSETS, -85 - 20 * np.log10(OFFSETS / 1e6))
    pump = (OFFSETS, np.full(OFFSETS.size, -140.0))
    alone = model.integrated_jitter_s(params, vco)
    pumped = model.integrated_jitter_s(params, None, [pump])
    both = model.integrated_jitter_s(params, vco, [pump])
    assert both**2 == pytest.approx(alone**2 + pumped**2, rel=1e-9)
    assert model.integrated_jitter_s(params, None) == 0.0


# supply

def test_supply_jitter_of_the_oscillator_above_the_loop():
    print("1.5 MHz/V with a loop far below the ripple")
    params = plan_loop(kvco_hz_per_v=1.0)
    oscillator, edge, total = noise.supply_jitter_s(params, 1.5e6, 0.0, 10e-3, 1e6)
    assert oscillator == pytest.approx(1.5e6 * 10e-3 / 1e6 / (2 * math.pi * 4e9) / math.sqrt(2), rel=1e-3)
    assert edge == 0.0 and total == oscillator


def test_supply_jitter_of_the_edge_inside_the_loop():
    print("0.03 ps/mV on the feedback edge with a loop far above the ripple")
    params = plan_loop(kvco_hz_per_v=75e9)
    oscillator, edge, total = noise.supply_jitter_s(params, 0.0, 0.03e-12 / 1e-3, 10e-3, 1e6)
    assert edge == pytest.approx(0.3e-12 / math.sqrt(2), rel=1e-3)
    assert total == pytest.approx(edge)
    assert noise.supply_jitter_s(params, 0.0, -0.03e-12 / 1e-3, 10e-3, 1e6)[1] == pytest.approx(edge)


def test_supply_jitter_refuses_a_garbled_sensitivity():
    with pytest.raises(ValueError):
        noise.supply_jitter_s(plan_loop(), complex(float("nan"), 0), 0.0, 10e-3, 1e6)
    with pytest.raises(ValueError):
        noise.supply_jitter_s(plan_loop(), 1e6, 0.0, 0.0, 1e6)


def test_supply_gain_adds_the_paths_with_their_phase():
    transfer = {"rail": 0.03 + 0.01j, "gate": -0.1j, "wells": 0.02}
    gain = jitter.supply_gain(transfer, -500e6, -750e6, -50e6, 0.5)
    assert gain == pytest.approx(-500e6 * (0.03 + 0.01j) + 75e6j + 50e6 * (0.02 - 0.5 * (0.03 + 0.01j)))


def test_supply_gain_counts_the_wells_once_in_the_rail_push():
    # wells at 0.59 of a rail that follows the supply at 0.1 add nothing beyond the rail push
    quiet = jitter.supply_gain({"rail": 0.1, "gate": 0.0, "wells": 0.0}, -90e6, -240e6, 75e6, 0.0)
    following = jitter.supply_gain({"rail": 0.1, "gate": 0.0, "wells": 0.059}, -90e6, -240e6, 75e6, 0.59)
    assert following == pytest.approx(quiet) == pytest.approx(-9e6)
    # a well move beyond its share is added once, at the whole KVCO
    beyond = jitter.supply_gain({"rail": 0.1, "gate": 0.0, "wells": 0.079}, -90e6, -240e6, 75e6, 0.59)
    assert beyond == pytest.approx(-9e6 + 75e6 * 0.02)


def test_supply_gain_counts_the_rail_fed_gate_once():
    # vtrim at 0.43 of a rail that follows the supply at 0.1 adds nothing beyond the rail push
    quiet = jitter.supply_gain({"rail": 0.1, "gate": 0.0, "wells": 0.0}, -120e6, -180e6, 70e6, 0.0, 0.0)
    following = jitter.supply_gain({"rail": 0.1, "gate": 0.043, "wells": 0.0}, -120e6, -180e6, 70e6, 0.0, 0.43)
    assert following == pytest.approx(quiet) == pytest.approx(-12e6)
    # the gate's own move from the supply is added once, at the gate push
    beyond = jitter.supply_gain({"rail": 0.1, "gate": 0.053, "wells": 0.0}, -120e6, -180e6, 70e6, 0.0, 0.43)
    assert beyond == pytest.approx(-12e6 - 180e6 * 0.01)


def test_supply_gain_refuses_a_transfer_without_the_rail():
    with pytest.raises(KeyError):
        jitter.supply_gain({"gate": -0.1j, "wells": 0.02}, -500e6, -750e6, -50e6, 0.5)


def well_state(levels, rail=1.0):
    return {"vdd_vco": rail, **dict(zip(pn.WELLS, levels))}


def test_well_share_known_answer():
    # two wells on vss, six on a 3/8 tap and six on the rail
    levels = [0.0, 0.375, 0.375, 0.375, 1.0, 1.0, 1.0] * 2
    assert len(pn.WELLS) == len(levels)
    assert jitter.well_share(well_state([level * 1.004 for level in levels], 1.004)) == pytest.approx(8.25 / 14)


def test_well_share_refuses_a_garbled_state():
    with pytest.raises(KeyError):
        jitter.well_share({"vdd_vco": 1.0})
    with pytest.raises(ValueError):
        jitter.well_share(well_state([1.8] * len(pn.WELLS)))
    with pytest.raises(ValueError):
        jitter.well_share(well_state([0.5] * len(pn.WELLS), rail=0.0))


def test_supply_transfer_reads_its_echo_and_refuses_a_short_one():
    values = [0.1, 0.0, 0.0, -0.2] + [0.01, 0.0] * len(pn.WELLS)
    found = jitter.supply_transfer("SUPPLY " + " ".join(f"{value:g}" for value in values) + "\n")
    assert found == {"rail": pytest.approx(0.1), "gate": pytest.approx(-0.2j), "wells": pytest.approx(0.01)}
    with pytest.raises(spice.SimulationError):
        jitter.supply_transfer("SUPPLY 0.1 0.0\n")
    with pytest.raises(spice.SimulationError):
        jitter.supply_transfer("nothing printed\n")
