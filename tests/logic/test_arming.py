"""Tests of the pump arming measure."""

import pytest

from arming import Arming, armings, faults

# cold start: dividers run in the search, reset 16 ns before the pump, released 128 ns after it
COLD_START = [
    (0.0, "cp_en", 0), (0.0, "div_rst_n", 0),
    (6000.0, "div_rst_n", 1),
    (30000.0, "div_rst_n", 0),
    (30016.0, "cp_en", 1),
    (30144.0, "div_rst_n", 1),
]


def test_cold_start_known_answer():
    print("cold start: reset low 16 ns ahead, released 128 ns behind the pump")
    assert armings(COLD_START) == [Arming(30016.0, 16.0, 128.0)]
    assert faults(armings(COLD_START)) == []


def test_order_of_entries_does_not_matter():
    assert armings(COLD_START[::-1]) == armings(COLD_START)


def test_wake_with_reset_low_since_start():
    print("wake: reset low through standby, pump on 128 ns before release")
    edges = [(100.0, "div_rst_n", 0), (100.0, "cp_en", 0), (5100.0, "cp_en", 1), (5228.0, "div_rst_n", 1)]
    assert armings(edges) == [Arming(5100.0, 5000.0, 128.0)]


def test_lead_of_half_or_double_fails():
    print("a lead of 64 ns or 256 ns is a fault, 120 ns and 136 ns are not")
    for lead, bad in ((64.0, True), (256.0, True), (120.0, False), (136.0, False)):
        edges = [(0.0, "div_rst_n", 0), (0.0, "cp_en", 0), (100.0, "cp_en", 1), (100.0 + lead, "div_rst_n", 1)]
        assert bool(faults(armings(edges))) == bad, lead


def test_release_ahead_of_the_pump_fails():
    print("swapped edges: div_rst_n released before cp_en rises")
    edges = [(0.0, "div_rst_n", 0), (0.0, "cp_en", 0), (100.0, "div_rst_n", 1), (228.0, "cp_en", 1)]
    found = armings(edges)
    assert found == [Arming(228.0, 0.0, None)]
    texts = faults(found)
    assert any("low only 0.0 ns" in text for text in texts)
    assert any("never released" in text for text in texts)


def test_reset_with_the_pump_counts_as_not_low():
    print("div_rst_n falls on the same edge as cp_en rises")
    edges = [(0.0, "div_rst_n", 1), (0.0, "cp_en", 0), (50.0, "cp_en", 1), (50.0, "div_rst_n", 0),
             (178.0, "div_rst_n", 1)]
    found = armings(edges)
    assert found == [Arming(50.0, 0.0, 128.0)]
    assert len(faults(found)) == 1


def test_short_reset_ahead_fails():
    edges = [(0.0, "div_rst_n", 1), (0.0, "cp_en", 0), (10.0, "div_rst_n", 0), (14.0, "cp_en", 1),
             (142.0, "div_rst_n", 1)]
    assert faults(armings(edges)) == ["cp_en rise at 14.0 ns: div_rst_n low only 4.0 ns before it"]


def test_pump_off_before_release_abandons_the_arming():
    print("standby in the arming: the pump goes off with the reset still low")
    edges = [(0.0, "div_rst_n", 0), (0.0, "cp_en", 0), (100.0, "cp_en", 1), (150.0, "cp_en", 0),
             (300.0, "div_rst_n", 1)]
    assert armings(edges) == [Arming(100.0, 100.0, None, 50.0)]
    assert faults(armings(edges)) == []


def test_record_ending_in_the_arming_fails():
    edges = [(0.0, "div_rst_n", 0), (0.0, "cp_en", 0), (100.0, "cp_en", 1)]
    assert faults(armings(edges)) == ["cp_en rise at 100.0 ns: div_rst_n never released behind it"]


def test_two_armings_each_checked():
    print("two armings, the second with a short lead, in both orders")
    first = [(0.0, "div_rst_n", 0), (0.0, "cp_en", 0), (100.0, "cp_en", 1), (228.0, "div_rst_n", 1),
             (1000.0, "cp_en", 0), (1200.0, "div_rst_n", 0), (1216.0, "cp_en", 1), (1280.0, "div_rst_n", 1)]
    second = [(0.0, "div_rst_n", 0), (0.0, "cp_en", 0), (100.0, "cp_en", 1), (164.0, "div_rst_n", 1),
              (1000.0, "cp_en", 0), (1200.0, "div_rst_n", 0), (1216.0, "cp_en", 1), (1344.0, "div_rst_n", 1)]
    assert [arming.lead_ns for arming in armings(first)] == [128.0, 64.0]
    assert [arming.lead_ns for arming in armings(second)] == [64.0, 128.0]
    assert len(faults(armings(first))) == 1 and "1216.0" in faults(armings(first))[0]
    assert len(faults(armings(second))) == 1 and "100.0" in faults(armings(second))[0]


def test_unbounded_lead_for_a_wake_in_arm():
    edges = [(0.0, "div_rst_n", 0), (0.0, "cp_en", 0), (100.0, "cp_en", 1), (400.0, "div_rst_n", 1)]
    assert faults(armings(edges)) != []
    assert faults(armings(edges), most_ns=float("inf")) == []


def test_garbled_records_fail():
    print("unknown level, unknown signal, short entry, no reset level")
    with pytest.raises(ValueError, match="not 0 or 1"):
        armings([(0.0, "cp_en", None)])
    with pytest.raises(ValueError, match="unknown signal"):
        armings([(0.0, "vctrl_preset", 1)])
    with pytest.raises(ValueError, match="not \\(time"):
        armings([(0.0, "cp_en")])
    with pytest.raises(ValueError, match="no level"):
        armings([(0.0, "cp_en", 0), (10.0, "cp_en", 1)])
