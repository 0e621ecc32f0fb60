"""Period spread of a mismatch run, with its confidence interval."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from braidmon import ExtractionError

# two-sided 95 % normal quantile
Z95 = 1.959964


def sample_values(run_dir, bench, corner, figure):
    """The figure from each sample's post.log of a signoff sim run, in sample order."""
    folder = Path(run_dir) / "spec" / bench
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)$")
    samples = sorted((int(m.group(1)), path) for path in folder.glob(f"{corner}_sample_*")
                     if (m := pattern.match(path.name)))
    if not samples:
        raise ExtractionError(f"no {corner} samples under {folder}")
    values = []
    for number, path in samples:
        found = None
        log = path / "post.log"
        if not log.is_file():
            raise ExtractionError(f"sample {number}: no post.log in {path}")
        for line in log.read_text().splitlines():
            name, _, text = line.partition(" = ")
            if name.strip() == figure:
                try:
                    found = float(text)
                except ValueError:
                    raise ExtractionError(f"sample {number}: {figure} is {text!r}") from None
        if found is None or not math.isfinite(found):
            raise ExtractionError(f"sample {number}: no {figure} in {log}")
        values.append(found)
    if [n for n, _ in samples] != list(range(1, len(samples) + 1)):
        raise ExtractionError(f"samples are not numbered 1 to {len(samples)}")
    return np.array(values)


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
        values = sample_values(args.run_dir, args.bench, args.corner, args.figure)
        relative, low, high = spread(values)
    except ExtractionError as error:
        print(f"braidmon.matching: {error}", file=sys.stderr)
        return 1
    print(f"samples = {values.size}")
    print(f"mean = {values.mean():.6g}")
    print(f"sigma_over_mean = {relative:.6g}")
    print(f"sigma_over_mean_low95 = {low:.6g}")
    print(f"sigma_over_mean_high95 = {high:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
