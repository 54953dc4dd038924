#!/usr/bin/env python3
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
NUMBER = re.compile(r"-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?")

# OpenSTA prints an unconstrained slack as about 1e30
UNTIMED_NS = 1e6

# the per-corner slacks carry 4 digits, the flow's own worst slack all of them
AGREEMENT_NS = 0.001


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def refuse_constant(name):
    raise ValueError(name)


def read_metrics(path):
    try:
        return json.loads(read_text(path), parse_constant=refuse_constant)
    except ValueError:
        raise ReportError(f"{path} is no valid metrics file")


def metric(metrics, path, key, count=False):
    if key not in metrics:
        raise ReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{key} in {path} is not a number: {value!r}")
    if count and (value < 0 or value != int(value)):
        raise ReportError(f"{key} in {path} is not a count: {value!r}")
    return int(value) if count else float(value)


def number(text, what, path):
    if not NUMBER.fullmatch(text):
        raise ReportError(f"{what} in {path} is not a number: {text!r}")
    return float(text)


def read_corner_checks(path):
    slacks = {}
    unrouted = None
    corner = None
    for line in read_text(path).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "corner" and len(words) == 2:
            corner = words[1]
            if corner in slacks:
                raise ReportError(f"corner {corner} appears twice in {path}")
            slacks[corner] = {}
        elif words[:2] == ["worst", "slack"] and len(words) == 4 and words[2] in ("max", "min"):
            if corner is None:
                raise ReportError(f"{path} gives a slack before any corner")
            if words[2] in slacks[corner]:
                raise ReportError(f"corner {corner} has two {words[2]} slacks in {path}")
            slack = number(words[3], f"the {words[2]} slack of corner {corner}", path)
            if abs(slack) >= UNTIMED_NS:
                raise ReportError(f"corner {corner} has no timed {words[2]} path in {path}")
            slacks[corner][words[2]] = slack
        elif words[:2] == ["unrouted", "nets"] and len(words) == 3:
            if unrouted is not None:
                raise ReportError(f"{path} counts unrouted nets twice")
            unrouted = number(words[2], "the unrouted net count", path)
            if unrouted < 0 or unrouted != int(unrouted):
                raise ReportError(f"the unrouted net count in {path} is not a count: {words[2]!r}")
        else:
            raise ReportError(f"{path} has an unknown line: {line.strip()!r}")

    for name in CORNERS:
        if name not in slacks:
            raise ReportError(f"{path} has no corner {name}")
        for delay in ("max", "min"):
            if delay not in slacks[name]:
                raise ReportError(f"corner {name} in {path} has no {delay} slack")
    if unrouted is None:
        raise ReportError(f"{path} has no unrouted net count")
    return slacks, int(unrouted)


def figures(route_path, final_path, checks_path):
    route = read_metrics(route_path)
    final = read_metrics(final_path)
    slacks, unrouted = read_corner_checks(checks_path)

    drc = metric(route, route_path, "detailedroute__route__drc_errors", count=True)
    antenna = metric(route, route_path, "detailedroute__antenna__violating__nets", count=True)

    setup = {name: slacks[name]["max"] for name in CORNERS}
    hold = {name: slacks[name]["min"] for name in CORNERS}
    worst_setup = min(setup.values())
    worst_hold = min(hold.values())

    # the corners must give the flow's own worst slacks back
    for worst, key in ((worst_setup, "finish__timing__setup__ws"), (worst_hold, "finish__timing__hold__ws")):
        flow_worst = metric(final, final_path, key)
        if abs(worst - flow_worst) > AGREEMENT_NS:
            raise ReportError(f"the corners' worst slack {worst:.4f} ns differs from {key} {flow_worst:.4f} ns")

    # tap cells left out; filler is not in these figures
    area = metric(final, final_path, "finish__design__instance__area__stdcell")
    tap_area = metric(final, final_path, "finish__design__instance__area__class:tap_cell")
    count = metric(final, final_path, "finish__design__instance__count__stdcell", count=True)
    tap_count = metric(final, final_path, "finish__design__instance__count__class:tap_cell", count=True)

    lines = [
        ("route_violations", str(drc + antenna + unrouted)),
        ("setup_slack_ns", f"{worst_setup:.4f}"),
        ("hold_slack_ns", f"{worst_hold:.4f}"),
    ]
    for name in CORNERS:
        lines.append((f"setup_slack_{name}_ns", f"{setup[name]:.4f}"))
    for name in CORNERS:
        lines.append((f"hold_slack_{name}_ns", f"{hold[name]:.4f}"))
    lines += [
        ("route_drc_violations", str(drc)),
        ("antenna_violations", str(antenna)),
        ("unrouted_nets", str(unrouted)),
        ("cell_area_um2", f"{area - tap_area:.1f}"),
        ("cell_count", str(count - tap_count)),
    ]
    return lines


def main(arguments):
    if len(arguments) != 3:
        print("usage: figures.py ROUTE_METRICS FINAL_METRICS CORNER_CHECKS", file=sys.stderr)
        return 2
    try:
        lines = figures(*arguments)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
