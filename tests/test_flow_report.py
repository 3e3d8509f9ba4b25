# ---------------------------------------------------------------------------
# test_flow_report.py    sequencer flow figures from tool reports
# ---------------------------------------------------------------------------

import pytest

from mintree import flow_report
from mintree.flow_report import ReportError

POWER = """\
Annotated 357 pin activities.
vcd           357
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.000000e-05 4.000000e-06 2.000000e-10 2.400020e-05  66.7%
Combinational        6.000000e-06 6.000000e-06 2.000000e-10 1.200020e-05  33.3%
Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                2.600000e-05 1.000000e-05 4.000000e-10 3.600040e-05 100.0%
                            72.2%        27.8%         0.0%
"""


def async_section(check, slack):
    return (f"{check}\nGroup                                    Slack\n"
            f"----------------------------------------------\n"
            f"asynchronous                           {slack}\n\n")


def timing_report(setup, hold, recovery="12.0903", removal="0.3120"):
    return (f"corner x\nsetup\nworst slack max {setup}\nhold\nworst slack min {hold}\n"
            + async_section("recovery", recovery) + async_section("removal", removal))


def write(path, text):
    path.write_text(text)
    return path


# Timing
def test_worst_of_the_corners_in_both_orders(tmp_path):
    slow = write(tmp_path / "slow.log", timing_report("7.5000", "0.4000"))
    fast = write(tmp_path / "fast.log", timing_report("11.2500", "0.0600"))
    assert flow_report.timing([slow, fast]) == (7.5, 0.06)
    assert flow_report.timing([fast, slow]) == (7.5, 0.06)


def test_negative_slack_is_kept(tmp_path):
    slow = write(tmp_path / "slow.log", timing_report("-0.2500", "0.1000"))
    fast = write(tmp_path / "fast.log", timing_report("3.0000", "-0.0300"))
    assert flow_report.timing([slow, fast]) == (-0.25, -0.03)


def test_setup_and_hold_are_not_swapped():
    assert flow_report.worst_slacks(timing_report("9.0", "0.1")) == (9.0, 0.1)
    swapped = "worst slack min 0.1\nworst slack max 9.0\n"
    assert flow_report.worst_slacks(swapped) == (9.0, 0.1)


@pytest.mark.parametrize("text", [
    "worst slack max 9.0\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 9.0\nworst slack min n/a\n",
    "worst slack max 9.0\nworst slack max 8.0\nworst slack min 0.1\n",
    "",
])
def test_garbled_timing_fails(text):
    with pytest.raises(ReportError):
        flow_report.worst_slacks(text)


def test_missing_corner_fails(tmp_path):
    slow = write(tmp_path / "slow.log", timing_report("7.5", "0.4"))
    with pytest.raises(ReportError):
        flow_report.timing([slow, tmp_path / "fast.log"])
    with pytest.raises(ReportError):
        flow_report.timing([])


# Recovery and removal
def test_async_slacks_worst_of_the_corners(tmp_path):
    slow = write(tmp_path / "slow.log", timing_report("7.5", "0.4", "11.8500", "0.2100"))
    fast = write(tmp_path / "fast.log", timing_report("11.0", "0.06", "13.1000", "-0.0329"))
    assert flow_report.async_timing([slow, fast]) == (11.85, -0.0329)
    assert flow_report.async_timing([fast, slow]) == (11.85, -0.0329)


def test_recovery_and_removal_are_not_swapped():
    text = async_section("removal", "0.3") + async_section("recovery", "12.0")
    assert flow_report.async_slacks(text) == (12.0, 0.3)


@pytest.mark.parametrize("text", [
    async_section("recovery", "12.0"),
    async_section("removal", "0.3"),
    async_section("recovery", "12.0") + "removal\nNo paths found.\n",
    async_section("recovery", "INF") + async_section("removal", "0.3"),
    async_section("recovery", "12.0") + async_section("recovery", "11.0") + async_section("removal", "0.3"),
    "worst slack max 9.0\nworst slack min 0.1\n",
])
def test_missing_or_garbled_async_section_fails(text):
    with pytest.raises(ReportError):
        flow_report.async_slacks(text)


# Routing
def test_route_violations_from_report_and_log(tmp_path):
    log = write(tmp_path / "route.log",
                "[INFO DRT-0199]   Number of violations = 11.\n"
                "[INFO DRT-0199]   Number of violations = 0.\n")
    clean = write(tmp_path / "clean.rpt", "")
    assert flow_report.route_violations(clean, log) == 0

    dirty = write(tmp_path / "dirty.rpt",
                  "violation type: Short\n  srcs: net1 net2\n"
                  "violation type: Metal Spacing\n  srcs: net3\n")
    assert flow_report.route_violations(dirty, log) == 2

    late = write(tmp_path / "late.log", "[INFO DRT-0199]   Number of violations = 3.\n")
    assert flow_report.route_violations(clean, late) == 3


def test_missing_route_reports_fail(tmp_path):
    log = write(tmp_path / "route.log", "[INFO DRT-0199]   Number of violations = 0.\n")
    clean = write(tmp_path / "clean.rpt", "")
    with pytest.raises(ReportError):
        flow_report.route_violations(tmp_path / "none.rpt", log)
    with pytest.raises(ReportError):
        flow_report.route_violations(clean, tmp_path / "none.log")
    silent = write(tmp_path / "silent.log", "detailed routing stopped\n")
    with pytest.raises(ReportError):
        flow_report.route_violations(clean, silent)


# Power
def test_supply_current(tmp_path):
    report = write(tmp_path / "power.log", POWER)
    assert flow_report.supply_ua(report, 1.8) == pytest.approx(20.0, rel=1e-4)


@pytest.mark.parametrize("old, new", [
    ("vcd           357", "vcd           0"),
    ("unannotated     0", "unannotated     12"),
    ("Total                2.6", "Totals               2.6"),
    ("3.600040e-05 100.0%", "nan 100.0%"),
])
def test_garbled_power_fails(tmp_path, old, new):
    assert old in POWER
    report = write(tmp_path / "power.log", POWER.replace(old, new))
    with pytest.raises(ReportError):
        flow_report.supply_ua(report, 1.8)


def test_power_without_activity_fails(tmp_path):
    text = "\n".join(line for line in POWER.splitlines() if not line.startswith(("vcd", "Annotated")))
    report = write(tmp_path / "power.log", text)
    with pytest.raises(ReportError):
        flow_report.supply_ua(report, 1.8)
    with pytest.raises(ReportError):
        flow_report.supply_ua(tmp_path / "none.log", 1.8)


# Command line
def test_main_prints_the_figures(tmp_path, capsys):
    slow = write(tmp_path / "slow.log", timing_report("7.5", "0.4"))
    fast = write(tmp_path / "fast.log", timing_report("11.0", "0.06"))
    drc = write(tmp_path / "drc.rpt", "")
    log = write(tmp_path / "route.log", "[INFO DRT-0199]   Number of violations = 0.\n")
    power = write(tmp_path / "power.log", POWER)
    arguments = ["--timing", str(slow), str(fast), "--drc", str(drc), "--route-log", str(log),
                 "--power", str(power), "--supply", "1.8"]
    assert flow_report.main(arguments) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 7.5000", "hold_slack_ns = 0.0600",
        "recovery_slack_ns = 12.0903", "removal_slack_ns = 0.3120",
        "route_violations = 0", "sequencer_ua = 20.00"]

    (tmp_path / "power.log").unlink()
    assert flow_report.main(arguments) == 1
    assert capsys.readouterr().out == ""

    write(tmp_path / "power.log", POWER)
    write(tmp_path / "fast.log", "corner fast\nsetup\nworst slack max 11.0\nhold\nworst slack min 0.06\n")
    assert flow_report.main(arguments) == 1
    assert capsys.readouterr().out == ""
