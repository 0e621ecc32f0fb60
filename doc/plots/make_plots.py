"""Datasheet plot of the separation bench, from the run folders of `signoff run signoff/braidmon.toml`."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "signoff" / "braidmon" / "spec" / "separation"
CORNERS = ["ff_cold", "tt", "ss_hot", "ss_cold"]


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} has no rows")
    return [(float(row["s_ps"]), float(row["d_ps"])) for row in rows]


def main():
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    top = 0
    for corner in CORNERS:
        path = RUNS / corner / "separation.csv"
        if not path.is_file():
            raise SystemExit(f"missing {path}: run signoff run signoff/braidmon.toml first")
        passed = [(s, d) for s, d in read_table(path) if d == d]
        axes.plot([s for s, _ in passed], [d for _, d in passed], marker=".", label=corner)
        top = max(top, max(s for s, _ in passed))

    # stable points lie where the curves cross D = S/4
    axes.plot([0, top], [0, top / 4], "k--", linewidth=0.8, label="D = S/4")
    axes.set_xlim(100, 1000)
    axes.set_ylim(0, 260)
    axes.set_xlabel("separation S (ps)")
    axes.set_ylabel("gate delay D (ps)")
    axes.set_title("pulse_gate delay against separation, schematic")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("separation.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
