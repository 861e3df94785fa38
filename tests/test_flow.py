import json

import pytest

from measure import flow
from measure.waveform import RecordError

STA_LOG = """Warning: There are 2 unconstrained endpoints.
worst slack max 19.3112
worst slack min 0.8492
"""

DRC_REPORT = """violation type: Short
\tsrcs: net12 net7
\tbbox = ( 10.1, 4.2 ) - ( 10.3, 4.4 ) on Layer met1
violation type: EndOfLineSpacing
\tsrcs: net3
\tbbox = ( 21.0, 8.2 ) - ( 21.1, 8.6 ) on Layer met2
"""


def run_folders(tmp_path, route=None, finish=None, drc=DRC_REPORT):
    """A flow run with two DRC markers, one antenna net and one slew violation."""
    base = {kind: tmp_path / kind / flow.STAGE for kind in ("results", "reports", "logs")}
    for folder in base.values():
        folder.mkdir(parents=True)
    route = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1,
             "detailedroute__antenna__violating__pins": 0} if route is None else route
    finish = {"finish__timing__drv__max_slew": 1, "finish__timing__drv__max_cap": 0,
              "finish__timing__drv__max_fanout": 0} if finish is None else finish
    (base["logs"] / "5_2_route.json").write_text(json.dumps(route))
    (base["logs"] / "6_report.json").write_text(json.dumps(finish))
    (base["reports"] / "5_route_drc.rpt").write_text(drc)
    (base["reports"] / "drt_antennas.log").write_text("")
    return base


def test_slack_known_answer():
    assert flow.slacks(STA_LOG) == {"setup": pytest.approx(19.3112), "hold": pytest.approx(0.8492)}


def test_negative_slack_is_kept():
    assert flow.slacks("worst slack max -0.0200\nworst slack min -1.5\n") == {"setup": -0.02, "hold": -1.5}


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 19.3112\n",
    "worst slack max 19.3112\nworst slack min INF\n",
    "worst slack max 19.31.12\nworst slack min 0.8\n",
    "Error: 6_final.sdc line 3, unknown command.\nworst slack max 1\nworst slack min 1\n",
])
def test_slack_missing_or_garbled_fails(text):
    with pytest.raises(RecordError):
        flow.slacks(text)


def test_metrics_and_drc_known_answer(tmp_path):
    base = run_folders(tmp_path)
    counts = flow.metrics(base["logs"] / "5_2_route.json", flow.METRICS["5_2_route.json"])
    assert counts["detailedroute__route__drc_errors"] == 2
    assert counts["detailedroute__antenna__violating__nets"] == 1
    assert flow.route_drc(base["reports"] / "5_route_drc.rpt") == 2


def test_clean_drc_report_is_empty(tmp_path):
    base = run_folders(tmp_path, drc="")
    assert flow.route_drc(base["reports"] / "5_route_drc.rpt") == 0


def test_missing_reports_fail(tmp_path):
    base = run_folders(tmp_path)
    with pytest.raises(RecordError):
        flow.route_drc(base["reports"] / "absent.rpt")
    with pytest.raises(RecordError):
        flow.metrics(base["logs"] / "absent.json", ["detailedroute__route__drc_errors"])
    with pytest.raises(RecordError):
        flow.metrics(base["logs"] / "5_2_route.json", ["detailedroute__route__drc_total"])


@pytest.mark.parametrize("text", ["{\"detailedroute__route__drc_errors\": ", "[1, 2]",
                                  "{\"detailedroute__route__drc_errors\": \"none\"}",
                                  "{\"detailedroute__route__drc_errors\": -1}"])
def test_garbled_metrics_fail(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(RecordError):
        flow.metrics(path, ["detailedroute__route__drc_errors"])


def test_garbled_drc_report_fails(tmp_path):
    base = run_folders(tmp_path, drc="the router stopped early\n")
    with pytest.raises(RecordError):
        flow.route_drc(base["reports"] / "5_route_drc.rpt")


def test_drc_report_must_agree_with_the_metrics(tmp_path):
    run_folders(tmp_path, route={"detailedroute__route__drc_errors": 0,
                                 "detailedroute__antenna__violating__nets": 0,
                                 "detailedroute__antenna__violating__pins": 0})
    (tmp_path / "results" / flow.STAGE / "6_final.odb").write_text("")
    with pytest.raises(RecordError, match="markers"):
        flow.flow_figures(tmp_path, tmp_path)


def test_liberty_corners_from_the_final_log(tmp_path):
    log = tmp_path / "6_report.log"
    log.write_text("read_liberty -corner slow /kit/ss.lib\nread_liberty -corner fast /kit/ff.lib\n")
    assert flow.liberty_files(log) == {"slow": "/kit/ss.lib", "fast": "/kit/ff.lib"}
    log.write_text("read_liberty /kit/tt.lib\n")
    with pytest.raises(RecordError):
        flow.liberty_files(log)


def test_derate_must_be_five_percent(tmp_path):
    sdc = tmp_path / "6_final.sdc"
    sdc.write_text("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    assert flow.derates(sdc) == {"early": 0.95, "late": 1.05}
    for text in ["set_timing_derate -late 1.0500\n", "set_timing_derate -early 0.98\nset_timing_derate -late 1.05\n"]:
        sdc.write_text(text)
        with pytest.raises(RecordError):
            flow.derates(sdc)
