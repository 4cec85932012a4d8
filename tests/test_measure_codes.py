import numpy as np
import pytest

from measure.codes import count_errors, sample_codes

VDD = 1.2


def step_table(before, after, names=("d3", "d2", "d1", "d0")):
    """Code before at 0 to 5 ns, then a 100 ps edge to code after, held to 10 ns."""
    time = np.array([0, 5e-9, 5.1e-9, 10e-9])
    table = {"time": time}
    for position, name in enumerate(names):
        shift = len(names) - 1 - position
        low = VDD * ((before >> shift) & 1)
        high = VDD * ((after >> shift) & 1)
        table[name] = np.array([low, low, high, high])
    return table


def test_codes_before_and_after_an_edge():
    table = step_table(0b0011, 0b1110)
    assert sample_codes(table, [2e-9, 8e-9], VDD) == [3, 14]


def test_bit_order_follows_bits():
    table = step_table(0b0011, 0b1110)
    assert sample_codes(table, [2e-9], VDD, bits=("d0", "d1", "d2", "d3")) == [12]


def test_mid_edge_is_unresolved():
    table = step_table(0b0011, 0b1110)
    assert sample_codes(table, [5.05e-9], VDD) == [None]


def test_ngspice_vector_names():
    table = step_table(0b0101, 0b1010, names=("v(d3)", "v(d2)", "v(d1)", "v(d0)"))
    assert sample_codes(table, [1e-9, 9e-9], VDD) == [5, 10]


def test_interpolation_and_thresholds():
    # d0 ramps from 0 to vdd over 1 ns, other bits low
    time = np.array([0, 1e-9])
    table = {"time": time, "d0": VDD * time / 1e-9}
    for name in ("d3", "d2", "d1"):
        table[name] = np.zeros(2)
    codes = sample_codes(table, [0.25e-9, 0.35e-9, 0.5e-9, 0.65e-9, 0.75e-9], VDD)
    assert codes == [0, None, None, None, 1]


def test_thresholds_scale_with_supply():
    table = {"time": np.array([0, 1e-9])}
    for name in ("d3", "d2", "d1", "d0"):
        table[name] = np.full(2, 0.8)
    assert sample_codes(table, [0.5e-9], 1.08) == [15]
    assert sample_codes(table, [0.5e-9], 1.32) == [None]
    assert sample_codes(table, [0.5e-9], 3.0) == [0]


def test_time_outside_record_fails():
    table = step_table(1, 2)
    with pytest.raises(ValueError):
        sample_codes(table, [11e-9], VDD)
    with pytest.raises(ValueError):
        sample_codes(table, [-1e-9], VDD)


def test_missing_bit_fails():
    table = step_table(1, 2)
    del table["d1"]
    with pytest.raises(ValueError):
        sample_codes(table, [2e-9], VDD)


def test_empty_input_fails():
    with pytest.raises(ValueError):
        sample_codes({}, [2e-9], VDD)
    with pytest.raises(ValueError):
        sample_codes(step_table(1, 2), [], VDD)


def test_count_errors():
    assert count_errors([1, 2, 3, 4], [1, 2, 3, 4]) == 0
    assert count_errors([1, None, 3, 5], [1, 2, 3, 4]) == 2
    assert count_errors([4, 3, 2, 1], [1, 2, 3, 4]) == 4


def test_count_errors_bad_input_fails():
    with pytest.raises(ValueError):
        count_errors([1, 2], [1, 2, 3])
    with pytest.raises(ValueError):
        count_errors([], [])
    with pytest.raises(ValueError):
        count_errors([1, 2], [1, None])
