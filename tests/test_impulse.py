import numpy as np
import pytest

from braidmon import ExtractionError
from braidmon.impulse import phase_offsets
from synth import pulse_wave, run_post, time_axis, write_wrdata

AT = 36e-9
T_END = 92e-9
TWO_PERIOD = 1.6e-9
ONE_PERIOD = 0.8e-9


def displaced(edges, shift):
    """Edges after the impulse moved by shift, reached over the first three edges."""
    edges = np.array(edges)
    after = np.flatnonzero(edges >= AT)
    edges[after] += shift * np.minimum(1.0, (np.arange(after.size) + 1) / 3)
    return edges


def shared(edges, hit, error, decay):
    """Edges after the impulse moved by half the hit, plus or minus an error that decays per lap."""
    edges = np.array(edges)
    after = np.flatnonzero(edges >= AT)
    lap = np.arange(after.size)
    edges[after] += hit / 2 + error * decay ** lap
    return edges


def stage3_edges(hit_b, decay, hit=10e-12):
    """Stage 3 of the two-pulse ring: one pulse takes the hit and the spacing error decays."""
    laps = np.arange(0.7e-9, T_END - 0.5e-9, TWO_PERIOD)
    sign = 1 if hit_b else -1
    pulse_a = shared(laps, hit, -sign * hit / 2, decay)
    pulse_b = shared(laps + 0.5 * TWO_PERIOD, hit, sign * hit / 2, decay)
    return np.concatenate([pulse_a, pulse_b])


def impulse_record(path, shift_a, shift_b, shift_one, decay=0.1, hit=10e-12, hit_b=True, settle=0.0):
    laps = np.arange(1.1e-9, T_END - 0.5e-9, TWO_PERIOD)
    pulse_a = displaced(laps, shift_a)
    pulse_b = displaced(laps + 0.48 * TWO_PERIOD, shift_b)

    # start-up: the two-pulse ring runs slow at first and settles with a 3 ns time constant
    pulse_a = pulse_a + settle * np.exp(-pulse_a / 3e-9)
    pulse_b = pulse_b + settle * np.exp(-pulse_b / 3e-9)
    one = displaced(np.arange(1.3e-9, T_END - 0.5e-9, ONE_PERIOD), shift_one)
    time = time_axis(T_END, seed=5)
    return write_wrdata(path, {
        "time": time,
        "v(two_s7)": pulse_wave(time, np.concatenate([pulse_a, pulse_b])),
        "v(one_s3)": pulse_wave(time, one),
        "v(two_s3)": pulse_wave(time, stage3_edges(hit_b, decay, hit)),
    })


@pytest.mark.parametrize("shift_a, shift_b", [(10e-12, 0.0), (0.0, 10e-12)], ids=["a", "b"])
def test_one_pulse_displaced_gives_ratio_one(tmp_path, shift_a, shift_b):
    impulse_record(tmp_path / "impulse.txt", shift_a, shift_b, 10e-12)
    code, figures, err = run_post(["impulse", "--at", str(AT)], tmp_path)
    assert code == 0, err
    assert [name for name, _ in figures] == ["ratio", "offset_two_ps", "offset_one_ps",
                                             "spacing_decay", "separation_error_ps"]
    values = dict(figures)
    assert values["ratio"] == pytest.approx(1.0, abs=0.02)
    assert values["offset_two_ps"] == pytest.approx(10.0, abs=0.2)
    assert values["offset_one_ps"] == pytest.approx(10.0, abs=0.2)


def test_shared_displacement_gives_half(tmp_path):
    impulse_record(tmp_path / "impulse.txt", -5e-12, -5e-12, -10e-12)
    code, figures, err = run_post(["impulse", "--at", str(AT)], tmp_path)
    assert code == 0, err
    assert dict(figures)["ratio"] == pytest.approx(0.5, abs=0.02)


def test_fit_window_option(tmp_path):
    impulse_record(tmp_path / "impulse.txt", 4e-12, 2e-12, 8e-12)
    code, figures, err = run_post(["impulse", "--at", str(AT), "--fit-window", "5e-9", "35e-9",
                                   "--skip-laps", "10", "--laps", "5"], tmp_path)
    assert code == 0, err
    assert dict(figures)["ratio"] == pytest.approx(0.5, abs=0.02)


def test_fit_over_the_start_up_fails(tmp_path):
    impulse_record(tmp_path / "impulse.txt", 5e-12, 5e-12, 10e-12, settle=30e-12)
    code, _, err = run_post(["impulse", "--at", str(AT)], tmp_path)
    assert code != 0
    assert "still settling" in err


def test_fit_after_the_start_up_passes(tmp_path):
    impulse_record(tmp_path / "impulse.txt", 5e-12, 5e-12, 10e-12, settle=30e-12)
    code, figures, err = run_post(["impulse", "--at", str(AT), "--fit-window", "20e-9", str(AT)],
                                  tmp_path)
    assert code == 0, err
    assert dict(figures)["ratio"] == pytest.approx(0.5, abs=0.02)


def test_untouched_one_pulse_ring_fails(tmp_path):
    impulse_record(tmp_path / "impulse.txt", 10e-12, 0.0, 0.0)
    code, figures, err = run_post(["impulse", "--at", str(AT)], tmp_path)
    assert code != 0 and figures == []


def test_too_few_laps_after_fails(tmp_path):
    impulse_record(tmp_path / "impulse.txt", 10e-12, 0.0, 10e-12)
    code, figures, err = run_post(["impulse", "--at", "70e-9"], tmp_path)
    assert code != 0 and figures == [] and "laps after the impulse" in err


def test_too_few_laps_before_fails():
    edges = np.arange(0, 60e-9, TWO_PERIOD)
    with pytest.raises(ExtractionError, match="before the impulse"):
        phase_offsets(edges, 20e-9, 1, fit_laps=20)


def test_lost_edge_fails():
    edges = np.sort(np.concatenate([np.arange(0, 80e-9, 1.6e-9), np.arange(0.8e-9, 80e-9, 1.6e-9)]))
    edges = np.delete(edges, 60)
    with pytest.raises(ExtractionError, match="lost or added"):
        phase_offsets(edges, 40e-9, 2, fit_laps=10, skip_laps=5, laps=5)


def test_missing_tap_fails(tmp_path):
    time = time_axis(10e-9)
    write_wrdata(tmp_path / "impulse.txt", {"time": time, "v(two_s7)": 0 * time})
    code, figures, err = run_post(["impulse", "--at", "5e-9"], tmp_path)
    assert code != 0 and "one_s3" in err


# Spacing error left three laps after the impulse

@pytest.mark.parametrize("hit_b", [True, False], ids=["b hit", "a hit"])
@pytest.mark.parametrize("decay", [1.0, 0.6, 0.35])
def test_spacing_decay_follows_the_error(tmp_path, hit_b, decay):
    # the worst separation in lap 3 spans the hit pulse's lap 3 and the other's lap 2
    expected = (decay ** 2 + decay ** 3) / 2
    impulse_record(tmp_path / "impulse.txt", 10e-12, 0.0, 10e-12, decay=decay, hit_b=hit_b)
    code, figures, err = run_post(["impulse", "--at", str(AT)], tmp_path)
    assert code == 0, err
    values = dict(figures)
    assert values["spacing_decay"] == pytest.approx(expected, rel=0.15)
    assert values["separation_error_ps"] == pytest.approx(10.0, rel=0.1)


def test_cleared_error_reads_the_noise_floor(tmp_path):
    impulse_record(tmp_path / "impulse.txt", 10e-12, 0.0, 10e-12, decay=0.01)
    code, figures, err = run_post(["impulse", "--at", str(AT)], tmp_path)
    assert code == 0, err
    assert 0 < dict(figures)["spacing_decay"] < 0.01


def test_no_spacing_error_fails(tmp_path):
    impulse_record(tmp_path / "impulse.txt", 10e-12, 0.0, 10e-12, hit=0.0)
    code, figures, err = run_post(["impulse", "--at", str(AT)], tmp_path)
    assert code != 0 and figures == [] and "stage 3" in err


def test_missing_stage3_column_fails(tmp_path):
    laps = np.arange(1.1e-9, T_END - 0.5e-9, TWO_PERIOD)
    time = time_axis(T_END, seed=5)
    write_wrdata(tmp_path / "impulse.txt", {
        "time": time,
        "v(two_s7)": pulse_wave(time, np.concatenate([displaced(laps, 10e-12), laps + 0.8e-9])),
        "v(one_s3)": pulse_wave(time, displaced(np.arange(1.3e-9, T_END - 0.5e-9, ONE_PERIOD), 10e-12)),
    })
    code, figures, err = run_post(["impulse", "--at", str(AT)], tmp_path)
    assert code != 0 and figures == []
