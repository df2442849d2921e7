"""Tables that ngspice's wrdata writes with one time column and vector names, and values read from them."""

import bisect
import math

from events import BadInput


def read_table(text, columns, what="table", shortest=2):
    """A header line naming time and the columns, then one row a time point, in rising time."""
    names = ("time", *columns)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != list(names):
        raise BadInput(f"the {what} does not start with the columns {' '.join(names)}")
    table = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise BadInput(f"line {number} of the {what} has {len(row)} fields")
        try:
            numbers = [float(field) for field in row]
        except ValueError:
            raise BadInput(f"line {number} of the {what} is not numeric") from None
        if not all(math.isfinite(value) for value in numbers):
            raise BadInput(f"line {number} of the {what} is not finite")
        for name, value in zip(names, numbers):
            table[name].append(value)
    times = table["time"]
    if len(times) < shortest or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BadInput(f"the {what}'s times do not rise, or it has fewer than {shortest} rows")
    return table


def value_at(times, values, time, name="value"):
    """Linear interpolation between the recorded points."""
    if not times[0] <= time <= times[-1]:
        raise BadInput(f"{name} is not recorded at {time:.4g} s")
    index = bisect.bisect_left(times, time)
    if times[index] == time:
        return values[index]
    share = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])
