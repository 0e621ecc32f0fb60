import numpy as np
import pytest

from braidmon import ExtractionError
from braidmon.ring import (count_pulses, periods, settle_time, spacings, worst_max,
                           worst_spacing)
from synth import equal_delays, level_wave, ring_record, ring_taps, run_post, two_pulse_edges

PERIOD = 0.8e-9
UNEQUAL = np.array([90, 110, 100, 95, 105, 100, 98, 102]) * 1e-12


# Pickers

@pytest.mark.parametrize("values", [[0.49, 0.44, 0.53], [0.53, 0.44, 0.49], [0.44, 0.53, 0.49]])
def test_worst_spacing_is_furthest_from_half(values):
    assert worst_spacing(values) == 0.44


@pytest.mark.parametrize("values", [[0.51, 0.57, 0.45], [0.45, 0.57, 0.51]])
def test_worst_spacing_above_half(values):
    assert worst_spacing(values) == 0.57


@pytest.mark.parametrize("values", [[3.0, 7.5, 1.0], [7.5, 3.0, 1.0], [1.0, 3.0, 7.5]])
def test_worst_max_is_the_largest(values):
    assert worst_max(values) == 7.5


def test_pickers_need_values():
    with pytest.raises(ExtractionError):
        worst_spacing([])
    with pytest.raises(ExtractionError):
        worst_max([])


# Per-tap lists

def test_period_and_spacing_of_two_pulses():
    tap0 = two_pulse_edges(1e-9, 20e-9, PERIOD, 0.47)
    assert periods(tap0, 2) == pytest.approx(np.full(tap0.size - 2, PERIOD))
    values = spacings(tap0, 2)
    assert values[::2] == pytest.approx(0.53)
    assert values[1::2] == pytest.approx(0.47)
    assert periods(tap0, 1)[::2] == pytest.approx(0.47 * PERIOD)


def test_spacing_needs_two_pulses():
    with pytest.raises(ExtractionError):
        spacings(np.arange(10.0), 1)


# Pulse count

@pytest.mark.parametrize("pulses", [1, 2, 3])
def test_count_pulses(pulses):
    laps = np.arange(0, 40e-9, PERIOD)
    tap0 = np.sort(np.concatenate([laps + k * PERIOD / pulses for k in range(pulses)]))
    taps = ring_taps(tap0, UNEQUAL)
    assert count_pulses(taps, 10e-9, 30e-9) == pulses


def test_count_pulses_uses_the_window():
    early = two_pulse_edges(0, 20e-9, PERIOD, 0.5)
    late = np.arange(20e-9, 40e-9, PERIOD)
    taps = ring_taps(np.concatenate([early, late]), UNEQUAL)
    assert count_pulses(taps, 2e-9, 18e-9) == 2
    assert count_pulses(taps, 22e-9, 38e-9) == 1


def test_dead_ring_counts_zero():
    assert count_pulses([np.empty(0)] * 8, 0, 10e-9) == 0


# Settling

def test_settle_after_startup_spacing():
    t_on, switch = 5e-9, 13e-9
    tap0 = two_pulse_edges(t_on + 0.3e-9, 50e-9, PERIOD, lambda t: 0.30 if t < switch else 0.47)
    settle = settle_time(tap0, t_on, 0.42, 0.58)
    assert switch - t_on <= settle <= switch - t_on + 2 * PERIOD


def test_settle_takes_the_last_entry():
    t_on = 0.0
    excursion = lambda t: 0.35 if 10e-9 <= t < 12e-9 else 0.47
    tap0 = two_pulse_edges(0.3e-9, 40e-9, PERIOD, excursion)
    settle = settle_time(tap0, t_on, 0.42, 0.58)
    assert 12e-9 <= settle <= 12e-9 + 2 * PERIOD


def test_settle_when_always_inside():
    tap0 = two_pulse_edges(1e-9, 20e-9, PERIOD, 0.47)
    assert settle_time(tap0, 0.5e-9, 0.42, 0.58) == pytest.approx(tap0[2] - 0.5e-9)


def test_settle_never_fails():
    tap0 = two_pulse_edges(1e-9, 20e-9, PERIOD, lambda t: 0.47 if t < 10e-9 else 0.38)
    with pytest.raises(ExtractionError, match="outside"):
        settle_time(tap0, 0.5e-9, 0.42, 0.58)


# post ring

def figures_named(figures, name):
    return [value for key, value in figures if key == name]


def test_post_ring(tmp_path):
    tap0 = two_pulse_edges(0.3e-9, 40e-9, PERIOD, lambda t: 0.30 if t < 10e-9 else 0.47)
    ring_record(tmp_path / "ring.txt", 40e-9, ring_taps(tap0, UNEQUAL))

    code, figures, err = run_post(["ring"], tmp_path)
    assert code == 0, err
    assert [name for name, _ in figures] == ["pulses", "period_ns", "spacing"]
    values = dict(figures)
    assert values["pulses"] == 2
    assert values["period_ns"] == pytest.approx(0.8, abs=1e-3)
    assert abs(values["spacing"] - 0.5) == pytest.approx(0.03, abs=2e-3)

    code, figures, err = run_post(["ring", "--after", "1e-9"], tmp_path)
    assert code == 0, err
    assert abs(dict(figures)["spacing"] - 0.5) == pytest.approx(0.20, abs=2e-3)


def test_post_ring_one_pulse_gives_the_count_alone(tmp_path):
    tap0 = np.arange(0.3e-9, 30e-9, PERIOD)
    ring_record(tmp_path / "ring.txt", 30e-9, ring_taps(tap0, equal_delays(PERIOD)))
    code, figures, err = run_post(["ring"], tmp_path)
    assert code == 0, err
    assert dict(figures) == {"pulses": 1}
    assert "no period or spacing" in err


def test_post_ring_dead_gives_zero_pulses(tmp_path):
    ring_record(tmp_path / "ring.txt", 10e-9, [[]] * 8)
    code, figures, err = run_post(["ring"], tmp_path)
    assert code == 0, err
    assert dict(figures) == {"pulses": 0}
    assert "no period or spacing" in err


def test_post_ring_truncated_fails(tmp_path):
    tap0 = two_pulse_edges(0.3e-9, 10e-9, PERIOD, 0.5)
    path = ring_record(tmp_path / "ring.txt", 10e-9, ring_taps(tap0, UNEQUAL))
    path.write_text(path.read_text()[:-30])
    code, figures, err = run_post(["ring"], tmp_path)
    assert code != 0 and figures == [] and "truncated" in err


# post enable

def enable_record(path):
    t_end = 120e-9
    first = two_pulse_edges(5.3e-9, 50e-9, PERIOD, lambda t: 0.30 if t < 13e-9 else 0.47)
    second = np.arange(60.3e-9, 90e-9, PERIOD)
    taps = ring_taps(np.concatenate([first, second]), UNEQUAL)
    en = lambda time: level_wave(time, [5e-9, 50e-9, 60e-9, 90e-9, 100e-9])
    return ring_record(path, t_end, taps, extra={"v(en)": en})


def test_post_enable(tmp_path):
    enable_record(tmp_path / "enable.txt")
    code, figures, err = run_post(["enable"], tmp_path)
    assert code == 0, err
    assert [name for name, _ in figures] == ["pulses", "spacing", "settle_ns", "pulses", "pulses"]
    assert figures_named(figures, "pulses") == [2, 1, 0]
    assert abs(figures_named(figures, "spacing")[0] - 0.5) == pytest.approx(0.03, abs=2e-3)

    # The last spacing outside the limits is pulse B of the first lap at 0.47 (13.3 ns at s0),
    # so the ring settles with pulse A of the next lap, 14.1 ns at s0 and 0.698 ns later at s7.
    assert figures_named(figures, "settle_ns") == [pytest.approx(14.798 - 5.0, abs=0.01)]
    assert "1 pulses" in err and "0 pulses" in err


def test_post_enable_without_enable_fails(tmp_path):
    tap0 = two_pulse_edges(0.3e-9, 20e-9, PERIOD, 0.5)
    ring_record(tmp_path / "enable.txt", 20e-9, ring_taps(tap0, UNEQUAL),
                extra={"v(en)": lambda time: level_wave(time, [])})
    code, figures, err = run_post(["enable"], tmp_path)
    assert code != 0 and figures == [] and "no enable interval" in err


def test_post_enable_missing_column_fails(tmp_path):
    tap0 = two_pulse_edges(0.3e-9, 20e-9, PERIOD, 0.5)
    ring_record(tmp_path / "enable.txt", 20e-9, ring_taps(tap0, UNEQUAL))
    code, figures, err = run_post(["enable"], tmp_path)
    assert code != 0 and figures == [] and "'en'" in err


def test_post_enable_unsettled_ring(tmp_path):
    drifting = two_pulse_edges(5.3e-9, 40e-9, PERIOD, lambda t: 0.47 if t < 30e-9 else 0.36)
    short = two_pulse_edges(50.3e-9, 60e-9, PERIOD, 0.36)
    en = lambda time: level_wave(time, [5e-9, 40e-9, 50e-9])
    ring_record(tmp_path / "enable.txt", 60e-9, ring_taps(np.concatenate([drifting, short]), UNEQUAL),
                extra={"v(en)": en})
    code, figures, err = run_post(["enable"], tmp_path)

    # the long interval shows the fault in its spacing, the short one only by failing
    assert [name for name, _ in figures] == ["pulses", "spacing", "pulses"]
    assert abs(figures_named(figures, "spacing")[0] - 0.5) == pytest.approx(0.14, abs=2e-3)
    assert code != 0 and "interval 2" in err and "outside" in err


def test_post_enable_two_records(tmp_path):
    enable_record(tmp_path / "enable.txt")
    tap0 = two_pulse_edges(5.3e-9, 40e-9, PERIOD, 0.5)
    ring_record(tmp_path / "enable_slow.txt", 40e-9, ring_taps(tap0, UNEQUAL),
                extra={"v(en)": lambda time: level_wave(time, [5e-9])})
    code, figures, err = run_post(["enable", "--record", "enable.txt", "--record", "enable_slow.txt"],
                                  tmp_path)
    assert code == 0, err
    assert figures_named(figures, "pulses") == [2, 1, 0, 2]
    assert len(figures_named(figures, "spacing")) == 2


def test_post_enable_missing_second_record_fails(tmp_path):
    enable_record(tmp_path / "enable.txt")
    code, figures, err = run_post(["enable", "--record", "enable.txt", "--record", "enable_slow.txt"],
                                  tmp_path)
    assert code != 0 and figures == [] and "enable_slow.txt" in err
