"""Counts wrong codes in a converter run; each sample is compared with the code of its input."""

import os
import sys

sys.path.insert(0, os.getcwd())

from measure import converter
from measure.codes import count_errors, sample_codes
from measure.waves import read_table

BITS = ("v(d3)", "v(d2)", "v(d1)", "v(d0)")


def main():
    fclk, vdd, lsb = converter.settings()
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "codes.txt"))
    time = table[next(iter(table))]
    edges = converter.conversion_edges(fclk, time[-1])
    expected = converter.input_codes(table, edges, lsb)
    reads = [edge + 1 / fclk + converter.OUTPUT_DELAY for edge in edges]
    codes = sample_codes(table, reads, vdd, bits=BITS)
    print("expected", " ".join(str(code) for code in expected))
    print("read    ", " ".join("x" if code is None else str(code) for code in codes))
    print(f"code_errors = {count_errors(codes, expected)}")


if __name__ == "__main__":
    main()
