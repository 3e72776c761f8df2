import pytest

from maris import flow_report


def sta_log(setup, hold, antennas=0):
    return (f"Startpoint: state_reg\nworst slack max {setup}\nworst slack min {hold}\n"
            f"antenna violations {antennas}\n")


def test_corner_figures_read_back():
    figures = flow_report.corner_figures(sta_log("12.3456", "0.1160", 2))
    assert figures == {"setup": "12.3456", "hold": "0.1160", "antennas": "2"}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_in_both_orders(order):
    logs = {"slow": sta_log("9.8765", "0.3010"), "fast": sta_log("14.2000", "0.1160")}
    corners = {corner: flow_report.corner_figures(logs[corner]) for corner in order}
    assert flow_report.worst_slack(corners, "setup") == "9.8765"
    assert flow_report.worst_slack(corners, "hold") == "0.1160"


def test_negative_slack_is_the_worst():
    corners = {"slow": flow_report.corner_figures(sta_log("-0.0500", "0.2")),
               "fast": flow_report.corner_figures(sta_log("0.0400", "-0.3"))}
    assert flow_report.worst_slack(corners, "setup") == "-0.0500"
    assert flow_report.worst_slack(corners, "hold") == "-0.3"


@pytest.mark.parametrize("text", [
    "worst slack max 1.2\nantenna violations 0\n",
    "worst slack max 1.2\nworst slack min nan\nantenna violations 0\n",
    "worst slack max 1.2\nworst slack min 0.1 ns\nantenna violations 0\n",
    "worst slack max 1.2\nworst slack max 1.3\nworst slack min 0.1\nantenna violations 0\n",
    "worst slack max 1.2\nworst slack min 0.1\nantenna violations -1\n",
    "",
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_figures(text)


def test_routing_violations_take_the_larger_count():
    report = "violation type: Short\nviolation type: Metal Spacing\n"
    log = "[INFO DRT-0199]   Number of violations = 5.\n[INFO DRT-0199]   Number of violations = 1.\n"
    assert flow_report.routing_violations(report, log) == 2
    assert flow_report.routing_violations("", log) == 1
    with pytest.raises(flow_report.ReportError):
        flow_report.routing_violations(report, "routing done\n")


def test_main_prints_the_figures(tmp_path, capsys):
    paths = {}
    for name, text in [("drc", ""), ("route", "[INFO DRT-0199]   Number of violations = 0.\n"),
                       ("slow", sta_log("9.5", "0.4", 1)), ("fast", sta_log("15.0", "0.116", 1))]:
        paths[name] = tmp_path / name
        paths[name].write_text(text)
    assert flow_report.main([str(paths["drc"]), str(paths["route"]),
                             f"slow={paths['slow']}", f"fast={paths['fast']}"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "route_violations = 1" in printed
    assert "setup_slack_ns = 9.5" in printed
    assert "hold_slack_ns = 0.116" in printed

    paths["fast"].write_text("worst slack max 15.0\n")
    assert flow_report.main([str(paths["drc"]), str(paths["route"]),
                             f"slow={paths['slow']}", f"fast={paths['fast']}"]) == 1
