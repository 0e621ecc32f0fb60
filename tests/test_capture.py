import shutil
from pathlib import Path

import numpy as np
import pytest

from braidmon import ExtractionError
from braidmon.capture import quiet_level, read_runs, shifted_run, side
from braidmon.wave import read_wrdata
from synth import WIDTH, level_wave, ring_record, run_post

CASES = Path(__file__).resolve().parent / "cases" / "capture"

PERIOD = 0.8e-9
STAGE = PERIOD / 8
FIRST = 0.3e-9
WINDOW_LAP = 6
LAPS = 14

# requested shift and outcome of each run in the folder built by write_folder
OUTCOMES = [(0.0, True), (0.12, False), (0.05, True), (0.06, False), (-0.12, False),
            (-0.04, True), (-0.05, False)]


def shifted_record(path, shift, captured, spacing=0.5, splices=None, other=0.0):
    """Two pulses, A shifted by shift periods as it leaves s7 in lap WINDOW_LAP.

    A keeps the shift from then on. When lost, B's edges end after its next s7 passage.
    other moves B's s7 passage after the splices by that many periods.
    """
    hit = FIRST + WINDOW_LAP * PERIOD + 7 * STAGE
    moved = shift * PERIOD
    laps = FIRST + np.arange(LAPS) * PERIOD
    taps = []
    for k in range(8):
        a = laps + k * STAGE
        b = a + spacing * PERIOD
        a = np.where(a >= hit - STAGE / 2, a + moved, a)
        if not captured:
            b = b[b < hit + PERIOD / 2 + STAGE / 2]
        if k == 7:
            b = np.where(np.abs(b - hit - PERIOD / 2) < STAGE / 2, b + other * PERIOD, b)
        taps.append(np.sort(np.concatenate([a, b])))

    # splices midway through the low time on either side, as the deck places them
    if splices is None:
        late, early = max(moved, 0.0), min(moved, 0.0)
        b_fall = hit - PERIOD / 2 + WIDTH
        splices = [(b_fall + late + hit + early) / 2,
                   (hit + WIDTH + late + hit + PERIOD / 2 + early) / 2]
    extra = {"v(shift_weight)": lambda time: level_wave(time, splices, vdd=1.0)}
    return ring_record(path, FIRST + LAPS * PERIOD, taps, extra=extra)


def write_folder(run_dir, outcomes=OUTCOMES, verdicts=None):
    lines = ["run,shift,captured"]
    for number, (shift, captured) in enumerate(outcomes):
        shifted_record(run_dir / f"capture_{number}.txt", shift, captured)
        verdict = captured if verdicts is None else verdicts[number]
        lines.append(f"{number},{shift:g},{int(verdict)}")
    (run_dir / "capture_runs.csv").write_text("\n".join(lines) + "\n")
    return run_dir


# Run list

def test_read_runs():
    runs = read_runs(CASES / "runs.csv")
    assert [number for number, _, _ in runs] == list(range(6))
    assert runs[4] == (4, -0.065, False)
    assert runs[5] == (5, -0.0325, True)


@pytest.mark.parametrize("name", ["runs_skipped.csv", "runs_verdict.csv", "runs_text.csv",
                                  "runs_truncated.csv", "runs_header.csv", "runs_missing.csv"])
def test_bad_run_lists_fail(name):
    with pytest.raises(ExtractionError):
        read_runs(CASES / name)


# Bracket on one side

def test_side_brackets_each_direction():
    shifts = [0.0, 0.12, 0.06, 0.09, 0.075, -0.12, -0.06, -0.09]
    captured = [True, False, True, False, True, False, True, True]
    assert side(shifts, captured, 1) == pytest.approx((0.075, 0.09))
    assert side(shifts, captured, -1) == pytest.approx((0.09, 0.12))


def test_side_counts_no_shift_as_captured():
    assert side([0.0, 0.02, 0.1], [True, False, False], 1) == pytest.approx((0.0, 0.02))


def test_side_needs_a_loss():
    with pytest.raises(ExtractionError, match="no late shift lost"):
        side([0.0, 0.05, 0.1], [True, True, True], 1)


def test_side_refuses_a_capture_beyond_a_loss():
    with pytest.raises(ExtractionError, match="beyond a loss"):
        side([0.0, -0.05, -0.08, -0.1], [True, False, True, False], -1)


# One record

@pytest.mark.parametrize("shift", [0.0, 0.05, -0.04])
def test_captured_record(tmp_path, shift):
    run = shifted_run(read_wrdata(shifted_record(tmp_path / "r.txt", shift, True)), 1.2)
    assert run.period == pytest.approx(PERIOD, rel=1e-6)
    assert run.shift == pytest.approx(shift * PERIOD, abs=0.05e-12)
    assert run.pulses == 2 and run.captured


@pytest.mark.parametrize("shift", [0.12, -0.12])
def test_lost_record(tmp_path, shift):
    run = shifted_run(read_wrdata(shifted_record(tmp_path / "r.txt", shift, False)), 1.2)
    assert run.shift == pytest.approx(shift * PERIOD, abs=0.05e-12)
    assert run.pulses == 1 and not run.captured


def test_quiet_level_looks_either_side():
    time = np.array([0.0, 4e-12, 8e-12, 12e-12, 16e-12])
    v = np.array([0.0, 0.0, 0.01, 0.3, 0.0])
    assert quiet_level(time, v, 2e-12) == pytest.approx(0.0075)
    assert quiet_level(time, v, 9e-12) == pytest.approx(0.3)
    assert quiet_level(time, -v, 9e-12) == pytest.approx(0.3)


def test_record_without_weight_fails():
    with pytest.raises(ExtractionError, match="shift_weight"):
        shifted_run(read_wrdata(CASES / "record_no_switch.txt"), 1.2)


def test_garbled_record_fails():
    with pytest.raises(ExtractionError, match="non-numeric"):
        read_wrdata(CASES / "record_garbled.txt")


def test_splice_on_a_pulse_fails(tmp_path):
    # splices in on B's falling edge at s7
    hit = FIRST + WINDOW_LAP * PERIOD + 7 * STAGE
    path = shifted_record(tmp_path / "r.txt", 0.0, True, splices=[hit - PERIOD / 2 + WIDTH, hit + PERIOD / 4])
    with pytest.raises(ExtractionError, match="at the splice in"):
        shifted_run(read_wrdata(path), 1.2)


def test_second_splice_pair_fails(tmp_path):
    hit = FIRST + WINDOW_LAP * PERIOD + 7 * STAGE
    window = [hit - PERIOD / 4, hit + PERIOD / 4]
    path = shifted_record(tmp_path / "r.txt", 0.0, True,
                          splices=window + [w + 3 * PERIOD for w in window])
    with pytest.raises(ExtractionError, match="spliced in once"):
        shifted_run(read_wrdata(path), 1.2)


def test_moved_other_pulse_fails(tmp_path):
    path = shifted_record(tmp_path / "r.txt", 0.05, True, other=-0.005)
    with pytest.raises(ExtractionError, match="other pulse"):
        shifted_run(read_wrdata(path), 1.2)


def test_unsettled_ring_fails(tmp_path):
    path = shifted_record(tmp_path / "r.txt", 0.0, True, spacing=0.46)
    with pytest.raises(ExtractionError, match="not settled"):
        shifted_run(read_wrdata(path), 1.2)


# Whole run folder

def test_post_prints_the_range(tmp_path):
    code, figures, err = run_post(["capture"], write_folder(tmp_path))
    assert code == 0, err
    values = dict(figures)
    assert values["period_ns"] == pytest.approx(0.8, rel=1e-4)
    assert values["capture_late_fraction"] == pytest.approx(0.05, abs=1e-4)
    assert values["lost_late_fraction"] == pytest.approx(0.06, abs=1e-4)
    assert values["capture_early_fraction"] == pytest.approx(0.04, abs=1e-4)
    assert values["lost_early_fraction"] == pytest.approx(0.05, abs=1e-4)
    assert values["capture_fraction"] == pytest.approx(0.04, abs=1e-4)
    assert values["capture_ps"] == pytest.approx(32.0, abs=0.1)
    assert values["bracket_fraction"] == pytest.approx(0.01, abs=1e-4)


def test_post_fails_on_a_wide_bracket(tmp_path):
    outcomes = [(0.0, True), (0.12, False), (0.05, True), (-0.12, False), (-0.04, True)]
    code, figures, err = run_post(["capture"], write_folder(tmp_path, outcomes))
    assert code != 0 and figures == [] and "bracketed" in err
    code, figures, err = run_post(["capture", "--resolution", "0.1"], tmp_path)
    assert code == 0, err


def test_post_fails_when_the_deck_disagrees(tmp_path):
    verdicts = [captured for _, captured in OUTCOMES]
    verdicts[3] = True
    code, figures, err = run_post(["capture"], write_folder(tmp_path, verdicts=verdicts))
    assert code != 0 and figures == [] and "capture_3.txt" in err


def test_post_fails_on_a_missing_record(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "capture_4.txt").unlink()
    code, figures, err = run_post(["capture"], tmp_path)
    assert code != 0 and figures == [] and "missing capture_4.txt" in err


def test_post_fails_on_an_unlisted_record(tmp_path):
    write_folder(tmp_path)
    shutil.copy(tmp_path / "capture_2.txt", tmp_path / "capture_7.txt")
    code, figures, err = run_post(["capture"], tmp_path)
    assert code != 0 and figures == [] and "capture_7.txt" in err


def test_post_fails_on_a_garbled_record(tmp_path):
    write_folder(tmp_path)
    shutil.copy(CASES / "record_garbled.txt", tmp_path / "capture_5.txt")
    code, figures, err = run_post(["capture"], tmp_path)
    assert code != 0 and figures == [] and "capture_5.txt" in err


def test_post_fails_on_a_shift_other_than_asked(tmp_path):
    write_folder(tmp_path)
    shifted_record(tmp_path / "capture_2.txt", 0.03, True)
    code, figures, err = run_post(["capture"], tmp_path)
    assert code != 0 and figures == [] and "asked for" in err


def test_post_fails_when_the_unshifted_run_is_lost(tmp_path):
    outcomes = [(0.0, False)] + OUTCOMES[1:]
    code, figures, err = run_post(["capture"], write_folder(tmp_path, outcomes))
    assert code != 0 and figures == []

