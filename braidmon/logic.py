"""Logic bench: the counter RTL around the ring model in Icarus, one run per period and suite."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from braidmon import ExtractionError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic.sv"
MODEL = ROOT / "model" / "braidmon_model.sv"
RTL = ROOT / "rtl" / "braidmon_counter.sv"
TOP = "tb_braidmon_logic"

# ctr_clk period over the gate delay: eight gates, two pulses, divide by 16
GATE_DELAYS_PER_CLOCK = 64

# conversions in one sweep, as the bench's PHASES
PHASES_CHECKED = 24

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
UNKNOWN = re.compile(r"^unknown outputs after reset: (\d+)$", re.MULTILINE)

# (suite, counter clock period in ns, 256-cycle window)
RUNS = (
    [("sweep", period, False) for period in (4.0, 6.4, 9.6, 160 / 16.1, 160 / 16.5, 160 / 16.9)]
    + [("sweep", period, True) for period in (4.0, 6.4, 9.6, 2560 / 256.1, 2560 / 256.5,
                                              2560 / 256.9, 2560 / 1020.5)]
    + [("overflow", 2.0, True), ("cases", 6.4, False)]
)


def summary(text):
    """Passed, failed and unknown-after-reset counts from one run's output."""
    passed = SUMMARY.findall(text)
    unknown = UNKNOWN.findall(text)
    if len(passed) != 1:
        raise ExtractionError(f"{len(passed)} summary lines in the run output, need exactly 1")
    if len(unknown) != 1:
        raise ExtractionError(f"{len(unknown)} counts of unknown outputs in the run output, need exactly 1")
    passed, failed = (int(value) for value in passed[0])
    if passed + failed == 0:
        raise ExtractionError("the run judged no case")
    return passed, failed, int(unknown[0])


def write_table(path, delay_ps):
    """Flat delay table: every gate takes delay_ps whatever the separation."""
    path.write_text(f"isolated_ps {delay_ps:.6f}\ninjected_ps {delay_ps:.6f}\n"
                    f"separation_ps delay_ps\n1.0 {delay_ps:.6f}\n100000.0 {delay_ps:.6f}\n")


def compile_bench(folder, sources, flags=()):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ExtractionError(f"{tool} is not on PATH")
    for source in [BENCH, MODEL, *sources]:
        if not Path(source).is_file():
            raise ExtractionError(f"missing {source}")
    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)

    # the counter comes right after the bench, so it takes the bench's timescale
    compiled = subprocess.run(
        ["iverilog", "-g2012", *flags, "-s", TOP, "-o", str(image), str(BENCH),
         *[str(source) for source in sources], str(MODEL)],
        capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        raise ExtractionError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    return image


def run_suite(folder, image, suite, period_ns, wide, out):
    name = f"{suite}_{'256' if wide else '16'}_{period_ns:.4f}"
    table = folder / f"{name}.table"
    write_table(table, period_ns * 1000 / GATE_DELAYS_PER_CLOCK)
    arguments = [f"+period_ns={period_ns:.9f}", f"+suite={suite}"]
    arguments += [f"+table{stage}={table}" for stage in range(8)]
    if wide:
        arguments.append("+wide")

    run = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder,
                         capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ExtractionError(f"{name}: vvp exited with {run.returncode}:\n{run.stdout[-2000:]}{run.stderr}")
    try:
        result = summary(run.stdout)
    except ExtractionError as error:
        raise ExtractionError(f"{name}: {error}") from None
    for line in run.stdout.splitlines():
        if line.startswith("FAIL"):
            print(f"{name}: {line}", file=out)
    return result


def run_logic(folder, sources, flags=(), runs=RUNS, out=sys.stdout):
    """Every run of the bench. Returns passed, failed and unknown-after-reset counts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = compile_bench(folder, sources, flags)
    totals = [0, 0, 0]
    for suite, period_ns, wide in runs:
        for k, value in enumerate(run_suite(folder, image, suite, period_ns, wide, out)):
            totals[k] += value
    return tuple(totals)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m braidmon.logic", description=__doc__)
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("sources", nargs="*", type=Path,
                        help="counter sources (default the RTL)")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("python3 -m braidmon.logic: no --dir and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        passed, failed, unknown = run_logic(folder, args.sources or [RTL])
    except ExtractionError as error:
        print(f"python3 -m braidmon.logic: {error}", file=sys.stderr)
        return 1
    print(f"cases = {passed + failed}")
    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
