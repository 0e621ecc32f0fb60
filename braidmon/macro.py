"""Whole-macro figures: code against the ring period, counter clock and supply current with its parts."""

from pathlib import Path

import numpy as np

from braidmon import ExtractionError
from braidmon.edges import falling, rising, within
from braidmon.power import counter_current
from braidmon.ring import periods, worst_max
from braidmon.wave import column, read_wrdata, supply_columns

# a code bit between these fractions of vdd is not a logic level
LOGIC_LOW = 0.3
LOGIC_HIGH = 0.7


def decode_codes(time, bits, done, vdd):
    """Code read at vdd/2 in the middle of every interval in which done is high."""
    rises = rising(time, done, vdd / 2)
    falls = falling(time, done, vdd / 2)
    if rises.size == 0:
        raise ExtractionError("done never rises")
    codes = []
    for t_rise in rises:
        later = falls[falls > t_rise]
        t_end = later[0] if later.size else time[-1]

        # sample mid-interval because code and done may change on the same clock edge
        t_sample = (t_rise + t_end) / 2
        code = 0
        for weight, bit in enumerate(bits):
            level = float(np.interp(t_sample, time, bit))
            if LOGIC_LOW * vdd < level < LOGIC_HIGH * vdd:
                raise ExtractionError(f"code{weight} is {level:.3f} V at {t_sample * 1e9:.3f} ns, "
                                      "not a logic level")
            if level > vdd / 2:
                code |= 1 << weight
        codes.append(code)
    return codes


def window_mean(time, values, t_from, t_to):
    """Time-weighted mean over [t_from, t_to] (the time step is not uniform)."""
    inside = (time > t_from) & (time < t_to)
    t = np.concatenate([[t_from], time[inside], [t_to]])
    v = np.concatenate([[np.interp(t_from, time, values)], values[inside],
                        [np.interp(t_to, time, values)]])
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (t_to - t_from))


def post_macro(report, run_dir, vdd, window_ns, enabled, bits=10, supplies=None):
    data = read_wrdata(Path(run_dir) / "macro.txt")
    time = data["time"]
    t_from, t_to = enabled
    if not time[0] <= t_from < t_to <= time[-1]:
        raise ExtractionError(f"--enabled {t_from:g} {t_to:g} s is not inside the record "
                              f"({time[0]:g} to {time[-1]:g} s)")
    if not window_ns > 0:
        raise ExtractionError("--window-ns must be positive")

    # columns
    tap = column(data, "s7")
    clock = column(data, "ctr_clk")
    done = column(data, "done")
    code_bits = [column(data, f"code{k}") for k in range(bits)]
    supply = supply_columns(data, supplies)

    # figures
    codes = decode_codes(time, code_bits, done, vdd)

    period = float(np.mean(periods(within(rising(time, tap, vdd / 2), t_from, t_to), 2)))

    clock_edges = within(rising(time, clock, vdd / 2), t_from, t_to)
    if clock_edges.size < 2:
        raise ExtractionError(f"{clock_edges.size} ctr_clk rising edges in the enabled window, need 2")
    clock_mhz = worst_max(1 / np.diff(clock_edges)) * 1e-6

    implied = window_ns / (8 * period * 1e9)

    current = -sum(data[name] for name in supply)
    idd_ring = window_mean(time, current, t_from, t_to)

    # The co-simulated counter draws nothing in ngspice, so its share comes from its VCD.
    counter = counter_current(run_dir, vdd, t_from, t_to)

    for code in codes:
        report.add("code", code)
    report.add("period_ns", period * 1e9)
    report.add("counter_clock_mhz", clock_mhz)
    report.add("implied", implied)
    for code in codes:
        report.add("code_error", abs(code - implied))
    report.add("idd_ma", (idd_ring + counter.amps) * 1e3)
    report.add("idd_ring_ma", idd_ring * 1e3)
    report.add("idd_counter_ma", counter.amps * 1e3)
    report.note(f"idd_counter_ma is OpenSTA report_power over {t_from * 1e9:g} to {t_to * 1e9:g} ns "
                f"divided by {vdd:g} V, with {counter.liberty.path.name}, the Liberty nearest the corner's "
                f"supply ({counter.liberty.volts:g} V, {counter.liberty.temp:g} C), on the synthesised "
                f"counter without wires; {counter.vcd_pins} pins, {counter.registers} of them register "
                f"outputs, took their activity from the VCD")
