import io
import re
import shutil
from pathlib import Path

import pytest

from braidmon import ExtractionError
from braidmon.flow import endpoint_slacks, main, route_violations, worst_slack

# the timing cases are excerpts of the routed counter's reports (slow setup, fast hold)
CASES = Path(__file__).resolve().parent / "cases"
SETUP = (CASES / "flow_setup.rpt").read_text()
HOLD = (CASES / "flow_hold.rpt").read_text()
METRICS = (CASES / "flow_route.json").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()


def groups_reversed(text):
    blocks = re.split(r"\n(?=(?:max_delay/setup|min_delay/hold) group )", text.strip())
    return "\n".join(reversed(blocks)) + "\n"


def rows_reversed(text):
    """Each group's rows in the opposite order."""
    out = []
    for block in re.split(r"\n(?=(?:max_delay/setup|min_delay/hold) group )", text.strip()):
        lines = block.splitlines()
        rows = [line for line in lines[5:] if line.strip()]
        out.append("\n".join(lines[:5] + rows[::-1]))
    return "\n\n".join(out) + "\n"


def test_setup_known_answer():
    rows = endpoint_slacks(SETUP, "setup")
    assert len(rows) == 9
    assert worst_slack(SETUP, "setup") == (1.9337, "ctr_clk", "count[7]$_DFFE_PN0P_/D")


def test_hold_known_answer():
    assert worst_slack(HOLD, "hold") == (0.1049, "ctr_clk", "count[0]$_DFFE_PN0P_/D")


@pytest.mark.parametrize("reorder", [groups_reversed, rows_reversed], ids=["groups", "rows"])
def test_worst_in_either_order(reorder):
    assert worst_slack(reorder(SETUP), "setup")[0] == 1.9337
    assert worst_slack(reorder(HOLD), "hold")[0] == 0.1049


def test_violated_row_is_worst():
    text = SETUP.replace("9.9306    2.2273    7.7032 (MET)", "9.9306   10.2273   -0.2967 (VIOLATED)")
    assert worst_slack(text, "setup") == (-0.2967, "asynchronous", "wsel_pipe[0]$_DFF_PN0_/RESET_B")


def test_swapped_kind_fails():
    with pytest.raises(ExtractionError, match="heads a max_delay/setup group"):
        worst_slack(SETUP, "hold")
    with pytest.raises(ExtractionError, match="heads a min_delay/hold group"):
        worst_slack(HOLD, "setup")


def test_swapped_columns_fail():
    # required and actual exchanged on a setup row: the slack no longer follows from them
    text = SETUP.replace("4.0162    2.0825    1.9337", "2.0825    4.0162    1.9337")
    with pytest.raises(ExtractionError, match="does not match"):
        worst_slack(text, "setup")


def test_verdict_against_sign_fails():
    text = HOLD.replace("0.2948    0.1049 (MET)", "0.2948    0.1049 (VIOLATED)")
    with pytest.raises(ExtractionError, match="marked VIOLATED"):
        worst_slack(text, "hold")


@pytest.mark.parametrize("text", ["", "No paths found.\n", SETUP.replace("(MET)", "(MET) x", 1),
                                  SETUP.replace("max_delay/setup group asynchronous\n", "")],
                         ids=["empty", "no_paths", "garbled_row", "no_header"])
def test_unreadable_report_fails(text):
    with pytest.raises(ExtractionError):
        worst_slack(text, "setup")


def test_route_known_answer():
    assert route_violations(METRICS, DRC) == 3


def test_route_clean():
    clean = METRICS.replace('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0')
    clean = clean.replace('"detailedroute__antenna__violating__nets": 1', '"detailedroute__antenna__violating__nets": 0')
    assert route_violations(clean, "") == 0


@pytest.mark.parametrize("metrics, drc, message", [
    (METRICS, "", "lists 0 violations"),
    (METRICS.replace('"detailedroute__route__drc_errors": 2,', ""), DRC, "drc_errors"),
    (METRICS.replace('"detailedroute__antenna__violating__nets": 1', '"detailedroute__antenna__violating__nets": "1"'),
     DRC, "not a count"),
    (METRICS[:40], DRC, "not JSON"),
    (METRICS, DRC + "garbage\n", "not part of a violation"),
], ids=["report_short", "no_drc_key", "text_count", "cut_json", "garbled_report"])
def test_route_unreadable_fails(metrics, drc, message):
    with pytest.raises(ExtractionError, match=message):
        route_violations(metrics, drc)


def run_folder(tmp_path, slow_hold=HOLD, drop=None, checks=""):
    timing = tmp_path / "timing"
    timing.mkdir()
    for corner in ("slow", "fast"):
        (timing / f"{corner}_setup.rpt").write_text(SETUP if corner == "slow" else
                                                    SETUP.replace("1.9337", "3.0000").replace("2.0825", "1.0162"))
        (timing / f"{corner}_hold.rpt").write_text(slow_hold if corner == "slow" else HOLD)
        (timing / f"{corner}_checks.rpt").write_text(checks if corner == "fast" else "")
    shutil.copy(CASES / "flow_route.json", tmp_path / "route.json")
    shutil.copy(CASES / "flow_route_drc.rpt", tmp_path / "drc.rpt")
    if drop:
        (tmp_path / drop).unlink()
    return ["--timing", str(timing), "--route-metrics", str(tmp_path / "route.json"),
            "--route-report", str(tmp_path / "drc.rpt")]


def run_main(argv):
    out, err = io.StringIO(), io.StringIO()
    code = main(argv, out=out, err=err)
    figures = [line.split(" = ") for line in out.getvalue().splitlines()]
    return code, {name: float(value) for name, value in figures}, [name for name, _ in figures], err.getvalue()


def test_main_prints_every_figure(tmp_path):
    code, values, names, err = run_main(run_folder(tmp_path, slow_hold=HOLD.replace("0.1049", "0.0999")
                                                   .replace("0.2948", "0.2898")))
    assert code == 0, err
    assert names == ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
                     "setup_slack_fast_ns", "hold_slack_fast_ns"]
    assert values == {"route_violations": 3, "setup_slack_slow_ns": 1.9337, "hold_slack_slow_ns": 0.0999,
                      "setup_slack_fast_ns": 2.0142, "hold_slack_fast_ns": 0.1049}
    assert "count[7]" in err


@pytest.mark.parametrize("drop", ["timing/fast_hold.rpt", "timing/slow_checks.rpt", "route.json", "drc.rpt"])
def test_main_missing_report_fails(tmp_path, drop):
    code, values, _, err = run_main(run_folder(tmp_path, drop=drop))
    assert code == 1 and values == {} and "missing" in err


def test_main_design_check_fails(tmp_path):
    code, values, _, err = run_main(run_folder(tmp_path, checks="Warning: There are 2 unconstrained endpoints.\n"))
    assert code == 1 and values == {} and "unconstrained" in err
