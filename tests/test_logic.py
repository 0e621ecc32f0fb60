"""Logic bench: the summary reader, the flat tables and short runs around the ring model."""

import io
import os
import subprocess
from pathlib import Path

import pytest

from braidmon import ExtractionError
from braidmon import logic

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
NETLIST = ROOT / "build" / "counter" / "braidmon_counter_syn.v"


def test_summary_reads_the_counts():
    text = "note: x\nFAIL a\nunknown outputs after reset: 2\n405 passed, 3 failed\n"
    assert logic.summary(text) == (405, 3, 2)


@pytest.mark.parametrize("text", [
    "unknown outputs after reset: 0\n",
    "405 passed, 0 failed\n",
    "unknown outputs after reset: 0\n4 passed, 0 failed\n4 passed, 0 failed\n",
    "unknown outputs after reset: 0\n0 passed, 0 failed\n",
    "unknown outputs after reset: x\n4 passed, 0 failed\n",
], ids=["no summary", "no unknown count", "two summaries", "no case", "garbled count"])
def test_garbled_summary_fails(text):
    with pytest.raises(ExtractionError):
        logic.summary(text)


def test_flat_table_gives_the_clock_period(tmp_path):
    # 6.4 ns of ctr_clk is 64 gate delays of 100 ps
    logic.write_table(tmp_path / "t", 6.4 * 1000 / logic.GATE_DELAYS_PER_CLOCK)
    words = (tmp_path / "t").read_text().split()
    assert words[:4] == ["isolated_ps", "100.000000", "injected_ps", "100.000000"]
    assert words[4:6] == ["separation_ps", "delay_ps"]


def test_rtl_passes_a_short_run(tmp_path):
    out = io.StringIO()
    passed, failed, unknown = logic.run_logic(tmp_path, [logic.RTL], runs=[("sweep", 6.4, False)], out=out)
    assert (failed, unknown) == (0, 0), out.getvalue()
    assert passed == logic.PHASES_CHECKED + 4


def test_wrong_period_in_the_tables_fails(tmp_path, monkeypatch):
    # tables for twice the period give half the code, which every sweep case must catch
    monkeypatch.setattr(logic, "GATE_DELAYS_PER_CLOCK", logic.GATE_DELAYS_PER_CLOCK / 2)
    out = io.StringIO()
    _, failed, _ = logic.run_logic(tmp_path, [logic.RTL], runs=[("sweep", 6.4, False)], out=out)
    assert failed >= logic.PHASES_CHECKED


def test_missing_source_fails(tmp_path):
    with pytest.raises(ExtractionError, match="missing"):
        logic.run_logic(tmp_path, [tmp_path / "nowhere.sv"], runs=[("cases", 6.4, False)])


def test_unknown_suite_fails(tmp_path):
    with pytest.raises(ExtractionError, match="vvp exited"):
        logic.run_logic(tmp_path, [logic.RTL], runs=[("nosuite", 6.4, False)])


def test_synthesised_netlist_passes(tmp_path):
    synth = subprocess.run(["make", "-f", "mk/logic.mk", "synth"], cwd=ROOT, capture_output=True, text=True)
    assert synth.returncode == 0 and NETLIST.is_file(), f"synthesis failed:\n{synth.stdout}{synth.stderr}"

    # zero-delay run, so the models' specify blocks are left out
    out = io.StringIO()
    sources = [NETLIST, MODELS / "sg13g2_stdcell.v", MODELS / "sg13g2_udp.v"]
    _, failed, unknown = logic.run_logic(tmp_path, sources, flags=("-gno-specify",),
                                         runs=[("sweep", 9.6, False), ("cases", 6.4, False)], out=out)
    assert (failed, unknown) == (0, 0), out.getvalue()
