import json
import math
import re
from pathlib import Path

ROW = re.compile(r"^(?P<endpoint>\S.*?)\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)\s+"
                 r"(?P<slack>-?\d+\.\d+)\s+\((?P<state>MET|VIOLATED)\)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S.*)$")
HEADER = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")


def worst_slack(path, check, group=None):
    """Least slack of an OpenSTA endpoint table (report_checks -format end) for check "max" or "min",
    over every path group or over the named one."""
    if check not in ("max", "min"):
        raise ValueError(f"check {check!r} is neither max nor min")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no timing report {path}")
    wanted = "max_delay/setup" if check == "max" else "min_delay/hold"

    groups = {}
    current = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or HEADER.match(line):
            continue
        title = GROUP.match(line)
        if title:
            if title[1] != wanted:
                raise ValueError(f"{path}:{number}: a {title[1]} table in a {wanted} report")
            current = title[2]
            if current in groups:
                raise ValueError(f"{path}:{number}: group {current} appears twice")
            groups[current] = []
            continue
        row = ROW.match(line)
        if not row or current is None:
            raise ValueError(f"{path}:{number}: unparsed line {line!r}")
        required, actual, slack = (float(row[name]) for name in ("required", "actual", "slack"))
        # setup slack is required less actual, hold slack the reverse
        expected = required - actual if check == "max" else actual - required
        if abs(slack - expected) > 2e-4 or (slack >= 0) != (row["state"] == "MET"):
            raise ValueError(f"{path}:{number}: slack {slack} does not follow from its row")
        groups[current].append(slack)

    if not groups:
        raise ValueError(f"{path}: no path group")
    for name, slacks in groups.items():
        if not slacks:
            raise ValueError(f"{path}: group {name} has no endpoint")
    if group is None:
        return min(min(slacks) for slacks in groups.values())
    if group not in groups:
        raise ValueError(f"{path}: no group {group}")
    return min(groups[group])


def metrics(path, names):
    """Values of the named keys of an ORFS metrics file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no metrics file {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    values = {}
    for name in names:
        if name not in data:
            raise ValueError(f"{path}: no {name}")
        value = data[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {name} is {value!r}, not a number")
        values[name] = value
    return values


def count(path, name):
    """A metric that counts, such as violations, as a whole number of at least zero."""
    value = metrics(path, [name])[name]
    if value != int(value) or value < 0:
        raise ValueError(f"{path}: {name} is {value!r}, not a count")
    return int(value)


def flow_figures(work, design="ihp-sg13g2/encoder/base"):
    """Sign-off figures of one ORFS run under WORK_HOME work."""
    work = Path(work)
    reports = work / "reports" / design
    logs = work / "logs" / design
    route = logs / "5_2_route.json"
    final = metrics(logs / "6_report.json", ["finish__design__die__area", "finish__design__instance__area__stdcell",
                                             "finish__design__instance__count__stdcell"])
    setup = reports / "encoder_setup_slow.rpt"
    setup_300 = reports / "encoder_setup_slow_300.rpt"
    return {
        "setup_slack_ns": worst_slack(setup, "max"),
        "hold_slack_ns": worst_slack(reports / "encoder_hold_fast.rpt", "min"),
        "route_violations": count(route, "detailedroute__route__drc_errors")
        + count(route, "detailedroute__antenna__violating__nets"),
        "setup_slack_300_ns": worst_slack(setup_300, "max"),
        "rclk_setup_slack_ns": worst_slack(setup, "max", "rclk"),
        "rclk_setup_slack_300_ns": worst_slack(setup_300, "max", "rclk"),
        "area_um2": final["finish__design__die__area"],
        "cell_area_um2": final["finish__design__instance__area__stdcell"],
        "cell_count": count(logs / "6_report.json", "finish__design__instance__count__stdcell"),
    }
