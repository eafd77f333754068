"""The figures of chop_ctrl's run through the kit's stock OpenROAD flow (flow/run.sh).

Reads three files that the run leaves:
  SLACK         flow/sta.tcl's report: a line 'CORNER CHECK SLACK_NS ENDPOINT' for each corner and check
                (setup, hold) on the routed database with the flow's extracted parasitics ('#' starts a
                comment line);
  ROUTE_JSON    the detailed-routing step's metrics (5_2_route.json): DRC errors and antenna-violating nets
                left after routing and its antenna repair;
  FINISH_JSON   the final report's metrics (6_report.json): the flow's own worst setup and hold slack over
                all its corners, which must agree with the worst of SLACK (the same timing, read twice).
Prints 'setup_slack_ns', 'hold_slack_ns' (the worst over the corners) and 'route_violations' (DRC errors
plus antenna-violating nets), and each corner's slacks on stderr. Exits non-zero, printing no figure, when
a file is missing, a line is garbled or repeated, a corner or check is missing, a slack is not finite, or
the flow's figure differs from this one.
"""
import argparse
import json
import math
import re
import sys

CHECKS = ("setup", "hold")
LINE = re.compile(r"^(\S+) (setup|hold) (\S+) (\S+)$")
# flow/sta.tcl rounds to 4 decimals, the flow's metrics to 6 significant digits (3997.05)
AGREE_NS = 1e-3
AGREE_REL = 1e-5


def parse_slack(text, corners):
    """{(corner, check): (slack_ns, endpoint)} from flow/sta.tcl's report; every corner and check once."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"line {number} is not 'CORNER CHECK SLACK ENDPOINT': {line!r}")
        corner, check, value, endpoint = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise ValueError(f"line {number}: slack {value!r} is not a number") from None
        # OpenSTA gives an unconstrained check a slack of 1e30 (INF): nothing was timed
        if not math.isfinite(slack) or abs(slack) >= 1e29:
            raise ValueError(f"line {number}: slack {value} is no timed path")
        if corner not in corners:
            raise ValueError(f"line {number}: corner {corner!r} is not one of {', '.join(corners)}")
        if (corner, check) in found:
            raise ValueError(f"line {number}: {corner} {check} is given twice")
        found[(corner, check)] = (slack, endpoint)
    missing = [f"{c} {k}" for c in corners for k in CHECKS if (c, k) not in found]
    if missing:
        raise ValueError(f"no slack for {', '.join(missing)}")
    return found


def worst(found, check):
    """(slack_ns, corner, endpoint) of the least slack of one check over the corners."""
    rows = [(slack, corner, endpoint) for (corner, k), (slack, endpoint) in found.items() if k == check]
    if not rows:
        raise ValueError(f"no {check} slack")
    return min(rows)


def metric(metrics, key):
    if key not in metrics:
        raise ValueError(f"the flow's metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"the flow's {key} is {value!r}, not a number")
    return value


def route_violations(metrics):
    """DRC errors plus antenna-violating nets after detailed routing (both whole counts)."""
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metric(metrics, key)
        if value != int(value) or value < 0:
            raise ValueError(f"the flow's {key} is {value!r}, not a count")
        total += int(value)
    return total


def check_agreement(found, finish):
    for check in CHECKS:
        mine = worst(found, check)[0]
        flows = metric(finish, f"finish__timing__{check}__ws")
        if not math.isclose(mine, flows, rel_tol=AGREE_REL, abs_tol=AGREE_NS):
            raise ValueError(f"worst {check} slack {mine} ns over the corners, but the flow's final report "
                             f"has {flows} ns")


def read_json(path):
    with open(path) as handle:
        return json.load(handle)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("slack")
    parser.add_argument("route_json")
    parser.add_argument("finish_json")
    parser.add_argument("--corners", default="slow,fast", help="the corners that must all be timed")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    try:
        with open(args.slack) as handle:
            found = parse_slack(handle.read(), corners)
        check_agreement(found, read_json(args.finish_json))
        violations = route_violations(read_json(args.route_json))
    except (OSError, ValueError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for corner in corners:
        print(f"{corner}: setup {found[(corner, 'setup')][0]:.4f} ns at {found[(corner, 'setup')][1]}, "
              f"hold {found[(corner, 'hold')][0]:.4f} ns at {found[(corner, 'hold')][1]}", file=sys.stderr)
    setup, hold = worst(found, "setup"), worst(found, "hold")
    print(f"setup_slack_ns = {setup[0]:.4f}")
    print(f"hold_slack_ns = {hold[0]:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
