"""Start-up bench, after each run: how often VREF turns after the supply ramp ends.

A turn is a change of direction by more than HYSTERESIS from the last extreme.
Settling gives a few (the end of the ramp, the main loop's take-over); a loop
that rings gives one every half period.
"""

import math
import os
import re
import sys
from pathlib import Path

CURVE_NAME = "startup_curve.txt"
DECK_NAME = "run.sp"
HYSTERESIS = 0.020

SPICE_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
RAMP = re.compile(r"^vsupply\s+supply\s+0\s+pwl\s*\(([^)]*)\)", re.IGNORECASE | re.MULTILINE)


class RingingReadError(Exception):
    pass


def spice_time(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([munp]?)s?", text.strip(), re.IGNORECASE)
    if not match:
        raise RingingReadError(f"unreadable time {text!r}")
    return float(match.group(1)) * SPICE_SCALE[match.group(2).lower()]


def ramp_end(deck_text):
    """The time of the supply's last PWL point."""
    found = RAMP.findall(deck_text)
    if len(found) != 1:
        raise RingingReadError(f"expected one vsupply pwl, found {len(found)}")
    words = found[0].split()
    if len(words) < 4 or len(words) % 2:
        raise RingingReadError(f"unreadable pwl {found[0]!r}")
    return spice_time(words[-2])


# largest change of VREF between two points with the same printed time
REPEAT_TOLERANCE = 1e-6


def read_curve(text):
    """(time, VREF) from wrdata's two columns."""
    times, values = [], []
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise RingingReadError(f"expected two columns: {line!r}")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise RingingReadError(f"unreadable line {line!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise RingingReadError(f"not finite: {line!r}")
        if times and time < times[-1]:
            raise RingingReadError(f"time falls at {line!r}")
        # When Newton cuts the step to femtoseconds and recovers, successive points share
        # their printed time; VREF then moves by far under a microvolt, and one is kept.
        if times and time == times[-1]:
            if abs(value - values[-1]) > REPEAT_TOLERANCE:
                raise RingingReadError(f"time does not rise at {line!r}, and VREF moves")
            continue
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise RingingReadError("fewer than two points")
    return times, values


def turns(times, values, start, hysteresis=HYSTERESIS):
    """Changes of direction by more than hysteresis after start."""
    kept = [value for time, value in zip(times, values) if time >= start]
    if len(kept) < 2:
        raise RingingReadError(f"no points after {start:g} s")
    count, direction = 0, 0
    high = low = extreme = kept[0]
    for value in kept[1:]:
        if direction == 0:
            # the first move sets the direction and is no turn
            high, low = max(high, value), min(low, value)
            if value < high - hysteresis:
                direction, extreme = -1, value
            elif value > low + hysteresis:
                direction, extreme = 1, value
        elif direction > 0:
            if value > extreme:
                extreme = value
            elif value < extreme - hysteresis:
                count, direction, extreme = count + 1, -1, value
        else:
            if value < extreme:
                extreme = value
            elif value > extreme + hysteresis:
                count, direction, extreme = count + 1, 1, value
    return count


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        start = ramp_end((folder / DECK_NAME).read_text())
        times, values = read_curve((folder / CURVE_NAME).read_text())
        count = turns(times, values, start)
    except (OSError, RingingReadError) as error:
        print(f"startup_ringing: {error}", file=sys.stderr)
        return 1
    print(f"turns of VREF by more than {1e3 * HYSTERESIS:g} mV after the ramp ends at {1e6 * start:g} us")
    print(f"reversals = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
