import numpy as np
import pytest

from measure.sinad import read_record, sinad

SAMPLES = 1024
CYCLES = 511
CASES = "tests/cases"


def quantised_sine(bits, cycles=CYCLES, level_dbfs=-0.5, phase=0.3):
    n = np.arange(SAMPLES)
    amplitude = 2 ** (bits - 1) * 10 ** (level_dbfs / 20)
    wave = amplitude * np.sin(2 * np.pi * cycles * n / SAMPLES + phase)
    return np.clip(np.floor(wave) + 2 ** (bits - 1), 0, 2**bits - 1).astype(int)


def test_four_bit_sine():
    assert sinad(quantised_sine(4), CYCLES)["enob_bits"] == pytest.approx(4.0, abs=0.05)


def test_three_bit_sine_reads_one_bit_less():
    assert sinad(quantised_sine(3), CYCLES)["enob_bits"] == pytest.approx(3.0, abs=0.05)


def test_added_noise_lowers_enob():
    generator = np.random.default_rng(3)
    codes = quantised_sine(6) + generator.integers(-2, 3, SAMPLES)
    clean = sinad(quantised_sine(6), CYCLES)["enob_bits"]
    assert sinad(np.clip(codes, 0, 63), CYCLES)["enob_bits"] < clean - 0.5


def test_tone_at_the_wrong_bin_is_refused():
    with pytest.raises(ValueError, match="bin 509"):
        sinad(quantised_sine(4, cycles=509), CYCLES)


def test_bin_outside_the_record_is_refused():
    with pytest.raises(ValueError):
        sinad(quantised_sine(4), SAMPLES // 2)


def test_record_read_back(tmp_path):
    codes = quantised_sine(4)
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{4 + index} {code} {0.001 * index:.6e}\n" for index, code in enumerate(codes)))
    read, inputs = read_record(path, SAMPLES)
    assert list(read) == list(codes)
    assert inputs[10] == pytest.approx(0.010)


@pytest.mark.parametrize("name", ["model_codes_garbled.txt", "model_codes_gap.txt", "model_codes_range.txt"])
def test_garbled_record_fails(name):
    with pytest.raises(ValueError):
        read_record(f"{CASES}/{name}", 3)


def test_short_or_missing_record_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("4 7 0.0\n5 8 0.001\n")
    with pytest.raises(ValueError, match="not 1024"):
        read_record(path, SAMPLES)
    with pytest.raises(ValueError, match="cannot read"):
        read_record(tmp_path / "none.txt", SAMPLES)
