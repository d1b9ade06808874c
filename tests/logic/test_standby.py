"""Tests of the standby clocking count and power estimate."""

import numpy as np
import pytest

from hilpll import kit
from hilpll.bench import logic, standby

CASES = kit.ROOT / "tests" / "cases"
CELLS = (CASES / "standby_cells.lib").read_text()


def test_clock_energy_known_answer():
    print("clock pin energy of two made-up cells at 0.1 ns")
    # rise 0.02 and fall 0.02 pJ, plus 2 fF at 1.8 V
    assert standby.clock_energy_pj(CELLS, "kit_flop") == pytest.approx(0.04648, abs=1e-9)
    # rise 0.005 and fall 0.02 pJ, plus 1 fF at 1.8 V
    assert standby.clock_energy_pj(CELLS, "kit_gate") == pytest.approx(0.02824, abs=1e-9)
    assert standby.clock_energy_pj(CELLS, "kit_flop", slew_ns=0.2) == pytest.approx(0.05648, abs=1e-9)


def test_standby_power_known_answer():
    print("two flops and a gate on the reference, three flops on the logic clock")
    clocking = standby.Clocking(
        ungated={"ref_clk": 2, "clk_logic": 3}, gated={"ref_clk": 0, "clk_logic": 0},
        gates={"ref_clk": 1, "clk_logic": 0},
        cells={"ref_clk": {"ungated": {"kit_flop": 2}}, "clk_logic": {"ungated": {"kit_flop": 3}}},
    )
    power = standby.standby_power_uw(clocking, CELLS, gate_cell="kit_gate")
    assert power == pytest.approx(2 * 0.04648 * 125 + 0.02824 * 125 + 3 * 0.04648 * 62.5, rel=1e-9)
    swapped = standby.standby_power_uw(clocking, CELLS, clock_mhz={"ref_clk": 62.5, "clk_logic": 125.0},
                                       gate_cell="kit_gate")
    assert swapped != pytest.approx(power, rel=0.01)


def test_garbled_liberty_fails():
    garbled = (CASES / "standby_cells_garbled.lib").read_text()
    with pytest.raises(standby.StandbyError, match="unreadable"):
        standby.clock_energy_pj(garbled, "kit_flop")
    with pytest.raises(standby.StandbyError, match="rise_power"):
        standby.clock_energy_pj(garbled, "kit_gate")
    with pytest.raises(standby.StandbyError, match="no cell"):
        standby.clock_energy_pj(CELLS, "nokit_flop")
    with pytest.raises(standby.StandbyError, match="unit"):
        standby.clock_energy_pj(CELLS.replace('"1V"', '"1mV"'), "kit_flop")


def netlist(flop_clocks, gate_clock="a"):
    """A made-up netlist: ports a, b and fb, a gate on GATE_CLOCK, and one flop on each of FLOP_CLOCKS."""
    bits = {"a": 2, "b": 3, "fb": 4, "gated": 11, "other": 12, "enable": 20}
    cells = {
        "gate": {"type": "sky130_fd_sc_hd__dlclkp_1",
                 "connections": {"CLK": [bits[gate_clock]], "GATE": [20], "GCLK": [11]}},
        "other": {"type": "$_OR_", "connections": {"A": [2], "B": [3], "Y": [12]}},
    }
    for number, clock in enumerate(flop_clocks):
        cells[f"flop{number}"] = {"type": "sky130_fd_sc_hd__dfrtp_1",
                                  "connections": {"CLK": [bits[clock]], "D": [30], "Q": [40 + number]}}
    ports = {name: {"direction": "input", "bits": [bits[name]]} for name in ("a", "b", "fb")}
    return {"modules": {"top": {"ports": ports, "cells": cells}}}


def test_classify_known_netlist():
    print("flops direct on a and b, and behind the gate on a")
    clocking = standby.classify(netlist(["a", "gated", "gated", "b", "b", "b", "fb"]), "top",
                                clocks=("a", "b", "fb"))
    assert clocking.ungated == {"a": 1, "b": 3, "fb": 1}
    assert clocking.gated == {"a": 2, "b": 0, "fb": 0}
    assert clocking.gates == {"a": 1, "b": 0, "fb": 0}
    with pytest.raises(standby.StandbyError, match="neither"):
        standby.classify(netlist(["other"]), "top", clocks=("a", "b", "fb"))
    with pytest.raises(standby.StandbyError, match="no clock port"):
        standby.classify(netlist(["a"]), "top", clocks=("a", "nokit_clock"))
    with pytest.raises(standby.StandbyError, match="not on a clock port"):
        standby.classify(netlist(["a"], gate_clock="enable"), "top", clocks=("a", "b", "fb"))
    stray = netlist(["a"])
    stray["modules"]["top"]["cells"]["latch"] = {
        "type": "sky130_fd_sc_hd__dlxtn_1", "connections": {"D": [20], "GATE_N": [2], "Q": [30]}}
    with pytest.raises(standby.StandbyError, match="not the kit's clock gate"):
        standby.classify(stray, "top", clocks=("a", "b", "fb"))


def test_design_keeps_only_synchronisers_clocked(tmp_path):
    print("synthesis of the RTL: flops and gates on each clock")
    design = standby.synthesise(logic.sources(kit.ROOT), logic.TOP, tmp_path, standby.liberty_path())
    clocking = standby.classify(design, logic.TOP)
    print(f"  direct {clocking.ungated}, gated {clocking.gated}, gates {clocking.gates}")
    assert clocking.ungated["ref_clk"] == 2 and clocking.ungated["clk_logic"] == 2
    assert clocking.gates == {"ref_clk": 1, "clk_logic": 1, "fb_count": 0}
    assert clocking.gated["ref_clk"] >= 30 and clocking.gated["clk_logic"] >= 100


# REF stages on transistors

def charge_pulses(period, cycles, charge, idle, offset=0.0, points=200):
    """A supply current that delivers IDLE and a triangle of CHARGE every PERIOD, signed as ngspice gives it."""
    time = np.linspace(0.0, (cycles + 2) * period, (cycles + 2) * points + 1)
    phase = np.mod(time - offset, period) / period
    width = 0.2
    peak = 2 * charge / (width * period)
    pulse = np.where(phase < width, peak * (1 - np.abs(2 * phase / width - 1)), 0.0)
    return time, -(idle + pulse)


def test_cycle_power_known_answer():
    print("10 fC every 16 ns and 1 uA at 1.8 V: (0.625 + 1) uA x 1.8 V = 2.925 uW")
    time, current = charge_pulses(16e-9, 8, 10e-15, 1e-6)
    power = standby.cycle_power_uw(time, current, 1.8, 16e-9, 16e-9, 8)
    assert power == pytest.approx(2.925, rel=1e-3)
    for offset in (3e-9, 7.7e-9, 12.1e-9):
        moved = charge_pulses(16e-9, 8, 10e-15, 1e-6, offset=offset)
        assert standby.cycle_power_uw(*moved, 1.8, 16e-9, 16e-9, 8) == pytest.approx(power, rel=1e-3)
    doubled = charge_pulses(8e-9, 16, 10e-15, 1e-6)
    assert standby.cycle_power_uw(*doubled, 1.8, 8e-9, 16e-9, 16) == pytest.approx(1.8 * 2.25, rel=1e-3)


def test_cycle_power_refuses_a_returned_charge_or_a_garbled_trace():
    time, current = charge_pulses(16e-9, 8, 10e-15, 1e-6)
    with pytest.raises(standby.StandbyError, match="back"):
        standby.cycle_power_uw(time, -current, 1.8, 16e-9, 16e-9, 8)
    with pytest.raises(standby.StandbyError, match="garbled"):
        standby.cycle_power_uw(time, np.where(time > 50e-9, np.nan, current), 1.8, 16e-9, 16e-9, 8)
    with pytest.raises(standby.StandbyError, match="garbled"):
        standby.cycle_power_uw(time[::-1], current, 1.8, 16e-9, 16e-9, 8)
    with pytest.raises(standby.StandbyError, match="covers"):
        standby.cycle_power_uw(time, current, 1.8, 16e-9, 16e-9, 12)
    with pytest.raises(standby.StandbyError, match="times"):
        standby.cycle_power_uw(time[:-1], current, 1.8, 16e-9, 16e-9, 8)


def test_edge_count_known_answer():
    print("a 62.5 MHz square wave rises 8 times in 128 ns")
    time = np.linspace(0, 200e-9, 20001)
    square = np.where(np.mod(time, 16e-9) < 8e-9, 0.0, 1.8)
    assert standby.edge_count(time, square, 0.9, 48e-9, 176e-9) == 8
    assert standby.edge_count(time, 1.8 - square, 0.9, 48e-9, 176e-9) == 8
    assert standby.edge_count(time, np.zeros_like(time), 0.9, 48e-9, 176e-9) == 0


def test_stage_without_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(standby.spice, "run", lambda *args, **keywords: "")
    with pytest.raises(standby.StandbyError, match="wrote no"):
        standby.analog_stage_power("refdiv", tmp_path, tmp_path / "header.spice")


def test_stage_that_does_not_toggle_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 200e-9, 2001)

    def quiet(deck, folder, name):
        rows = np.column_stack([time, np.full_like(time, -1e-6), time, np.zeros_like(time)])
        np.savetxt(folder / f"{name}.txt", rows)

    monkeypatch.setattr(standby.spice, "run", quiet)
    with pytest.raises(standby.StandbyError, match="rose 0 times"):
        standby.analog_stage_power("refdiv", tmp_path, tmp_path / "header.spice")
