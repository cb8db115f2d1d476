#!/usr/bin/python3
# Ustov flow figures
import json
import math
import re
import sys
from pathlib import Path

VIOLATIONS = re.compile(r"Number of violations\s*=\s*(\S+?)\.?\s*$")


class FigureError(Exception):
    pass


def read_json(path):
    if not path.is_file():
        raise FigureError(f"missing report {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FigureError(f"{path} is not valid JSON ({error})") from None


def number(text, where):
    if isinstance(text, bool):
        raise FigureError(f"unparsed value {text!r} in {where}")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FigureError(f"unparsed value {text!r} in {where}") from None
    if not math.isfinite(value):
        raise FigureError(f"value {text!r} in {where} is not finite")
    return value


def route_violations(log_folder):
    log = log_folder / "5_2_route.log"
    if not log.is_file():
        raise FigureError(f"missing report {log}")

    # Take the last count of the log
    counts = [line for line in log.read_text(errors="replace").splitlines() if "Number of violations" in line]
    if not counts:
        raise FigureError(f"no 'Number of violations' line in {log}")
    match = VIOLATIONS.search(counts[-1])
    if not match:
        raise FigureError(f"unparsed line in {log}: {counts[-1].strip()!r}")
    violations = number(match.group(1), log)

    # Keep the worse of the log and the metrics
    metrics_file = log_folder / "5_2_route.json"
    if metrics_file.exists():
        metrics = read_json(metrics_file)
        if "detailedroute__route__drc_errors" in metrics:
            violations = max(violations, number(metrics["detailedroute__route__drc_errors"], metrics_file))
    if violations < 0 or violations != int(violations):
        raise FigureError(f"violation count {violations} in {log} is not a count")
    return int(violations)


def check_parasitics(log_folder):
    log = log_folder / "6_report.log"
    if not log.is_file():
        raise FigureError(f"missing report {log}")
    text = log.read_text(errors="replace")
    if "RCX-0045" not in text:
        raise FigureError(f"{log} shows no extraction (RCX-0045), so its slack has no routed parasitics")

    # Refuse a slack taken with some nets unread
    lost = [line for line in text.splitlines() if "STA-1650" in line or "STA-1648" in line]
    if lost:
        raise FigureError(f"the final report left {len(lost)} SPEF entries unread, first: {lost[0].strip()}")


def worst_slack(metrics, key, where):
    pattern = re.compile(re.escape(key) + r"(__corner:(\w+))?$")
    values = {}
    for name, value in metrics.items():
        match = pattern.match(name)
        if match:
            values[match.group(2) or "all"] = number(value, f"{where} ({name})")
    for corner in ("slow", "fast"):
        if corner not in values and "all" not in values:
            raise FigureError(f"no {key} for the {corner} corner in {where}")
    return min(values.values())


def design_size(log_folder):
    metrics = read_json(log_folder / "6_report.json")
    cells = metrics.get("finish__design__instance__count__stdcell")
    area = metrics.get("finish__design__instance__area__stdcell")
    core = metrics.get("finish__design__core__area")
    if None in (cells, area, core):
        return "flow: the report gives no cell count or area"
    return f"flow: {cells} cells with taps, {area} um2 of cells in {core} um2 of core"


def figures(log_folder):
    log_folder = Path(log_folder)
    report = log_folder / "6_report.json"
    metrics = read_json(report)
    check_parasitics(log_folder)
    return {
        "route_violations": route_violations(log_folder),
        "setup_slack_ns": worst_slack(metrics, "finish__timing__setup__ws", report),
        "hold_slack_ns": worst_slack(metrics, "finish__timing__hold__ws", report),
    }


def main(arguments):
    if len(arguments) != 1:
        print("usage: figures.py LOG_FOLDER (the flow's logs/sky130hd/ustov/base)", file=sys.stderr)
        return 2
    try:
        result = figures(arguments[0])
    except FigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(design_size(Path(arguments[0])))
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
