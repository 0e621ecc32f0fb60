"""Delay against separation of the pulse gate: stable point, slope and margins."""

import math
from pathlib import Path

import numpy as np

from braidmon import ExtractionError

REPULSIVE_SLOPE = -0.15
FIT_POINTS = 5


def read_csv(path, columns, nan_ok=()):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error.strerror}") from None
    if not text:
        raise ExtractionError(f"{path} is empty")
    if not text.endswith("\n"):
        raise ExtractionError(f"{path}: last row is truncated (no end of line)")
    lines = text.split("\n")[:-1]
    header = [name.strip() for name in lines[0].split(",")]
    if header != list(columns):
        raise ExtractionError(f"{path}: header is {','.join(header)}, expected {','.join(columns)}")

    table = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(columns):
            raise ExtractionError(f"{path}:{number}: {len(fields)} fields, header has {len(columns)}")
        for name, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise ExtractionError(f"{path}:{number}: non-numeric {name} {field!r}") from None
            if math.isinf(value) or (math.isnan(value) and name not in nan_ok):
                raise ExtractionError(f"{path}:{number}: {name} is {field}")
            table[name].append(value)
    if not table[columns[0]]:
        raise ExtractionError(f"{path}: no data rows")
    return {name: np.array(values) for name, values in table.items()}


def slope_at(s, d, x, points=FIT_POINTS):
    """dD/dS at x from a least-squares quadratic through the nearest points.

    The sweep is not uniform, so we fit D = a + b (S - x) + c (S - x)^2 over the
    points nearest x and take b rather than use finite differences.
    """
    s = np.asarray(s, dtype=float)
    d = np.asarray(d, dtype=float)
    if s.size < 3:
        raise ExtractionError(f"{s.size} passing points, need 3 for a local slope")
    nearest = np.argsort(np.abs(s - x), kind="stable")[:min(points, s.size)]
    offset = s[nearest] - x
    scale = float(np.max(np.abs(offset))) or 1.0
    coefficients = np.polyfit(offset / scale, d[nearest], 2)
    return float(coefficients[1] / scale)


def extract(s, d, d0):
    s = np.asarray(s, dtype=float)
    d = np.asarray(d, dtype=float)
    if s.size != d.size or s.size == 0:
        raise ExtractionError("separation table is empty")
    if (np.diff(s) <= 0).any():
        raise ExtractionError("s_ps must increase from row to row")

    # rejection edge
    passes = np.isfinite(d)
    if not passes.any():
        raise ExtractionError("the second pulse never passes the gate")
    if not passes[-1]:
        raise ExtractionError("the second pulse does not pass at the largest separation")
    rejected = np.flatnonzero(~passes)
    start = int(rejected[-1]) + 1 if rejected.size else 0
    S, D = s[start:], d[start:]
    figures = {"d_inf_ps": float(D[-1]), "s_r_ps": float(S[0])}

    # stable point D(S) = S/4
    excess = D - S / 4
    down = np.flatnonzero((excess[:-1] > 0) & (excess[1:] <= 0))
    if down.size == 0:
        raise ExtractionError("no stable point: D(S) - S/4 never goes from positive to negative")
    i = int(down[0])
    s_star = S[i] + excess[i] * (S[i + 1] - S[i]) / (excess[i] - excess[i + 1])
    figures["s_star_ps"] = float(s_star)
    figures["d_star_ps"] = float(np.interp(s_star, S, D))
    figures["slope"] = slope_at(S, D, s_star)

    # end of the repulsive region, interpolated on the local slope
    x_prev, m_prev = s_star, figures["slope"]
    s_2 = s_star if m_prev > REPULSIVE_SLOPE else None
    if s_2 is None:
        for x in S[S > s_star]:
            m = slope_at(S, D, x)
            if m > REPULSIVE_SLOPE:
                s_2 = x_prev + (REPULSIVE_SLOPE - m_prev) * (x - x_prev) / (m - m_prev)
                break
            x_prev, m_prev = x, m
    figures["s_2_ps"] = None if s_2 is None else float(s_2)

    # Chord from the first-lap separation to the stable point. A spacing error passes a gate
    # with a gain of 1 + 2 m, so the start converges only while the chord m is shallower than -1.
    s_1 = d0 + 3 * figures["d_inf_ps"]
    figures["first_lap_ps"] = float(s_1)
    if s_1 < S[0]:
        figures["startup_slope"] = None
    else:
        d_1 = float(np.interp(s_1, S, D))
        figures["startup_slope"] = float((d_1 - figures["d_star_ps"]) / (s_1 - s_star))
    figures["region_margin"] = None if s_2 is None else float(s_2 / s_star)
    figures["all_pass"] = not rejected.size
    return figures


def post_separation(report, run_dir):
    run_dir = Path(run_dir)
    table = read_csv(run_dir / "separation.csv", ("s_ps", "d_ps"), nan_ok=("d_ps",))
    injection = read_csv(run_dir / "injection.csv", ("d0_ps",))
    if injection["d0_ps"].size != 1:
        raise ExtractionError(f"injection.csv has {injection['d0_ps'].size} rows, expected one")

    figures = extract(table["s_ps"], table["d_ps"], float(injection["d0_ps"][0]))
    if figures["all_pass"]:
        report.note("every separation passes, so s_r_ps is the smallest swept separation (an upper bound)")
    for name in ("slope", "d_inf_ps", "s_r_ps", "s_star_ps", "d_star_ps", "s_2_ps",
                 "first_lap_ps", "startup_slope", "region_margin"):
        if figures[name] is None:
            continue
        report.add(name, figures[name])
    if figures["startup_slope"] is None:
        report.fail(f"the first-lap separation {figures['first_lap_ps']:.1f} ps lies under the "
                    f"rejection edge {figures['s_r_ps']:.1f} ps, so the first lap loses a pulse")
    if figures["s_2_ps"] is None:
        report.fail(f"slope is still steeper than {REPULSIVE_SLOPE} at the end of the sweep, "
                    "so s_2_ps and region_margin are unknown")
