import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import flow  # noqa: E402


def report_json(setup=166.803, hold=19.1073, cells=2065, area=520.506):
    return json.dumps({
        "finish__timing__setup__ws": setup,
        "finish__timing__hold__ws": hold,
        "finish__timing__setup__tns": 0,
        "finish__design__instance__count": cells,
        "finish__design__core__area": area,
    })


# final report
def test_final_metrics_known_answer():
    out = flow.final_metrics(report_json())
    assert out["setup_slack_ps"] == pytest.approx(166.803)
    assert out["hold_slack_ps"] == pytest.approx(19.1073)
    assert out["cells"] == 2065
    assert out["core_area_um2"] == pytest.approx(520.506)


def test_final_metrics_negative_slack_kept():
    out = flow.final_metrics(report_json(setup=-42.5, hold=-3.25))
    assert out["setup_slack_ps"] == pytest.approx(-42.5)
    assert out["hold_slack_ps"] == pytest.approx(-3.25)


def test_final_metrics_missing_key_fails():
    text = json.dumps({"finish__timing__setup__ws": 1.0, "finish__design__instance__count": 5,
                       "finish__design__core__area": 2.0})
    with pytest.raises(flow.ReportError, match="hold"):
        flow.final_metrics(text)


def test_final_metrics_garbled_fails():
    with pytest.raises(flow.ReportError):
        flow.final_metrics('{"finish__timing__setup__ws": 16')
    with pytest.raises(flow.ReportError):
        flow.final_metrics(report_json(setup="N/A"))


# slack at each corner
CORNERS = """read_sdc 6_final.sdc
corner slow setup_slack 166.803 hold_slack 46.729
corner fast setup_slack 296.965 hold_slack -19.107
"""


def test_corner_slacks_known_answer():
    out = flow.corner_slacks(CORNERS, ("slow", "fast"))
    assert out["slow"] == (pytest.approx(166.803), pytest.approx(46.729))
    assert out["fast"] == (pytest.approx(296.965), pytest.approx(-19.107))


def test_corner_slacks_missing_or_twice_fails():
    with pytest.raises(flow.ReportError, match="fast"):
        flow.corner_slacks(CORNERS.splitlines()[1], ("slow", "fast"))
    with pytest.raises(flow.ReportError, match="slow"):
        flow.corner_slacks(CORNERS + "corner slow setup_slack 1.0 hold_slack 2.0\n", ("slow", "fast"))


def test_corner_slacks_garbled_fails():
    with pytest.raises(flow.ReportError):
        flow.corner_slacks("corner slow setup_slack INF hold_slack 2.0\n"
                           "corner fast setup_slack 1.0 hold_slack 2.0\n", ("slow", "fast"))


@pytest.mark.parametrize("slow,fast", [((10.0, 5.0), (20.0, 3.0)), ((20.0, 3.0), (10.0, 5.0))])
def test_check_worst_either_order(slow, fast):
    flow.check_worst({"setup_slack_ps": 10.0, "hold_slack_ps": 3.0}, {"slow": slow, "fast": fast})
    with pytest.raises(flow.ReportError, match="setup"):
        flow.check_worst({"setup_slack_ps": 20.0, "hold_slack_ps": 3.0}, {"slow": slow, "fast": fast})
    with pytest.raises(flow.ReportError, match="hold"):
        flow.check_worst({"setup_slack_ps": 10.0, "hold_slack_ps": 5.0}, {"slow": slow, "fast": fast})


# detailed router
ROUTE_RPT = """violation type: Short
    srcs: net12 net40
    bbox = ( 10.1, 2.2 ) - ( 10.2, 2.3) on Layer M2
violation type: Metal Spacing
    srcs: net7 net8
    bbox = ( 3.4, 5.0 ) - ( 3.5, 5.1) on Layer M3
"""
ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 370.
[INFO DRT-0199]   Number of violations = {}.
"""


def test_route_violations_known_answer():
    assert flow.route_violations(ROUTE_RPT, ROUTE_LOG.format(2)) == 2
    assert flow.route_violations("", ROUTE_LOG.format(0)) == 0


def test_route_violations_disagreeing_or_missing_log_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations("", ROUTE_LOG.format(4))
    with pytest.raises(flow.ReportError, match="Number of violations"):
        flow.route_violations(ROUTE_RPT, "detailed_route\n")


# klayout deck
LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>M1.S.1</name></category></categories>
 <items>{}</items>
</report-database>
"""
ITEM = ("<item><category>'M4.S.5'</category><cell>{}</cell>"
        "<values><value>edge: (0,0;1,0)</value></values></item>")


def test_klayout_violations_known_answer():
    text = LYRDB.format(ITEM.format("pll_ctrl") * 3 + ITEM.format("TIEHIx1_ASAP7_75t_R:r0"))
    assert flow.klayout_violations(text) == (4, 1)
    assert flow.klayout_violations(LYRDB.format("")) == (0, 0)


def test_klayout_violations_garbled_fails():
    with pytest.raises(flow.ReportError):
        flow.klayout_violations(LYRDB.format(ITEM.format("pll_ctrl"))[:120])
    with pytest.raises(flow.ReportError, match="items"):
        flow.klayout_violations("<report-database><categories/></report-database>")
    with pytest.raises(flow.ReportError, match="cell"):
        flow.klayout_violations(LYRDB.format(ITEM.format("")))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.read_text(str(tmp_path / "6_report.json"))
