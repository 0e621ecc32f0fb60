"""ngspice d_cosim smoke test of the counter with Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
MODULE = ROOT / "build" / "counter" / "braidmon_counter_cosim.vvp"
RUN = ROOT / "build" / "cosim_smoke"

OUTPUTS = ["ring_en"] + [f"code{bit}" for bit in range(9, -1, -1)] + ["done", "overflow", "stall"]
THRESHOLD = 0.6
EXPECTED = 160.0 / 6.4

# ngspice carries on after these, with the counter outputs left at zero
COSIM_FAULTS = ("Unable to open input file", "mismatched XSPICE/co-simulator")


def read_data(path):
    lines = path.read_text().split("\n")
    header = lines[0].split()
    assert header == ["time"] + [f"v({name})" for name in OUTPUTS], (
        f"unexpected columns in {path.name}: {header}")
    rows = []
    for line in lines[1:]:
        if line.strip():
            values = [float(value) for value in line.split()]
            assert len(values) == len(header), f"short row in {path.name}: {line!r}"
            rows.append(values)
    return rows


def test_cosim_smoke():
    for tool in ("make", "iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    assert DECK.is_file(), f"missing {DECK}"

    build = subprocess.run(["make", "-f", "mk/logic.mk", "cosim"], cwd=ROOT,
                           capture_output=True, text=True)
    assert build.returncode == 0 and MODULE.is_file(), (
        f"cosim build failed:\n{build.stdout}{build.stderr}")

    shutil.rmtree(RUN, ignore_errors=True)
    RUN.mkdir(parents=True)
    shutil.copy(MODULE, RUN)
    shutil.copy(DECK, RUN)
    (RUN / ".spiceinit").write_text("set num_threads=1\n")

    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=RUN,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (RUN / "ngspice.log").write_text(log)
    assert run.returncode == 0, f"ngspice exited with {run.returncode}:\n{log[-3000:]}"
    for fault in COSIM_FAULTS:
        assert fault not in log, f"co-simulation did not load:\n{log[-3000:]}"
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    assert not errors, "ngspice reported errors:\n" + "\n".join(errors)

    data = RUN / "cosim_smoke.dat"
    assert data.is_file(), "ngspice wrote no data"
    rows = read_data(data)
    assert len(rows) > 100, f"only {len(rows)} rows of data"

    states = [(row[0], {name: row[index + 1] > THRESHOLD for index, name in enumerate(OUTPUTS)})
              for row in rows]
    ring_on = [time for time, state in states if state["ring_en"]]
    assert ring_on, "ring_en never rose"
    finished = [time for time, state in states if state["done"]]
    assert finished, "done never rose"
    assert finished[0] > ring_on[0], "done was high before the conversion"

    # Read the outputs 1 ns after done rises, past the bridge edges
    sample = next(state for time, state in states if time >= finished[0] + 1e-9)
    code = sum(1 << bit for bit in range(10) if sample[f"code{bit}"])
    assert not sample["stall"], "stall set in a conversion with a running ring"
    assert not sample["overflow"], "overflow set at 25 counts"
    assert not sample["ring_en"], "ring_en still high after done"
    assert abs(code - EXPECTED) <= 1, f"code {code}, expected {EXPECTED:.0f} within one count"
