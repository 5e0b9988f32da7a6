# ----------------------------------------------------------------------------
# test_flowreport.py -- flow figures from known route, DRC and timing reports
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from keiva import flowreport
from keiva.flowreport import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "flow"

ROUTE_RULES   = {"Metal Spacing": 2, "Short": 1, "Cut Short": 1}
KLAYOUT_RULES = {"M1.a": 2, "M2.a": 1, "M1.d": 1}
KLAYOUT_RUN   = ("M1.a", "M2.a", "M3.a", "M1.d")


def marker_database(rules=KLAYOUT_RUN, markers=(("M1.a", 1), ("M1.a", 1), ("M2.a", 1), ("M1.d", 1)),
                    top="keiva_selftest"):
    """A KLayout marker database in the form the kit's deck writes, typed out."""
    categories = "".join(f"<category><name>{rule}</name></category>" for rule in rules)
    items = "".join(f"<item><category>'{rule}'</category><cell>{top}</cell>"
                    f"<multiplicity>{count}</multiplicity></item>" for rule, count in markers)
    return (f"<?xml version='1.0' encoding='utf-8'?>\n<report-database>"
            f"<top-cell>{top}</top-cell><categories>{categories}</categories>"
            f"<cells><cell><name>{top}</name></cell></cells><items>{items}</items>"
            f"</report-database>\n")


def timing_text(corner, setup, hold):
    return (f"corner = {corner}\nendpoints = 45\nsetup_slack_ns = {setup}\n"
            f"hold_slack_ns = {hold}\nstatus = complete\n")


def run_folder(tmp_path):
    """A run folder laid out as flow/run.sh leaves it, filled from the cases."""
    work = tmp_path / "run"
    files = {
        flowreport.ROUTE_REPORT:  CASES / "route_drc.rpt",
        flowreport.ROUTE_LOG:     CASES / "route.log",
        Path("timing/slow.rpt"):  CASES / "slow.rpt",
        Path("timing/fast.rpt"):  CASES / "fast.rpt",
    }
    for target, source in files.items():
        (work / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, work / target)
    (work / flowreport.KLAYOUT_DB).parent.mkdir(parents=True, exist_ok=True)
    (work / flowreport.KLAYOUT_DB).write_text(marker_database())
    (work / flowreport.FINAL_GDS).parent.mkdir(parents=True, exist_ok=True)
    (work / flowreport.FINAL_GDS).write_bytes(b"\x00\x06\x00\x02\x02\x58")
    return work


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                if not line.startswith("#"))


# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------

def test_route_violations_by_rule():
    counts = flowreport.route_violations(CASES / "route_drc.rpt", CASES / "route.log")
    assert counts == ROUTE_RULES


def test_clean_route_is_zero(tmp_path):
    (tmp_path / "route.rpt").write_text("")
    (tmp_path / "route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    assert flowreport.route_violations(tmp_path / "route.rpt", tmp_path / "route.log") == {}


def test_route_report_must_match_the_log(tmp_path):
    (tmp_path / "route.log").write_text("[INFO DRT-0199]   Number of violations = 8.\n")
    with pytest.raises(FlowError, match="ends at 8"):
        flowreport.route_violations(CASES / "route_drc.rpt", tmp_path / "route.log")


def test_unfinished_route_fails(tmp_path):
    lines = (CASES / "route.log").read_text().splitlines()
    (tmp_path / "route.log").write_text("\n".join(line for line in lines if "DRT-0199" not in line))
    with pytest.raises(FlowError, match="did not finish"):
        flowreport.route_violations(CASES / "route_drc.rpt", tmp_path / "route.log")


def test_garbled_route_line_fails(tmp_path):
    text = (CASES / "route_drc.rpt").read_text().replace("on Layer Metal2\n", "on\n", 1)
    (tmp_path / "route.rpt").write_text(text)
    with pytest.raises(FlowError, match="line 3 is garbled"):
        flowreport.route_violations(tmp_path / "route.rpt", CASES / "route.log")


def test_truncated_route_report_fails(tmp_path):
    lines = (CASES / "route_drc.rpt").read_text().splitlines()
    (tmp_path / "route.rpt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(FlowError, match="not whole violations"):
        flowreport.route_violations(tmp_path / "route.rpt", CASES / "route.log")


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no such file"):
        flowreport.route_violations(tmp_path / "route.rpt", CASES / "route.log")


# ----------------------------------------------------------------------------
# KLayout DRC
# ----------------------------------------------------------------------------

def write_database(tmp_path, **options):
    path = tmp_path / "drc.lyrdb"
    path.write_text(marker_database(**options))
    return path


def test_klayout_markers_by_rule(tmp_path):
    assert flowreport.klayout_violations(write_database(tmp_path)) == KLAYOUT_RULES


def test_klayout_marker_multiplicity_counts(tmp_path):
    path = write_database(tmp_path, markers=(("M2.a", 3), ("M1.a", 1)))
    assert flowreport.klayout_violations(path) == {"M2.a": 3, "M1.a": 1}


def test_clean_klayout_database_is_zero(tmp_path):
    assert flowreport.klayout_violations(write_database(tmp_path, markers=())) == {}


def test_klayout_database_without_rules_fails(tmp_path):
    with pytest.raises(FlowError, match="no rule was run"):
        flowreport.klayout_violations(write_database(tmp_path, rules=(), markers=()))


def test_truncated_klayout_database_fails(tmp_path):
    text = marker_database()
    (tmp_path / "cut.lyrdb").write_text(text[: len(text) // 2])
    with pytest.raises(FlowError, match="not a marker database"):
        flowreport.klayout_violations(tmp_path / "cut.lyrdb")


def test_klayout_database_of_another_cell_fails(tmp_path):
    with pytest.raises(FlowError, match="top cell"):
        flowreport.klayout_violations(write_database(tmp_path), top="keiva_other")


def test_missing_klayout_database_fails(tmp_path):
    with pytest.raises(FlowError, match="no such file"):
        flowreport.klayout_violations(tmp_path / "none.lyrdb")


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_timing_summary_known_answer():
    assert flowreport.timing_summary(CASES / "slow.rpt", "slow") == {
        "setup_slack_ns": 65.9485, "hold_slack_ns": 0.9190}


def test_negative_slack_keeps_its_sign(tmp_path):
    (tmp_path / "fast.rpt").write_text(timing_text("fast", "68.5799", "-0.2500"))
    assert flowreport.timing_summary(tmp_path / "fast.rpt", "fast")["hold_slack_ns"] == -0.25


@pytest.mark.parametrize("text, message", [
    (timing_text("slow", "65.9485", "0.9190").replace("status = complete\n", ""), "no status"),
    (timing_text("slow", "65.9485", "0.9190").replace("hold_slack_ns", "hold slack ns"), "garbled"),
    (timing_text("slow", "65.9485", "0.9190") + "Error: STA-0340\n", "garbled"),
    (timing_text("slow", "65.9485", "0.9190").replace("complete", "failed"), "status failed"),
    (timing_text("slow", "inf", "0.9190"), "no path was timed"),
    (timing_text("slow", "65.9485", "0.91.90"), "not a number"),
    (timing_text("fast", "65.9485", "0.9190"), "not slow"),
    (timing_text("slow", "65.9485", "0.9190").replace("= 45", "= 0"), "no timed endpoint"),
    ("", "no corner"),
])
def test_bad_timing_report_fails(tmp_path, text, message):
    (tmp_path / "slow.rpt").write_text(text)
    with pytest.raises(FlowError, match=message):
        flowreport.timing_summary(tmp_path / "slow.rpt", "slow")


def test_worst_slack_in_both_orders():
    first  = {"slow": {"setup_slack_ns": 60.0, "hold_slack_ns": 0.9},
              "fast": {"setup_slack_ns": 70.0, "hold_slack_ns": 0.2}}
    second = {"slow": {"setup_slack_ns": 70.0, "hold_slack_ns": 0.2},
              "fast": {"setup_slack_ns": 60.0, "hold_slack_ns": 0.9}}
    assert flowreport.worst_slacks(first) == {
        "setup_slack_ns": (60.0, "slow"), "hold_slack_ns": (0.2, "fast")}
    assert flowreport.worst_slacks(second) == {
        "setup_slack_ns": (60.0, "fast"), "hold_slack_ns": (0.2, "slow")}


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def test_run_known_answer(tmp_path, capsys):
    work = run_folder(tmp_path)
    assert flowreport.main([str(work)]) == 0
    assert printed(capsys) == {"violations": "8", "setup_slack_ns": "65.9485",
                               "hold_slack_ns": "0.1787"}


def test_run_with_corners_swapped(tmp_path, capsys):
    work = run_folder(tmp_path)
    (work / "timing/slow.rpt").write_text(timing_text("slow", "68.5799", "0.1787"))
    (work / "timing/fast.rpt").write_text(timing_text("fast", "65.9485", "-0.0420"))
    assert flowreport.main([str(work)]) == 0
    assert printed(capsys) == {"violations": "8", "setup_slack_ns": "65.9485",
                               "hold_slack_ns": "-0.0420"}


@pytest.mark.parametrize("missing", [
    flowreport.FINAL_GDS, flowreport.ROUTE_REPORT, flowreport.ROUTE_LOG,
    flowreport.KLAYOUT_DB, Path("timing/slow.rpt"), Path("timing/fast.rpt"),
])
def test_run_with_a_missing_file_fails(tmp_path, capsys, missing):
    work = run_folder(tmp_path)
    (work / missing).unlink()
    assert flowreport.main([str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_run_with_empty_layout_fails(tmp_path, capsys):
    work = run_folder(tmp_path)
    (work / flowreport.FINAL_GDS).write_bytes(b"")
    assert flowreport.main([str(work)]) == 1
    assert "did not finish" in capsys.readouterr().err
