import json
import math
import re
from pathlib import Path

DESIGN = "talring_ctrl"
CORNERS = ("slow", "fast")

# OpenSTA's worst slack when no path reaches the check
NO_PATH = 1e29


class FlowError(RuntimeError):
    pass


def folders(work):
    base = Path(work)
    tail = Path("asap7") / DESIGN / "base"
    return base / "logs" / tail, base / "reports" / tail


def _metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing flow metrics {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def _slack(value, what, path):
    if abs(value) >= NO_PATH:
        raise FlowError(f"{path}: {what} has no constrained path")
    return value


def read_corner(path):
    """Worst setup and hold slack in ps from one corner's report of flow/corner_timing.tcl."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing corner timing report {path}")
    sections, current = {}, None
    for line in path.read_text().splitlines():
        label = re.match(r"section (\w+) (\w+)$", line)
        if label:
            current = label.group(1)
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    slacks = {}
    for section, check in (("setup", "max"), ("hold", "min")):
        if section not in sections:
            raise FlowError(f"{path}: no {section} section")
        found = [re.fullmatch(rf"worst slack {check} (\S+)", line.strip()) for line in sections[section]]
        found = [match.group(1) for match in found if match]
        if len(found) != 1:
            raise FlowError(f"{path}: {len(found)} worst {check} slack lines in the {section} section")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{path}: worst {check} slack {found[0]!r} is not a number") from None
        slacks[section] = _slack(value, section, path)
    if "unconstrained" not in sections:
        raise FlowError(f"{path}: no unconstrained section")
    lines = [line for line in sections["unconstrained"] if line.strip()]
    slacks["unconstrained"] = 0
    if lines:
        count = re.search(r"There (?:are|is) (\d+) unconstrained endpoints?", lines[0])
        if not count:
            raise FlowError(f"{path}: unparsed unconstrained endpoint line {lines[0]!r}")
        slacks["unconstrained"] = int(count.group(1))
    return slacks


def count_drc(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing detailed-route violation report {path}")
    return sum(1 for line in path.read_text().splitlines() if re.match(r"\s*violation type:", line))


def figures(work):
    """The routed controller's figures from the flow's reports under work, slacks in ns.

    The slacks are the worst of the flow's own multi-corner figures and of each corner timed alone, because a
    session with both corners loaded mixes their clock latencies.
    """
    logs, reports = folders(work)
    final = logs / "6_report.json"
    metrics = read_metrics(final)
    setup = [_slack(_metric(metrics, "finish__timing__setup__ws", final), "setup", final)]
    hold = [_slack(_metric(metrics, "finish__timing__hold__ws", final), "hold", final)]
    result = {}
    for corner in CORNERS:
        slacks = read_corner(reports / f"6_timing_{corner}.rpt")
        setup.append(slacks["setup"])
        hold.append(slacks["hold"])
        result[f"setup_slack_{corner}_ns"] = slacks["setup"] / 1000
        result[f"hold_slack_{corner}_ns"] = slacks["hold"] / 1000
        result[f"unconstrained_{corner}"] = slacks["unconstrained"]
    route = logs / "5_2_route.json"
    errors = _metric(read_metrics(route), "detailedroute__route__drc_errors", route)
    listed = count_drc(reports / "5_route_drc.rpt")
    if errors != listed:
        raise FlowError(f"{route} gives {errors:g} violations and 5_route_drc.rpt lists {listed}")
    result["setup_slack_ns"] = min(setup) / 1000
    result["hold_slack_ns"] = min(hold) / 1000
    result["violations"] = listed
    return result
