import numpy as np
import pytest

from braidmon import ExtractionError
from braidmon.matching import main, sample_values, spread


def write_samples(root, values, corner="tt", figure="period_ns", skip=(), one_pulse=()):
    folder = root / "spec" / "ring"
    for number, value in enumerate(values, start=1):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        if number in skip:
            continue
        if number in one_pulse:
            (run / "post.log").write_text("pulses = 1\n")
            continue
        (run / "post.log").write_text(f"pulses = 2\n{figure} = {float(value)!r}\nspacing = 0.5\n")
    (folder / f"{corner}_temp_27_vdd_1.2").mkdir()
    return root


def test_known_spread(tmp_path):
    rng = np.random.default_rng(3)
    values = 0.9 * (1 + 0.01 * rng.standard_normal(300))
    write_samples(tmp_path, values)
    read = sample_values(tmp_path, "ring", "tt", "period_ns")
    assert read == pytest.approx(values)
    relative, low, high = spread(read)
    assert relative == pytest.approx(np.std(values, ddof=1) / np.mean(values))
    assert 0.009 < relative < 0.011
    assert low < relative < high
    assert high / low == pytest.approx(1.175, abs=0.01)


def test_order_of_samples(tmp_path):
    values = [1.0 + k / 100 for k in range(12)]
    write_samples(tmp_path, values)
    assert list(sample_values(tmp_path, "ring", "tt", "period_ns")) == values


def test_other_corner_is_not_read(tmp_path):
    write_samples(tmp_path, [1.0] * 12, corner="ss_cold")
    with pytest.raises(ExtractionError, match="no tt samples"):
        sample_values(tmp_path, "ring", "tt", "period_ns")


def test_missing_log_fails(tmp_path):
    write_samples(tmp_path, [1.0] * 12, skip=(5,))
    with pytest.raises(ExtractionError, match="sample 5"):
        sample_values(tmp_path, "ring", "tt", "period_ns")


def test_garbled_value_fails(tmp_path):
    write_samples(tmp_path, [1.0] * 12)
    (tmp_path / "spec/ring/tt_sample_3/post.log").write_text("period_ns = 0.9x\n")
    assert main([str(tmp_path)]) == 1


def test_too_few_samples_fail():
    with pytest.raises(ExtractionError, match="need 10"):
        spread([1.0, 1.1, 0.9])


def test_yield_and_spread_of_the_two_pulse_samples(tmp_path, capsys):
    rng = np.random.default_rng(5)
    values = 0.9 * (1 + 0.01 * rng.standard_normal(40))
    write_samples(tmp_path, values, one_pulse=(4, 33))
    assert main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["samples"] == "40"
    assert printed["two_pulses_first_30"] == "29"
    assert printed["two_pulses_first_40"] == "38"
    assert printed["lost"] == "4 33"
    assert printed["spread_samples"] == "38"
    kept = np.delete(values, [3, 32])
    assert float(printed["sigma_over_mean"]) == pytest.approx(np.std(kept, ddof=1) / np.mean(kept), rel=1e-5)


def test_sample_without_pulse_count_fails(tmp_path):
    write_samples(tmp_path, [1.0] * 12)
    (tmp_path / "spec/ring/tt_sample_7/post.log").write_text("period_ns = 0.9\n")
    assert main([str(tmp_path)]) == 1


def test_too_few_two_pulse_samples_fail(tmp_path, capsys):
    write_samples(tmp_path, [1.0] * 12, one_pulse=(1, 2, 3))
    assert main([str(tmp_path)]) == 1
    assert "lost = 1 2 3" in capsys.readouterr().out
