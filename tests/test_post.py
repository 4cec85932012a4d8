"""The benches' post-processing on records written here, with known answers."""

import os
import subprocess
import sys

import numpy as np
import pytest

FCLK = 2e8
PERIOD = 1 / FCLK
LSB = 0.0375
ENV = {"SIGNOFF_FCLK": "2e8", "SIGNOFF_VDD": "1.2", "SIGNOFF_VREFP": "0.4", "SIGNOFF_VREFN": "0.1"}


NAMES = ["time", "v(vinp_drive)", "v(vinn_drive)", "v(d3)", "v(d2)", "v(d1)", "v(d0)"]
CODE_NAMES = ["time", "v(vinp_drive)", "v(vinn_drive)", "v(vinp)", "v(vinn)", "v(d3)", "v(d2)", "v(d1)", "v(d0)"]


def write_wrdata(path, columns, names=NAMES):
    """The layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def write_record(path, codes_in, codes_out, out_delay=1.0e-9, swap=False, kick=0.0):
    """Input held at each code's centre from 0.5 ns after the edge before its sample; D follows one period later.

    The pins follow their sources but for a dip of kick volts on VINP 0.2 ns after every falling clock edge.
    """
    time = np.arange(0, (len(codes_in) + 2) * PERIOD, 20e-12)
    vdiff = np.empty_like(time)
    d = np.zeros((4, time.size))
    for index, t in enumerate(time):
        n = int(np.clip(np.floor((t - 0.5e-9) / PERIOD), 0, len(codes_in) - 1))
        vdiff[index] = (codes_in[n] - 7.5) * LSB
        m = int(np.floor((t - out_delay) / PERIOD)) - 1
        code = codes_out[m - 1] if 1 <= m <= len(codes_out) else 0
        bits = [(code >> 3) & 1, (code >> 2) & 1, (code >> 1) & 1, code & 1]
        if swap:
            bits.reverse()
        d[:, index] = np.array(bits) * 1.2
    dip = np.where(np.abs((time - 0.7 * PERIOD) % PERIOD) < 50e-12, kick, 0.0)
    vinp, vinn = 0.25 + vdiff / 2, 0.25 - vdiff / 2
    write_wrdata(path, [time, vinp, vinn, vinp - dip, vinn, *d], CODE_NAMES)


def run_post(script, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), **ENV)
    return subprocess.run([sys.executable, f"benches/post/{script}"], env=env, capture_output=True, text=True)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no {name} in {output!r}")


CODES = [8, 8] + list(range(16))


def test_code_errors_zero_for_a_right_converter(tmp_path):
    write_record(tmp_path / "codes.txt", CODES, CODES, out_delay=1.3e-9)
    done = run_post("code_errors.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "code_errors") == 0
    assert figure(done.stdout, "d_valid_ns") == pytest.approx(1.3, abs=0.03)


def test_code_errors_counts_one_wrong_code_and_swapped_bits(tmp_path):
    wrong = list(CODES)
    wrong[7] = 6
    write_record(tmp_path / "codes.txt", CODES, wrong)
    assert figure(run_post("code_errors.py", tmp_path).stdout, "code_errors") == 1
    write_record(tmp_path / "codes.txt", CODES, CODES, swap=True)
    swapped = sum(code != int(f"{code:04b}"[::-1], 2) for code in CODES[: len(CODES) - 1])
    assert figure(run_post("code_errors.py", tmp_path).stdout, "code_errors") == swapped


def test_code_errors_catches_a_code_a_cycle_late(tmp_path):
    write_record(tmp_path / "codes.txt", CODES, CODES, out_delay=1.0e-9 + PERIOD)
    assert figure(run_post("code_errors.py", tmp_path).stdout, "code_errors") >= 10


def test_code_errors_gives_the_kick_after_the_falling_edge(tmp_path):
    write_record(tmp_path / "codes.txt", CODES, CODES, out_delay=1.3e-9, kick=0.03)
    done = run_post("code_errors.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "kick_track_mv") == pytest.approx(30, abs=0.01)
    assert figure(done.stdout, "kick_track_diff_mv") == pytest.approx(30, abs=0.01)
    assert figure(done.stdout, "kick_sample_mv") == pytest.approx(0, abs=0.01)


def test_code_errors_fails_without_a_record(tmp_path):
    done = run_post("code_errors.py", tmp_path)
    assert done.returncode != 0
    assert "code_errors" not in done.stdout


def write_wake(folder, releases, wakes):
    """D turns from 0 to the input's code 10 'wake' after each release."""
    lines = ["Circuit: wake", f"releases {len(releases)}"]
    for phase, (release, wake) in enumerate(zip(releases, wakes)):
        time = np.arange(0, release + 25e-9 + 9.5 * PERIOD, 20e-12)
        code = np.where(time >= release + wake, 10, 0)
        bits = [((code >> shift) & 1) * 1.2 for shift in (3, 2, 1, 0)]
        vdiff = np.full(time.size, 2.5 * LSB)
        write_wrdata(folder / f"wake{phase}", [time, 0.25 + vdiff / 2, 0.25 - vdiff / 2, *bits])
        lines.append(f"release {phase} {release:.6g}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_wake_takes_the_slowest_phase(tmp_path):
    releases = [5.2e-9 + phase * 1.25e-9 for phase in range(4)]
    write_wake(tmp_path, releases, [8e-9, 17e-9, 6e-9, 9e-9])
    done = run_post("wake.py", tmp_path)
    assert done.returncode == 0, done.stderr
    wake = figure(done.stdout, "wake_ns")
    assert figure(done.stdout, "wake_phase1_ns") == pytest.approx(wake)
    assert wake == pytest.approx(17, abs=0.03)
    assert figure(done.stdout, "wake_phase2_ns") == pytest.approx(6, abs=0.03)


@pytest.mark.parametrize("old, new", [("releases 4\n", ""), ("release 2", "relaxed 2")])
def test_wake_fails_when_a_release_or_their_count_is_missing(tmp_path, old, new):
    releases = [5.2e-9 + phase * 1.25e-9 for phase in range(4)]
    write_wake(tmp_path, releases, [8e-9] * 4)
    log = (tmp_path / "run.log").read_text().replace(old, new)
    (tmp_path / "run.log").write_text(log)
    done = run_post("wake.py", tmp_path)
    assert done.returncode != 0
    assert "wake_ns" not in done.stdout


@pytest.mark.parametrize("order", [(1, 15), (15, 1)])
def test_gain_error_known_answer_in_either_order(tmp_path, order):
    lines = {1: f"level 1 {-6.6 * LSB}", 15: f"level 15 {6.7 * LSB}"}
    (tmp_path / "run.log").write_text("Circuit: core gain error\n" + "\n".join(lines[k] for k in order) + "\n")
    done = run_post("gain_error.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "gain_error_lsb") == pytest.approx(-0.7, abs=1e-4)
    assert figure(done.stdout, "offset_error_lsb") == pytest.approx(0.05, abs=1e-4)
    assert figure(done.stdout, "level1_lsb") == pytest.approx(-6.6, abs=1e-4)
    assert figure(done.stdout, "level15_lsb") == pytest.approx(6.7, abs=1e-4)


@pytest.mark.parametrize("text", [
    "level 1 -0.2475\nerror: 1 end transitions not bracketed\n",
    "level 1 -0.2475\nlevel 15 0.2x\n",
    "level 1 -0.2475\nlevel 15 0.2486\nlevel 15 0.2486\n",
    "level 15 -0.2475\nlevel 1 0.2486\n",
])
def test_gain_error_missing_garbled_or_swapped_levels_fail(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    done = run_post("gain_error.py", tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_gain_error_without_a_log_fails(tmp_path):
    assert run_post("gain_error.py", tmp_path).returncode != 0


def write_sine(path, codes_of):
    """A coherent sine at bin 61 of 128 samples; D holds codes_of(ideal code) one period after each sample."""
    amplitude = 0.3 * 10 ** (-0.5 / 20)
    time = np.arange(0, 131 * PERIOD, 20e-12)
    vdiff = amplitude * np.sin(2 * np.pi * 61 / 128 * FCLK * (time - PERIOD))
    ideal = np.clip(np.floor(vdiff / LSB) + 8, 0, 15).astype(int)
    d = np.zeros((4, time.size))
    held = 0
    for index, t in enumerate(time):
        n = int(np.floor(t / PERIOD + 1e-9))
        if n >= 2:
            sample = int(round((n - 1) * PERIOD / 20e-12))
            held = codes_of(ideal[min(sample, time.size - 1)])
        d[:, index] = [((held >> shift) & 1) * 1.2 for shift in (3, 2, 1, 0)]
    vinp, vinn = 0.25 + vdiff / 2, 0.25 - vdiff / 2
    write_wrdata(path, [time, vinp, vinn, vinp, vinn, *d], CODE_NAMES)


def test_sine_of_an_ideal_quantizer_reads_its_enob(tmp_path):
    write_sine(tmp_path / "codes.txt", lambda code: code)
    done = run_post("sine.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "enob_bits") == pytest.approx(figure(done.stdout, "ideal_enob_bits"), abs=0.01)
    assert 3.8 < figure(done.stdout, "enob_bits") < 4.2


def test_sine_with_a_lost_bit_reads_lower(tmp_path):
    write_sine(tmp_path / "codes.txt", lambda code: code & 0b1110)
    done = run_post("sine.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "enob_bits") < figure(done.stdout, "ideal_enob_bits") - 0.5


def test_sine_fails_without_a_record(tmp_path):
    done = run_post("sine.py", tmp_path)
    assert done.returncode != 0
    assert "enob_bits" not in done.stdout
