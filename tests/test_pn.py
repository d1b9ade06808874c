"""Tests of the phase noise bench's own measurements."""

import math
from pathlib import Path

import numpy as np
import pytest

from hilpll import plots, spice
from hilpll.bench import pn

CASES = Path(__file__).parent / "cases"
F0 = 4.0e9
PERIOD = 1 / F0
STEP = 1e-12
BOLTZMANN = 1.380649e-23


def density(value):
    """Noise densities lie far under pytest's default absolute tolerance, so compare them relatively."""
    return pytest.approx(value, rel=1e-9, abs=0)


def sinusoid(phase_of_time, stop=20e-9):
    """Time axis and sin(2 pi f0 t + PHASE_OF_TIME(t))."""
    time_axis = np.arange(0, stop, STEP)
    return time_axis, np.sin(2 * math.pi * F0 * time_axis + phase_of_time(time_axis))


def stepped(steps):
    """Phase of time that jumps by each (time, size) of STEPS."""
    return lambda t: sum(size * (t >= moment) for moment, size in steps)


# phase reading

def test_phase_lead_reads_a_step_forward():
    print("phase step of +10 mrad")
    reference = sinusoid(lambda t: 0 * t)
    test = sinusoid(stepped([(5e-9, 0.01)]))
    assert pn.phase_lead(reference, test, 1e-9, 4e-9) == pytest.approx(0.0, abs=1e-6)
    assert pn.phase_lead(reference, test, 6e-9, 9e-9) == pytest.approx(0.01, rel=1e-3)


def test_phase_lead_reads_a_step_back():
    print("phase step of -4 mrad")
    reference = sinusoid(lambda t: 0 * t)
    test = sinusoid(stepped([(5e-9, -0.004)]))
    assert pn.phase_lead(reference, test, 6e-9, 9e-9) == pytest.approx(-0.004, rel=1e-3)


def test_phase_lead_refuses_an_empty_window():
    reference = sinusoid(lambda t: 0 * t)
    with pytest.raises(ValueError):
        pn.phase_lead(reference, reference, 30e-9, 31e-9)


def test_phase_lead_refuses_a_waveform_of_another_frequency():
    reference = sinusoid(lambda t: 0 * t)
    faster = sinusoid(lambda t: 2 * math.pi * 0.3 * F0 * t)
    with pytest.raises(ValueError):
        pn.phase_lead(reference, faster, 10e-9, 15e-9)


def test_cycle_phase_of_a_quarter_period():
    reference = sinusoid(lambda t: 0 * t)
    when = np.array([10 * PERIOD + 0.25 * PERIOD, 20 * PERIOD + 0.75 * PERIOD])
    assert pn.cycle_phase(reference, when) == pytest.approx([math.pi / 2, 3 * math.pi / 2], rel=1e-3)


def test_kick_response_recovers_each_step():
    print("five kicks with known phase steps")
    kicks = np.array([4e-9, 6e-9, 8e-9, 10e-9, 12e-9])
    sizes = np.array([0.002, -0.001, 0.0, 0.003, -0.0025])
    reference = sinusoid(lambda t: 0 * t, stop=14e-9)
    kicked = sinusoid(stepped(zip(kicks, sizes)), stop=14e-9)
    charge = 4e-15
    found = pn.kick_response(reference, kicked, kicks, np.full(kicks.size, charge), PERIOD)
    assert found * charge == pytest.approx(sizes, abs=2e-6)


def test_kick_response_refuses_unordered_kicks():
    reference = sinusoid(lambda t: 0 * t, stop=14e-9)
    with pytest.raises(ValueError):
        pn.kick_response(reference, reference, np.array([6e-9, 4e-9]), np.full(2, 4e-15), PERIOD)


# ISF moments and the phase noise formulas

def test_isf_moments_of_a_known_fourier_series():
    print("ISF 0.1 + 0.8 cos(x + 0.3) + 0.2 cos(2x) at 20 spread phases")
    phases = (np.arange(20) * 7 % 20 + 0.5) * 2 * math.pi / 20
    values = 0.1 + 0.8 * np.cos(phases + 0.3) + 0.2 * np.cos(2 * phases)
    dc, rms = pn.isf_moments(phases, values)
    assert dc == pytest.approx(0.1, abs=0.005)
    assert rms == pytest.approx(math.sqrt(0.01 + 0.32 + 0.02), rel=0.01)


def test_isf_moments_refuse_too_few_samples():
    with pytest.raises(ValueError):
        pn.isf_moments(np.array([0.0, 1.0, 2.0]), np.array([1.0, 0.0, -1.0]))


def test_isf_moments_refuse_a_garbled_sample():
    phases = np.arange(8) * math.pi / 4
    with pytest.raises(ValueError):
        pn.isf_moments(phases, np.where(phases > 3, np.nan, 1.0))


def leeson_case(charge_scale=1.0):
    # A tank of R, C and amplitude V with a sinusoidal ISF gives L = kT / (R C^2 V^2 dw^2).
    resistance, capacitance, amplitude, temperature = 553.0, 1e-12, 0.5, 300.0
    grid = np.arange(pn.GRID) * 2 * math.pi / pn.GRID
    sensitivity = np.cos(grid) / (capacitance * amplitude * charge_scale)
    density = np.full(pn.GRID, 4 * BOLTZMANN * temperature / resistance)
    expected = BOLTZMANN * temperature / (
        resistance * (capacitance * amplitude * charge_scale) ** 2 * (2 * math.pi * pn.OFFSET_HZ) ** 2)
    return sensitivity, density, 10 * math.log10(expected)


def test_cyclic_dbc_matches_the_linear_tank():
    print("tank noise of a 553 Ohm, 1 pF tank at 0.5 V")
    sensitivity, density, expected = leeson_case()
    assert pn.cyclic_dbc(sensitivity, density, density) == pytest.approx(expected, abs=0.01)


def test_cyclic_dbc_falls_6_db_for_twice_the_charge():
    sensitivity, density, expected = leeson_case(2.0)
    assert pn.cyclic_dbc(sensitivity, density, density) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(leeson_case()[2] - 20 * math.log10(2), abs=1e-9)


def test_cyclic_dbc_takes_the_offset_density_through_the_dc_term():
    print("ISF 0.2 + cos x with ten times more noise at the offset")
    grid = np.arange(pn.GRID) * 2 * math.pi / pn.GRID
    charge = 0.5e-12
    sensitivity = (0.2 + np.cos(grid)) / charge
    white = np.full(pn.GRID, 1e-22)
    expected = (0.04 * 10 * 1e-22 + 0.5 * 1e-22) / (2 * charge**2 * (2 * math.pi * pn.OFFSET_HZ) ** 2)
    assert pn.cyclic_dbc(sensitivity, 10 * white, white) == pytest.approx(10 * math.log10(expected), abs=0.01)


def test_cyclic_dbc_of_noise_on_half_the_cycle():
    grid = np.arange(pn.GRID) * 2 * math.pi / pn.GRID
    charge = 0.5e-12
    sensitivity = np.cos(grid) / charge
    density = np.where(np.cos(grid) > 0, 1e-22, 0.0)
    expected = 0.25 * 1e-22 / (2 * charge**2 * (2 * math.pi * pn.OFFSET_HZ) ** 2)
    assert pn.cyclic_dbc(sensitivity, density, density) == pytest.approx(10 * math.log10(expected), abs=0.05)


def test_cyclic_dbc_refuses_a_negative_density():
    grid = np.arange(pn.GRID) * 2 * math.pi / pn.GRID
    with pytest.raises(ValueError):
        pn.cyclic_dbc(np.cos(grid), np.full(pn.GRID, -1e-22), np.full(pn.GRID, 1e-22))


def test_modulation_dbc_of_the_bias_resistor():
    print("13.5 nV/rtHz on a 1 GHz/V port")
    assert pn.modulation_dbc(1e9, (13.5e-9) ** 2) == pytest.approx(-100.40, abs=0.01)
    assert pn.modulation_dbc(0.5e9, (13.5e-9) ** 2) == pytest.approx(-106.42, abs=0.01)


@pytest.mark.parametrize("wells", [[(20e-9) ** 2, (5e-9) ** 2], [(5e-9) ** 2, (20e-9) ** 2]])
def test_well_bound_takes_the_noisiest_well_in_both_orders(wells):
    assert pn.well_bound_dbc(70e6, wells) == pytest.approx(pn.modulation_dbc(70e6, (20e-9) ** 2), abs=1e-9)


def test_add_dbc_of_two_equal_sources():
    assert pn.add_dbc([-110.0, -110.0]) == pytest.approx(-106.99, abs=0.01)


@pytest.mark.parametrize("figures", [{"mp": -112.0, "rbias": -104.0}, {"rbias": -104.0, "mp": -112.0}])
def test_dominant_in_both_orders(figures):
    assert pn.dominant(figures) == "rbias"


def test_budget_groups_sum_each_budget():
    figures = {name: -130.0 for name in pn.ORDER}
    figures.update({"ldo": -115.0, "rbias": -115.0, "trim_dac": -115.0, "mp": -113.0, "mn": -113.0})
    groups = pn.budget_groups(figures)
    assert groups["rail"] == pytest.approx((-115.0, 3.0), abs=1e-9)
    # Rbias and the DAC at -115, the replica and the trim reference at -130
    assert groups["gate"][0] == pytest.approx(-111.85, abs=0.01)
    assert groups["gate"][1] == pytest.approx(-0.15, abs=0.01)
    assert groups["core_coil"][0] == pytest.approx(-109.82, abs=0.01)


def test_budget_groups_refuse_a_missing_source():
    figures = {name: -130.0 for name in pn.ORDER if name != "varactor"}
    with pytest.raises(ValueError, match="varactor"):
        pn.budget_groups(figures)


# ngspice output

def test_group_densities_of_a_noise_print():
    print("noise print of the tank with one generator of each source")
    vectors = spice.read_last_point(CASES / "pn_noise_tank.txt")
    groups = pn.group_densities(pn.generator_densities(vectors))
    assert groups["rbias"] == density(2e-16)
    assert groups["trim_diode"] == density(3e-16)
    assert groups["trim_dac"] == density(1e-17)
    assert groups["coil"] == density(5e-17)
    assert groups["ldo"] == density(4e-18)
    assert groups["other"] == density(7e-18)
    assert vectors["onoise_spectrum"] / vectors["inoise_spectrum"] == pytest.approx(200.0)


def test_read_raw_refuses_a_garbled_file():
    with pytest.raises(spice.SimulationError):
        spice.read_last_point(CASES / "pn_noise_garbled.txt")


def test_read_raw_refuses_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_last_point(tmp_path / "absent.raw")


def test_generator_densities_refuse_a_nan():
    with pytest.raises(spice.SimulationError):
        pn.generator_densities({"onoise_spectrum": 1e-9, "onoise_r.xvco.rcoil": float("nan")})


def test_printed_values_refuse_a_short_row():
    with pytest.raises(spice.SimulationError):
        pn.printed_values("DENSITY 0 1e-12 2e-12 0.01\nDENSITY 1 1e-12 0.01\n", "DENSITY", 4)


# sources table and plot

def test_sources_csv_round_trip(tmp_path):
    rows = {"mp": (-115.0, -120.0, -116.7, 20.0), "rbias": (-109.0, -109.0, -140.0, 80.0)}
    pn.write_sources_csv(tmp_path / "sources.csv", rows)
    assert pn.read_sources_csv(tmp_path / "sources.csv") == rows


def test_sources_csv_refuses_a_garbled_row():
    with pytest.raises(ValueError):
        pn.read_sources_csv(CASES / "pn_sources_garbled.csv")


def test_phase_noise_plot_is_drawn(tmp_path):
    print("plot of the sources case")
    out = tmp_path / "sources.png"
    plots.phase_noise_sources(CASES / "pn_sources.csv", "test", out)
    assert out.stat().st_size > 1000


# kick stimulus

@pytest.mark.parametrize("error", [-0.01, 0.0, 0.006])
def test_kick_plan_spreads_each_node_over_the_cycle(error):
    print(f"kick phases with the tank {error:+.1%} off")
    rises = np.arange(400) / (F0 * (1 + error))
    times, nodes = pn.kick_plan(rises)
    reference = sinusoid(lambda t: 2 * math.pi * F0 * error * t, stop=rises[-1])
    for node in ("p", "n"):
        phases = pn.cycle_phase(reference, times[[k for k, name in enumerate(nodes) if name == node]])
        assert phases.size == pn.KICKS // 2
        expected = (np.arange(pn.KICKS // 2) + (0.5 if node == "n" else 0.0)) * 2 * math.pi / (pn.KICKS // 2)
        wrapped = np.mod(phases + 0.01, 2 * math.pi) - 0.01
        assert np.sort(wrapped) == pytest.approx(expected, abs=1e-3)
    assert np.diff(times).min() > (pn.KICK_CYCLES - 1) * PERIOD


def test_carried_rises_follow_the_last_period():
    rises = np.concatenate([np.arange(10) * 260e-12, 2.34e-9 + np.arange(1, 21) * 250e-12])
    carried = pn.carried_rises(rises, 2.5e-9, 12e-9)
    assert carried[: rises.size] == pytest.approx(rises)
    assert np.diff(carried[rises.size :]) == pytest.approx(250e-12, rel=1e-9)
    assert carried[-1] >= 12e-9 > carried[-2]


def test_carried_rises_refuse_a_short_probe():
    with pytest.raises(ValueError):
        pn.carried_rises(np.arange(10) * 250e-12, 2.4e-9, 12e-9)


def test_kick_plan_refuses_a_short_reference():
    with pytest.raises(ValueError):
        pn.kick_plan(np.arange(100) * PERIOD)


def test_kick_sources_carry_the_kick_charge():
    times, nodes = pn.kick_plan(np.arange(400) * PERIOD)
    lines = pn.kick_sources(times, nodes, 1.0).splitlines()
    assert [line.split()[0] for line in lines] == ["ikick_p", "ikick_n"]
    for line in lines:
        numbers = np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float)
        moment, level = numbers[0::2], numbers[1::2]
        charge = np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(moment))
        assert charge == pytest.approx(pn.KICKS // 2 * pn.KICK_CHARGE, rel=1e-4)
    silent = pn.kick_sources(times, nodes, 0.0).splitlines()
    assert all(float(value) == 0 for value in silent[0].split("pwl(")[1].rstrip(")").split()[1::2])


# netlist reading

def test_instance_line_reads_an_included_cell(tmp_path):
    cell = tmp_path / "core.spice"
    cell.write_text(".subckt vco_core a b\nXnmos n gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 $ note\n.ends vco_core\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(f'.include "{cell}"\n.subckt vco p n\nLcoil p mid 3n\n.ends vco\n')
    assert pn.instance_line(netlist, "vco_core", "xnmos") == "Xnmos n gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.3"
    assert pn.coil_inductance(netlist) == pytest.approx(3e-9)
    with pytest.raises(spice.SimulationError):
        pn.instance_line(netlist, "vco_core", "xabsent")


def test_coil_inductance_refuses_a_garbled_value(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt vco p n\nLcoil p mid 3x\n.ends vco\n")
    with pytest.raises(spice.SimulationError):
        pn.coil_inductance(netlist)


def test_device_deck_holds_the_device_at_each_point():
    deck = pn.device_deck("/kit/header.spice", "Xpmos p n rail rail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35",
                          [(0.5, 0.4, 1.0), (0.9, 0.2, 0.98)], 4e9)
    assert "xdut drain gate source source sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35" in deck
    assert deck.count("noise v(meter) vdrain") == 2
    assert "alter vsource dc=0.980000" in deck
    assert "@m.xdut.msky130_fd_pr__pfet_01v8_lvt[gm]" in deck


def test_group_densities_take_every_finger_of_the_trim_replica():
    print("two replica fingers, a DAC resistor and a rail switch")
    densities = {
        "m.xtrim.xdiode1.msky130_fd_pr__nfet_01v8": 1e-16,
        "m.xtrim.xdiode2.msky130_fd_pr__nfet_01v8": 2e-16,
        "r.xtrim.xbase.x0.r1": 1e-17,
        "m.xtrim.xswitch3.msky130_fd_pr__pfet_01v8_lvt": 3e-18,
    }
    groups = pn.group_densities(densities)
    assert groups["trim_diode"] == density(3e-16)
    assert groups["trim_dac"] == density(1.3e-17)
    assert groups["other"] == 0.0


def test_trim_reference_takes_the_filter_and_the_bias_generator_at_the_gate():
    print("the trim reference's filter resistor and tie, the DAC's amplifier, and the bias generator")
    densities = {
        "r.xtrim.xfilter_res1.r1": 2e-17,
        "m.xtrim.xtie_p.msky130_fd_pr__pfet_01v8_lvt": 1e-18,
        "m.xtrim.xamp_ref.msky130_fd_pr__nfet_01v8_lvt": 4e-17,
        "m.xbias.xmirror_out1.msky130_fd_pr__pfet_01v8_lvt": 3e-16,
        "r.xbias.xscale.r1": 1e-16,
    }
    groups = pn.group_densities(densities)
    assert groups["trim_reference"] == density(2.1e-17)
    assert groups["trim_dac"] == density(4e-17)
    assert pn.prefix_density(densities, pn.REFERENCE_PREFIX) == density(4e-16)
    assert pn.prefix_density(densities, "xldo.") == 0.0
    print("the reference is a gate source in the budget")
    assert "trim_reference" in pn.BUDGETS["gate"][0]
