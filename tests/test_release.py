"""Tests of the first feedback edge's measurement after the release"""

import pytest

from hilpll import kit, spice
from hilpll.bench import release

CASES = kit.ROOT / "tests" / "cases"
PHASES = ("0", "188p")


def test_errors_are_read_by_phase_with_their_sign():
    print("the tt log: +122.34 ps at phase 0 and -189.4 ps at 188p, not the latest or earliest lines")
    errors = release.read_first_edges((CASES / "release_first_edge.txt").read_text(), PHASES)
    assert errors == {"0": pytest.approx(122.34e-12), "188p": pytest.approx(-189.4e-12)}


def test_a_garbled_or_missing_phase_fails():
    for name, message in (("garbled", "reads"), ("short", "no first-edge error at phase 188p")):
        print(f"the {name} log must fail")
        with pytest.raises(spice.SimulationError, match=message):
            release.read_first_edges((CASES / f"release_first_edge_{name}.txt").read_text(), PHASES)


def test_a_phase_printed_twice_fails():
    text = (CASES / "release_first_edge.txt").read_text() + "first_edge_error_0 = 1E-10\n"
    with pytest.raises(spice.SimulationError, match="twice"):
        release.read_first_edges(text, PHASES)


@pytest.mark.parametrize("order", [(0.3e-9, -0.1e-9, 0.05e-9), (0.05e-9, -0.1e-9, 0.3e-9)])
def test_worst_takes_each_sign_and_bounds_in_either_order(order):
    print("errors +300, -100 and +50 ps: latest +300, earliest -100, bounds +400 and -200 ps")
    worst = release.worst_first_edges(dict(zip(("a", "b", "c"), order)))
    assert worst["latest"] == pytest.approx(0.3e-9)
    assert worst["earliest"] == pytest.approx(-0.1e-9)
    assert worst["late_bound"] == pytest.approx(0.4e-9)
    assert worst["early_bound"] == pytest.approx(-0.2e-9)


def test_errors_that_span_a_prescaler_cycle_fail():
    with pytest.raises(ValueError, match="prescaler cycle"):
        release.worst_first_edges({"0": 0.3e-9, "62p": -0.25e-9})
    with pytest.raises(ValueError, match="no first-edge error"):
        release.worst_first_edges({})


def test_deck_takes_the_header_netlist_and_phases(tmp_path):
    print("the retimer bench with signoff's header and netlist over two phases")
    deck = release.first_edge_deck(tmp_path / "header.spice", '.include "/x/netlist.spice"\n', 1.71, ("0", "250p"))
    assert f'.include "{tmp_path / "header.spice"}"\n.param vdd=1.71\n' in deck
    assert '.include "/x/netlist.spice"\n' in deck
    assert "foreach shift 0 250p\n" in deck
    assert ".include header.spice" not in deck and ".include cells.spice" not in deck
    assert "xmatch " in deck


def test_deck_without_its_sweep_fails(tmp_path):
    text = release.RETIME_DECK.read_text().replace("foreach shift", "foreach phase")
    with pytest.raises(spice.SimulationError, match="sweep"):
        release.first_edge_deck(tmp_path / "h", "", 1.8, text=text)
