import os
import shutil
import subprocess
from pathlib import Path

import pytest

from braidmon import ExtractionError
from braidmon.power import (Liberty, closest_liberty, counter_current, default_power_as_rest, liberties,
                            liberty_folder, read_vcd, register_outputs, total_power, window_vcd)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SMALL = (CASES / "power_small_vcd.txt").read_text()
NETLIST = (CASES / "power_netlist.v").read_text()
SCOPE = ("braidmon_counter_cosim", "counter")

# energies of the kit's sg13g2_dfrbpq_1 CLK pin at its smallest slew, with D and Q low and
# RESET_B high (typical Liberty, pJ per edge)
FLOP_RISE = 0.0108139
FLOP_FALL = 0.0106987


def transitions(vcd):
    """{ident: number of value changes after the first value}."""
    return {ident: sum(1 for (_, a), (_, b) in zip(changes, changes[1:]) if a != b)
            for ident, changes in vcd.changes.items()}


# VCD

def test_read_small_vcd():
    vcd = read_vcd(SMALL)
    assert vcd.tick == 1e-9 and vcd.end == 40
    names = {var.name: var for var in vcd.variables}
    assert names["cnt"].bits() == ["cnt[1]", "cnt[0]"]
    assert vcd.changes["#"] == [(0, "00"), (10, "01"), (20, "10"), (30, "11"), (40, "00")]
    assert transitions(vcd)['"'] == 8


def test_window_counts_and_values():
    text, added = window_vcd(read_vcd(SMALL), 10e-9, 30e-9, SCOPE, register_outputs(NETLIST))
    window = read_vcd(text)
    assert added == 2
    assert window.end == 20
    assert window.changes['"'][0] == (0, "0") and transitions(window)['"'] == 4
    assert window.changes["#"] == [(0, "01"), (10, "10"), (20, "11")]

    # the flop outputs carry one bit each, cnt[0] toggling twice and cnt[1] once
    pins = {var.scope[-1]: var.ident for var in window.variables if var.name == "Q"}
    assert set(pins) == {"_10_", "_11_"}
    counts = transitions(window)
    assert counts[pins["_10_"]] == 2 and counts[pins["_11_"]] == 1
    assert window.changes[pins["_10_"]][0] == (0, "1")

    # only the counter's own scope is kept
    assert {var.scope for var in window.variables} == {SCOPE, SCOPE + ("_10_",), SCOPE + ("_11_",)}


def test_register_outputs():
    outputs = register_outputs(NETLIST)
    assert outputs["cnt[0]"] == ("_10_", "Q") and outputs["cnt[1]"] == ("_11_", "Q")
    assert "_0_" not in outputs and len(outputs) == 7


def test_window_leaves_out_other_widths_and_the_state():
    # phase has two bits in the RTL and three flops in the netlist; state is recoded
    text, _ = window_vcd(read_vcd(SMALL), 0, 40e-9, SCOPE, register_outputs(NETLIST))
    instances = {var.scope[-1] for var in read_vcd(text).variables if var.name == "Q"}
    assert instances == {"_10_", "_11_"}


@pytest.mark.parametrize("t_from, t_to, message", [
    (10e-9, 50e-9, "ends at"),
    (30e-9, 10e-9, "empty"),
    (-5e-9, 10e-9, "empty"),
], ids=["past_end", "reversed", "negative"])
def test_window_outside_fails(t_from, t_to, message):
    with pytest.raises(ExtractionError, match=message):
        window_vcd(read_vcd(SMALL), t_from, t_to, SCOPE)


def test_window_wrong_scope_fails():
    with pytest.raises(ExtractionError, match="no signal in scope"):
        window_vcd(read_vcd(SMALL), 10e-9, 30e-9, ("tb", "counter"))


@pytest.mark.parametrize("old, new, message", [
    ("b10 #", "b12 #", "not binary"),
    ("#30\n", "#19\n", "goes back"),
    ("b1 #\n", "b1 ?\n", "unknown variable"),
    ("$timescale 1ns $end\n", "", "no \\$timescale"),
    ("$var reg 2 # cnt [1:0] $end", "$var reg 3 # cnt [1:0] $end", "width 3 and range"),
    ("#40\n0\"\nb0 #\n", "#40\n0\"\nb0 #\n$var", "without \\$end"),
], ids=["digit", "time_back", "unknown_id", "no_timescale", "width", "cut"])
def test_garbled_vcd_fails(old, new, message):
    assert old in SMALL
    with pytest.raises(ExtractionError, match=message):
        read_vcd(SMALL.replace(old, new, 1))


# Power report

def test_total_power_known_answer():
    assert total_power((CASES / "power_report.txt").read_text()) == 1.835016e-04


@pytest.mark.parametrize("old, new", [
    ("1.835016e-04 100.0%", "3.670032e-04 100.0%"),
    ("Total ", "Sum   "),
    ("Group ", "Class "),
    ("1.789619e-04 4.495641e-06", "1.789619e-04 junk"),
], ids=["parts_dont_add", "no_total", "no_table", "garbled"])
def test_power_report_unreadable_fails(old, new):
    text = (CASES / "power_report.txt").read_text()
    assert old in text
    with pytest.raises(ExtractionError):
        total_power(text.replace(old, new))


# Liberty

def test_closest_liberty():
    choices = [Liberty(Path(f"{name}.lib"), volts, temp) for name, volts, temp in
               [("slow", 1.08, 125), ("typ", 1.2, 25), ("fast", 1.32, -40), ("typ_hot", 1.2, 125)]]
    assert closest_liberty(choices, 1.08).path.stem == "slow"
    assert closest_liberty(choices, 1.32).path.stem == "fast"
    assert closest_liberty(choices, 1.2, temp=27).path.stem == "typ"
    assert closest_liberty(choices, 1.2, temp=100).path.stem == "typ_hot"
    with pytest.raises(ExtractionError):
        closest_liberty([], 1.2)


def test_kit_liberties_by_name():
    found = {lib.path.name: lib for lib in liberties(liberty_folder())}
    assert found["sg13g2_stdcell_fast_1p32V_m40C.lib"][1:] == (1.32, -40.0)
    assert closest_liberty(list(found.values()), 1.08).path.name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert closest_liberty(list(found.values()), 1.2).path.name == "sg13g2_stdcell_typ_1p20V_25C.lib"


def test_default_power_holds_for_the_rest():
    text, count = default_power_as_rest((CASES / "power_cell.lib").read_text())
    assert count == 1
    clk = text[text.index("pin (CLK)"):text.index("pin (A)")]
    assert 'when : "!(((D * Q)) | ((!D)))";' in clk
    assert clk.count("when :") == 3
    # an input with no condition and an output are left as they are
    assert text[text.index("pin (A)"):].count("when :") == 1


# OpenSTA

def write_vcd(path, period_ns, end_ns=200):
    """One flop: clk_ref toggling, d low, rb high, q low, in the co-simulation scope."""
    lines = ["$timescale 1ps $end", "$scope module braidmon_counter_cosim $end", "$scope module counter $end",
             '$var wire 1 ! clk_ref $end', '$var wire 1 " d $end', "$var wire 1 # rb $end",
             "$var reg 1 $ q $end", "$upscope $end", "$upscope $end", "$enddefinitions $end",
             "#0", "$dumpvars", "0!", '0"', "1#", "0$", "$end"]
    half = int(period_ns * 500)
    level = 0
    for time in range(half, int(end_ns * 1000) + 1, half):
        level ^= 1
        lines += [f"#{time}", f"{level}!"]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("period_ns", [10, 5])
def test_one_flop_known_answer(tmp_path, period_ns):
    assert shutil.which("sta"), "sta is not on PATH"
    write_vcd(tmp_path / "counter.vcd", period_ns)
    share = counter_current(tmp_path, 1.2, 20e-9, 180e-9, netlist=CASES / "power_flop.v")
    expected = (FLOP_RISE + FLOP_FALL) * 1e-12 / (period_ns * 1e-9)
    assert share.watts == pytest.approx(expected, rel=0.05)
    assert share.amps == pytest.approx(share.watts / 1.2)
    assert share.liberty.path.name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert share.registers == 1 and share.vcd_pins == 5


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(ExtractionError, match="wrote no VCD"):
        counter_current(tmp_path, 1.2, 20e-9, 180e-9, netlist=CASES / "power_flop.v")
    write_vcd(tmp_path / "counter.vcd", 10)
    with pytest.raises(ExtractionError, match="missing counter netlist"):
        counter_current(tmp_path, 1.2, 20e-9, 180e-9, netlist=tmp_path / "none.v")


def test_unreadable_netlist_fails(tmp_path):
    write_vcd(tmp_path / "counter.vcd", 10)
    (tmp_path / "bad.v").write_text("module braidmon_counter (clk_ref);\n  input clk_ref;\n  nokit_cell u (.A(clk_ref));\n")
    with pytest.raises(ExtractionError, match="sta failed"):
        counter_current(tmp_path, 1.2, 20e-9, 180e-9, netlist=tmp_path / "bad.v")


def test_whole_counter_from_icarus(tmp_path):
    for tool in ("make", "iverilog", "vvp", "sta"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    build = subprocess.run(["make", "-f", "mk/logic.mk", "synth"], cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    sources = [CASES / "power_counter_tb.sv", ROOT / "rtl" / "braidmon_counter_cosim.sv",
               ROOT / "rtl" / "braidmon_counter.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "power_counter_tb", "-o", "tb.vvp", *map(str, sources)],
                              cwd=tmp_path, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0 and (tmp_path / "counter.vcd").is_file(), run.stdout + run.stderr

    scope = ("power_counter_tb", "wrapper", "counter")
    counting = counter_current(tmp_path, 1.2, 130e-9, 300e-9, scope=scope)
    idle = counter_current(tmp_path, 1.2, 340e-9, 440e-9, scope=scope)
    assert 0.05e-3 < idle.amps < counting.amps < 0.5e-3
    assert counting.registers >= 40 and counting.vcd_pins >= 60
    assert os.path.getsize(tmp_path / "counter_power.rpt") > 0
