# ----------------------------------------------------------------------------
# test_flow_reports.py: violations and slack read from the flow's reports
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_reports", ROOT / "flow" / "flow_reports.py")
reports = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reports)

ROUTE_LOG = CASES / "flow_route.log"
DRC_REPORT = CASES / "flow_route_drc.rpt"
SLOW = CASES / "flow_sta_slow.log"
FAST = CASES / "flow_sta_fast.log"


def sta_log(setup, hold):
    return f"Path Type: max\n\nworst slack max {setup}\nworst slack min {hold}\n"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_last_iteration_and_last_antenna_check():
    assert reports.route_counts(ROUTE_LOG.read_text()) == (3, 2)


def test_drc_report_entries():
    assert reports.drc_report_count(DRC_REPORT.read_text()) == 3
    assert reports.drc_report_count("") == 0


def test_slacks_of_one_corner():
    assert reports.worst_slacks(SLOW.read_text()) == (pytest.approx(7.8777), pytest.approx(0.5763))


def test_figures_and_printout(capsys):
    status = reports.main(["--route-log", str(ROUTE_LOG), "--drc-report", str(DRC_REPORT),
                           "--sta", f"slow:{SLOW}", f"fast:{FAST}"])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "violations = 5" in lines
    assert "setup_slack_ns = 7.8777" in lines
    assert "hold_slack_ns = 0.1068" in lines


# ----------------------------------------------------------------------------
# Worst of unequal corners, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners(order):
    values = {"slow": (2.5, 0.30), "fast": (6.0, -0.02)}
    slacks = {corner: values[corner] for corner in order}
    assert reports.worst_over_corners(slacks) == (2.5, -0.02)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corner_logs(tmp_path, order):
    texts = {"slow": sta_log(-0.4, 0.9), "fast": sta_log(3.1, 0.05)}
    paths = []
    for corner in order:
        path = tmp_path / f"{corner}.log"
        path.write_text(texts[corner])
        paths.append((corner, path))
    _, _, _, setup, hold = reports.figures(ROUTE_LOG, DRC_REPORT, paths)
    assert (setup, hold) == (-0.4, 0.05)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_report(tmp_path):
    with pytest.raises(reports.ReportError, match="missing report"):
        reports.figures(tmp_path / "5_2_route.log", DRC_REPORT, [("slow", SLOW)])


def test_missing_report_fails_the_command(tmp_path, capsys):
    status = reports.main(["--route-log", str(ROUTE_LOG), "--drc-report", str(DRC_REPORT),
                           "--sta", f"slow:{tmp_path / 'none.log'}"])
    assert status == 1
    assert "violations" not in capsys.readouterr().out


def test_route_log_without_count():
    with pytest.raises(reports.ReportError, match="no DRT-0199"):
        reports.route_counts("[INFO ANT-0002] Found 0 net violations.\n")


def test_route_log_without_antenna_check_after_routing():
    text = "[INFO ANT-0002] Found 0 net violations.\n[INFO DRT-0199]   Number of violations = 0.\n"
    with pytest.raises(reports.ReportError, match="no antenna check"):
        reports.route_counts(text)


def test_garbled_route_count():
    with pytest.raises(reports.ReportError, match="unreadable violation count"):
        reports.route_counts("[INFO DRT-0199]   Number of violations = many.\n")


def test_garbled_drc_report():
    with pytest.raises(reports.ReportError, match="unreadable DRC report line"):
        reports.drc_report_count("violation type: Short\n\tsrcs: net:_041_\n\tbox 31.19 22.865\n")


def test_report_and_log_disagree(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(reports.ReportError, match="lists 3 violations"):
        reports.figures(log, DRC_REPORT, [("slow", SLOW)])


@pytest.mark.parametrize("text, message", [
    ("worst slack max 7.8x\nworst slack min 0.1\n", "unreadable slack value"),
    ("worst slack max\nworst slack min 0.1\n", "unreadable slack line"),
    ("worst slack max 7.8\n", "no 'worst slack min' line"),
    ("worst slack max 1e+30\nworst slack min 0.1\n", "no constrained path"),
    ("worst slack max 7.8\nworst slack max 7.9\nworst slack min 0.1\n", "two 'worst slack max'"),
    ("Warning: There are 2 unconstrained endpoints.\n" + sta_log(7.8, 0.1), "check_setup"),
    ("Error: sta.tcl, 4 cannot open 'none.spef'.\n" + sta_log(7.8, 0.1), "OpenSTA"),
])
def test_garbled_sta_log(text, message):
    with pytest.raises(reports.ReportError, match=message):
        reports.worst_slacks(text)
