from pathlib import Path

import numpy as np
import pytest

import braidmon.macro
from braidmon import ExtractionError
from braidmon.macro import decode_codes, window_mean
from braidmon.power import Liberty, Share
from synth import VDD, level_wave, pulse_wave, run_post, time_axis, two_pulse_edges, write_wrdata

PERIOD = 0.81e-9
ENABLED = ["10e-9", "180e-9"]
COUNTER_MA = 0.25


@pytest.fixture(autouse=True)
def counter_share(monkeypatch):
    """The counter's share stands at 0.25 mA; tests/test_power.py covers the power step."""
    share = Share(COUNTER_MA * 1e-3, COUNTER_MA * 1.2e-3, Liberty(Path("typ.lib"), 1.2, 25.0), 67, 48)
    monkeypatch.setattr(braidmon.macro, "counter_current", lambda *args, **kwargs: share)


def bit_wave(time, before, after, change):
    return level_wave(time, [change] if before != after else [], start_high=bool(before))


def macro_record(path, code=24, done_at=175e-9, drop=None):
    time = time_axis(200e-9, step=6e-12, seed=11)
    clock = [12e-9]
    while clock[-1] < 190e-9:
        clock.append(clock[-1] + (7.9e-9 if len(clock) % 2 else 8.1e-9))
    clock_changes = sorted(clock + [t + 4e-9 for t in clock])
    supply = level_wave(time, [5e-9, 185e-9]) / VDD

    columns = {
        "time": time,
        "v(xdut.s7)": pulse_wave(time, two_pulse_edges(10.2e-9, 185e-9, PERIOD, 0.46)),
        "v(ctr_clk)": level_wave(time, clock_changes),
        "v(done)": level_wave(time, [done_at] if done_at else []),
    }
    # the code reads 5 until just before done, so a read ahead of done is caught
    for bit in range(10):
        columns[f"v(code{bit})"] = bit_wave(time, (5 >> bit) & 1, (code >> bit) & 1, 174.5e-9)
    columns["i(vdd)"] = -0.1e-3 - 1.4e-3 * supply
    columns["i(vdd_ring)"] = np.full(time.size, -0.5e-3)
    columns["i(vin)"] = np.full(time.size, 5e-3)
    if drop:
        del columns[drop]
    return write_wrdata(path, columns)


def test_post_macro(tmp_path):
    macro_record(tmp_path / "macro.txt")
    code, figures, err = run_post(["macro", "--window-ns", "160", "--enabled", *ENABLED], tmp_path)
    assert code == 0, err
    assert [name for name, _ in figures] == ["code", "period_ns", "counter_clock_mhz", "implied",
                                             "code_error", "idd_ma", "idd_ring_ma", "idd_counter_ma"]
    values = dict(figures)
    implied = 160 / (8 * 0.81)
    assert values["code"] == 24
    assert values["period_ns"] == pytest.approx(0.81, abs=1e-3)
    assert values["counter_clock_mhz"] == pytest.approx(1e3 / 7.9, abs=0.05)
    assert values["implied"] == pytest.approx(implied, abs=0.01)
    assert values["code_error"] == pytest.approx(implied - 24, abs=0.01)
    assert values["idd_ring_ma"] == pytest.approx(2.0, abs=1e-3)
    assert values["idd_counter_ma"] == pytest.approx(COUNTER_MA)
    assert values["idd_ma"] == pytest.approx(2.0 + COUNTER_MA, abs=1e-3)


def test_missing_counter_vcd_fails(tmp_path, monkeypatch):
    monkeypatch.undo()
    macro_record(tmp_path / "macro.txt")
    code, figures, err = run_post(["macro", "--window-ns", "160", "--enabled", *ENABLED], tmp_path)
    assert code != 0 and figures == [] and "counter.vcd" in err


def test_named_supply(tmp_path):
    macro_record(tmp_path / "macro.txt")
    code, figures, err = run_post(["macro", "--window-ns", "160", "--enabled", *ENABLED,
                                   "--supply", "i(vdd)"], tmp_path)
    assert code == 0, err
    assert dict(figures)["idd_ring_ma"] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("options, message", [
    ({"done_at": None}, "done never rises"),
    ({"drop": "v(code9)"}, "code9"),
    ({"drop": "v(ctr_clk)"}, "ctr_clk"),
    ({"drop": "i(vdd)"}, None),
], ids=["no_done", "no_code9", "no_clock", "one_supply"])
def test_macro_record_faults(tmp_path, options, message):
    macro_record(tmp_path / "macro.txt", **options)
    code, figures, err = run_post(["macro", "--window-ns", "160", "--enabled", *ENABLED], tmp_path)
    if message is None:
        # one supply left is still a valid record
        assert code == 0 and dict(figures)["idd_ring_ma"] == pytest.approx(0.5, abs=1e-3)
    else:
        assert code != 0 and figures == [] and message in err


def test_window_outside_record_fails(tmp_path):
    macro_record(tmp_path / "macro.txt")
    code, figures, err = run_post(["macro", "--window-ns", "160", "--enabled", "10e-9", "300e-9"],
                                  tmp_path)
    assert code != 0 and figures == []


def test_undefined_bit_fails():
    time = np.linspace(0, 10e-9, 1001)
    done = level_wave(time, [4e-9])
    bits = [np.full(time.size, VDD), np.full(time.size, VDD / 2)]
    with pytest.raises(ExtractionError, match="code1"):
        decode_codes(time, bits, done, VDD)
    bits[1] = np.zeros(time.size)
    assert decode_codes(time, bits, done, VDD) == [1]


def test_every_done_gives_a_code():
    time = np.linspace(0, 30e-9, 3001)
    done = level_wave(time, [5e-9, 10e-9, 20e-9])
    bit = level_wave(time, [15e-9])
    assert decode_codes(time, [bit], done, VDD) == [0, 1]


def test_window_mean_weights_time():
    time = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    values = np.array([1.0, 1.0, 9.0, 1.0, 1.0])
    assert window_mean(time, values, 0.0, 4.0) == pytest.approx(1.2)
