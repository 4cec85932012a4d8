"""Transition levels of the real-number model, noise and mismatch off, against the extracted core's."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure.converter import read_levels  # noqa: E402
from measure.linearity import end_point_errors  # noqa: E402
from measure.sinad import read_record  # noqa: E402
from measure.transitions import staircase_levels  # noqa: E402
from model_blocks import BenchError, Run, parameters, run_model, simulate  # noqa: E402

# staircase of the model: 0.01 LSB a sample across the 15 transitions
STEP_LSB = 0.01
SPAN_LSB = 7.6

# the linearity search, narrowed for the core without mismatch: a window of +/-0.16 LSB about each
# ideal level, so four passes resolve the same 0.02 LSB as its six
SEARCH = "benches/linearity.sp"
NARROWED = {
    "let lo = ideal - 0.64*lsb": "let lo = ideal - 0.16*lsb",
    "let hi = ideal + 0.64*lsb": "let hi = ideal + 0.16*lsb",
    "* six passes resolve 0.02 LSB; a search that never saw one end is widened by 1.28 LSB on that side":
        "* four passes resolve 0.02 LSB; a search that never saw one end is widened by 0.32 LSB on that side",
    "while pass < 6": "while pass < 4",
    "1.28*lsb": "0.32*lsb",
    "within 3.2 LSB": "within 0.75 LSB",
}


def main():
    try:
        run = Run()
        values = parameters(run, noise=False)
        samples = round(2 * SPAN_LSB / STEP_LSB) + 1
        record = run_model(run, "model_staircase", values, SIGMA_OFFSET=0.0, NOISE=0.0, KTC_NOISE=False,
                           STAIRCASE=True, START=-SPAN_LSB * run.lsb, INCREMENT=STEP_LSB * run.lsb,
                           SAMPLES=samples, FIRST=4)
        codes, inputs = read_record(record, samples)
        model = staircase_levels(inputs, codes)

        simulate(run, SEARCH, "search", replace=NARROWED)
        core = read_levels(run.folder / "search" / "run.log")
        model_ends = end_point_errors(model[0], model[-1], run.lsb)
        core_ends = end_point_errors(core[0], core[-1], run.lsb)
    except (BenchError, ValueError) as error:
        sys.exit(f"agreement: {error}")

    errors = [(level_model - level_core) / run.lsb for level_model, level_core in zip(model, core)]
    for k, (level_model, level_core, error) in enumerate(zip(model, core, errors), start=1):
        print(f"# level {k}: model {level_model / run.lsb:+.4f} LSB, core {level_core / run.lsb:+.4f} LSB, "
              f"difference {error:+.4f} LSB")
    print(f"tau_ps = {values['TAU'] * 1e12:.1f}")
    print(f"offset_mv = {values['OFFSET'] * 1e3:.3f}")
    print(f"reference_gain = {values['GAIN']:.5f}")
    print(f"model_gain_error_lsb = {model_ends['gain_error_lsb']:.4f}")
    print(f"core_gain_error_lsb = {core_ends['gain_error_lsb']:.4f}")
    print(f"max_error_lsb = {max(abs(error) for error in errors):.4f}")


if __name__ == "__main__":
    main()
