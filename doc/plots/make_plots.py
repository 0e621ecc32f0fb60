"""Datasheet plots from the run folders of `make plots` (signoff sim of the separation, impulse and macro benches)."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from braidmon.edges import rising  # noqa: E402
from braidmon.wave import column, read_wrdata  # noqa: E402

CORNERS = ["ff_cold", "tt", "ss_hot", "ss_cold"]
VDD = {"tt": 1.2, "ss_hot": 1.08, "ss_cold": 1.08, "ff_cold": 1.32}
COLOURS = {"ff_cold": "tab:blue", "tt": "tab:green", "ss_hot": "tab:red", "ss_cold": "tab:purple"}

# impulse bench timing, as in signoff/braidmon.toml
IMPULSE_AT = 39.9e-9
FIT_FROM = 20e-9

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(path):
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise SystemExit(f"{path} holds no figures")
    return values


def read_table(path):
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    with open(path, newline="") as handle:
        rows = [(float(row["s_ps"]), float(row["d_ps"])) for row in csv.DictReader(handle)]
    rows = [(s, d) for s, d in rows if d == d]
    if len(rows) < 4:
        raise SystemExit(f"{path} has {len(rows)} passed separations")
    return np.array(rows)


def stable_point(table):
    """First crossing of D(S) with D = S/4, from the short-separation side."""
    s, d = table[:, 0], table[:, 1]
    gap = d - s / 4
    for k in range(len(s) - 1):
        if gap[k] >= 0 > gap[k + 1]:
            share = gap[k] / (gap[k] - gap[k + 1])
            point = s[k] + share * (s[k + 1] - s[k])
            return point, point / 4
    raise SystemExit("the curve does not cross D = S/4")


def plot_separation(runs, out):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    top = 0
    for corner in CORNERS:
        table = read_table(runs / "separation" / corner / "separation.csv")
        point = stable_point(table)
        axes.plot(table[:, 0], table[:, 1], marker=".", color=COLOURS[corner], label=corner)
        axes.plot(*point, "o", markerfacecolor="none", markersize=9, color=COLOURS[corner])
        top = max(top, table[:, 0].max())

    axes.plot([0, top], [0, top / 4], "k--", linewidth=0.8, label="D = S/4")
    axes.set_xlim(100, 1200)
    axes.set_ylim(0, 350)
    axes.set_xlabel("separation S (ps)")
    axes.set_ylabel("gate delay D (ps)")
    axes.set_title("pulse_gate delay against separation, extracted gate\n(circles: stable points)",
                   fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "separation.png")


def plot_corners(runs, out):
    period = []
    code = []
    implied = []
    for corner in CORNERS:
        values = figures(runs / "macro" / corner / "post.log")
        period.append(values["period_ns"])
        code.append(values["code"])
        implied.append(values["implied"])

    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3), dpi=100)
    place = np.arange(len(CORNERS))
    left.bar(place, period, color=[COLOURS[c] for c in CORNERS])
    left.set_xticks(place, CORNERS)
    left.set_ylabel("ring period (ns)")
    left.set_title("period, macro bench", fontsize=10)
    right.bar(place, code, color=[COLOURS[c] for c in CORNERS], label="code")
    right.plot(place, implied, "kx", label="160 ns / (8 T)")
    right.set_xticks(place, CORNERS)
    right.set_ylabel("code, 16-cycle window")
    right.set_title("code, macro bench", fontsize=10)
    right.legend(fontsize=8)
    for axes in (left, right):
        axes.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "corners.png")


def residuals(edges, pulses):
    """Each pulse's edges after the impulse against its own line fitted before it, in ps."""
    traces = []
    for pulse in range(pulses):
        own = edges[pulse::pulses]
        lap = np.arange(own.size)
        fit = (own >= FIT_FROM) & (own < IMPULSE_AT)
        if fit.sum() < 3:
            raise SystemExit(f"{fit.sum()} laps in the fit window")
        line = np.polyfit(lap[fit], own[fit], 1)
        after = own >= IMPULSE_AT
        traces.append((own[after], (own[after] - np.polyval(line, lap[after])) * 1e12))
    return traces


def plot_impulse(runs, out):
    figure, panels = plt.subplots(2, 2, figsize=(7, 5), dpi=100, sharex=True)
    for corner, axes in zip(CORNERS, panels.flat):
        data = read_wrdata(runs / "impulse" / corner / "impulse.txt")
        time = data["time"]
        half = VDD[corner] / 2
        for pulse, (when, offset) in enumerate(residuals(rising(time, column(data, "two_s7"), half), 2)):
            axes.plot((when - IMPULSE_AT) * 1e9, offset, ".-", linewidth=0.8, markersize=3,
                      label=f"two-pulse ring, pulse {pulse}")
        (when, offset), = residuals(rising(time, column(data, "one_s3"), half), 1)
        axes.plot((when - IMPULSE_AT) * 1e9, offset, "k.-", linewidth=0.8, markersize=3,
                  label="one-pulse ring")
        axes.set_title(corner, fontsize=10)
        axes.grid(True, linewidth=0.3)
    for axes in panels[1]:
        axes.set_xlabel("time after the impulse (ns)")
    for axes in panels[:, 0]:
        axes.set_ylabel("phase offset (ps)")
    panels[0, 0].legend(fontsize=7)
    figure.suptitle("phase offset at the tap after a 300 mV supply dip into stage 2", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "impulse.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the spec/ folder of the signoff sim run")
    parser.add_argument("--out", type=Path, default=Path(__file__).parent)
    args = parser.parse_args()

    plot_separation(args.runs, args.out)
    plot_corners(args.runs, args.out)
    plot_impulse(args.runs, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
