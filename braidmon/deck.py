"""ngspice decks run by the command benches, with the sign-off header and netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

from braidmon import ExtractionError, Report

ROOT = Path(__file__).resolve().parent.parent

# ngspice reports trouble in many forms, and often still exits with 0
TROUBLE = re.compile(r"error|aborted|interrupted|too small|singular|not converge|no such|cannot", re.IGNORECASE)
MEASURE_FAILED = re.compile(r"^Error: measure\s+(\w+)\s")


class Environment:
    """The run folder, header and netlist that signoff gives a command."""

    def __init__(self, run_dir, header, netlist, vdd):
        self.run_dir = Path(run_dir)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = vdd

    @classmethod
    def from_environ(cls, environ=None):
        environ = os.environ if environ is None else environ
        values = {}
        for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not environ.get(key):
                raise ExtractionError(f"{key} is not set")
            values[key] = environ[key]
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(values[key]).is_file():
                raise ExtractionError(f"{key} names {values[key]}, which is not a file")
        if not Path(values["SIGNOFF_DIR"]).is_dir():
            raise ExtractionError(f"run folder {values['SIGNOFF_DIR']} does not exist")
        try:
            vdd = float(values["SIGNOFF_VDD"])
        except ValueError:
            raise ExtractionError(f"SIGNOFF_VDD is {values['SIGNOFF_VDD']!r}, not a number") from None
        if not 0 < vdd < 10:
            raise ExtractionError(f"supply {vdd} V is out of range")
        return cls(values["SIGNOFF_DIR"], values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], vdd)


def compose(deck, header, netlist, root=ROOT):
    """The deck's title, then the header and netlist, then the rest of the deck.

    $ROOT in the deck becomes the project's root, as signoff resolves it in plain decks.
    """
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith(("*", ".")):
        raise ExtractionError(f"{deck} has no title line")
    body = [line.replace("$ROOT", str(root)) for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def check_log(text, may_fail=()):
    """Lines of an ngspice log that mean the run cannot be trusted."""
    bad = []
    for line in text.splitlines():
        if not TROUBLE.search(line):
            continue
        failed = MEASURE_FAILED.match(line)
        if failed and failed.group(1) in may_fail:
            continue
        bad.append(line.strip())
    return bad


def run(environment, deck, name, may_fail=(), root=ROOT):
    """Run one deck in the run folder as NAME.sp, with its log in NAME.log."""
    run_dir = environment.run_dir
    path = run_dir / f"{name}.sp"
    path.write_text(compose(deck, environment.header, environment.netlist, root))
    log_path = run_dir / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise ExtractionError(f"ngspice exited with {result.returncode} on {path.name}, see {log_path.name}")
    bad = check_log(text, may_fail)
    if bad:
        raise ExtractionError(f"{path.name}: {bad[0]} (and {len(bad) - 1} more)" if len(bad) > 1
                              else f"{path.name}: {bad[0]}")
    return text


def bench_main(name, run_bench, environ=None, out=None, err=None):
    """Run a command bench in signoff's environment and print its figures and notes."""
    out = out or sys.stdout
    err = err or sys.stderr
    report = Report()
    try:
        environment = Environment.from_environ(environ)
        run_bench(environment, report)
    except ExtractionError as error:
        print(f"braidmon.{name}: {error}", file=err)
        return 1
    for line in report.lines():
        print(line, file=out)
    for reason in report.notes:
        print(f"braidmon.{name}: note: {reason}", file=err)
    return 0
