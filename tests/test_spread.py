import shutil
from pathlib import Path

import numpy as np
import pytest

from braidmon import ExtractionError
from braidmon.deck import ROOT, Environment, check_log, compose
from braidmon.model import (Table, compile_model, expected_code, period_ps, read_record, run_model,
                            write_table)
from braidmon.spread import gate_tables

RATIOS = (4.5, 4.8, 5.1, 5.6)
ISOLATED = [90.0 + 4 * gate for gate in range(8)]

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


def write_spread(run_dir, rows=None, isolated=None):
    isolated = ISOLATED if isolated is None else isolated
    if rows is None:
        rows = []
        for ratio in RATIOS:
            for gate, d_iso in enumerate(ISOLATED):
                s = ratio * 100.0 + gate
                rows.append((gate, s, d_iso + 0.5 * (560 - s)))
    (run_dir / "spread_isolated.csv").write_text(
        "gate,d_iso_ps\n" + "".join(f"{gate},{d}\n" for gate, d in enumerate(isolated)))
    (run_dir / "spread.csv").write_text(
        "gate,s_ps,d_ps\n" + "".join(f"{gate},{s},{d}\n" for gate, s, d in rows))


# Tables from the spread deck

def test_each_gate_gets_its_own_table(tmp_path):
    write_spread(tmp_path)
    tables = gate_tables(tmp_path)
    assert len(tables) == 8
    for gate, table in enumerate(tables):
        s = np.array(RATIOS) * 100.0 + gate
        assert table.separation_ps.tolist() == pytest.approx(s.tolist())
        assert table.delay_ps.tolist() == pytest.approx((ISOLATED[gate] + 0.5 * (560 - s)).tolist())
        assert table.isolated_ps == table.injected_ps == ISOLATED[gate]


def test_rejected_lowest_separation_is_dropped(tmp_path):
    rows = [(gate, ratio * 100.0, float("nan") if ratio == RATIOS[0] else 120.0 - ratio)
            for ratio in RATIOS for gate in range(8)]
    write_spread(tmp_path, rows)
    assert all(table.separation_ps.size == 3 for table in gate_tables(tmp_path))


def test_pair_lost_by_its_driver_is_dropped(tmp_path):
    rows = [(gate, float("nan") if gate == 6 and ratio == RATIOS[0] else ratio * 100.0,
             float("nan") if gate == 6 and ratio == RATIOS[0] else 120.0 - ratio)
            for ratio in RATIOS for gate in range(8)]
    write_spread(tmp_path, rows)
    tables = gate_tables(tmp_path)
    assert tables[6].separation_ps.tolist() == [100.0 * ratio for ratio in RATIOS[1:]]
    assert tables[5].separation_ps.size == 4


@pytest.mark.parametrize("change, message", [
    (lambda rows: [r for r in rows if r[0] != 5], "no row for gate 5"),
    (lambda rows: [(g, s, float("nan") if g == 2 and s > 500 else d) for g, s, d in rows],
     "gate 2: a separation above the first passing one is rejected"),
    (lambda rows: [(g, s, float("nan") if g == 3 and s < 520 else d) for g, s, d in rows],
     "gate 3: 1 passing points"),
])
def test_bad_spread_rows_fail(tmp_path, change, message):
    write_spread(tmp_path)
    rows = [(int(g), float(s), float(d)) for g, s, d in
            (line.split(",") for line in (tmp_path / "spread.csv").read_text().splitlines()[1:])]
    write_spread(tmp_path, change(rows))
    with pytest.raises(ExtractionError, match=message):
        gate_tables(tmp_path)


def test_garbled_spread_fails(tmp_path):
    write_spread(tmp_path)
    text = (tmp_path / "spread.csv").read_text().replace("450.0", "45O.0", 1)
    (tmp_path / "spread.csv").write_text(text)
    with pytest.raises(ExtractionError, match="non-numeric"):
        gate_tables(tmp_path)


def test_missing_isolated_gate_fails(tmp_path):
    write_spread(tmp_path, isolated=ISOLATED[:7])
    with pytest.raises(ExtractionError, match="gates 0 to 7"):
        gate_tables(tmp_path)


def test_missing_spread_record_fails(tmp_path):
    with pytest.raises(ExtractionError, match="cannot read"):
        gate_tables(tmp_path)


# Eight different gates in the model

def flat_tables(tmp_path, delays, isolated=None):
    paths = []
    for gate, delay in enumerate(delays):
        path = tmp_path / f"gate{gate}.tbl"
        first = delay if isolated is None else isolated[gate]
        write_table(path, Table(np.array([200.0, 900.0]), np.array([delay, delay]), first, first))
        paths.append(path)
    return paths


@needs_icarus
def test_unequal_gates_lap_in_the_sum_of_their_delays(tmp_path):
    delays = [95.0, 100.0, 105.0, 110.0, 98.0, 102.0, 120.0, 130.0]
    vvp = compile_model(tmp_path)
    code, _ = run_model(vvp, flat_tables(tmp_path, delays), tmp_path / "taps.txt")
    assert period_ps(read_record(tmp_path / "taps.txt")) == pytest.approx(sum(delays), abs=0.01)
    assert abs(code - expected_code(sum(delays))) <= 1


@needs_icarus
def test_tables_go_to_their_own_stages(tmp_path):
    # the first tap comes from stage 4's injection through stages 5, 6 and 7
    delays = [100.0] * 8
    isolated = [60.0, 70.0, 80.0, 90.0, 40.0, 110.0, 130.0, 150.0]
    vvp = compile_model(tmp_path)
    run_model(vvp, flat_tables(tmp_path, delays, isolated), tmp_path / "taps.txt", run_ns=10, lead_ps=300)
    taps = read_record(tmp_path / "taps.txt")
    assert taps[0] == pytest.approx(1000 + 300 + 40 + 110 + 130 + 150, abs=0.01)


# Deck helpers

def test_compose_puts_header_and_netlist_under_the_title(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("braidmon test deck\nVdd vdd 0 1.2\n.end\n")
    lines = compose(deck, "/run/header.spice", "/run/cells.spice").splitlines()
    assert lines == ["braidmon test deck", ".include /run/header.spice", ".include /run/cells.spice",
                     "Vdd vdd 0 1.2", ".end"]


def test_compose_resolves_the_project_root(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("braidmon test deck\n.include $ROOT/benches/gate_drive.inc\n.end\n")
    lines = compose(deck, "h", "n", root="/project").splitlines()
    assert lines[3] == ".include /project/benches/gate_drive.inc"


def test_command_bench_decks_find_the_shared_drive():
    for name in ("model_sweep.sp", "model_inject.sp", "spread.sp"):
        text = compose(ROOT / "benches" / name, "h", "n")
        includes = [line.split(None, 1)[1] for line in text.splitlines() if line.startswith(".include ")]
        assert str(ROOT / "benches" / "gate_drive.inc") in includes
        assert all(Path(path).is_file() for path in includes[2:])


def test_compose_needs_a_title(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* comment first\n.end\n")
    with pytest.raises(ExtractionError, match="no title"):
        compose(deck, "h", "n")


def test_log_check_passes_only_expected_measure_failures():
    text = ("Error: measure  second  trig(TARG) : out of interval\n"
            "Note: Starting dynamic gmin stepping\n"
            "Error: measure  pair  trig(TARG) : out of interval\n"
            "doAnalyses: TRAN:  Timestep too small; time = 2.5e-09\n")
    assert check_log(text, may_fail=("second",)) == [
        "Error: measure  pair  trig(TARG) : out of interval",
        "doAnalyses: TRAN:  Timestep too small; time = 2.5e-09"]
    assert check_log("Note: all fine\n") == []


def test_environment_needs_every_variable(tmp_path):
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* cells\n")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "n.spice"), "SIGNOFF_VDD": "1.08"}
    assert Environment.from_environ(environ).vdd == 1.08
    for key in environ:
        with pytest.raises(ExtractionError, match=key):
            Environment.from_environ({k: v for k, v in environ.items() if k != key})
    with pytest.raises(ExtractionError, match="not a number"):
        Environment.from_environ({**environ, "SIGNOFF_VDD": "1,2"})
    with pytest.raises(ExtractionError, match="not a file"):
        Environment.from_environ({**environ, "SIGNOFF_NETLIST": str(tmp_path / "none.spice")})
