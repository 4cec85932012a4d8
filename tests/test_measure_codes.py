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


def test_settle_times_give_the_last_crossing_before_each_read():
    from measure.codes import settle_times

    time = np.array([0.0, 1.0, 1.1, 2.0, 3.0, 3.1, 4.0, 5.0])
    # d1 rises at 1.05 and d0 at 3.05; d0 then holds through the third read
    table = {"time": time,
             "d1": np.array([0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2]),
             "d0": np.array([0, 0, 0, 0, 0, 1.2, 1.2, 1.2])}
    settled = settle_times(table, [2.0, 3.5, 4.5], 1.2, bits=("d1", "d0"))
    assert settled == pytest.approx([1.05, 3.05, 3.5])
    assert settle_times(table, [2.0], 1.2, bits=("d1", "d0"), start=1.5) == pytest.approx([1.5])


def test_settle_times_take_the_later_of_two_bits_in_either_order():
    from measure.codes import settle_times

    time = np.array([0.0, 1.0, 1.2, 2.0, 2.2, 3.0])
    early = np.array([0, 0, 1.2, 1.2, 1.2, 1.2])
    late = np.array([0, 0, 0, 0, 1.2, 1.2])
    for first, second in ((early, late), (late, early)):
        table = {"time": time, "a": first, "b": second}
        assert settle_times(table, [3.0], 1.2, bits=("a", "b")) == pytest.approx([2.1])


def test_settle_times_reject_bad_reads_and_missing_bits():
    from measure.codes import settle_times

    table = {"time": np.array([0.0, 1.0, 2.0]), "a": np.array([0.0, 1.2, 1.2])}
    for reads in ([], [1.5, 1.0], [3.0]):
        with pytest.raises(ValueError):
            settle_times(table, reads, 1.2, bits=("a",))
    with pytest.raises(ValueError):
        settle_times(table, [1.5], 1.2, bits=("b",))
    with pytest.raises(ValueError):
        settle_times(table, [1.5], 1.2, bits=("a",), start=1.8)
