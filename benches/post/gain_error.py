"""Gain and offset error from the end transitions 1 and 15 that the gain_error deck found."""

import os
import sys

sys.path.insert(0, os.getcwd())

from measure import converter
from measure.linearity import end_point_errors


def main():
    _, _, lsb = converter.settings()
    first, last = converter.read_levels(os.path.join(os.environ["SIGNOFF_DIR"], "run.log"), wanted=(1, 15))
    errors = end_point_errors(first, last, lsb)
    print(f"level1_lsb = {first / lsb:.4f}")
    print(f"level15_lsb = {last / lsb:.4f}")
    for name, value in errors.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
