"""The amplified noise of run noise-1 at tt_hot against a hand calculation from its devices' own noise: the thesis's
opamp term of eq. 3.4 for a fully differential stage, loads and second stage counted, in the band of the closed loop
and the next stage's switches and capacitors."""

import math

import pytest

KT = 1.380649e-23 * 398.15

# noise-1, tt_hot: phi2_op.txt and noise_devices.csv per side (A^2/Hz, S), tracking.log, drawn_network
PAIR_GM, PAIR_SID = 1.37995e-3 + 2 * 0.459983e-3, 2.47786e-23 + 2 * 8.25953e-24
LOAD_SID = 3.37086e-23 + 6.74173e-24
CS_GM, CS_SID = 2.32979e-3, 4.80501e-23
SINK_SID = 2 * 2.22318e-23
CS_F = 1.883130e-12
C_SUMMING_OFF = (2.075580e-12 + 2.060791e-12) / 2
CC_F = 1003.0e-15 * 0.9
R_BOT, R_TOP, C_NEXT = 151.416, 1078.08, 0.927576e-12
R_REF, R_FB = 86.5538, 75.7082
SIMULATED_V2 = 2.962868e-08


def hand_v2() -> dict[str, float]:
    beta = CS_F / 2 / C_SUMMING_OFF
    f1 = beta * PAIR_GM / (2 * math.pi * CC_F)
    f2 = 1 / (2 * math.pi * (R_BOT + R_TOP) * C_NEXT)
    first = (PAIR_SID + LOAD_SID) / (2 * beta * PAIR_GM * CC_F) * f2 / (f1 + f2)
    second = 2 * (CS_SID + SINK_SID) / CS_GM ** 2 * math.pi / 2 * f2 ** 2 / (f1 + f2)
    gates = 2 * 4 * KT * (R_REF + R_FB) * math.pi / 2 * f1 * f2 / (f1 + f2)
    return {"beta": beta, "f1": f1, "f2": f2, "first": first, "second": second, "gates": gates}


def test_hand_calculation_of_the_amplified_noise():
    h = hand_v2()
    assert h["beta"] == pytest.approx(0.4553, abs=1e-4)
    assert h["f1"] == pytest.approx(184.6e6, rel=1e-3)
    assert h["f2"] == pytest.approx(139.6e6, rel=1e-3)
    total = h["first"] + h["second"] + h["gates"]
    ratio = math.sqrt(total / SIMULATED_V2)
    assert ratio == pytest.approx(0.876, abs=0.002)
    # a factor of 2 in the rms either way falls outside
    assert 1 / math.sqrt(2) < ratio < math.sqrt(2)
    assert not 1 / math.sqrt(2) < ratio / 2 < math.sqrt(2)
    assert not 1 / math.sqrt(2) < ratio * 2 < math.sqrt(2)
