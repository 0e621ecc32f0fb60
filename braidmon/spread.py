"""Code of one matched instance: per-gate delays under mismatch, fed to the model."""

import sys
from pathlib import Path

import numpy as np

from braidmon import ExtractionError, deck
from braidmon.deck import ROOT
from braidmon.model import (STAGES, compile_model, period_ps, read_record, run_model,
                            table_from_sweep, write_table)
from braidmon.separation import read_csv

MEASURES = ("pair", "third", "passed")
LEAST_POINTS = 3


def gate_tables(run_dir):
    """One table for each gate, its isolated delay standing in for the injected one."""
    run_dir = Path(run_dir)
    isolated = read_csv(run_dir / "spread_isolated.csv", ("gate", "d_iso_ps"))
    sweep = read_csv(run_dir / "spread.csv", ("gate", "s_ps", "d_ps"), nan_ok=("s_ps", "d_ps"))

    if sorted(isolated["gate"].tolist()) != list(range(STAGES)):
        raise ExtractionError(f"spread_isolated.csv must hold gates 0 to {STAGES - 1} once each")
    tables = []
    for gate in range(STAGES):
        d_iso = float(isolated["d_iso_ps"][isolated["gate"] == gate][0])
        rows = sweep["gate"] == gate
        if not rows.any():
            raise ExtractionError(f"spread.csv has no row for gate {gate}")

        # a driver that dropped its third pulse gave this gate no pair at that separation
        rows &= np.isfinite(sweep["s_ps"])
        order = np.argsort(sweep["s_ps"][rows], kind="stable")
        try:
            table = table_from_sweep(sweep["s_ps"][rows][order], sweep["d_ps"][rows][order], d_iso, d_iso,
                                     least=LEAST_POINTS)
        except ExtractionError as error:
            raise ExtractionError(f"gate {gate}: {error}") from None
        tables.append(table)
    return tables


def run_bench(environment, report, root=ROOT):
    run_dir = environment.run_dir
    deck.run(environment, Path(root) / "benches" / "spread.sp", "spread", may_fail=MEASURES, root=root)

    paths = []
    for gate, table in enumerate(gate_tables(run_dir)):
        path = run_dir / f"gate{gate}.tbl"
        write_table(path, table)
        paths.append(path)

    vvp = compile_model(run_dir, root)
    code, notes = run_model(vvp, paths, run_dir / "model_taps.txt", log=run_dir / "model.log")
    for note in notes:
        report.note(f"model: {note}")
    report.add("code_256", code)
    report.add("period_ns", period_ps(read_record(run_dir / "model_taps.txt")) / 1e3)


def main(environ=None, out=None, err=None):
    return deck.bench_main("spread", run_bench, environ, out, err)


if __name__ == "__main__":
    sys.exit(main())
