"""Synthetic ngspice records for the braidmon tests, written at test time."""

import numpy as np

VDD = 1.2
EDGE = 25e-12
WIDTH = 100e-12
PRECISION = 8


def time_axis(t_end, step=4e-12, seed=1):
    """Uneven time points from 0 to t_end, as a transient run with a varying step gives."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * step, 1.5 * step, int(1.2 * t_end / step) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < t_end]
    return np.append(time, t_end)


def _logistic(x):
    return 0.5 * (1 + np.tanh(x / 2))


def _tau(edge):
    # 10 % to 90 % of a logistic step takes 2 ln 9 time constants
    return edge / (2 * np.log(9))


def pulse_wave(time, starts, vdd=VDD, width=WIDTH, edge=EDGE):
    """Positive pulses that cross vdd/2 rising at starts and falling width later."""
    starts = np.sort(np.asarray(starts, dtype=float))
    v = np.zeros_like(time)
    if starts.size == 0:
        return v
    tau = _tau(edge)
    index = np.searchsorted(starts, time)
    for pick in (index - 1, index):
        valid = (pick >= 0) & (pick < starts.size)
        on = starts[np.clip(pick, 0, starts.size - 1)]
        shape = _logistic((time - on) / tau) * _logistic((on + width - time) / tau)
        v += np.where(valid, shape, 0.0)
    return vdd * v


def level_wave(time, changes, vdd=VDD, edge=EDGE, start_high=False):
    """Logic level that toggles at every time in changes, crossing vdd/2 there."""
    tau = _tau(edge)
    v = np.full_like(time, 1.0 if start_high else 0.0)
    level = start_high
    for t in sorted(changes):
        step = _logistic((time - t) / tau)
        v += -step if level else step
        level = not level
    return vdd * v


def two_pulse_edges(t_start, t_stop, period, spacing):
    """Tap s0 edges of pulses A and B, with B spacing x period behind A.

    spacing is a number or a function of the lap start time.
    """
    laps = np.arange(t_start, t_stop, period)
    values = np.array([spacing(t) if callable(spacing) else spacing for t in laps])
    return np.sort(np.concatenate([laps, laps + values * period]))


def ring_taps(tap0, delays):
    """Edges at s0..s7 for pulses that leave s0 at tap0; delays[k] is from s{k} to s{k+1}."""
    offsets = np.concatenate([[0.0], np.cumsum(delays[:7])])
    return [np.asarray(tap0) + offset for offset in offsets]


def equal_delays(period, stages=8):
    return np.full(stages, period / stages)


def write_wrdata(path, columns):
    """Write columns (time first) as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    assert names[0] == "time"
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<{PRECISION + 7}}" for name in names) + "\n")
        np.savetxt(handle, table, fmt=f"% .{PRECISION}e", delimiter=" ", newline=" \n")
    return path


def ring_record(path, t_end, taps, vdd=VDD, names="v(xdut.s{})", extra=None, seed=1):
    time = time_axis(t_end, seed=seed)
    columns = {"time": time}
    if extra:
        columns.update({name: make(time) for name, make in extra.items()})
    for k, edges in enumerate(taps):
        columns[names.format(k)] = pulse_wave(time, edges, vdd)
    return write_wrdata(path, columns)


def run_post(argv, run_dir, vdd=VDD):
    """Run the post-processor in-process; returns (exit code, [(name, value)], stderr)."""
    import io
    import re

    from braidmon.post import main

    out, err = io.StringIO(), io.StringIO()
    environ = {"SIGNOFF_DIR": str(run_dir), "SIGNOFF_VDD": str(vdd), "SIGNOFF_CORNER": "tt"}
    code = main(argv, environ=environ, out=out, err=err)
    figures = []
    for line in out.getvalue().splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?(?:e[+-]\d+)?)", line)
        assert match, f"badly formed figure line {line!r}"
        figures.append((match[1], float(match[2])))
    return code, figures, err.getvalue()
