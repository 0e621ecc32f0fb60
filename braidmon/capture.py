"""Capture range of the two-pulse ring: one pulse shifted at s7, and whether the ring recovers."""

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from braidmon import ExtractionError
from braidmon.edges import falling, rising, within
from braidmon.ring import SPACING_HIGH, SPACING_LOW, count_pulses, spacings, worst_spacing
from braidmon.separation import read_csv
from braidmon.wave import column, read_wrdata, stage_columns

RUNS = "capture_runs.csv"
RECORD = re.compile(r"capture_(\d+)\.txt")

# the splice weight runs from 0 to 1 whatever the supply
WEIGHT_LEVEL = 0.5

# laps at the end of a record that are judged
JUDGE_LAPS = 3

# s7 may carry this share of the supply this long either side of a splice
QUIET_SHARE = 0.1
QUIET_TIME = 5e-12

# largest spacing error of the ring before the first splice
SETTLED_ERROR = 0.01

# largest difference between the shift the deck asked for and the one measured, in periods
SHIFT_TOLERANCE = 0.005

# largest move of the other pulse as it leaves stage 7 after the shifted one, in periods
OTHER_TOLERANCE = 0.001

# runs of one corner simulate the same settled ring, so their periods agree this closely
PERIOD_TOLERANCE = 1e-3


class Run(NamedTuple):
    period: float
    shift: float
    pulses: int
    captured: bool


class Side(NamedTuple):
    captured: float
    lost: float


# One record

def quiet_level(time, v, moment, around=QUIET_TIME):
    """Largest magnitude of v within around of moment, the ends interpolated."""
    inside = (time > moment - around) & (time < moment + around)
    ends = np.interp([moment - around, moment + around], time, v)
    return float(np.abs(np.concatenate([v[inside], ends])).max())


def shifted_run(data, vdd, laps=JUDGE_LAPS):
    """Period, measured shift of the pulse between the splices, and the ring's state at the end.

    The shift is the s7 crossing between the splices against the crossing one period after
    the same pulse's last passage before them. Positive is late. The other pulse must leave
    stage 7 after the splices as it did one period before.
    """
    time = data["time"]
    stages = [rising(time, v, vdd / 2) for v in stage_columns(data)]
    tap = stages[7]

    weight = column(data, "shift_weight")
    starts = rising(time, weight, WEIGHT_LEVEL)
    ends = falling(time, weight, WEIGHT_LEVEL)
    if starts.size != 1 or ends.size != 1 or not starts[0] < ends[0]:
        raise ExtractionError(f"the shifted copy must be spliced in once and out once after it, "
                              f"found {starts.size} splices in and {ends.size} out")
    t_in, t_out = float(starts[0]), float(ends[0])

    # settled ring before the splices
    before = tap[tap < t_in]
    if before.size < 4:
        raise ExtractionError(f"{before.size} s7 edges before the first splice, need 4")
    period = float(np.mean(before[-2:] - before[-4:-2]))
    settled = spacings(before[-4:], 2)
    if np.abs(settled - 0.5).max() > SETTLED_ERROR:
        raise ExtractionError(f"the ring is not settled before the first splice "
                              f"(spacing {worst_spacing(settled):.4f})")

    inside = tap[(tap >= t_in) & (tap <= t_out)]
    if inside.size != 1:
        raise ExtractionError(f"{inside.size} s7 edges between the splices, need exactly 1")
    shift = float(inside[0] - (before[-2] + period))

    after = tap[tap > t_out]
    if after.size == 0:
        raise ExtractionError("no s7 edge after the splices")
    other = float(after[0] - (before[-1] + period))
    if abs(other) > OTHER_TOLERANCE * period:
        raise ExtractionError(f"the other pulse leaves stage 7 moved by {other * 1e12:.3f} ps")

    # The splices blend two waveforms, which must both be near ground there.
    tap_voltage = column(data, "s7")
    for name, moment in (("in", t_in), ("out", t_out)):
        level = quiet_level(time, tap_voltage, moment)
        if level > QUIET_SHARE * vdd:
            raise ExtractionError(f"s7 reaches {level:.3f} V at the splice {name}")

    t_end = float(time[-1])
    t_from = t_end - laps * period
    if t_from <= t_out:
        raise ExtractionError(f"the record ends {(t_end - t_out) * 1e9:.3f} ns after the splices, "
                              f"less than {laps} periods")
    pulses = count_pulses(stages, t_from, t_end)
    captured = False
    if pulses == 2:
        values = np.concatenate([spacings(within(edges, t_from, t_end), 2) for edges in stages])
        captured = SPACING_LOW <= worst_spacing(values) <= SPACING_HIGH
    return Run(period, shift, pulses, captured)


# Runs of one corner

def read_runs(path):
    table = read_csv(path, ("run", "shift", "captured"))
    numbers = table["run"]
    if not np.array_equal(numbers, np.arange(numbers.size)):
        raise ExtractionError(f"{path}: runs must be numbered 0, 1, 2 ... in order")
    if not np.isin(table["captured"], (0, 1)).all():
        raise ExtractionError(f"{path}: captured must be 0 or 1")
    return [(int(n), float(s), bool(c)) for n, s, c in zip(numbers, table["shift"], table["captured"])]


def side(shifts, captured, sign):
    """Largest shift captured and smallest lost on one side, as magnitudes.

    The unshifted run counts as captured on both sides. A capture beyond a loss means the
    outcome is not monotonic in the shift, and no single range describes it.
    """
    shifts = np.asarray(shifts, dtype=float)
    captured = np.asarray(captured, dtype=bool)
    own = sign * shifts > 0
    kept = np.append(np.abs(shifts[own & captured]), 0.0)
    lost = np.abs(shifts[own & ~captured])
    name = "late" if sign > 0 else "early"
    if lost.size == 0:
        raise ExtractionError(f"no {name} shift lost a pulse, up to {kept.max():.4f} of the period")
    if kept.max() > lost.min():
        raise ExtractionError(f"{name} shifts: captured at {kept.max():.4f} of the period, "
                              f"beyond a loss at {lost.min():.4f}")
    return Side(float(kept.max()), float(lost.min()))


def post_capture(report, run_dir, vdd, resolution=0.02, laps=JUDGE_LAPS):
    run_dir = Path(run_dir)
    listed = read_runs(run_dir / RUNS)
    found = sorted(p.name for p in run_dir.iterdir() if RECORD.fullmatch(p.name))
    expected = sorted(f"capture_{number}.txt" for number, _, _ in listed)
    if found != expected:
        missing = sorted(set(expected) - set(found))
        extra = sorted(set(found) - set(expected))
        raise ExtractionError(f"records do not match {RUNS}: missing {', '.join(missing) or 'none'}, "
                              f"not listed {', '.join(extra) or 'none'}")

    runs = []
    for number, requested, deck_captured in listed:
        path = run_dir / f"capture_{number}.txt"
        try:
            run = shifted_run(read_wrdata(path), vdd, laps=laps)
        except ExtractionError as error:
            raise ExtractionError(f"{path.name}: {error}") from None
        if abs(run.shift / run.period - requested) > SHIFT_TOLERANCE:
            raise ExtractionError(f"{path.name}: shift {run.shift / run.period:.4f} of the period, "
                                  f"the deck asked for {requested:.4f}")
        if run.captured != deck_captured:
            raise ExtractionError(f"{path.name}: the deck judged it {'captured' if deck_captured else 'lost'}, "
                                  f"the record shows {run.pulses} pulses"
                                  f"{' half a ring apart' if run.captured else ''}")
        runs.append((requested, run))

    periods = np.array([run.period for _, run in runs])
    period = float(periods.mean())
    if np.ptp(periods) > PERIOD_TOLERANCE * period:
        raise ExtractionError(f"settled periods differ by {np.ptp(periods) * 1e12:.3f} ps between runs")

    unshifted = [run for requested, run in runs if requested == 0]
    if not unshifted:
        raise ExtractionError("no unshifted run")
    for run in unshifted:
        if not run.captured:
            raise ExtractionError("the unshifted replay lost a pulse")

    fractions = [run.shift / run.period for _, run in runs]
    outcomes = [run.captured for _, run in runs]
    late = side(fractions, outcomes, 1)
    early = side(fractions, outcomes, -1)
    bracket = max(late.lost - late.captured, early.lost - early.captured)
    if bracket > resolution:
        raise ExtractionError(f"the range is bracketed to {bracket:.4f} of the period, "
                              f"wider than {resolution:g}")

    report.add("period_ns", period * 1e9)
    report.add("capture_late_ps", late.captured * period * 1e12)
    report.add("capture_late_fraction", late.captured)
    report.add("lost_late_fraction", late.lost)
    report.add("capture_early_ps", early.captured * period * 1e12)
    report.add("capture_early_fraction", early.captured)
    report.add("lost_early_fraction", early.lost)
    report.add("capture_ps", min(late.captured, early.captured) * period * 1e12)
    report.add("capture_fraction", min(late.captured, early.captured))
    report.add("bracket_fraction", bracket)
