import numpy as np
import pytest

from braidmon import ExtractionError
from braidmon.prescaler import (Failure, broken_periods, first_failure, high_phases, low_phases,
                                positions, pulses_between, shortest_dividing, stage_failure,
                                toggles, worst_ratio)
from synth import level_wave, pulse_wave, run_post, time_axis, write_wrdata

T_END = 40e-9
AFTER = "12e-9"
START = 1e-9

# ring tap: 250 ps high every 430 ps, so 180 ps low
RING_SPACING = 430e-12
RING_WIDTH = 250e-12

# falling period: 550 ps shortening by 4 ps a pulse, high as in the ring, so 300 ps low at first
SWEEP_PERIOD = 550e-12
SWEEP_STEP = 4e-12
SWEEP_PULSES = 60

# tap fall to divider output edge, longer than one tap period
DELAY = 600e-12
STAGE_DELAY = 60e-12


# Record builders

def ring_starts(spacings=(RING_SPACING,)):
    steps = np.resize(np.asarray(spacings, dtype=float), int(T_END / min(spacings)) + 1)
    starts = START + np.concatenate([[0.0], np.cumsum(steps)])
    return starts[starts < T_END - 1e-9]


def sweep_starts(pulses=SWEEP_PULSES):
    periods = SWEEP_PERIOD - SWEEP_STEP * np.arange(pulses)
    return START + np.concatenate([[0.0], np.cumsum(periods[:-1])])


def widths(count, base, swing=0.0, odd_first=False):
    """High widths alternating base - swing and base + swing."""
    sign = np.where(np.arange(count) % 2 == (1 if odd_first else 0), -1.0, 1.0)
    return base + swing * sign


def divided(falls, ratio, first=3, delay=DELAY):
    """Edges of a divide-by-ratio output that toggles every ratio/2 falls."""
    return np.asarray(falls)[first::ratio // 2] + delay


def ripple(tap_falls, fault=None):
    """Edges of the four stage outputs, each starting low and clocked by the falls before it.

    fault = (stage, pulse) drops the edge of that stage after the first fall of its clock
    at or after tap pulse pulse.
    """
    tap_falls = np.asarray(tap_falls, dtype=float)
    clock = tap_falls
    stages = []
    for stage in range(1, 5):
        edges = clock + STAGE_DELAY
        if fault and fault[0] == stage:
            edges = np.delete(edges, np.searchsorted(clock, tap_falls[fault[1]]))
        stages.append(edges)
        clock = edges[1::2]
    return stages


def stage_pairs(stages):
    return [(edges[1::2], edges) for edges in stages]


def pulse_train(time, starts, high):
    return sum(pulse_wave(time, [start], width=width) for start, width in zip(starts, high))


def ring_record(path, ratio=16, spacings=(RING_SPACING,), clock=True, drop=None):
    time = time_axis(T_END, step=4e-12, seed=7)
    starts = ring_starts(spacings)
    columns = {
        "time": time,
        "v(ring_tap_clock)": pulse_wave(time, starts, width=RING_WIDTH),
        "v(ring_counter_clock)": level_wave(time, divided(starts + RING_WIDTH, ratio) if clock else []),
    }
    if drop:
        del columns[drop]
    write_wrdata(path, columns)


def sweep_record(path, high=None, fail=45, fault=None, output=None, drop=None, gap=None, merge=None):
    """Falling-period record. From pulse fail on, stage 1 stops toggling and the stages after it
    stop with it. gap drops a pulse, and merge joins a pulse to the one after it."""
    time = time_axis(T_END, step=4e-12, seed=8)
    starts = sweep_starts()
    high = np.full(starts.size, RING_WIDTH) if high is None else np.asarray(high, dtype=float)
    if merge is not None:
        high[merge] = starts[merge + 1] + high[merge + 1] - starts[merge]
        gap = merge + 1
    if gap is not None:
        starts, high = np.delete(starts, gap), np.delete(high, gap)
    falls = starts + high
    stages = ripple(falls[:fail], fault)
    clock = stages[3] + STAGE_DELAY if output is None else output(falls)

    columns = {"time": time, "v(tap_clock)": pulse_train(time, starts, high)}
    for number, edges in enumerate(stages, start=1):
        columns[f"v(xprescaler.q{number})"] = level_wave(time, edges)
    columns["v(counter_clock)"] = level_wave(time, clock, start_high=True)
    if drop:
        del columns[drop]
    write_wrdata(path, columns)
    return starts, falls


def records(folder, ring=None, **sweep):
    ring_record(folder / "prescaler_ring.txt", **(ring or {}))
    return sweep_record(folder / "prescaler_sweep.txt", **sweep)


def sweep_lows(starts, falls):
    return starts[1:] - falls[:-1]


def post(folder, after=AFTER):
    return run_post(["prescaler", "--after", after], folder)


# Edge lists

def test_low_phase_runs_from_fall_to_next_rise():
    rises = np.array([1.0, 4.0, 9.0])
    falls = np.array([2.5, 5.0, 9.5])
    kept, lows = low_phases(falls, rises)
    assert kept.tolist() == [2.5, 5.0]
    assert lows.tolist() == [1.5, 4.0]


def test_high_phase_runs_from_last_rise_to_fall():
    rises = np.array([1.0, 4.0, 9.0])
    falls = np.array([0.5, 2.5, 5.0, 9.5])
    kept, highs = high_phases(falls, rises)
    assert kept.tolist() == [2.5, 5.0, 9.5]
    assert highs.tolist() == [1.5, 1.0, 0.5]


@pytest.mark.parametrize("ratio", [8, 16, 32])
def test_pulses_between_counts_the_ratio(ratio):
    falls = np.arange(200) * 1.0
    outputs = falls[5::ratio] + 1.6
    counts = pulses_between(falls, outputs)
    assert counts.tolist() == [ratio] * counts.size
    assert positions(falls, outputs)[0] == pytest.approx(6.6)


def test_pulses_between_with_uneven_input():
    falls = np.cumsum(np.resize([0.9, 1.1], 100))
    outputs = falls[2::8] + 0.05
    assert set(pulses_between(falls, outputs).tolist()) == {8}


@pytest.mark.parametrize("counts, worst", [([16, 15, 16, 17, 16], 15), ([16, 17, 16], 17),
                                           ([17, 16, 8], 8), ([8, 16, 17], 8)])
def test_worst_ratio_is_furthest_from_16(counts, worst):
    assert worst_ratio(counts) == worst


def test_worst_ratio_needs_a_period():
    with pytest.raises(ExtractionError):
        worst_ratio([])


# Broken input periods

def falling_train(count=60, merge=None, gap=None):
    """Rises and falls of a train whose period shrinks from 10 by 0.05 a pulse, high 4."""
    starts = np.concatenate([[0.0], np.cumsum(10 - 0.05 * np.arange(count - 1))])
    high = np.full(count, 4.0)
    if merge is not None:
        high[merge] = starts[merge + 1] + 4 - starts[merge]
        gap = merge + 1
    if gap is not None:
        starts, high = np.delete(starts, gap), np.delete(high, gap)
    return starts + high, starts


def test_smooth_train_is_not_broken():
    falls, rises = falling_train()
    assert broken_periods(falls, rises).size == 0


def test_dropped_pulse():
    # pulse 30 is missing, so the period from fall 29 is twice as long
    falls, rises = falling_train(gap=30)
    assert broken_periods(falls, rises).tolist() == [29]


def test_merged_pulse():
    # pulse 30 runs into pulse 31: the period from fall 29 and its high phase both grow
    falls, rises = falling_train(merge=30)
    assert broken_periods(falls, rises).tolist() == [29]


def test_short_train_has_no_break():
    assert broken_periods([1.0, 2.0], [0.5, 1.5]).size == 0


# First failure

FALLS = np.arange(80) * 1.0 + 0.5


def output_of(stages, delay=0.3):
    return stages[3] + delay


def test_no_failure_runs_to_the_last_pulse():
    stages = ripple(FALLS)
    assert first_failure(FALLS, stage_pairs(stages), output_of(stages), 16) == Failure(FALLS.size - 1, False)


def test_stage_one_stuck():
    stages = ripple(FALLS[:41])
    counts = toggles(FALLS, stages[0])
    assert counts[40] == 1 and counts[41] == 0
    assert first_failure(FALLS, stage_pairs(stages), output_of(stages), 16) == Failure(41, False)


def test_stage_one_glitch():
    stages = ripple(FALLS)
    stages[0] = np.sort(np.append(stages[0], FALLS[30] + 0.3))
    assert first_failure(FALLS, stage_pairs(stages), output_of(stages), 16) == Failure(30, False)


@pytest.mark.parametrize("stage", [2, 3, 4])
def test_later_stage_skips(stage):
    # stages 1 to 3 all fall on pulse 47
    stages = ripple(FALLS, fault=(stage, 47))
    assert stage_failure(FALLS, stage_pairs(stages)[stage - 2][0], stages[stage - 1], 16) == 47
    assert first_failure(FALLS, stage_pairs(stages), output_of(stages), 16) == Failure(47, False)


def test_stage_faults_before_settle_are_left_out():
    stages = ripple(FALLS, fault=(2, 11))
    assert stage_failure(FALLS, stage_pairs(stages)[0][0], stages[1], 16) is None


def test_output_miscount_is_charged_early():
    # the stages are clean, but the output skips: the half period from the edge at 39.3 is 16 long
    stages = ripple(FALLS)
    out = np.delete(output_of(stages), 5)
    where = positions(FALLS, out)
    assert where[4] == pytest.approx(39.3) and where[5] - where[4] == pytest.approx(16)
    assert first_failure(FALLS, stage_pairs(stages), out, 16) == Failure(39 - 8 + 1, False)


def test_output_that_stops():
    stages = ripple(FALLS)
    out = output_of(stages)[:6]
    last = positions(FALLS, out)[-1]
    assert first_failure(FALLS, stage_pairs(stages), out, 16) == Failure(int(np.floor(last)) - 7, False)


def test_output_that_never_toggles():
    stages = ripple(FALLS)
    assert first_failure(FALLS, stage_pairs(stages), [], 16) == Failure(16, False)


def test_break_ends_the_sweep():
    stages = ripple(FALLS)
    assert first_failure(FALLS, stage_pairs(stages), output_of(stages), 16, breaks=[50]) == Failure(50, True)


def test_breaks_before_settle_are_left_out():
    stages = ripple(FALLS)
    assert first_failure(FALLS, stage_pairs(stages), output_of(stages), 16, breaks=[10]) == Failure(79, False)


# A merged pulse inside an output half period

# Period 47, from fall 47 to fall 48, holds a merged pulse, so it is twice as long. The
# output lags stage 4 by 1.5 periods, so its edge after fall 39 sits at 40.5 and the one
# after fall 47 at 47.75: the half period reads 7 though every stage counted 8 falls.
MERGE = 47
MERGED_FALLS = np.concatenate([[0.5], 0.5 + np.cumsum(np.where(np.arange(79) == MERGE, 2.0, 1.0))])


def test_merge_makes_a_half_period_read_short():
    stages = ripple(MERGED_FALLS)
    where = positions(MERGED_FALLS, output_of(stages, 1.5))
    assert where[4] == pytest.approx(40.5) and where[5] == pytest.approx(47.75)
    assert pulses_between(MERGED_FALLS, output_of(stages, 1.5))[4] == 7


def test_merge_inside_a_bad_half_period_is_the_driver():
    stages = ripple(MERGED_FALLS)
    result = first_failure(MERGED_FALLS, stage_pairs(stages), output_of(stages, 1.5), 16, breaks=[MERGE])
    assert result == Failure(MERGE, True)


def test_bad_half_period_without_the_break_is_the_prescaler():
    # the same record with the break not found is charged early, as before
    stages = ripple(MERGED_FALLS)
    result = first_failure(MERGED_FALLS, stage_pairs(stages), output_of(stages, 1.5), 16)
    assert result == Failure(40 - 8 + 1, False)


def test_stage_failure_before_the_merge_is_the_prescaler():
    stages = ripple(MERGED_FALLS[:31])
    result = first_failure(MERGED_FALLS, stage_pairs(stages), output_of(stages, 1.5), 16, breaks=[MERGE])
    assert result == Failure(31, False)


def test_stage_failure_after_the_merge_is_the_driver():
    stages = ripple(MERGED_FALLS, fault=(2, 55))
    assert stage_failure(MERGED_FALLS, stage_pairs(stages)[0][0], stages[1], 16) == 55
    result = first_failure(MERGED_FALLS, stage_pairs(stages), output_of(stages, 1.5), 16, breaks=[MERGE])
    assert result == Failure(MERGE, True)


def test_shortest_dividing():
    lows = np.array([9.0, 8, 7, 6, 5, 7, 3, 2])
    assert shortest_dividing(lows, 6, 2) == 5.0
    with pytest.raises(ExtractionError, match="before any judged pulse"):
        shortest_dividing(lows, 2, 2)


# post prescaler

def test_post_prescaler(tmp_path):
    starts, falls = records(tmp_path)
    code, figures, err = post(tmp_path)
    assert code == 0, err
    assert [name for name, _ in figures] == ["ratio", "counter_clock_mhz", "ring_low_phase_ps",
                                             "ring_high_phase_ps", "high_phase_error",
                                             "low_phase_min_ps", "low_phase_margin"]
    values = dict(figures)
    assert values["ratio"] == 16
    assert values["counter_clock_mhz"] == pytest.approx(1e-6 / (16 * RING_SPACING), abs=0.05)
    assert values["ring_low_phase_ps"] == pytest.approx(180.0, abs=1.0)
    assert values["ring_high_phase_ps"] == pytest.approx(250.0, abs=1.0)
    assert values["high_phase_error"] < 0.01

    # pulse 44 is the last that divides: 550 - 44 x 4 - 250 = 124 ps low
    assert sweep_lows(starts, falls)[44] == pytest.approx(124e-12)
    assert values["low_phase_min_ps"] == pytest.approx(124.0, abs=1.0)
    assert values["low_phase_margin"] == pytest.approx(180 / 124, abs=0.015)


@pytest.mark.parametrize("ratio", [8, 32])
def test_wrong_ring_ratio_is_printed(tmp_path, ratio):
    # a divide-by-32 record holds only two whole periods after 2 ns
    records(tmp_path, ring={"ratio": ratio})
    code, figures, err = post(tmp_path, after="2e-9")
    assert code == 0, err
    assert dict(figures)["ratio"] == ratio
    assert "not swept" in err


@pytest.mark.parametrize("spacings", [(420e-12, 440e-12), (440e-12, 420e-12)], ids=["short_first", "long_first"])
def test_shortest_ring_low_phase(tmp_path, spacings):
    records(tmp_path, ring={"spacings": spacings})
    code, figures, err = post(tmp_path)
    assert code == 0, err
    values = dict(figures)
    assert values["ring_low_phase_ps"] == pytest.approx(170.0, abs=1.0)
    assert values["ratio"] == 16


@pytest.mark.parametrize("odd_first", [False, True], ids=["even_short", "odd_short"])
def test_shortest_sweep_low_phase(tmp_path, odd_first):
    high = widths(SWEEP_PULSES, RING_WIDTH, 6e-12, odd_first)
    starts, falls = records(tmp_path, high=high)
    lows = sweep_lows(starts, falls)
    expected = lows[16:45].min()
    assert expected == pytest.approx(min(lows[43], lows[44]))
    code, figures, err = post(tmp_path)
    assert code == 0, err
    assert dict(figures)["low_phase_min_ps"] == pytest.approx(expected * 1e12, abs=1.0)


@pytest.mark.parametrize("stage, pulse, skipped", [(2, 33, 33), (3, 33, 35), (4, 31, 31)])
def test_later_stage_skip_ends_the_sweep(tmp_path, stage, pulse, skipped):
    # stage 1 falls on odd pulses, stage 2 on 3, 7, 11 ... and stage 3 on 7, 15, 23 ...,
    # so the skip comes after the first fall of the stage clock at or after pulse
    starts, falls = records(tmp_path, fault=(stage, pulse))
    code, figures, err = post(tmp_path)
    assert code == 0, err
    lows = sweep_lows(starts, falls)
    assert dict(figures)["low_phase_min_ps"] == pytest.approx(lows[skipped - 1] * 1e12, abs=1.0)


def test_every_swept_pulse_divides(tmp_path):
    starts, falls = records(tmp_path, fail=SWEEP_PULSES)
    code, figures, err = post(tmp_path)
    assert code == 0, err
    assert dict(figures)["low_phase_min_ps"] == pytest.approx(sweep_lows(starts, falls)[-1] * 1e12, abs=1.0)
    assert "only the shortest low phase swept" in err


def test_ring_clock_never_toggles(tmp_path):
    records(tmp_path, ring={"clock": False})
    code, figures, err = post(tmp_path)
    assert code != 0 and figures == [] and "ring_counter_clock" in err


def test_sweep_output_never_toggles(tmp_path):
    records(tmp_path, output=lambda falls: [])
    code, figures, err = post(tmp_path)
    assert code != 0 and "miscounts" in err
    assert "low_phase_margin" not in dict(figures)


def test_divider_fails_at_once(tmp_path):
    records(tmp_path, fail=10)
    code, figures, err = post(tmp_path)
    assert code != 0 and "before any judged pulse" in err
    assert "low_phase_min_ps" not in dict(figures)


def test_pulse_dropped_by_the_driver_ends_the_sweep(tmp_path):
    # the driver drops pulse 35 and the divider would miscount only from pulse 44 on
    starts, falls = records(tmp_path, gap=35, fail=44)
    code, figures, err = post(tmp_path)
    assert code == 0, err
    lows = sweep_lows(starts, falls)
    assert dict(figures)["low_phase_min_ps"] == pytest.approx(lows[16:34].min() * 1e12, abs=1.0)
    assert "drops or merges a pulse" in err


def test_pulse_merged_by_the_driver_ends_the_sweep(tmp_path):
    # pulse 38 runs into pulse 39, and the divider would miscount only from pulse 50 on
    starts, falls = records(tmp_path, merge=38, fail=50)
    code, figures, err = post(tmp_path)
    assert code == 0, err
    lows = sweep_lows(starts, falls)
    assert dict(figures)["low_phase_min_ps"] == pytest.approx(lows[16:37].min() * 1e12, abs=1.0)
    assert "drops or merges a pulse" in err


def test_stage_failure_before_a_merge_is_the_prescaler(tmp_path):
    # stage 1 stops after pulse 30, and the driver merges pulse 38 into 39 afterwards
    starts, falls = records(tmp_path, merge=38, fail=31)
    code, figures, err = post(tmp_path)
    assert code == 0, err
    lows = sweep_lows(starts, falls)
    assert dict(figures)["low_phase_min_ps"] == pytest.approx(lows[30] * 1e12, abs=1.0)
    assert "drops or merges" not in err


@pytest.mark.parametrize("shift", [30e-12, -30e-12], ids=["wider", "narrower"])
def test_swept_high_phase_off_the_ring_fails(tmp_path, shift):
    records(tmp_path, high=np.full(SWEEP_PULSES, RING_WIDTH + shift))
    code, figures, err = post(tmp_path)
    assert code != 0 and "differs from the ring's by 12" in err
    assert "low_phase_margin" not in dict(figures)


def test_divide_by_eight_everywhere_gives_the_ratio_alone(tmp_path):
    records(tmp_path, ring={"ratio": 8}, output=lambda falls: divided(falls, 8))
    code, figures, err = post(tmp_path)
    assert code == 0, err
    values = dict(figures)
    assert values["ratio"] == 8
    assert "low_phase_margin" not in values and "not swept" in err


def test_sweep_divide_by_eight_fails(tmp_path):
    records(tmp_path, output=lambda falls: divided(falls, 8))
    code, figures, err = post(tmp_path)
    assert code != 0 and "miscounts" in err
    assert "low_phase_margin" not in dict(figures)


# Record faults

@pytest.mark.parametrize("name", ["prescaler_ring.txt", "prescaler_sweep.txt"])
def test_missing_record_fails(tmp_path, name):
    records(tmp_path)
    (tmp_path / name).unlink()
    code, figures, err = post(tmp_path)
    assert code != 0 and figures == [] and name in err


@pytest.mark.parametrize("name", ["prescaler_ring.txt", "prescaler_sweep.txt"])
def test_truncated_record_fails(tmp_path, name):
    records(tmp_path)
    path = tmp_path / name
    path.write_text(path.read_text()[:-40])
    code, figures, err = post(tmp_path)
    assert code != 0 and figures == [] and "truncated" in err


def test_garbled_record_fails(tmp_path):
    records(tmp_path)
    path = tmp_path / "prescaler_sweep.txt"
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    code, figures, err = post(tmp_path)
    assert code != 0 and figures == [] and "non-numeric" in err


@pytest.mark.parametrize("drop", ["v(ring_tap_clock)", "v(ring_counter_clock)"])
def test_missing_ring_column_fails(tmp_path, drop):
    records(tmp_path, ring={"drop": drop})
    code, figures, err = post(tmp_path)
    assert code != 0 and figures == []


@pytest.mark.parametrize("drop", ["v(xprescaler.q1)", "v(xprescaler.q4)", "v(tap_clock)", "v(counter_clock)"])
def test_missing_sweep_column_fails(tmp_path, drop):
    records(tmp_path, drop=drop)
    code, figures, err = post(tmp_path)
    assert code != 0 and figures == []


def test_after_outside_record_fails(tmp_path):
    records(tmp_path)
    code, figures, err = post(tmp_path, after="50e-9")
    assert code != 0 and figures == [] and "outside the ring record" in err
