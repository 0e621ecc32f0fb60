"""Start-up yield and period spread of a mismatch run."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from braidmon import ExtractionError

# two-sided 95 % normal quantile
Z95 = 1.959964


def sample_figures(run_dir, bench, corner):
    """Every figure of each sample's post.log of a signoff sim run, in sample order."""
    folder = Path(run_dir) / "spec" / bench
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)$")
    samples = sorted((int(m.group(1)), path) for path in folder.glob(f"{corner}_sample_*")
                     if (m := pattern.match(path.name)))
    if not samples:
        raise ExtractionError(f"no {corner} samples under {folder}")
    if [n for n, _ in samples] != list(range(1, len(samples) + 1)):
        raise ExtractionError(f"samples are not numbered 1 to {len(samples)}")
    table = []
    for number, path in samples:
        log = path / "post.log"
        if not log.is_file():
            raise ExtractionError(f"sample {number}: no post.log in {path}")
        figures = {}
        for line in log.read_text().splitlines():
            name, equals, text = line.partition(" = ")
            if not equals:
                continue
            try:
                value = float(text)
            except ValueError:
                raise ExtractionError(f"sample {number}: {name.strip()} is {text!r}") from None
            if not math.isfinite(value):
                raise ExtractionError(f"sample {number}: {name.strip()} is {text!r}")
            figures[name.strip()] = value
        table.append(figures)
    return table


def sample_values(run_dir, bench, corner, figure):
    """The figure from each sample's post.log, in sample order; every sample must have it."""
    values = []
    for number, figures in enumerate(sample_figures(run_dir, bench, corner), start=1):
        if figure not in figures:
            raise ExtractionError(f"sample {number}: no {figure} in its post.log")
        values.append(figures[figure])
    return np.array(values)


def lost_samples(table):
    """Numbers of the samples that hold other than two pulses."""
    lost = []
    for number, figures in enumerate(table, start=1):
        if "pulses" not in figures:
            raise ExtractionError(f"sample {number}: no pulses in its post.log")
        if figures["pulses"] != 2:
            lost.append(number)
    return lost


def spread(values):
    """sigma/mean and its 95 % interval, from the normal approximation of the sigma estimate."""
    values = np.asarray(values, dtype=float)
    if values.size < 10:
        raise ExtractionError(f"{values.size} samples, need 10 for an interval")
    mean = float(values.mean())
    if mean <= 0:
        raise ExtractionError(f"mean {mean} is not positive")
    relative = float(values.std(ddof=1)) / mean
    half = Z95 / math.sqrt(2 * (values.size - 1))
    return relative, relative / (1 + half), relative / (1 - half)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m braidmon.matching",
                                     description="sigma/mean of one figure over the samples of a signoff sim run")
    parser.add_argument("run_dir")
    parser.add_argument("--bench", default="ring")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--figure", default="period_ns")
    args = parser.parse_args(argv)
    try:
        table = sample_figures(args.run_dir, args.bench, args.corner)
        lost = lost_samples(table)
        kept = [figures for number, figures in enumerate(table, start=1) if number not in lost]
        for number, figures in enumerate(table, start=1):
            if number not in lost and args.figure not in figures:
                raise ExtractionError(f"sample {number}: no {args.figure} in its post.log")
        values = np.array([figures[args.figure] for figures in kept])
    except ExtractionError as error:
        print(f"braidmon.matching: {error}", file=sys.stderr)
        return 1

    # yield over the first 30 samples, the size of the rows, and over the whole run
    print(f"samples = {len(table)}")
    for size in sorted({min(30, len(table)), len(table)}):
        print(f"two_pulses_first_{size} = {size - sum(1 for n in lost if n <= size)}")
    print(f"lost = {' '.join(str(n) for n in lost) or 'none'}")

    if values.size < 10:
        print(f"braidmon.matching: {values.size} samples with two pulses, too few for a spread",
              file=sys.stderr)
        return 1
    relative, low, high = spread(values)
    print(f"spread_samples = {values.size}")
    print(f"mean = {values.mean():.6g}")
    print(f"sigma_over_mean = {relative:.6g}")
    print(f"sigma_over_mean_low95 = {low:.6g}")
    print(f"sigma_over_mean_high95 = {high:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
