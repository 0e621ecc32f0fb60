import math

import numpy as np
import pytest

from braidmon import ExtractionError
from braidmon.separation import extract, read_csv, slope_at
from synth import run_post

D_INF, AMPLITUDE, LENGTH, EDGE = 25.0, 165.0, 37.5, 70.0
D0 = 80.0


def delay(s):
    return D_INF + AMPLITUDE * np.exp(-(s - EDGE) / LENGTH)


def sweep(top=400.0):
    """Uneven sweep: the gate rejects below 70 ps except for a lone pass at 45 ps."""
    rng = np.random.default_rng(7)
    s = [30.0, 40.0, 45.0, 50.0, 55.0, 60.0, 65.0]
    x = EDGE
    while x <= top:
        s.append(round(x, 3))
        x += rng.uniform(4.0, 9.0)
    s = np.array(s)
    d = np.where(s >= EDGE, delay(s), np.nan)
    d[2] = 200.0
    return s, d


def exact_stable_point():
    low, high = 100.0, 300.0
    for _ in range(80):
        middle = (low + high) / 2
        if delay(middle) - middle / 4 > 0:
            low = middle
        else:
            high = middle
    return low


def write_tables(run_dir, s, d, d0=D0):
    lines = ["s_ps,d_ps"] + [f"{a:.6g},{'nan' if math.isnan(b) else f'{b:.9g}'}" for a, b in zip(s, d)]
    (run_dir / "separation.csv").write_text("\n".join(lines) + "\n")
    (run_dir / "injection.csv").write_text(f"d0_ps\n{d0}\n")


def test_slope_of_a_quadratic_is_exact():
    s = np.array([10.0, 13.0, 19.0, 22.0, 30.0, 41.0])
    d = 3.0 - 0.5 * s + 0.01 * s ** 2
    assert slope_at(s, d, 20.0) == pytest.approx(-0.5 + 0.02 * 20.0, abs=1e-9)


def test_extract_analytic_curve():
    s, d = sweep()
    figures = extract(s, d, D0)
    s_star = exact_stable_point()
    s_2 = EDGE + LENGTH * math.log(AMPLITUDE / (LENGTH * 0.15))

    assert figures["s_r_ps"] == EDGE
    assert figures["d_inf_ps"] == pytest.approx(delay(s[-1]), abs=1e-6)
    assert figures["s_star_ps"] == pytest.approx(s_star, abs=0.2)
    assert figures["d_star_ps"] == pytest.approx(s_star / 4, abs=0.1)
    # a five-point quadratic on this exponential reads about 1 % steep
    assert figures["slope"] == pytest.approx(-(s_star / 4 - D_INF) / LENGTH, rel=0.02)
    assert figures["s_2_ps"] == pytest.approx(s_2, abs=1.5)
    s_1 = D0 + 3 * delay(s[-1])
    assert figures["first_lap_ps"] == pytest.approx(s_1, rel=1e-9)
    # the table's linear interpolation at s_1 reads a little above the exponential
    chord = (delay(s_1) - s_star / 4) / (s_1 - s_star)
    assert figures["startup_slope"] == pytest.approx(chord, rel=0.02)
    assert figures["region_margin"] == pytest.approx(s_2 / s_star, rel=0.01)


def test_post_separation(tmp_path):
    s, d = sweep()
    write_tables(tmp_path, s, d)
    code, figures, err = run_post(["separation"], tmp_path)
    assert code == 0, err
    assert [name for name, _ in figures] == ["slope", "d_inf_ps", "s_r_ps", "s_star_ps",
                                             "d_star_ps", "s_2_ps", "first_lap_ps",
                                             "startup_slope", "region_margin"]
    values = dict(figures)
    assert -0.45 < values["slope"] < -0.35
    assert values["s_r_ps"] == EDGE


def test_short_sweep_has_no_s_2(tmp_path):
    s, d = sweep(top=180.0)
    write_tables(tmp_path, s, d)
    code, figures, err = run_post(["separation"], tmp_path)
    assert code != 0
    names = [name for name, _ in figures]
    assert "s_2_ps" not in names and "region_margin" not in names and "slope" in names
    assert "steeper" in err


def test_first_lap_under_rejection_edge_fails(tmp_path):
    s, d = sweep()
    write_tables(tmp_path, s, d, d0=-20.0)
    code, figures, err = run_post(["separation"], tmp_path)
    assert code != 0
    assert "startup_slope" not in dict(figures) and "rejection edge" in err


def test_no_stable_point_fails():
    s, d = sweep()
    with pytest.raises(ExtractionError, match="no stable point"):
        extract(s, d + 200.0, D0)


def test_never_passes_fails():
    s, _ = sweep()
    with pytest.raises(ExtractionError, match="never passes"):
        extract(s, np.full(s.size, np.nan), D0)


def test_rejected_at_largest_separation_fails():
    s, d = sweep()
    d[-1] = np.nan
    with pytest.raises(ExtractionError, match="largest separation"):
        extract(s, d, D0)


@pytest.mark.parametrize("text, message", [
    ("s_ps,d_ps\n50,nan\n70,4", "truncated"),
    ("s_ps,d_ps\n50,nan\n70,4x\n", "non-numeric"),
    ("s_ps,d_ps\n50,nan\n70\n", "fields"),
    ("s_ps,delay\n50,nan\n70,40\n", "header"),
    ("s_ps,d_ps\nnan,40\n70,40\n", "s_ps is nan"),
    ("", "empty"),
], ids=["truncated", "garbled", "short_row", "header", "nan_separation", "empty"])
def test_bad_table_fails(tmp_path, text, message):
    path = tmp_path / "separation.csv"
    path.write_text(text)
    with pytest.raises(ExtractionError, match=message):
        read_csv(path, ("s_ps", "d_ps"), nan_ok=("d_ps",))


def test_unsorted_sweep_fails():
    with pytest.raises(ExtractionError, match="increase"):
        extract(np.array([50.0, 40.0, 60.0]), np.array([30.0, 30.0, 30.0]), D0)


def test_missing_injection_fails(tmp_path):
    s, d = sweep()
    write_tables(tmp_path, s, d)
    (tmp_path / "injection.csv").unlink()
    code, figures, err = run_post(["separation"], tmp_path)
    assert code != 0 and figures == [] and "injection.csv" in err


def test_two_injection_rows_fail(tmp_path):
    s, d = sweep()
    write_tables(tmp_path, s, d)
    (tmp_path / "injection.csv").write_text("d0_ps\n80\n81\n")
    code, figures, err = run_post(["separation"], tmp_path)
    assert code != 0 and figures == []
