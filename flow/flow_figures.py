import json
import math
import re
import sys


class BadInput(Exception):
    pass


def corner_slacks(text, name):
    problems = [line.strip() for line in text.splitlines() if re.match(r"\s*(Warning|Error)", line)]
    if problems:
        raise BadInput(f"{name}: " + "; ".join(problems))
    if not re.search(r"^unclocked_registers = 0$", text, re.M):
        raise BadInput(f"{name}: registers without a clock, or no count of them")
    setup = re.findall(r"^worst slack max (\S+)$", text, re.M)
    hold = re.findall(r"^worst slack min (\S+)$", text, re.M)
    if len(setup) != 1 or len(hold) != 1:
        raise BadInput(f"{name}: no single worst slack")
    try:
        slacks = float(setup[0]), float(hold[0])
    except ValueError as error:
        raise BadInput(f"{name}: {error}") from None
    if not all(math.isfinite(slack) for slack in slacks):
        raise BadInput(f"{name}: no timed path")
    return slacks


def route_violations(metrics, name):
    violations = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(violations, int) or isinstance(violations, bool) or violations < 0:
        raise BadInput(f"{name}: no violation count")
    return violations


def figures(reports, metrics):
    """Worst setup and hold slack over the corners' reports, and the routing violations."""
    if not reports:
        raise BadInput("no timing report")
    slacks = [corner_slacks(text, name) for name, text in reports]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks), route_violations(*metrics)


def main(argv):
    if len(argv) < 2:
        print("usage: flow_figures.py REPORT [REPORT ...] ROUTE_JSON", file=sys.stderr)
        return 1
    try:
        reports = [(path, open(path).read()) for path in argv[:-1]]
        metrics = (json.load(open(argv[-1])), argv[-1])
        setup, hold, violations = figures(reports, metrics)
    except (OSError, ValueError, BadInput) as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
