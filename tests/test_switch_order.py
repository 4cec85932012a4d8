import numpy as np
import pytest

from measure.switch_order import resistance_at, switch_order

SWEEP = np.linspace(0, 1.2, 121)
# a PMOS that opens and an NMOS that closes as the gate rises, each 10 kOhm at a known gate voltage
R_AZ = 1e3 * np.exp(SWEEP / 0.5 * np.log(10))
R_LADDER = 1e4 * np.exp(-(SWEEP - 0.6) / 0.2 * np.log(10))


def ramps(az_at, ladder_at):
    """Gates ramping 0 to 1.2 V in 100 ps, the auto-zero gate's ramp starting at az_at, the ladder's at ladder_at."""
    time = np.arange(0, 2e-9, 1e-12)
    az = np.clip((time - az_at) / 100e-12, 0, 1) * 1.2
    ladder = np.clip((time - ladder_at) / 100e-12, 0, 1) * 1.2
    return time, az, ladder


def test_known_order_at_10k():
    time, az, ladder = ramps(0.5e-9, 0.55e-9)
    order, opening, closing = switch_order(time, az, ladder, SWEEP, R_AZ, R_LADDER, 1e4, 0.3e-9)
    # 10 kOhm at 0.5 V for the PMOS and at 0.6 V for the NMOS, 1.2 V in 100 ps
    assert opening == pytest.approx(0.5e-9 + 0.5 / 1.2 * 100e-12, abs=0.5e-12)
    assert closing == pytest.approx(0.55e-9 + 0.6 / 1.2 * 100e-12, abs=0.5e-12)
    assert order == pytest.approx(58.3e-12, abs=1e-12)


def test_ladder_first_is_negative():
    time, az, ladder = ramps(0.6e-9, 0.5e-9)
    order, _, _ = switch_order(time, az, ladder, SWEEP, R_AZ, R_LADDER, 1e4, 0.3e-9)
    assert order < 0


def test_gate_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        resistance_at([1.5], SWEEP, R_AZ)


def test_no_crossing_fails():
    time, az, _ = ramps(0.5e-9, 0.5e-9)
    with pytest.raises(ValueError):
        switch_order(time, az, np.zeros_like(time), SWEEP, R_AZ, R_LADDER, 1e4, 0.3e-9)
