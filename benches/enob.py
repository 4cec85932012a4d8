"""ENOB near Nyquist of the real-number model, its parameters from block simulations at this corner."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure.sinad import read_record, sinad  # noqa: E402
from model_blocks import SIGMA_OFFSET, BenchError, Run, parameters, run_model  # noqa: E402

SAMPLES = 1024
# odd, so that every sample falls on its own phase; 511/1024 of fclk is just under Nyquist
CYCLES = 511
LEVEL_DBFS = -0.5
SEED = 7


def main():
    try:
        run = Run()
        values = parameters(run)
        full_scale = 2**3 * run.lsb
        record = run_model(run, "model_sine", values, SIGMA_OFFSET=SIGMA_OFFSET, KTC_NOISE=True, SEED=SEED,
                           AMPLITUDE=full_scale * 10 ** (LEVEL_DBFS / 20), FREQUENCY=CYCLES / SAMPLES * run.fclk,
                           PHASE=0.3, SAMPLES=SAMPLES, FIRST=4)
        codes, _ = read_record(record, SAMPLES)
        result = sinad(codes, CYCLES)
    except (BenchError, ValueError) as error:
        sys.exit(f"enob: {error}")

    print("# taps " + " ".join(f"{tap:.5f}" for tap in values["TAPS"]))
    print(f"tau_ps = {values['TAU'] * 1e12:.1f}")
    print(f"offset_mv = {values['OFFSET'] * 1e3:.3f}")
    print(f"reference_gain = {values['GAIN']:.5f}")
    print(f"noise_uv = {values['NOISE'] * 1e6:.1f}")
    print(f"kt_c_uv = {math.sqrt(2 * 1.380649e-23 * (run.temperature + 273.15) / values['CIN']) * 1e6:.1f}")
    print(f"sinad_db = {result['sinad_db']:.3f}")
    print(f"enob_bits = {result['enob_bits']:.4f}")


if __name__ == "__main__":
    main()
