"""Icarus testbench of braidmon_counter, on the RTL and on the synthesised netlist."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "counter" / "bench"
BENCH = ROOT / "tests" / "logic" / "tb_braidmon_counter.sv"
RTL = ROOT / "rtl" / "braidmon_counter.sv"
NETLIST = ROOT / "build" / "counter" / "braidmon_counter_syn.v"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
UNKNOWN = re.compile(r"^unknown outputs after reset: (\d+)$", re.MULTILINE)


def run_bench(name, sources, flags=()):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    for source in [BENCH] + sources:
        assert source.is_file(), f"missing {source}"
    BUILD.mkdir(parents=True, exist_ok=True)

    image = BUILD / f"{name}.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", *flags, "-s", "tb_braidmon_counter", "-o", str(image),
         str(BENCH)] + [str(source) for source in sources],
        capture_output=True, text=True)
    assert compiled.returncode == 0 and image.is_file(), (
        f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], cwd=BUILD,
                         capture_output=True, text=True)
    (BUILD / f"{name}.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, f"vvp exited with {run.returncode}:\n{run.stderr}"

    failures = [line for line in run.stdout.splitlines() if line.startswith("FAIL")]
    summaries = SUMMARY.findall(run.stdout)
    assert summaries, "the bench printed no summary line"
    passed, failed = (int(value) for value in summaries[-1])
    assert failed == 0 and not failures, (
        f"{failed} bench cases failed:\n" + "\n".join(failures))
    assert passed > 0, "the bench passed no case"

    unknown = UNKNOWN.findall(run.stdout)
    assert unknown, "the bench printed no count of unknown outputs"
    assert int(unknown[-1]) == 0, f"{unknown[-1]} outputs unknown after reset"


def test_counter_rtl():
    run_bench("tb_braidmon_counter_rtl", [RTL])


def test_counter_netlist():
    assert shutil.which("make"), "make is not on PATH"
    synth = subprocess.run(["make", "-f", "mk/logic.mk", "synth"], cwd=ROOT,
                           capture_output=True, text=True)
    assert synth.returncode == 0 and NETLIST.is_file(), (
        f"synthesis failed:\n{synth.stdout}{synth.stderr}")

    # Zero-delay run, so the models' specify blocks are left out
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    run_bench("tb_braidmon_counter_netlist",
              [NETLIST, models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"],
              flags=("-gno-specify",))
