"""Bench post-processor: python3 -m braidmon.post BENCH [options]."""

import argparse
import os
import sys

from braidmon import ExtractionError, Report
from braidmon.capture import JUDGE_LAPS, post_capture
from braidmon.impulse import post_impulse
from braidmon.macro import post_macro
from braidmon.prescaler import RATIO, post_prescaler
from braidmon.ring import post_enable, post_ring
from braidmon.separation import post_separation


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    common.add_argument("--vdd", type=float, help="supply in volts (default $SIGNOFF_VDD)")

    top = argparse.ArgumentParser(prog="python3 -m braidmon.post",
                                  description="Print the figures of one braidmon bench run.")
    subparsers = top.add_subparsers(dest="bench", required=True, metavar="BENCH")

    def bench(name, summary):
        return subparsers.add_parser(name, parents=[common], help=summary)

    ring = bench("ring", "free-running ring, ring.txt")
    ring.add_argument("--after", type=float, metavar="SECONDS",
                      help="start of the measured record (default: its second half)")

    enable = bench("enable", "ring with enable cycling, enable.txt")
    enable.add_argument("--spacing-from-ns", type=float, default=20.0, metavar="NS",
                        help="spacing is taken from this long after every enable edge (default 20)")
    enable.add_argument("--record", action="append", metavar="FILE",
                        help="record in the run folder, repeatable (default enable.txt)")

    bench("separation", "pulse gate sweep, separation.csv and injection.csv")

    impulse = bench("impulse", "supply impulse into one stage, impulse.txt")
    impulse.add_argument("--at", type=float, required=True, metavar="SECONDS", help="impulse time")
    impulse.add_argument("--fit-laps", type=int, default=20, metavar="N",
                         help="laps before the impulse fitted per pulse (default 20)")
    impulse.add_argument("--fit-window", type=float, nargs=2, metavar=("FROM", "TO"),
                         help="fit the edges in this window (seconds) instead of the last laps")
    impulse.add_argument("--skip-laps", type=int, default=20, metavar="N",
                         help="laps after the impulse left out (default 20)")
    impulse.add_argument("--laps", type=int, default=10, metavar="N",
                         help="laps averaged for the offset (default 10)")

    macro = bench("macro", "whole macro with the counter, macro.txt")
    macro.add_argument("--window-ns", type=float, required=True, metavar="NS",
                       help="counting window (160 for 16 cycles)")
    macro.add_argument("--enabled", type=float, nargs=2, required=True, metavar=("FROM", "TO"),
                       help="enabled part of the record in seconds")
    macro.add_argument("--bits", type=int, default=10, help="code width (default 10)")
    macro.add_argument("--supply", action="append", metavar="COLUMN",
                       help="supply current column, repeatable (default every i(vdd...))")

    prescaler = bench("prescaler", "tap buffer and prescaler behind the ring and on a falling period, prescaler_ring.txt and prescaler_sweep.txt")
    prescaler.add_argument("--after", type=float, required=True, metavar="SECONDS",
                           help="start of the ring part judged, once the ring and divider have settled")
    prescaler.add_argument("--settle", type=int, default=RATIO, metavar="PULSES",
                           help=f"pulses of the falling period left out at its start (default {RATIO})")

    capture = bench("capture", "one pulse shifted at s7 in the settled ring, capture_runs.csv and capture_N.txt")
    capture.add_argument("--resolution", type=float, default=0.02, metavar="FRACTION",
                         help="widest bracket of the range allowed, in periods (default 0.02)")
    capture.add_argument("--laps", type=int, default=JUDGE_LAPS, metavar="N",
                         help=f"periods at the end of each record that are judged (default {JUDGE_LAPS})")
    return top


def _environment(args, environ, need_vdd):
    run_dir = args.dir or environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise ExtractionError("SIGNOFF_DIR is not set")
    if not os.path.isdir(run_dir):
        raise ExtractionError(f"run folder {run_dir} does not exist")
    if not need_vdd:
        return run_dir, None
    vdd = args.vdd
    if vdd is None:
        text = environ.get("SIGNOFF_VDD")
        if not text:
            raise ExtractionError("SIGNOFF_VDD is not set")
        try:
            vdd = float(text)
        except ValueError:
            raise ExtractionError(f"SIGNOFF_VDD is {text!r}, not a number") from None
    if not 0 < vdd < 10:
        raise ExtractionError(f"supply {vdd} V is out of range")
    return run_dir, vdd


def run(args, environ):
    report = Report()
    run_dir, vdd = _environment(args, environ, need_vdd=args.bench != "separation")
    if args.bench == "ring":
        post_ring(report, run_dir, vdd, after=args.after)
    elif args.bench == "enable":
        post_enable(report, run_dir, vdd, spacing_from=args.spacing_from_ns * 1e-9,
                    records=tuple(args.record or ["enable.txt"]))
    elif args.bench == "separation":
        post_separation(report, run_dir)
    elif args.bench == "impulse":
        post_impulse(report, run_dir, vdd, args.at, fit_laps=args.fit_laps,
                     fit_window=args.fit_window, skip_laps=args.skip_laps, laps=args.laps)
    elif args.bench == "macro":
        post_macro(report, run_dir, vdd, args.window_ns, tuple(args.enabled),
                   bits=args.bits, supplies=args.supply)
    elif args.bench == "prescaler":
        post_prescaler(report, run_dir, vdd, args.after, settle=args.settle)
    elif args.bench == "capture":
        post_capture(report, run_dir, vdd, resolution=args.resolution, laps=args.laps)
    return report


def main(argv=None, environ=None, out=None, err=None):
    out = out or sys.stdout
    err = err or sys.stderr
    args = parser().parse_args(argv)
    name = f"braidmon.post {args.bench}"

    # figures are printed only once the whole extraction has run
    try:
        report = run(args, os.environ if environ is None else environ)
    except ExtractionError as error:
        print(f"{name}: {error}", file=err)
        return 1

    for line in report.lines():
        print(line, file=out)
    for reason in report.notes:
        print(f"{name}: note: {reason}", file=err)
    for reason in report.problems:
        print(f"{name}: {reason}", file=err)
    if report.failed:
        return 1
    if not report.figures:
        print(f"{name}: no figure extracted", file=err)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
