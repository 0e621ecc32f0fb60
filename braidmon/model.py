"""Real-number ring model: delay tables, Icarus runs and the figures drawn from them."""

import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from braidmon import ExtractionError, Report, deck
from braidmon.deck import ROOT
from braidmon.ring import post_ring
from braidmon.separation import read_csv

SOURCES = ("model/braidmon_model.sv", "rtl/braidmon_counter.sv")
STAGES = 8
PULSES = 2
SETTLE_PS = 40000.0
CODE_LINE = re.compile(r"^code = (\d+)$")
TAPS_LINE = re.compile(r"^taps = (\d+)$")


@dataclass
class Table:
    separation_ps: np.ndarray
    delay_ps: np.ndarray
    isolated_ps: float
    injected_ps: float


# Tables

def table_from_sweep(separation_ps, delay_ps, isolated_ps, injected_ps, least=4):
    """Table of the passing points of a sweep, checked for what the model relies on."""
    s = np.asarray(separation_ps, dtype=float)
    d = np.asarray(delay_ps, dtype=float)
    if s.shape != d.shape or s.ndim != 1:
        raise ExtractionError("separation and delay columns differ in length")
    for name, value in (("isolated delay", isolated_ps), ("injected delay", injected_ps)):
        if not (math.isfinite(value) and value > 0):
            raise ExtractionError(f"{name} is {value} ps")
    if not np.isfinite(s).all() or (s <= 0).any():
        raise ExtractionError("a separation is missing or not positive")
    if (np.diff(s) <= 0).any():
        raise ExtractionError("separations do not increase")

    # a rejected pulse shows as nan, and below its table the model holds the first delay
    passing = np.isfinite(d)
    if passing.any():
        first = int(np.flatnonzero(passing)[0])
        if not passing[first:].all():
            raise ExtractionError("a separation above the first passing one is rejected")
    if passing.sum() < least:
        raise ExtractionError(f"{int(passing.sum())} passing points, need {least}")
    if (d[passing] <= 0).any():
        raise ExtractionError("a delay is not positive")
    return Table(s[passing], d[passing], float(isolated_ps), float(injected_ps))


def write_table(path, table):
    lines = [f"isolated_ps {table.isolated_ps:.4f}", f"injected_ps {table.injected_ps:.4f}",
             "separation_ps delay_ps"]
    lines += [f"{s:.4f} {d:.4f}" for s, d in zip(table.separation_ps, table.delay_ps)]
    Path(path).write_text("\n".join(lines) + "\n")


# Icarus runs

def compile_model(out_dir, root=ROOT):
    out = Path(out_dir) / "braidmon_model.vvp"
    command = ["iverilog", "-g2012", "-s", "braidmon_model_tb", "-o", str(out)]
    command += [str(Path(root) / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ExtractionError(f"iverilog failed: {result.stderr.strip() or result.stdout.strip()}")
    return out


def run_model(vvp, tables, record, *, seed=1, jitter_ps=0.0, run_ns=None, lead_ps=None, log=None):
    """Run the model on eight tables and return the code (None for a free run) and its notes."""
    tables = [Path(t) for t in tables]
    if len(tables) != STAGES:
        raise ExtractionError(f"{len(tables)} tables, need one for each of {STAGES} stages")
    command = ["vvp", "-n", str(vvp)]
    command += [f"+table{k}={t}" for k, t in enumerate(tables)]
    command += [f"+record={record}", f"+seed={int(seed)}", f"+jitter_ps={jitter_ps:.6g}"]
    if lead_ps is not None:
        command.append(f"+lead_ps={lead_ps:.6g}")
    if run_ns is not None:
        command.append(f"+run_ns={run_ns:.6g}")
    result = subprocess.run(command, capture_output=True, text=True)
    if log is not None:
        Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        raise ExtractionError(f"model run failed: {lines[0] if lines else 'no output'}")

    lines = result.stdout.splitlines()
    notes = [line[len("note: "):] for line in lines if line.startswith("note: ")]
    taps = [int(m.group(1)) for m in map(TAPS_LINE.match, lines) if m]
    if len(taps) != 1:
        raise ExtractionError("model run printed no tap count")
    if run_ns is not None:
        return None, notes
    codes = [int(m.group(1)) for m in map(CODE_LINE.match, lines) if m]
    if len(codes) != 1:
        raise ExtractionError("model run printed no code")
    return codes[0], notes


def read_record(path):
    """Tap times in ps, one a line, as the model writes them."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error.strerror}") from None
    if not text.endswith("\n"):
        raise ExtractionError(f"{path}: empty or cut short")
    try:
        times = np.array([float(line) for line in text.splitlines()])
    except ValueError:
        raise ExtractionError(f"{path}: a line is not a number") from None
    if not np.isfinite(times).all() or (np.diff(times) <= 0).any():
        raise ExtractionError(f"{path}: times are not finite and increasing")
    return times


# Figures

def period_ps(times, settle_ps=SETTLE_PS):
    """Mean time for one pulse to go round, from the taps after the first settle_ps."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ExtractionError("no tap in the record")
    kept = times[times >= times[0] + settle_ps]
    if kept.size < 2 * PULSES + 1:
        raise ExtractionError(f"{kept.size} taps after settling, too few for a period")
    return float(np.mean(kept[PULSES:] - kept[:-PULSES]))


def expected_code(ring_period_ps, window_ns=2560.0, divide=16):
    """Count of a window over a ring whose tap carries two pulses a period."""
    return window_ns * 1e3 * PULSES / (divide * ring_period_ps)


def variance_rate(times, lags=(32, 512), settle_ps=200e3):
    """Growth of the tap phase variance per unit time, ps^2/ns, from one long record.

    We fit Var(t[k+n] - t[k] - n T) against n T over a range of even lags, well past the
    time in which the two pulses settle back to half a period apart. The start of the
    record holds the start-up and is left out.
    """
    times = np.asarray(times, dtype=float)
    if times.size:
        times = times[times >= times[0] + settle_ps]
    low, high = lags
    if times.size < 8 * high:
        raise ExtractionError(f"{times.size} taps after settling, need {8 * high} for lags up to {high}")
    step = (times[-1] - times[0]) / (times.size - 1)
    spans, variances = [], []
    for lag in np.unique(np.geomspace(low, high, 12).astype(int)):
        lag = lag + lag % PULSES
        error = times[lag:] - times[:-lag] - lag * step
        spans.append(lag * step / 1e3)
        variances.append(float(np.var(error)))
    slope, _ = np.polyfit(spans, variances, 1)
    if not slope > 0:
        raise ExtractionError("tap phase variance does not grow with time")
    return float(slope)


def inverter_variance_rate(jitter_ps, stage_delay_ps, stage_energy_fj, ring_power_mw):
    """Phase variance rate of an inverter ring at the pulse ring's frequency and power, ps^2/ns.

    An N-stage ring at period T makes 2N independent transitions a period, so its
    variance grows by 2N sigma^2 / T. Equal frequency sets N = T / (2 t_inv), and equal
    power widens every stage by k = P T / (N E), which cuts sigma^2 by k. T drops out.
    """
    for name, value in (("inverter jitter", jitter_ps), ("inverter delay", stage_delay_ps),
                        ("inverter energy", stage_energy_fj), ("ring power", ring_power_mw)):
        if not (math.isfinite(value) and value > 0):
            raise ExtractionError(f"{name} is {value}")

    # fJ over mW is ps, so the rate comes out in ps^2/ps
    return jitter_ps ** 2 * stage_energy_fj / (2 * stage_delay_ps ** 2 * ring_power_mw) * 1e3


# Noise estimate

def read_spectrum(path):
    """Frequency and noise density columns of an ngspice wrdata record of a .noise run."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3 or lines[0].split()[:1] != ["frequency"] or len(lines[0].split()) != 2:
        raise ExtractionError(f"{path}: expected a frequency column and one density column")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise ExtractionError(f"{path}: a field is not a number") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise ExtractionError(f"{path}: rows do not all hold two fields")
    frequency, density = table[:, 0], table[:, 1]
    if not np.isfinite(table).all() or (density < 0).any() or (np.diff(frequency) <= 0).any():
        raise ExtractionError(f"{path}: densities must be finite and non-negative, frequencies increasing")
    return frequency, density


def timing_sigma_ps(frequency, density, low, high, slope_v_per_ps):
    """Delay jitter of a stage: noise voltage integrated from low to high over the edge slope."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not 0 < low < high:
        raise ExtractionError(f"noise band {low:g} to {high:g} Hz is empty")
    if low < frequency[0] or high > frequency[-1]:
        raise ExtractionError(f"noise band {low:g} to {high:g} Hz is outside the run "
                              f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if not slope_v_per_ps > 0:
        raise ExtractionError(f"edge slope {slope_v_per_ps} V/ps is not positive")
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate([[low], frequency[inside], [high]])
    d = np.interp(f, frequency, density)
    variance = float(np.sum((d[1:] + d[:-1]) / 2 * np.diff(f)))
    return math.sqrt(variance) / slope_v_per_ps


def read_quantities(path, names):
    """Named values, one 'name,value' row each, as the noise deck writes them."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != "quantity,value":
        raise ExtractionError(f"{path}: header must be quantity,value")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 2:
            raise ExtractionError(f"{path}:{number}: {len(fields)} fields, expected 2")
        try:
            value = float(fields[1])
        except ValueError:
            raise ExtractionError(f"{path}:{number}: {fields[0]} is {fields[1]!r}, not a number") from None
        if not math.isfinite(value):
            raise ExtractionError(f"{path}:{number}: {fields[0]} is {fields[1]}")
        values[fields[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ExtractionError(f"{path}: no {', '.join(missing)}")
    return values


# The model bench

SWEEP_MEASURES = ("second", "passed", "second7", "passed7")
RING_AFTER = 20e-9


def build_tables(run_dir):
    """Gate table for stages 0 to 6 and tap table for stage 7, from the sweep decks."""
    run_dir = Path(run_dir)
    injection = read_csv(run_dir / "injection.csv", ("d0_ps", "lead_ps"))
    isolated = read_csv(run_dir / "isolated.csv", ("d_iso_ps", "d_iso7_ps", "slope_v_per_ps"))
    sweep = read_csv(run_dir / "sweep.csv", ("s_ps", "d_ps", "s7_ps", "d7_ps"), nan_ok=("d_ps", "d7_ps"))
    for name, table in (("injection.csv", injection), ("isolated.csv", isolated)):
        if table[next(iter(table))].size != 1:
            raise ExtractionError(f"{name} must hold one row")

    d0 = float(injection["d0_ps"][0])
    gate = table_from_sweep(sweep["s_ps"], sweep["d_ps"], isolated["d_iso_ps"][0], d0)
    tap = table_from_sweep(sweep["s7_ps"], sweep["d7_ps"], isolated["d_iso7_ps"][0], d0)
    return gate, tap, float(injection["lead_ps"][0])


def transistor_period_ns(run_dir, vdd):
    ring = Report()
    post_ring(ring, run_dir, vdd, after=RING_AFTER)
    figures = dict(ring.figures)
    if ring.failed or figures.get("pulses") != PULSES:
        raise ExtractionError(f"transistor ring: {'; '.join(ring.problems) or 'not two pulses'}")
    return figures["period_ns"]


def run_bench(environment, report, root=ROOT):
    run_dir = environment.run_dir
    benches = Path(root) / "benches"

    # transistor runs at this corner
    deck.run(environment, benches / "model_inject.sp", "inject", root=root)
    deck.run(environment, benches / "model_sweep.sp", "sweep", may_fail=SWEEP_MEASURES, root=root)
    deck.run(environment, benches / "model_ring.sp", "ring", root=root)

    gate, tap, lead_ps = build_tables(run_dir)
    write_table(run_dir / "gate.tbl", gate)
    write_table(run_dir / "tap.tbl", tap)
    ring_period = transistor_period_ns(run_dir, environment.vdd)

    # model, one 256-cycle conversion
    vvp = compile_model(run_dir, root)
    tables = [run_dir / "gate.tbl"] * (STAGES - 1) + [run_dir / "tap.tbl"]
    code, notes = run_model(vvp, tables, run_dir / "model_taps.txt", lead_ps=lead_ps,
                            log=run_dir / "model.log")
    for note in notes:
        report.note(f"model: {note}")
    model_period = period_ps(read_record(run_dir / "model_taps.txt")) / 1e3

    report.add("period_error_pct", abs(model_period - ring_period) / ring_period * 100)
    report.add("period_ns", model_period)
    report.add("ring_period_ns", ring_period)
    report.add("code_256", code)
    report.add("expected_code_256", expected_code(ring_period * 1e3))

    random_walk(environment, report, vvp, tables, model_period, root)


NOISE_LOW_HZ = 10e6
NOISE_QUANTITIES = ("gate_threshold_v", "x_bias_v", "r_bias_v", "inverter_threshold_v",
                    "inverter_delay_ps", "inverter_slope_v_per_ps", "inverter_energy_fj")
RANDOM_WALK_NS = 40000
RANDOM_WALK_SEED = 7


def random_walk(environment, report, vvp, tables, model_period_ns, root=ROOT):
    """Random-walk slope of the model with .noise jitter, over that of an inverter ring."""
    run_dir = environment.run_dir
    deck.run(environment, Path(root) / "benches" / "model_noise.sp", "noise", root=root)
    noise = read_quantities(run_dir / "noise.csv", NOISE_QUANTITIES)

    # the bias must hold the gate armed, with its reset node high
    if noise["r_bias_v"] < 0.9 * environment.vdd:
        raise ExtractionError(f"noise bias left the gate's reset node at {noise['r_bias_v']:.3f} V, "
                              "so the gate was not armed")

    isolated = read_csv(run_dir / "isolated.csv", ("d_iso_ps", "d_iso7_ps", "slope_v_per_ps"))
    gate_delay_ps = model_period_ns * 1e3 / STAGES
    gate_sigma = timing_sigma_ps(*read_spectrum(run_dir / "gate_noise.txt"), NOISE_LOW_HZ,
                                 1 / (2 * gate_delay_ps * 1e-12), float(isolated["slope_v_per_ps"][0]))
    inverter_delay = noise["inverter_delay_ps"]
    inverter_sigma = timing_sigma_ps(*read_spectrum(run_dir / "inverter_noise.txt"), NOISE_LOW_HZ,
                                     1 / (2 * inverter_delay * 1e-12), noise["inverter_slope_v_per_ps"])

    run_model(vvp, tables, run_dir / "random_walk_taps.txt", seed=RANDOM_WALK_SEED,
              jitter_ps=gate_sigma, run_ns=RANDOM_WALK_NS, log=run_dir / "random_walk.log")
    ring_rate = variance_rate(read_record(run_dir / "random_walk_taps.txt"))
    ring_power = read_csv(run_dir / "ring_power.csv", ("ring_power_mw",))["ring_power_mw"][0]
    inverter_rate = inverter_variance_rate(inverter_sigma, inverter_delay, noise["inverter_energy_fj"],
                                           float(ring_power))

    report.add("gate_jitter_fs", gate_sigma * 1e3)
    report.add("inverter_jitter_fs", inverter_sigma * 1e3)
    report.add("ring_power_mw", float(ring_power))
    report.add("random_walk_ratio", math.sqrt(ring_rate / inverter_rate))
    report.note("random_walk_ratio is an estimate from .noise: ngspice has no periodic noise analysis "
                "and its devices are silent in transient, so each stage's jitter comes from its "
                "input-referred noise at a DC bias near its threshold over its input edge slope")


def main(environ=None, out=None, err=None):
    return deck.bench_main("model", run_bench, environ, out, err)


if __name__ == "__main__":
    sys.exit(main())
