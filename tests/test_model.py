import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from braidmon import ExtractionError
from braidmon.model import (Table, compile_model, expected_code, inverter_variance_rate, period_ps,
                            read_quantities, read_record, read_spectrum, run_model, table_from_sweep,
                            timing_sigma_ps, variance_rate, write_table)

CASES = Path(__file__).parent / "cases"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"))


def run(model, tmp_path, tables, **options):
    record = tmp_path / "taps.txt"
    code, notes = run_model(model, tables, record, **options)
    return code, notes, read_record(record)


# Known answers

def test_flat_table_gives_eight_delays_a_period(model, tmp_path):
    code, notes, taps = run(model, tmp_path, [CASES / "model_flat.tbl"] * 8)
    assert period_ps(taps) == pytest.approx(800.0, abs=0.01)
    assert abs(code - expected_code(800.0)) <= 1
    assert expected_code(800.0) == pytest.approx(400.0)
    assert notes == []


def test_sloped_table_settles_at_the_closed_form_stable_point(model, tmp_path):
    # D(S) = 350 - S/2, so S* = 4 D(S*) gives S* = 1400/3 and a period of 2 S*
    code, _, taps = run(model, tmp_path, [CASES / "model_sloped.tbl"] * 8)
    assert period_ps(taps) == pytest.approx(2 * 1400 / 3, abs=0.05)
    assert abs(code - expected_code(2 * 1400 / 3)) <= 1
    spacing = np.diff(taps[taps > taps[0] + 40000])
    assert spacing == pytest.approx(1400 / 3, abs=0.05)


def test_stage_7_table_adds_its_delay_through_the_ring(model, tmp_path):
    # a flat 100 ps ring with a 130 ps stage 7 laps in 830 ps, whatever the slope
    slow = tmp_path / "slow.tbl"
    write_table(slow, Table(np.array([300.0, 700.0]), np.array([130.0, 130.0]), 130.0, 130.0))
    _, _, taps = run(model, tmp_path, [CASES / "model_flat.tbl"] * 7 + [slow])
    assert period_ps(taps) == pytest.approx(830.0, abs=0.01)


def test_injected_and_isolated_delays_set_the_first_taps(model, tmp_path):
    # the free run enables the ring at 1 ns, and stage 7 first fires 3 isolated delays after
    # stage 4's injected delay. The pulse
    # from stage 0 follows 4 table delays later
    first = tmp_path / "first.tbl"
    write_table(first, Table(np.array([300.0, 700.0]), np.array([100.0, 100.0]), 90.0, 60.0))
    _, _, taps = run(model, tmp_path, [first] * 8, run_ns=20, lead_ps=300)
    assert taps[0] == pytest.approx(1000 + 300 + 60 + 3 * 90, abs=0.01)
    assert taps[1] - taps[0] == pytest.approx(4 * 100, abs=0.01)


def test_separation_below_the_table_is_noted(model, tmp_path):
    high = tmp_path / "high.tbl"
    write_table(high, Table(np.array([500.0, 700.0]), np.array([100.0, 100.0]), 100.0, 100.0))
    _, notes, taps = run(model, tmp_path, [high] * 8)
    assert period_ps(taps) == pytest.approx(800.0, abs=0.01)
    assert len(notes) == 8 and "below its table" in notes[0]


def test_flat_ring_jitter_walks_each_pulse_on_its_own(model, tmp_path):
    # no repulsion: each pulse takes 8 independent 1 ps steps a lap of 0.8 ns, 10 ps^2/ns
    _, _, taps = run(model, tmp_path, [CASES / "model_flat.tbl"] * 8, jitter_ps=1.0, seed=3, run_ns=20000)
    assert variance_rate(taps) == pytest.approx(10.0, rel=0.15)


def test_jitter_run_repeats_with_its_seed(model, tmp_path):
    tables = [CASES / "model_sloped.tbl"] * 8
    _, _, first = run(model, tmp_path, tables, jitter_ps=0.5, seed=11, run_ns=200)
    _, _, again = run(model, tmp_path, tables, jitter_ps=0.5, seed=11, run_ns=200)
    _, _, other = run(model, tmp_path, tables, jitter_ps=0.5, seed=12, run_ns=200)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# Tables that must stop the model

def test_missing_table_fails(model, tmp_path):
    with pytest.raises(ExtractionError, match="cannot open table"):
        run(model, tmp_path, [CASES / "model_flat.tbl"] * 7 + [tmp_path / "none.tbl"])


def test_garbled_table_fails(model, tmp_path):
    with pytest.raises(ExtractionError, match="not a number"):
        run(model, tmp_path, [CASES / "model_garbled.tbl"] * 8)


@pytest.mark.parametrize("text, message", [
    ("isolated_ps 100\ninjected_ps 100\nseparation_ps delay_ps\n700 100\n300 100\n", "does not increase"),
    ("isolated_ps 100\ninjected_ps 100\nseparation_ps delay_ps\n300 100\n", "need at least 2"),
    ("isolated_ps 100\nseparation_ps delay_ps\n300 100\n700 100\n", "where 'injected_ps' belongs"),
    ("isolated_ps 100\ninjected_ps 100\nseparation_ps delay_ps\n300 100\n700\n", "missing delay_ps"),
    ("isolated_ps 100\ninjected_ps 100\nseparation_ps delay_ps\n300 100\n700 -5\n", "outside 0 to 1e6"),
    ("isolated_ps 100\ninjected_ps nan\nseparation_ps delay_ps\n300 100\n700 100\n", "injected_ps"),
    ("", "missing isolated_ps"),
])
def test_bad_tables_fail(model, tmp_path, text, message):
    table = tmp_path / "bad.tbl"
    table.write_text(text)
    with pytest.raises(ExtractionError, match=message):
        run(model, tmp_path, [table] * 8)


def test_wrong_table_count_fails(model, tmp_path):
    with pytest.raises(ExtractionError, match="7 tables"):
        run(model, tmp_path, [CASES / "model_flat.tbl"] * 7)


# Table building

def test_table_keeps_passing_points_only():
    table = table_from_sweep([300, 350, 400, 450, 500, 600], [np.nan, np.nan, 180, 140, 120, 105], 95, 110)
    assert table.separation_ps.tolist() == [400, 450, 500, 600]
    assert table.delay_ps.tolist() == [180, 140, 120, 105]
    assert (table.isolated_ps, table.injected_ps) == (95, 110)


def test_table_written_and_read_back(tmp_path):
    table = table_from_sweep([400, 450, 500, 600], [180, 140, 120, 105], 95, 110)
    write_table(tmp_path / "t.tbl", table)
    assert (tmp_path / "t.tbl").read_text().splitlines()[:4] == [
        "isolated_ps 95.0000", "injected_ps 110.0000", "separation_ps delay_ps", "400.0000 180.0000"]


@pytest.mark.parametrize("s, d, message", [
    ([400, 450, 500, 600], [180, np.nan, 120, 105], "above the first passing one"),
    ([400, 450, 500, 600], [np.nan, np.nan, 120, 105], "2 passing points"),
    ([400, 450, 450, 600], [180, 140, 120, 105], "do not increase"),
    ([400, 450, np.nan, 600], [180, 140, 120, 105], "missing"),
    ([400, 450, 500, 600], [180, 140, -1, 105], "not positive"),
    ([400, 450, 500], [180, 140, 120, 105], "differ in length"),
])
def test_bad_sweeps_fail(s, d, message):
    with pytest.raises(ExtractionError, match=message):
        table_from_sweep(s, d, 95, 110)


# Records and figures

def test_period_of_a_two_pulse_record():
    # pulses 400 ps and 430 ps behind each other: 830 ps a lap, whatever the spacing
    taps = np.cumsum(np.tile([400.0, 430.0], 200))
    assert period_ps(taps, settle_ps=10000) == pytest.approx(830.0)


def test_period_needs_taps_after_settling():
    with pytest.raises(ExtractionError, match="too few"):
        period_ps(np.arange(10) * 400.0, settle_ps=3000)


@pytest.mark.parametrize("text, message", [
    ("100.0\n200.0\n300.0", "cut short"),
    ("100.0\n2OO.0\n", "not a number"),
    ("100.0\n90.0\n", "increasing"),
    ("", "empty"),
])
def test_bad_records_fail(tmp_path, text, message):
    path = tmp_path / "taps.txt"
    path.write_text(text)
    with pytest.raises(ExtractionError, match=message):
        read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ExtractionError, match="cannot read"):
        read_record(tmp_path / "none.txt")


def test_variance_rate_of_a_synthetic_walk():
    # each tap moves by a 2 ps step, 4 ps^2 every 0.5 ns, so 8 ps^2/ns
    rng = np.random.default_rng(5)
    taps = np.arange(100000) * 500.0 + np.cumsum(rng.normal(0, 2.0, 100000))
    assert variance_rate(taps) == pytest.approx(8.0, rel=0.1)


def test_variance_rate_needs_a_long_record():
    with pytest.raises(ExtractionError, match="need"):
        variance_rate(np.arange(100) * 500.0)


def test_inverter_rate_closed_form():
    # sigma^2 E / (2 t^2 P): 0.1^2 ps^2 x 10 fJ / (2 x 20^2 ps^2 x 1 mW) = 1.25e-4 ps, per ns x 1000
    assert inverter_variance_rate(0.1, 20.0, 10.0, 1.0) == pytest.approx(0.125)
    assert inverter_variance_rate(0.2, 20.0, 10.0, 1.0) == pytest.approx(0.5)
    assert inverter_variance_rate(0.1, 20.0, 10.0, 2.0) == pytest.approx(0.0625)
    with pytest.raises(ExtractionError, match="ring power"):
        inverter_variance_rate(0.1, 20.0, 10.0, 0.0)


def test_timing_sigma_of_a_flat_density():
    # 1e-14 V^2/Hz over 1 GHz is 1e-5 V^2, 3.16 mV, over 0.01 V/ps
    frequency = np.geomspace(1e6, 1e11, 301)
    density = np.full_like(frequency, 1e-14)
    sigma = timing_sigma_ps(frequency, density, 1e7, 1.01e9, 0.01)
    assert sigma == pytest.approx(math.sqrt(1e-5) / 0.01, rel=1e-9)
    assert timing_sigma_ps(frequency, density, 1e7, 1.01e9, 0.02) == pytest.approx(sigma / 2)


def test_timing_sigma_band_and_slope_checked():
    frequency = np.geomspace(1e6, 1e11, 301)
    density = np.full_like(frequency, 1e-14)
    with pytest.raises(ExtractionError, match="outside the run"):
        timing_sigma_ps(frequency, density, 1e7, 1e12, 0.01)
    with pytest.raises(ExtractionError, match="slope"):
        timing_sigma_ps(frequency, density, 1e7, 1e9, 0.0)


def test_spectrum_reader(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency gate_density\n1e7 2e-15\n1e8 1e-15\n")
    frequency, density = read_spectrum(path)
    assert frequency.tolist() == [1e7, 1e8] and density.tolist() == [2e-15, 1e-15]
    path.write_text("frequency gate_density\n1e7 2e-15\n1e8 nan\n")
    with pytest.raises(ExtractionError, match="finite"):
        read_spectrum(path)
    path.write_text("time v(x)\n1e7 2e-15\n1e8 1e-15\n")
    with pytest.raises(ExtractionError, match="frequency"):
        read_spectrum(path)


def test_quantities_reader(tmp_path):
    path = tmp_path / "noise.csv"
    path.write_text("quantity,value\ninverter_delay_ps,15.5\nr_bias_v,1.19\n")
    assert read_quantities(path, ("r_bias_v",))["inverter_delay_ps"] == 15.5
    with pytest.raises(ExtractionError, match="no x_bias_v"):
        read_quantities(path, ("x_bias_v",))
    path.write_text("quantity,value\nr_bias_v,\n")
    with pytest.raises(ExtractionError, match="not a number"):
        read_quantities(path, ("r_bias_v",))
