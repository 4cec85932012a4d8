"""ENOB of the converter's codes for the coherent sine, beside that of an ideal quantizer of the same samples."""

import os
import sys

sys.path.insert(0, os.getcwd())

from measure import converter
from measure.sinad import sinad
from measure.waves import read_table

SAMPLES = 128
BIN = 61


def main():
    fclk, vdd, lsb = converter.settings()
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "codes.txt"))
    edges = [n / fclk for n in range(2, 2 + SAMPLES)]
    _, codes, _ = converter.read_codes(table, edges, fclk, vdd)
    if any(code is None for code in codes):
        raise SystemExit("a code did not settle to logic levels")
    # the ideal quantizer takes the source at the sampling edge itself
    ideal = converter.input_codes(table, [edge + converter.INPUT_LEAD for edge in edges], lsb)
    print("read", " ".join(str(code) for code in codes))
    print(f"enob_bits = {sinad(codes, BIN)['enob_bits']:.3f}")
    print(f"ideal_enob_bits = {sinad(ideal, BIN)['enob_bits']:.3f}")


if __name__ == "__main__":
    main()
