"""A search deck's control block run in ngspice against ideal comparators at known levels."""

import re
import subprocess

LSB = 0.0375


def search_deck(deck, levels):
    control = deck[deck.index(".control"):]
    params = re.findall(r"^\.(?:param|csparam) .*$", deck, flags=re.M)
    comparators = "".join(f"bt{k} t{k} 0 v={{lev{k} > {level} ? vdd : 0}}\n" for k, level in enumerate(levels, 1))
    return "search against ideal comparators\n.param vdd=1.2 fclk=2e8 vrefp=0.4 vrefn=0.1 vcm=0.25\n" + "\n".join(params) + "\n" + comparators + control


def run_search(tmp_path, deck, levels):
    (tmp_path / "search.sp").write_text(search_deck(deck, levels))
    done = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = {int(k): float(v) for k, v in re.findall(r"^level (\d+) (\S+)$", done.stdout, flags=re.M)}
    return done, found


def ideal(k):
    return (k - 8) * LSB
