import pytest

from measure.wake import wake_time

PERIOD = 5e-9
TIMES = [2.5e-9 + PERIOD * index for index in range(20)]
RELEASE = 0.3e-9


def run(pattern):
    """Codes from a string of marks: c correct, w wrong, u unresolved."""
    codes = [{"c": 7, "w": 6, "u": None}[mark] for mark in pattern]
    return codes, [7] * len(pattern)


def test_first_run_of_eight():
    codes, expected = run("wwcccccw" + "c" * 12)
    assert wake_time(codes, expected, TIMES, RELEASE) == pytest.approx(TIMES[8] - RELEASE)


def test_shorter_hold():
    codes, expected = run("wwcccccw" + "c" * 12)
    assert wake_time(codes, expected, TIMES, RELEASE, hold=5) == pytest.approx(TIMES[2] - RELEASE)


def test_unresolved_code_is_wrong():
    codes, expected = run("ccccucccccccc" + "c" * 7)
    assert wake_time(codes, expected, TIMES, RELEASE) == pytest.approx(TIMES[5] - RELEASE)


def test_correct_from_the_start():
    codes, expected = run("c" * 20)
    assert wake_time(codes, expected, TIMES, 0.0) == pytest.approx(TIMES[0])


def test_run_ending_at_the_last_sample():
    codes, expected = run("w" * 12 + "c" * 8)
    assert wake_time(codes, expected, TIMES, RELEASE) == pytest.approx(TIMES[12] - RELEASE)


def test_no_run_fails():
    codes, expected = run("w" * 13 + "c" * 7)
    with pytest.raises(ValueError):
        wake_time(codes, expected, TIMES, RELEASE)


def test_release_after_first_sample_fails():
    codes, expected = run("c" * 20)
    with pytest.raises(ValueError):
        wake_time(codes, expected, TIMES, 3e-9)


def test_bad_input_fails():
    codes, expected = run("c" * 20)
    with pytest.raises(ValueError):
        wake_time(codes[:-1], expected, TIMES, RELEASE)
    with pytest.raises(ValueError):
        wake_time([], [], [], RELEASE)
    with pytest.raises(ValueError):
        wake_time(codes, expected, TIMES[::-1], RELEASE)
