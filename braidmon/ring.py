"""Period, spacing, pulse count and settling of the eight-stage pulse ring."""

from pathlib import Path

import numpy as np

from braidmon import ExtractionError
from braidmon.edges import falling, rising, within
from braidmon.wave import column, read_wrdata, stage_columns

SPACING_LOW = 0.42
SPACING_HIGH = 0.58


# Per-tap lists

def periods(edges, pulses):
    edges = np.asarray(edges, dtype=float)
    if pulses < 1:
        raise ExtractionError(f"no period with {pulses} pulses in the ring")
    if len(edges) <= pulses:
        raise ExtractionError(f"{len(edges)} edges, need more than {pulses} for a period")
    return edges[pulses:] - edges[:-pulses]


def spacings(edges, pulses=2):
    """Spacing of each pulse to the one before it, for the edges edges[pulses:]."""
    edges = np.asarray(edges, dtype=float)
    if pulses < 2:
        raise ExtractionError(f"spacing is undefined with {pulses} pulses in the ring")
    if len(edges) <= pulses:
        return np.empty(0)
    return (edges[pulses:] - edges[pulses - 1:-1]) / (edges[pulses:] - edges[:-pulses])


# Worst-case pickers

def worst_spacing(values, ideal=0.5):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ExtractionError("no spacing to pick from")
    return float(values[np.argmax(np.abs(values - ideal))])


def worst_max(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ExtractionError("no value to pick from")
    return float(values.max())


# Pulse count

def count_pulses(stage_edges, t_from, t_to):
    """Pulses in the ring as the tap edge rate times the lap time, 0 for a dead ring."""
    span = t_to - t_from
    if not span > 0:
        raise ExtractionError(f"empty counting window {t_from:g} to {t_to:g} s")
    inside = [within(e, t_from, t_to) for e in stage_edges]
    total = sum(len(e) for e in inside)
    if total == 0:
        return 0
    rate = total / (len(inside) * span)

    # the lap is the sum of the mean delay of every stage, i.e. 8 x the mean stage delay
    lap = 0.0
    for k in range(len(inside)):
        before, after = inside[k - 1], inside[k]
        index = np.searchsorted(after, before, side="right")
        passed = index < len(after)
        if not passed.any():
            raise ExtractionError(f"no pulse passes from stage {(k - 1) % len(inside)} to stage {k}")
        lap += float(np.mean(after[index[passed]] - before[passed]))

    return int(np.floor(rate * lap + 0.5))


# Settling after enable

def settle_time(tap_edges, t_enable, low, high, pulses=2):
    """Time from t_enable to the first spacing of the last run that stays inside [low, high]."""
    edges = np.asarray(tap_edges, dtype=float)
    edges = edges[edges >= t_enable]
    values = spacings(edges, pulses)
    if values.size == 0:
        raise ExtractionError("no spacing after the enable edge")
    times = edges[pulses:]
    outside = np.flatnonzero((values < low) | (values > high))
    if outside.size == 0:
        return float(times[0] - t_enable)
    last = outside[-1]
    if last == values.size - 1:
        raise ExtractionError(f"spacing {values[-1]:.3f} is outside {low} to {high} at the end of the record")
    return float(times[last + 1] - t_enable)


# Bench post-processors

def _stage_edges(data, vdd):
    return [rising(data["time"], v, vdd / 2) for v in stage_columns(data)]


def post_ring(report, run_dir, vdd, after=None):
    data = read_wrdata(Path(run_dir) / "ring.txt")
    time = data["time"]
    t_end = time[-1]
    t_from = (time[0] + t_end) / 2 if after is None else after
    if not time[0] <= t_from < t_end:
        raise ExtractionError(f"--after {t_from:g} s is outside the record ({time[0]:g} to {t_end:g} s)")

    stages = _stage_edges(data, vdd)
    pulses = count_pulses(stages, t_from, t_end)
    report.add("pulses", pulses)

    # A ring that lost a pulse still reports its count, so that the pulse rows read it, and
    # gives no period or spacing, so that every row on those reads the sample as unmeasured.
    if pulses != 2:
        report.note(f"{pulses} pulses in the ring, so no period or spacing")
        return

    taps = [within(e, t_from, t_end) for e in stages]
    report.add("period_ns", np.mean(np.concatenate([periods(e, pulses) for e in taps])) * 1e9)
    values = np.concatenate([spacings(e, 2) for e in taps])
    report.add("spacing", worst_spacing(values))


def enable_intervals(time, en, vdd):
    ons = rising(time, en, vdd / 2)
    offs = falling(time, en, vdd / 2)
    intervals = []
    for t_on in ons:
        later = offs[offs > t_on]
        intervals.append((float(t_on), float(later[0]) if later.size else float(time[-1])))
    return intervals


def post_enable(report, run_dir, vdd, spacing_from=20e-9, records=("enable.txt",)):
    for record in records:
        _post_enable_record(report, Path(run_dir) / record, vdd, spacing_from)


def _post_enable_record(report, path, vdd, spacing_from):
    data = read_wrdata(path)
    time = data["time"]
    en = column(data, "en")
    stages = _stage_edges(data, vdd)

    intervals = enable_intervals(time, en, vdd)
    if en[0] >= vdd / 2:
        report.note("en is high at the start of the record; that interval has no enable edge and is skipped")
    if not intervals:
        raise ExtractionError("no enable interval (en never rises through vdd/2)")

    for number, (t_on, t_off) in enumerate(intervals, start=1):
        where = f"{path.name} enable interval {number} ({t_on * 1e9:.3f} to {t_off * 1e9:.3f} ns)"
        try:
            pulses = count_pulses(stages, t_on + 2 * (t_off - t_on) / 3, t_off)
        except ExtractionError as error:
            report.fail(f"{where}: {error}")
            continue
        report.add("pulses", pulses)
        if pulses != 2:
            report.note(f"{where}: {pulses} pulses, so no spacing or settle_ns")
            continue

        taps = [within(e, t_on, t_off) for e in stages]
        values = []
        for edges in taps:
            keep = edges[2:] >= t_on + spacing_from
            values.append(spacings(edges, 2)[keep] if edges.size > 2 else np.empty(0))
        values = np.concatenate(values)
        if values.size:
            report.add("spacing", worst_spacing(values))
        else:
            report.note(f"{where}: no edge later than {spacing_from * 1e9:g} ns after enable, so no spacing")

        # A ring that never settles ends outside the limits, which the spacing above already
        # shows. Without a spacing figure nothing else would, so the run fails instead.
        try:
            settle = worst_max([settle_time(e, t_on, SPACING_LOW, SPACING_HIGH) for e in taps])
        except ExtractionError as error:
            if values.size:
                report.note(f"{where}: {error}")
            else:
                report.fail(f"{where}: {error}")
        else:
            report.add("settle_ns", settle * 1e9)
