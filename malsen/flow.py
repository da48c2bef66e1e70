"""Violations and slacks of the OpenROAD flow run of malsen_ctrl."""
import json
import re
import sys
from pathlib import Path

from malsen.waves import MeasurementError, print_figures

DESIGN = Path("sky130hd") / "malsen_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = {"max_delay/setup": "setup", "min_delay/hold": "hold"}
SLACK_ROW = re.compile(r"^\S+ \([^)]*\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def _metrics(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not json ({error})") from None


def _number(metrics, key, path):
    if key not in metrics:
        raise MeasurementError(f"{path}: no key {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasurementError(f"{path}: {key} is {value!r}, not a number")
    return value


def violations(route_json, route_log):
    """Routing DRC errors plus antenna nets, from the route metrics and the checker's last report."""
    metrics = _metrics(route_json)
    drc = _number(metrics, "detailedroute__route__drc_errors", route_json)
    antenna = _number(metrics, "detailedroute__antenna__violating__nets", route_json)
    route_log = Path(route_log)
    if not route_log.is_file():
        raise MeasurementError(f"{route_log}: no such file")
    reports = ANTENNA_NETS.findall(route_log.read_text())
    if not reports:
        raise MeasurementError(f"{route_log}: no antenna check report")
    return int(drc) + max(int(antenna), int(reports[-1]))


def report_slacks(report_json):
    """Worst setup and hold slack (ns) that the flow's final report gives."""
    metrics = _metrics(report_json)
    return {"setup": float(_number(metrics, "finish__timing__setup__ws", report_json)),
            "hold": float(_number(metrics, "finish__timing__hold__ws", report_json))}


def corner_slacks(text):
    """{(corner, 'setup'|'hold'): worst slack} from flow/slack.tcl's output."""
    slacks = {}
    corner = check = None
    for line in text.splitlines():
        line = line.strip()
        words = line.split()
        if len(words) == 2 and words[0] == "corner":
            corner, check = words[1], None
        elif words[:1] and words[0] in CHECKS and corner is not None:
            check = CHECKS[words[0]]
        elif "(MET)" in line or "(VIOLATED)" in line:
            match = SLACK_ROW.match(line)
            if not match or corner is None or check is None:
                raise MeasurementError(f"slack report: unparsed line {line!r}")
            key = (corner, check)
            if key in slacks:
                raise MeasurementError(f"slack report: two {check} rows at {corner}")
            try:
                slacks[key] = float(match.group(3))
            except ValueError:
                raise MeasurementError(f"slack report: not a number in {line!r}") from None
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS.values()
               if (corner, check) not in slacks]
    if missing:
        raise MeasurementError(f"slack report: no {', '.join(missing)}")
    return slacks


def worst_slacks(corners, report):
    """The least slack of each check over both corners and the flow's own report."""
    return {check: min([corners[(corner, check)] for corner in CORNERS] + [report[check]])
            for check in CHECKS.values()}


def figures(work):
    work = Path(work)
    logs = work / "logs" / DESIGN
    slack_log = work / "slack.log"
    if not slack_log.is_file():
        raise MeasurementError(f"{slack_log}: no such file")
    corners = corner_slacks(slack_log.read_text())
    worst = worst_slacks(corners, report_slacks(logs / "6_report.json"))
    result = {"violations": violations(logs / "5_2_route.json", logs / "5_2_route.log")}
    for corner in CORNERS:
        for check in CHECKS.values():
            result[f"{check}_slack_{corner}_ns"] = corners[(corner, check)]
    result["setup_slack_ns"] = worst["setup"]
    result["hold_slack_ns"] = worst["hold"]
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m malsen.flow WORK_HOME", file=sys.stderr)
        return 2
    return print_figures("flow", lambda: figures(argv[1]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
