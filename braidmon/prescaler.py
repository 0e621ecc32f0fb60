"""Divide ratio of the prescaler and the low phase of its clock, in the ring and on a falling period."""

from pathlib import Path
from typing import NamedTuple

import numpy as np

from braidmon import ExtractionError
from braidmon.edges import falling, rising, within
from braidmon.ring import worst_max
from braidmon.wave import column, read_wrdata

RATIO = 16
RING_RECORD = "prescaler_ring.txt"
SWEEP_RECORD = "prescaler_sweep.txt"

# period or high phase growth that marks a pulse dropped or merged by the driver
DROP_FACTOR = 1.25

# largest share by which a swept high phase may differ from the ring's
HIGH_TOLERANCE = 0.1


class Failure(NamedTuple):
    pulse: int
    by_driver: bool


# Edge lists

def low_phases(falls, rises):
    """Time from each fall to the next rise. A fall with no later rise is dropped."""
    falls = np.asarray(falls, dtype=float)
    rises = np.asarray(rises, dtype=float)
    index = np.searchsorted(rises, falls, side="right")
    keep = index < rises.size
    return falls[keep], rises[index[keep]] - falls[keep]


def high_phases(falls, rises):
    """Time from the last rise before each fall to the fall. A fall with no rise before it is dropped."""
    falls = np.asarray(falls, dtype=float)
    rises = np.asarray(rises, dtype=float)
    index = np.searchsorted(rises, falls) - 1
    keep = index >= 0
    return falls[keep], falls[keep] - rises[index[keep]]


def positions(inputs, outputs):
    """Each output edge counted in input edges, 3.25 being a quarter of the way from input 3 to 4.

    Output edges before the first or after the last input edge are dropped.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    index = np.searchsorted(inputs, outputs, side="right") - 1
    keep = (index >= 0) & (index < inputs.size - 1)
    index = index[keep]
    return index + (outputs[keep] - inputs[index]) / (inputs[index + 1] - inputs[index])


def pulses_between(inputs, outputs):
    """Input pulses from each output edge to the next, to the nearest whole pulse.

    Counting on the fractional positions keeps the count right whatever the delay from
    input to output, as long as the delay and the input period stay about the same from
    one edge to the next.
    """
    spans = np.diff(positions(inputs, outputs))
    return np.floor(spans + 0.5).astype(int)


def worst_ratio(counts, ideal=RATIO):
    counts = np.asarray(counts)
    if counts.size == 0:
        raise ExtractionError("no whole output period to count")
    return int(counts[np.argmax(np.abs(counts - ideal))])


def toggles(clock_falls, stage_edges):
    """Edges of a stage output from each fall of its clock to the next."""
    return np.diff(np.searchsorted(np.asarray(stage_edges, dtype=float), clock_falls))


# Falling period

def broken_periods(falls, rises):
    """Index k of every input period, from fall k to fall k + 1, that holds a dropped or
    merged pulse. Either makes the period or its high phase DROP_FACTOR times the one before."""
    falls = np.asarray(falls, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if falls.size < 3:
        return np.array([], dtype=int)
    periods = np.diff(falls)
    before = np.searchsorted(rises, falls[1:]) - 1
    highs = np.where(before >= 0, falls[1:] - rises[np.maximum(before, 0)], np.nan)
    with np.errstate(invalid="ignore"):
        broken = (periods[1:] > DROP_FACTOR * periods[:-1]) | (highs[1:] > DROP_FACTOR * highs[:-1])
    return np.flatnonzero(broken) + 1


def stage_failure(tap_falls, clock_falls, stage_edges, settle):
    """First tap pulse, from settle on, whose clock fall is not followed by exactly one
    stage edge before the next clock fall. None if there is no such pulse."""
    clock_falls = np.asarray(clock_falls, dtype=float)
    if clock_falls.size < 2:
        return None
    counts = toggles(clock_falls, stage_edges)
    pulses = np.searchsorted(tap_falls, clock_falls[:-1], side="right") - 1
    bad = np.flatnonzero((counts != 1) & (pulses >= settle))
    return int(pulses[bad[0]]) if bad.size else None


def first_failure(tap_falls, stages, output_edges, settle, breaks=(), ratio=RATIO):
    """First tap pulse, from settle on, at which the divide is lost, and whether the driver lost it.

    stages holds (falls, edges) of each stage output in order. Every stage must toggle
    exactly once per fall of its clock, the tap for stage 1 and the stage before for the
    others, and every output half period must span ratio/2 tap pulses. breaks lists the
    input periods that hold a dropped or merged pulse (broken_periods), and the sweep ends
    at the first of them.

    A stage fault before that break is the prescaler's. A bad half period that holds the
    break is the driver's, since the fractional count is off across a period that long.
    One that no stage fault explains and that holds no break is charged to the pulse
    ratio/2 - 1 before the edge that starts it, since the delay to the output is not known.
    That can only make the result longer than the true limit. With no failure at all, the
    result is the last tap pulse.
    """
    tap_falls = np.asarray(tap_falls, dtype=float)
    half = ratio // 2
    last = tap_falls.size - 1
    breaks = np.asarray(breaks, dtype=int)
    breaks = breaks[breaks >= settle]
    driver = int(breaks[0]) if breaks.size else None

    stage = last
    clock = tap_falls
    for falls, edges in stages:
        failure = stage_failure(tap_falls, clock, edges, settle)
        if failure is not None:
            stage = min(stage, failure)
        clock = falls

    # the last span runs to the end of the input, where the output must not have stopped
    output = last
    where = positions(tap_falls, output_edges)
    where = where[where >= settle]
    if where.size == 0:
        output = settle
    else:
        spans = [(start, end, np.floor(end - start + 0.5) != half)
                 for start, end in zip(where[:-1], where[1:])]
        spans.append((where[-1], last, last - where[-1] > half + 0.5))
        for start, end, wrong in spans:
            if driver is not None and start > driver + 1:
                break
            if wrong:
                held = driver is not None and end > driver
                if not held and stage > min(end, start + half + 1):
                    output = int(np.floor(start)) - half + 1
                break

    prescaler = max(min(stage, output), 0)
    if driver is not None and driver <= prescaler:
        return Failure(driver, True)
    return Failure(prescaler, False)


def shortest_dividing(lows, first, settle):
    """Shortest low phase among the pulses from settle up to the first failure."""
    lows = np.asarray(lows, dtype=float)
    if first <= settle:
        raise ExtractionError(f"from pulse {first}, before any judged pulse (judging starts at pulse {settle})")
    return float(lows[settle:first].min())


# Bench post-processor

def _edges(time, v, vdd):
    return falling(time, v, vdd / 2), rising(time, v, vdd / 2)


def _ring(report, record, vdd, after):
    """Ratio, counter clock and tap phases of the ring. Returns the low and mean high phase,
    or None when the ratio is wrong."""
    time = record["time"]
    t_end = time[-1]
    if not time[0] <= after < t_end:
        raise ExtractionError(f"--after {after:g} s is outside the ring record ({time[0]:g} to {t_end:g} s)")
    tap = column(record, "ring_tap_clock")
    clock = column(record, "ring_counter_clock")

    falls, rises = _edges(time, tap, vdd)
    falls = within(falls, after, t_end)
    rises = within(rises, after, t_end)
    clock_rises = within(rising(time, clock, vdd / 2), after, t_end)
    if clock_rises.size < 3:
        raise ExtractionError(f"{clock_rises.size} ring_counter_clock rising edges after {after:g} s, need 3")
    counts = pulses_between(falls, clock_rises)
    if counts.size < 2:
        raise ExtractionError(f"{counts.size} whole ring_counter_clock periods inside the ring tap pulses, need 2")
    ratio = worst_ratio(counts)
    report.add("ratio", ratio)
    report.add("counter_clock_mhz", worst_max(1 / np.diff(clock_rises)) * 1e-6)

    # A wrong ratio at the ring's own rate is the finding, and the sweep could only repeat it.
    if ratio != RATIO:
        report.note(f"the prescaler gives {ratio}, not {RATIO}, at the ring's own rate, "
                    "so the low phase is not swept")
        return None

    _, lows = low_phases(falls, rises)
    _, highs = high_phases(falls, rises)
    if lows.size == 0 or highs.size == 0:
        raise ExtractionError(f"no whole ring_tap_clock pulse after {after:g} s")
    ring_low = float(lows.min())
    ring_high = float(highs.mean())
    report.add("ring_low_phase_ps", ring_low * 1e12)
    report.add("ring_high_phase_ps", ring_high * 1e12)
    return ring_low, ring_high


def post_prescaler(report, run_dir, vdd, after, settle=RATIO):
    if settle < 1:
        raise ExtractionError("--settle must be at least 1 pulse")
    run_dir = Path(run_dir)
    ring = read_wrdata(run_dir / RING_RECORD)
    sweep = read_wrdata(run_dir / SWEEP_RECORD)
    time = sweep["time"]
    tap = column(sweep, "tap_clock")
    stages = [column(sweep, f"q{k}") for k in range(1, 5)]
    clock = column(sweep, "counter_clock")

    phases = _ring(report, ring, vdd, after)
    if phases is None:
        return
    ring_low, ring_high = phases

    # falling period
    # A fall with no rise after it ends the record, so lows[k] belongs to falls[k].
    falls, rises = _edges(time, tap, vdd)
    _, lows = low_phases(falls, rises)
    if lows.size < settle + 2:
        raise ExtractionError(f"{lows.size} tap_clock low phases, need more than {settle + 1}")
    stage_edges = []
    for stage in stages:
        stage_falls, stage_rises = _edges(time, stage, vdd)
        stage_edges.append((stage_falls, np.sort(np.concatenate([stage_falls, stage_rises]))))
    output_edges = np.sort(np.concatenate(_edges(time, clock, vdd)))
    breaks = broken_periods(falls, rises)
    first = first_failure(falls, stage_edges, output_edges, settle, breaks)
    try:
        shortest = shortest_dividing(lows, first.pulse, settle)
    except ExtractionError as error:
        cause = "the driver drops or merges a pulse" if first.by_driver else "the prescaler miscounts"
        report.fail(f"{cause} {error}")
        return

    # The figure means something only if the swept pulses keep the ring's high phase.
    high_falls, highs = high_phases(falls, rises)
    judged = highs[(high_falls >= falls[settle]) & (high_falls < falls[first.pulse])]
    error = float(np.abs(judged / ring_high - 1).max())
    report.add("high_phase_error", error)
    if error > HIGH_TOLERANCE:
        report.fail(f"a swept high phase differs from the ring's by {error:.1%}, more than "
                    f"{HIGH_TOLERANCE:.0%}")
        return

    if first.by_driver:
        report.note("the driver drops or merges a pulse before the prescaler miscounts, so "
                    "low_phase_min_ps is only the shortest low phase the driver delivered")
    elif first.pulse >= lows.size:
        report.note("the prescaler divides on every swept pulse, so low_phase_min_ps is only "
                    "the shortest low phase swept")
    report.add("low_phase_min_ps", shortest * 1e12)
    report.add("low_phase_margin", ring_low / shortest)
