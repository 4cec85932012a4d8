"""DNL and INL of the fifteen transition levels that the search deck found."""

import os
import sys

sys.path.insert(0, os.getcwd())

from measure import converter
from measure.linearity import figures


def main():
    _, _, lsb = converter.settings()
    levels = converter.read_levels(os.path.join(os.environ["SIGNOFF_DIR"], "run.log"))
    for name, value in figures(levels, lsb).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
