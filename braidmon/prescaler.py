"""Divide ratio of the prescaler and the low phase of its clock, in the ring and on a falling period."""

from pathlib import Path

import numpy as np

from braidmon import ExtractionError
from braidmon.edges import falling, rising, within
from braidmon.ring import worst_max
from braidmon.wave import column, read_wrdata

RATIO = 16

# period growth that marks a pulse dropped by the driving gate
DROP_FACTOR = 1.25


# Edge lists

def low_phases(falls, rises):
    """Time from each fall to the next rise. A fall with no later rise is dropped."""
    falls = np.asarray(falls, dtype=float)
    rises = np.asarray(rises, dtype=float)
    index = np.searchsorted(rises, falls, side="right")
    keep = index < rises.size
    return falls[keep], rises[index[keep]] - falls[keep]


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
    input to output, as long as the delay stays about the same from one edge to the next.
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


def first_failure(tap_falls, stages, output_edges, settle, ratio=RATIO):
    """Index of the first tap pulse, from settle on, at which the divider miscounts.

    stages holds (falls, edges) of each stage output in order. Every stage must toggle
    exactly once per fall of its clock, the tap for stage 1 and the stage before for the
    others, and every output half period must span ratio/2 tap pulses. A bad half period
    that no stage fault explains is charged to the pulse ratio/2 - 1 before the edge that
    starts it, since the delay to the output is not known. That can only make the result
    longer than the true limit.
    """
    tap_falls = np.asarray(tap_falls, dtype=float)
    half = ratio // 2
    last = tap_falls.size - 1
    first = last

    clock = tap_falls
    for falls, edges in stages:
        failure = stage_failure(tap_falls, clock, edges, settle)
        if failure is not None:
            first = min(first, failure)
        clock = falls

    where = positions(tap_falls, output_edges)
    where = where[where >= settle]
    if where.size == 0:
        return settle

    # the last span runs to the end of the input, where the output must not have stopped
    spans = [(start, min(end, start + half + 1), np.floor(end - start + 0.5) != half)
             for start, end in zip(where[:-1], where[1:])]
    spans.append((where[-1], min(last, where[-1] + half + 1), last - where[-1] > half + 0.5))
    for start, end, wrong in spans:
        if wrong:
            if first > end:
                first = int(np.floor(start)) - half + 1
            break
    return max(first, 0)


def shortest_dividing(lows, first, settle):
    """Shortest low phase among the pulses from settle up to the first failure."""
    lows = np.asarray(lows, dtype=float)
    if first <= settle:
        raise ExtractionError(f"the prescaler miscounts from pulse {first}, before any judged pulse "
                              f"(judging starts at pulse {settle})")
    return float(lows[settle:first].min())


# Bench post-processor

def _edges(time, v, vdd):
    return falling(time, v, vdd / 2), rising(time, v, vdd / 2)


def post_prescaler(report, run_dir, vdd, after, settle=RATIO):
    data = read_wrdata(Path(run_dir) / "prescaler.txt")
    time = data["time"]
    t_end = time[-1]
    if not time[0] <= after < t_end:
        raise ExtractionError(f"--after {after:g} s is outside the record ({time[0]:g} to {t_end:g} s)")
    if settle < 1:
        raise ExtractionError("--settle must be at least 1 pulse")

    ring_tap = column(data, "ring_tap")
    ring_clock = column(data, "ring_clk")
    tap = column(data, "tap_clk")
    stages = [column(data, f"div{k}") for k in range(1, 5)]
    clock = column(data, "ctr_clk")

    # ring rate
    falls, rises = _edges(time, ring_tap, vdd)
    falls = within(falls, after, t_end)
    clock_rises = within(rising(time, ring_clock, vdd / 2), after, t_end)
    if clock_rises.size < 3:
        raise ExtractionError(f"{clock_rises.size} ring_clk rising edges after {after:g} s, need 3")
    counts = pulses_between(falls, clock_rises)
    if counts.size < 2:
        raise ExtractionError(f"{counts.size} whole ring_clk periods inside the ring_tap pulses, need 2")
    ratio = worst_ratio(counts)
    report.add("ratio", ratio)
    report.add("counter_clock_mhz", worst_max(1 / np.diff(clock_rises)) * 1e-6)

    # A wrong ratio at the ring's own rate is the finding, and the sweep could only repeat it.
    if ratio != RATIO:
        report.note(f"the prescaler gives {ratio}, not {RATIO}, at the ring's own rate, "
                    "so the low phase is not swept")
        return

    _, ring_lows = low_phases(falls, rises)
    if ring_lows.size == 0:
        raise ExtractionError(f"no ring_tap low phase after {after:g} s")
    ring_low = float(ring_lows.min())
    report.add("ring_low_phase_ps", ring_low * 1e12)

    # falling period
    # A fall with no rise after it ends the record, so lows[k] belongs to falls[k].
    falls, rises = _edges(time, tap, vdd)
    _, lows = low_phases(falls, rises)
    if lows.size < settle + 2:
        raise ExtractionError(f"{lows.size} tap_clk low phases, need more than {settle + 1}")
    stage_edges = []
    for stage in stages:
        stage_falls, stage_rises = _edges(time, stage, vdd)
        stage_edges.append((stage_falls, np.sort(np.concatenate([stage_falls, stage_rises]))))
    output_edges = np.sort(np.concatenate(_edges(time, clock, vdd)))
    first = first_failure(falls, stage_edges, output_edges, settle)

    # A period or high phase much longer than the one before means the driving gate dropped
    # or merged a pulse, which ends the sweep whatever the prescaler does after it.
    # A miscount charged up to RATIO/2 pulses before that point may be the broken pulse's own.
    periods = np.diff(falls)
    highs = falls[1:] - rises[np.searchsorted(rises, falls[1:]) - 1]
    broken = (periods[1:] > DROP_FACTOR * periods[:-1]) | (highs[1:] > DROP_FACTOR * highs[:-1])
    dropped = np.flatnonzero(broken) + 1
    dropped = dropped[dropped >= settle]
    gate_limited = dropped.size > 0 and dropped[0] < first + RATIO // 2
    if gate_limited:
        first = int(dropped[0])
    try:
        shortest = shortest_dividing(lows, first, settle)
    except ExtractionError as error:
        report.fail(str(error))
        return
    if gate_limited:
        report.note("the driving gate drops a pulse before the prescaler miscounts, so "
                    "low_phase_min_ps is only the shortest low phase the gate delivered")
    elif first >= lows.size:
        report.note("the prescaler divides on every swept pulse, so low_phase_min_ps is only "
                    "the shortest low phase swept")
    report.add("low_phase_min_ps", shortest * 1e12)
    report.add("low_phase_margin", ring_low / shortest)
