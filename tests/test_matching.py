import numpy as np
import pytest

from braidmon import ExtractionError
from braidmon.matching import main, sample_values, spread


def write_samples(root, values, corner="tt", figure="period_ns", skip=()):
    folder = root / "spec" / "ring"
    for number, value in enumerate(values, start=1):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        if number in skip:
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
