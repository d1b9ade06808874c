"""Loop of the plan for the model harness tests"""

import model

PERIOD = 8e-9
PRESET = 0.9
TARGET = 4.0e9


def plan_loop():
    return model.LoopParameters(
        icp_up=200e-6, icp_down=200e-6, r1=15e3, c1=33e-12, c2=1.6e-12, r3=8e3, c3=0.25e-12,
        varactor_port=0.25e-12, kvco_hz_per_v=75e6, reset_pulse=100e-12,
    )
