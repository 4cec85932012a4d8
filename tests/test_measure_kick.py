import numpy as np
import pytest

from measure.kick import input_kick


def record(kick_p, kick_n, at=10e-9):
    """Pins that follow a 0.25 V source but for one 100 ps dip of kick_p and kick_n at time at."""
    time = np.arange(0, 20e-9, 10e-12)
    dip = np.where(np.abs(time - at) < 50e-12, 1.0, 0.0)
    source = np.full(time.size, 0.25)
    return {"time": time, "v(vinp_drive)": source, "v(vinn_drive)": source,
            "v(vinp)": source + kick_p * dip, "v(vinn)": source + kick_n * dip}


def test_common_and_differential_kick_known_answer():
    single, differential = input_kick(record(0.044, -0.056, at=10.3e-9), [10e-9])
    assert single == pytest.approx(0.056)
    assert differential == pytest.approx(0.100)


@pytest.mark.parametrize("kicks", [(0.02, 0.05), (0.05, 0.02)])
def test_the_larger_pin_counts_in_either_order(kicks):
    single, _ = input_kick(record(*kicks), [10e-9])
    assert single == pytest.approx(0.05)


def test_a_kick_outside_every_window_is_not_counted():
    single, differential = input_kick(record(0.05, 0.05, at=15e-9), [10e-9])
    assert single == 0.0 and differential == 0.0


def test_an_edge_outside_the_record_fails():
    with pytest.raises(ValueError):
        input_kick(record(0.05, 0.05), [19.5e-9])


def test_a_missing_pin_fails():
    table = record(0.05, 0.05)
    del table["v(vinn)"]
    with pytest.raises(ValueError):
        input_kick(table, [10e-9])
