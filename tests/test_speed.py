"""Tests of the model and transistor loop speed bench"""

import numpy as np
import pytest

import model
from hilpll.bench import speed
from hilpll.bench.stimulus import T_REF


def test_rate_known_answer():
    print("20 us in 4 CPU s is 5 us a CPU second, and 200 ns in 600 s is 1/3000")
    assert speed.rate(20e-6, 4.0) == pytest.approx(5.0)
    assert speed.rate(200e-9, 600.0) == pytest.approx(0.2 / 600)


@pytest.mark.parametrize("span, cpu", [(0.0, 1.0), (1e-6, 0.0), (float("nan"), 1.0), (1e-6, -2.0)])
def test_rate_refuses_what_it_cannot_rate(span, cpu):
    with pytest.raises(ValueError, match="can't be rated"):
        speed.rate(span, cpu)


def test_model_run_covers_its_span_in_lock():
    print("the model started in lock gives one feedback edge a reference period over its span")
    params = model.LoopParameters(
        icp_up=200e-6, icp_down=200e-6, r1=15e3, c1=33e-12, c2=1.6e-12, r3=8e3,
        c3=0.25e-12, varactor_port=0.25e-12, kvco_hz_per_v=75e6,
    )
    vctrl = np.array([0.4, 0.9, 1.4])
    table = model.TuningTable(vctrl, 4.0e9 - 75e6 * (vctrl - 0.9))
    cpu, feedback = speed.model_run(params, table, span=1e-6)
    assert cpu > 0
    periods = np.diff(feedback)
    assert periods.size >= int(1e-6 / T_REF) - 2
    assert periods == pytest.approx(T_REF, rel=1e-3)
