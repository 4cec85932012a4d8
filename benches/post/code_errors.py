"""Counts wrong codes in a converter run, gives the latest settling of D after its clock edge and the input pins' kick."""

import os
import sys

sys.path.insert(0, os.getcwd())

from measure import converter
from measure.codes import count_errors
from measure.kick import input_kick
from measure.waves import read_table


def main():
    fclk, vdd, lsb = converter.settings()
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "codes.txt"))
    time = table[next(iter(table))]
    edges = converter.conversion_edges(fclk, time[-1])
    expected = converter.input_codes(table, edges, lsb)
    _, codes, settled = converter.read_codes(table, edges, fclk, vdd)
    print("expected", " ".join(str(code) for code in expected))
    print("read    ", " ".join("x" if code is None else str(code) for code in codes))
    print(f"code_errors = {count_errors(codes, expected)}")
    print(f"d_valid_ns = {max(time - edge - 1 / fclk for time, edge in zip(settled, edges)) * 1e9:.3f}")

    # pins against their sources after the sampling edges and after the falling edges that start tracking
    for name, edge_times in (("sample", edges), ("track", [edge + 0.5 / fclk for edge in edges])):
        single, differential = input_kick(table, edge_times)
        print(f"kick_{name}_mv = {single * 1e3:.2f}")
        print(f"kick_{name}_diff_mv = {differential * 1e3:.2f}")


if __name__ == "__main__":
    main()
