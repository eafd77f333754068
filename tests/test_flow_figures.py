"""The stock flow's figures of chop_ctrl from a known slack report, garbled ones, and the flow's metrics."""
import json
import os

import pytest

from measure import flow_figures

CASE = os.path.join(os.path.dirname(__file__), "cases", "flow_slack.txt")
CORNERS = ["slow", "fast"]
ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
FINISH = {"finish__timing__setup__ws": 3997.92, "finish__timing__hold__ws": 0.206509}


def case_text():
    with open(CASE) as handle:
        return handle.read()


def test_the_known_report_gives_each_corner_and_the_worst():
    found = flow_figures.parse_slack(case_text(), CORNERS)
    assert found[("fast", "hold")] == (0.2065, "t_sync[1]$_DFF_PN0_/D")
    assert flow_figures.worst(found, "setup") == (3997.9209, "slow", "valid")
    assert flow_figures.worst(found, "hold") == (0.2065, "fast", "t_sync[1]$_DFF_PN0_/D")


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_is_picked_whichever_corner_comes_first(order):
    # the known report, and one with the corners' slacks swapped, each in both line orders
    lines = [line for line in case_text().splitlines() if not line.startswith("#")]
    swapped = [line.replace("slow", "@").replace("fast", "slow").replace("@", "fast") for line in lines]
    found = flow_figures.parse_slack("\n".join(lines[::order]), CORNERS)
    assert flow_figures.worst(found, "hold")[:2] == (0.2065, "fast")
    assert flow_figures.worst(found, "setup")[:2] == (3997.9209, "slow")
    found = flow_figures.parse_slack("\n".join(swapped[::order]), CORNERS)
    assert flow_figures.worst(found, "hold")[:2] == (0.2065, "slow")
    assert flow_figures.worst(found, "setup")[:2] == (3997.9209, "fast")


def test_a_negative_slack_is_the_worst():
    text = case_text().replace("slow hold 0.6801", "slow hold -0.0150")
    assert flow_figures.worst(flow_figures.parse_slack(text, CORNERS), "hold")[:2] == (-0.015, "slow")


@pytest.mark.parametrize("garble", [
    ("3997.9209", "3997.O457"),                    # a letter in a number
    ("fast hold 0.2065", "fast hold"),             # a field lost
    ("fast hold 0.2065", "fast hold 1e+30"),       # no path timed (OpenSTA's INF)
    ("fast hold 0.2065", "fast hld 0.2065"),       # an unknown check
    ("fast hold 0.2065", "typical hold 0.2065"),   # a corner that was not asked for
    ("slow setup 3997.9209 valid\n", ""),         # a corner's setup missing
    ("fast hold 0.2065", "fast setup 0.2065"),     # given twice, hold missing
])
def test_a_garbled_report_fails(garble):
    with pytest.raises(ValueError):
        flow_figures.parse_slack(case_text().replace(*garble), CORNERS)


def test_an_empty_report_fails():
    with pytest.raises(ValueError):
        flow_figures.parse_slack("", CORNERS)


def test_route_violations_add_drc_errors_and_antenna_nets():
    assert flow_figures.route_violations(ROUTE) == 0
    assert flow_figures.route_violations({"detailedroute__route__drc_errors": 3,
                                          "detailedroute__antenna__violating__nets": 1}) == 4


@pytest.mark.parametrize("route", [
    {"detailedroute__route__drc_errors": 0},                                                # a count missing
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 1.5, "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
])
def test_an_unreadable_route_count_fails(route):
    with pytest.raises(ValueError):
        flow_figures.route_violations(route)


def run_main(tmp_path, capsys, slack_text, route=ROUTE, finish=FINISH):
    paths = [tmp_path / name for name in ("slack.txt", "route.json", "finish.json")]
    paths[0].write_text(slack_text)
    paths[1].write_text(json.dumps(route) if isinstance(route, dict) else route)
    paths[2].write_text(json.dumps(finish) if isinstance(finish, dict) else finish)
    code = flow_figures.main([str(path) for path in paths])
    return code, capsys.readouterr().out


def test_main_prints_the_three_figures(tmp_path, capsys):
    code, out = run_main(tmp_path, capsys, case_text())
    assert code == 0
    assert out.splitlines() == ["setup_slack_ns = 3997.9209", "hold_slack_ns = 0.2065", "route_violations = 0"]


@pytest.mark.parametrize("change", [
    {"slack_text": "slow setup 3997.9209 valid\n"},                               # a garbled report
    {"finish": dict(FINISH, **{"finish__timing__hold__ws": 0.105})},               # the flow disagrees
    {"finish": {"finish__timing__setup__ws": 3997.92}},                            # its hold missing
    {"route": "{\"detailedroute__route__drc_errors\": 0,"},                        # broken JSON
])
def test_main_prints_no_figure_when_anything_is_unread(tmp_path, capsys, change):
    arguments = {"slack_text": case_text(), **change}
    code, out = run_main(tmp_path, capsys, **arguments)
    assert code == 1
    assert out == ""


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    code = flow_figures.main([str(tmp_path / "none.txt"), str(tmp_path / "r.json"), str(tmp_path / "f.json")])
    assert code == 1
    assert capsys.readouterr().out == ""
