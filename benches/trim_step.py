"""Fuse-load bench: the macro powers up at code 0 while the fuses are unread, then every
TRIM and OFFSET bit steps at once from a CMOS driver with 10 ns edges through the
fixture's 1 kohm a bit. The production trim at 27 C and 3.3 V gives the trimmed codes
first; each case is then one run of benches/trim_step.sp at the corner.

    python3 benches/trim_step.py benches/trim_step.sp
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.startup_ramp import ramp_deck, read_figure
from benches.startup_ringing import RingingReadError, read_curve, spice_time
from tools.bench_deck import ROOT, BenchSetup, report, trim_on_tester
from tools.trim_procedure import SimulationError, TrimError, run_ngspice

DECK_NAME = "trim_step.sp"
CURVE_NAME = "trim_step_curve.txt"
# settling band about the final VREF, and the window that gives the final VREF
BAND = 0.3e-3
WINDOW = 5e-6
# VREF over each window must stay this close to the window's mean: flat, not still moving
FLAT = 0.1e-3
LATE_BIT = "20n"
TOP_CODE = 63
# what the deck prints after the step, besides the curve
DECK_FIGURES = ("x_max_v", "msp_max_ua")
FIXTURE_LINE = re.compile(r"^xbench\s.*(?:\n\+.*)*", re.MULTILINE)


class StepError(Exception):
    pass


@dataclass
class Case:
    name: str
    code_from: int
    offset_from: int
    code: int
    offset: int
    late5: str = "0"


def cases(trim_code, offset_code):
    """Power-up at code 0 to the trimmed codes, full scale down, one code aligned and skewed."""
    return [
        Case("power_up", 0, 0, trim_code, offset_code),
        Case("top_to_zero", TOP_CODE, offset_code, 0, offset_code),
        Case("one_code", 31, offset_code, 32, offset_code),
        # TRIM[5] late: 31 passes through code 0 on its way to 32
        Case("one_code_late", 31, offset_code, 32, offset_code, LATE_BIT),
    ]


def fixture_text(text):
    """The xbench line of a deck with its continuation lines, as one line."""
    found = FIXTURE_LINE.findall(text)
    if len(found) != 1:
        raise SimulationError(f"expected one fixture line, found {len(found)}")
    return found[0], re.sub(r"\n\+", " ", found[0])


def fixture_parameter(text, name):
    """One parameter of the deck's fixture line, as written."""
    _, line = fixture_text(text)
    found = re.findall(rf"\b{name}=(\S+)", line)
    if len(found) != 1:
        raise SimulationError(f"{name}= appears {len(found)} times on the fixture line")
    return found[0]


def step_times(deck_text):
    """(step, end) of the deck's run: the fixture's step_time and the tran's stop time.

    Every measure of the deck must run from the step to the end.
    """
    try:
        step = spice_time(fixture_parameter(deck_text, "step_time"))
        found = re.findall(r"^tran\s+(\S+)\s+(\S+)", deck_text, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"expected one tran line, found {len(found)}")
        end = spice_time(found[0][1])
        windows = re.findall(r"^meas\s+tran\s.*\bfrom=(\S+)\s+to=(\S+)", deck_text, re.MULTILINE)
        measures = re.findall(r"^meas\s", deck_text, re.MULTILINE)
        if not windows or len(windows) != len(measures):
            raise SimulationError("every measure needs its window from the step to the end")
        if any((spice_time(start), spice_time(stop)) != (step, end) for start, stop in windows):
            raise SimulationError(f"the deck's measures do not run from the step to the end: {windows}")
    except RingingReadError as error:
        raise SimulationError(str(error)) from None
    if not WINDOW < step < end - WINDOW:
        raise SimulationError(f"step at {step:g} s leaves no window before it or after it in a run to {end:g} s")
    return step, end


def case_deck(setup, deck, case):
    """The deck with the corner's models and cells, at the case's codes."""
    ramp = ramp_deck(setup, deck, case.code)
    text = ramp.read_text()
    ramp.unlink()
    written, line = fixture_text(text)
    values = {"offset": case.offset, "code_from": case.code_from, "offset_from": case.offset_from,
              "late5": case.late5}
    for name, value in values.items():
        line, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", line)
        if count != 1:
            raise SimulationError(f"{deck.name}: no single {name}= on its fixture line")
    path = setup.directory / f"trim_step_{case.name}.spice"
    path.write_text(text.replace(written, line))
    return path


def window_mean(times, values, start, end):
    """Time-weighted mean of VREF from start to end, and its largest distance from that mean."""
    inside = (times >= start) & (times <= end)
    if numpy.count_nonzero(inside) < 3:
        raise StepError(f"fewer than three points from {start * 1e6:g} to {end * 1e6:g} us")
    kept_times, kept = times[inside], values[inside]
    mean = float(numpy.trapezoid(kept, kept_times) / (kept_times[-1] - kept_times[0]))
    return mean, float(numpy.max(numpy.abs(kept - mean)))


def settling(times, values, step, band=BAND, window=WINDOW, flat=FLAT):
    """{figure: value} of one step from VREF's curve.

    final_v is the mean over the run's last window and before_v over the window before
    the step; each must be flat. settle_us runs from the step to the last time that VREF
    is more than band from final_v, and excursion_mv is how far VREF goes outside the
    span from before_v to final_v.
    """
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    end = times[-1]
    if not step + window < end - window:
        raise StepError(f"the run ends at {end * 1e6:g} us, too soon after the step at {step * 1e6:g} us")
    final, final_spread = window_mean(times, values, end - window, end)
    if final_spread > flat:
        raise StepError(f"VREF moves by {final_spread * 1e3:.3f} mV over the run's last "
                        f"{window * 1e6:g} us: it has not settled")
    before, before_spread = window_mean(times, values, step - window, step)
    if before_spread > flat:
        raise StepError(f"VREF moves by {before_spread * 1e3:.3f} mV before the step: the hold is too short")
    if not abs(final - before) > band:
        raise StepError(f"the step moves VREF by {(final - before) * 1e3:.3f} mV, within the "
                        f"{band * 1e3:g} mV band")

    after = times >= step
    after_times, after_values = times[after], values[after]
    outside = numpy.flatnonzero(numpy.abs(after_values - final) > band)
    if outside.size == 0:
        raise StepError("VREF never leaves the band after the step")
    last = outside[-1]
    if last + 1 >= after_times.size:
        raise StepError("VREF is outside the band at the end of the run")
    # where the error falls through the band, between the last point out and the next
    error_out = abs(after_values[last] - final)
    error_in = abs(after_values[last + 1] - final)
    fraction = (error_out - band) / (error_out - error_in)
    settled = after_times[last] + fraction * (after_times[last + 1] - after_times[last])

    low, high = min(before, final), max(before, final)
    excursion = max(float(numpy.max(after_values)) - high, low - float(numpy.min(after_values)), 0.0)
    return {
        "settle_us": float(1e6 * (settled - step)),
        "excursion_mv": 1e3 * excursion,
        "before_v": before,
        "final_v": final,
    }


def case_figures(log, curve_text, deck_text):
    """{figure: value} of one run: its curve's settling and the deck's start-up figures."""
    try:
        times, values = read_curve(curve_text)
    except RingingReadError as error:
        raise SimulationError(f"curve: {error}") from None
    step, end = step_times(deck_text)
    if abs(times[-1] - end) > 1e-9:
        raise SimulationError(f"the run stopped at {times[-1] * 1e6:g} us, not {end * 1e6:g} us")
    figures = {name: read_figure(log, name) for name in DECK_FIGURES}
    figures.update(settling(times, values, step))
    return figures


def run_case(setup, deck, case):
    """{figure: value} of one case, from its own run of the deck."""
    curve = setup.directory / CURVE_NAME
    # a curve left by an earlier case must not be read as this one's
    if curve.exists():
        curve.unlink()
    path = case_deck(setup, deck, case)
    log = run_ngspice(path, setup.directory)
    kept = setup.directory / f"trim_step_{case.name}_curve.txt"
    curve.replace(kept)
    try:
        return case_figures(log, kept.read_text(), path.read_text())
    except (SimulationError, StepError) as error:
        raise type(error)(f"{case.name}: {error}") from None


def worst(figures, names):
    """The worst of each figure over the cases: settle_us, x_max_v, msp_max_ua."""
    found = {}
    for name in names:
        values = [value for key, value in figures.items() if key.endswith("_" + name)]
        if not values:
            raise SimulationError(f"no case gives {name}")
        found[name] = max(values)
    return found


def main(arguments):
    if len(arguments) != 1 or Path(arguments[0]).name != DECK_NAME:
        print(f"usage: trim_step.py benches/{DECK_NAME}", file=sys.stderr)
        return 2
    deck = ROOT / "benches" / DECK_NAME
    figures = {}
    try:
        setup = BenchSetup.from_environment()
        print(setup.describe())

        result = trim_on_tester(setup)
        print(f"trimmed to code {result.code}, OFFSET {result.offset}, verified {result.vref:.6f} V at 27 C and 3.3 V")
        figures["trim_code"] = result.code
        figures["offset_code"] = result.offset

        for case in cases(result.code, result.offset):
            print(f"{case.name}: TRIM {case.code_from} to {case.code}, OFFSET {case.offset_from} to {case.offset}, "
                  f"TRIM[5] late by {case.late5}")
            for name, value in run_case(setup, deck, case).items():
                figures[f"{case.name}_{name}"] = value
        figures.update(worst(figures, ("settle_us", "x_max_v", "msp_max_ua")))
    except (SimulationError, TrimError, StepError, OSError) as error:
        # what the earlier cases gave, then the failure
        return report(figures, "trim-step bench", error)
    return report(figures, "trim-step bench")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
