"""Mean channel power: the transistors' supply power plus the logic's power from the kit's Liberty."""

import math
import os
import re
import sys

from events import NUMBER, BadInput, parse

STA_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")


def sta_total_uw(report):
    """The last column but one of OpenSTA's Total row is the power in watts."""
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", report, re.M):
        raise BadInput("the power report has no table header")
    rows = [match for line in report.splitlines() if (match := STA_TOTAL.match(line.strip()))]
    if len(rows) != 1:
        raise BadInput(f"the power report has {len(rows)} Total rows")
    internal, switching, leakage, total = (float(part) for part in rows[0].groups())
    if not (math.isfinite(total) and total > 0):
        raise BadInput("the total power is not a positive number")
    if abs(internal + switching + leakage - total) > 0.01 * total:
        raise BadInput("the power report's parts do not add up to its total")
    return total * 1e6


def mean_power(transistors, logic):
    for name, value in (("transistor_uw", transistors), ("logic_uw", logic)):
        if name not in value:
            raise BadInput(f"{name} is missing")
        if not value[name] > 0:
            raise BadInput(f"{name} is not a positive power")
    return transistors["transistor_uw"], logic["logic_uw"], transistors["transistor_uw"] + logic["logic_uw"]


def main(arguments):
    if arguments[:1] == ["sta"]:
        try:
            if len(arguments) != 2:
                raise BadInput("usage: power.py sta REPORT")
            with open(arguments[1]) as report:
                print(f"logic_uw = {sta_total_uw(report.read()):.3f}")
        except (OSError, ValueError, BadInput) as error:
            print(f"power.py: {error}", file=sys.stderr)
            return 1
        return 0
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = arguments or [os.path.join(folder, "run.log"), os.path.join(folder, "logic.log")]
    try:
        if len(paths) != 2:
            raise BadInput("usage: power.py RUN_LOG LOGIC_LOG")
        with open(paths[0]) as run, open(paths[1]) as logic:
            transistors, gates, total = mean_power(parse(run.read()), parse(logic.read()))
        print(f"logic_uw = {gates:.3f}")
        print(f"mean_uw = {total:.3f}")
    except (OSError, BadInput) as error:
        print(f"power.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
