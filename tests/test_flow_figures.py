# ============================================================================
# test_flow_figures.py   Known answers of the flow report parser
# ============================================================================

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import flow_figures  # noqa: E402


def flow_run(tmp_path, reports=None, logs=None):
    """A copy of the good set, with some files replaced or removed (None)."""
    shutil.copytree(CASES / "good", tmp_path / "run")
    for folder, changes in (("reports", reports or {}), ("logs", logs or {})):
        for name, source in changes.items():
            target = tmp_path / "run" / folder / name
            if source is None:
                target.unlink()
            elif isinstance(source, pathlib.Path):
                shutil.copyfile(source, target)
            else:
                target.write_text(source)
    return tmp_path / "run" / "reports", tmp_path / "run" / "logs"


def run_main(reports, logs, capsys):
    code = flow_figures.main(["--reports", str(reports), "--logs", str(logs)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# ----------------------------------------------------------------------------
# Good set
# ----------------------------------------------------------------------------

def test_good_set(tmp_path, capsys):
    code, out, _ = run_main(*flow_run(tmp_path), capsys)
    assert code == 0
    assert out.splitlines() == [
        "setup_slack_ns = 2.696",
        "hold_slack_ns = 0.159",
        "violations = 0",
    ]


def test_worst_of_each_corner(tmp_path):
    reports, _ = flow_run(tmp_path)
    slack = flow_figures.corner_slack((reports / "6_corner_slack.rpt").read_text())
    assert slack == {
        ("slow", "setup"): 2.696,
        ("slow", "hold"): 0.653,
        ("fast", "setup"): 4.361,
        ("fast", "hold"): 0.159,
    }


def test_negative_slack(tmp_path, capsys):
    reports, logs = flow_run(tmp_path, reports={"6_corner_slack.rpt": CASES / "negative_slack.rpt"})
    code, out, _ = run_main(reports, logs, capsys)
    assert code == 0
    assert "hold_slack_ns = -0.042" in out.splitlines()


# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

def test_routing_violations_counted(tmp_path, capsys):
    reports, logs = flow_run(
        tmp_path,
        reports={"5_route_drc.rpt": CASES / "route_drc_two.rpt"},
        logs={"5_2_route.log": CASES / "route_two.log"},
    )
    code, out, _ = run_main(reports, logs, capsys)
    assert code == 0
    assert "violations = 2" in out.splitlines()


def test_antenna_and_unrouted_add_up(tmp_path, capsys):
    log = (CASES / "good" / "logs" / "5_2_route.log").read_text()
    reports, logs = flow_run(
        tmp_path,
        reports={"drt_antennas.log": CASES / "antenna_one.log",
                 "6_unrouted_nets.rpt": CASES / "unrouted_one.rpt"},
        logs={"5_2_route.log": log.replace("Found 0 net violations", "Found 1 net violations")},
    )
    code, out, _ = run_main(reports, logs, capsys)
    assert code == 0
    assert "violations = 2" in out.splitlines()


# ----------------------------------------------------------------------------
# Reports that can't be read
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("folder, name", [
    ("reports", "6_corner_slack.rpt"),
    ("reports", "6_finish.rpt"),
    ("reports", "5_route_drc.rpt"),
    ("reports", "drt_antennas.log"),
    ("reports", "6_unrouted_nets.rpt"),
    ("logs", "5_2_route.log"),
])
def test_missing_report(tmp_path, capsys, folder, name):
    reports, logs = flow_run(tmp_path, **{folder: {name: None}})
    code, out, err = run_main(reports, logs, capsys)
    assert code != 0
    assert out == ""
    assert name in err and "missing" in err


@pytest.mark.parametrize("folder, name", [
    ("reports", "6_corner_slack.rpt"),
    ("reports", "6_finish.rpt"),
    ("reports", "6_unrouted_nets.rpt"),
    ("logs", "5_2_route.log"),
])
def test_empty_report(tmp_path, capsys, folder, name):
    reports, logs = flow_run(tmp_path, **{folder: {name: ""}})
    code, out, err = run_main(reports, logs, capsys)
    assert code != 0
    assert out == ""
    assert "empty" in err


def test_garbled_slack_line(tmp_path, capsys):
    reports, logs = flow_run(tmp_path, reports={"6_corner_slack.rpt": CASES / "garbled_slack.rpt"})
    code, out, err = run_main(reports, logs, capsys)
    assert code != 0
    assert out == ""
    assert "0.6#3" in err


def test_corner_without_paths(tmp_path, capsys):
    text = (CASES / "good" / "reports" / "6_corner_slack.rpt").read_text()
    fast_hold = text.index("corner fast hold")
    reports, logs = flow_run(tmp_path, reports={
        "6_corner_slack.rpt": text[:fast_hold] + "corner fast hold\nNo paths found.\n"})
    code, out, err = run_main(reports, logs, capsys)
    assert code != 0
    assert out == ""


def test_missing_corner(tmp_path, capsys):
    text = (CASES / "good" / "reports" / "6_corner_slack.rpt").read_text()
    reports, logs = flow_run(tmp_path, reports={
        "6_corner_slack.rpt": text[:text.index("corner fast setup")]})
    code, out, err = run_main(reports, logs, capsys)
    assert code != 0
    assert "fast" in err


def test_finish_report_disagrees(tmp_path, capsys):
    text = (CASES / "good" / "reports" / "6_finish.rpt").read_text()
    reports, logs = flow_run(tmp_path, reports={
        "6_finish.rpt": text.replace("worst slack max 2.70", "worst slack max 1.20")})
    code, out, err = run_main(reports, logs, capsys)
    assert code != 0
    assert "6_finish.rpt" in err


def test_route_log_without_count(tmp_path, capsys):
    log = (CASES / "good" / "logs" / "5_2_route.log").read_text()
    kept = "\n".join(line for line in log.splitlines() if "DRT-0199" not in line)
    reports, logs = flow_run(tmp_path, logs={"5_2_route.log": kept})
    code, out, err = run_main(reports, logs, capsys)
    assert code != 0
    assert "DRC violation count" in err


def test_drc_report_against_log(tmp_path, capsys):
    reports, logs = flow_run(tmp_path, reports={"5_route_drc.rpt": CASES / "route_drc_two.rpt"})
    code, out, err = run_main(reports, logs, capsys)
    assert code != 0
    assert "lists 2" in err


def test_antenna_report_without_count(tmp_path, capsys):
    reports, logs = flow_run(tmp_path, reports={"drt_antennas.log": CASES / "antenna_one.log"})
    code, out, err = run_main(reports, logs, capsys)
    assert code != 0
    assert "drt_antennas.log" in err


def test_unrouted_count_against_list(tmp_path, capsys):
    reports, logs = flow_run(tmp_path, reports={
        "6_unrouted_nets.rpt": "unrouted nets 1 of 289\ndesign_is_routed 0\n"})
    code, out, err = run_main(reports, logs, capsys)
    assert code != 0
    assert "lists 0" in err
