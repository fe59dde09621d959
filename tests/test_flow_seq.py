import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import flow_seq  # noqa: E402
from flow_seq import ReportError  # noqa: E402

SLOW_WORSE = {"slow": "setup 12.5000\nhold 0.2000\n", "fast": "setup 30.0000\nhold 0.9000\n"}
FAST_WORSE = {"slow": "setup 30.0000\nhold 0.9000\n", "fast": "setup 12.5000\nhold -0.2000\n"}

DRT_TWO = """violation type: Short
  srcs: net1 net2
  bbox = ( 1.2, 3.4 ) - ( 1.3, 3.5 ) on Layer met1
violation type: Metal Spacing
  srcs: net3
  bbox = ( 5.2, 3.4 ) - ( 5.3, 3.5 ) on Layer met2
"""

FINISH = """==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count 3

==========================================================================
finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count 0

==========================================================================
finish max_cap_violation_count
--------------------------------------------------------------------------
max cap violation count 1
"""

LYRDB_TWO = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <items>
  <item>
   <category>'met1.2'</category>
  </item>
  <item>
   <category>'npc.2'</category>
  </item>
 </items>
</report-database>
"""


def write_run(work, corners=SLOW_WORSE, drt=DRT_TWO, drc_errors=2, antenna=1,
              setup_ws=11.0, hold_ws=0.1):
    reports = os.path.join(work, "reports", "sky130hd", "bhisti_seq", "base")
    logs = os.path.join(work, "logs", "sky130hd", "bhisti_seq", "base")
    os.makedirs(reports)
    os.makedirs(logs)
    files = {
        os.path.join(reports, "5_route_drc.rpt"): drt,
        os.path.join(reports, "drt_antennas.log"): "",
        os.path.join(reports, "6_finish.rpt"): FINISH,
        os.path.join(reports, "6_drc.lyrdb"): LYRDB_TWO,
        os.path.join(reports, "6_slack_slow.rpt"): corners["slow"],
        os.path.join(reports, "6_slack_fast.rpt"): corners["fast"],
        os.path.join(logs, "5_2_route.json"): json.dumps({
            "detailedroute__route__drc_errors": drc_errors,
            "detailedroute__antenna__violating__nets": antenna}),
        os.path.join(logs, "6_report.json"): json.dumps({
            "finish__timing__setup__ws": setup_ws,
            "finish__timing__hold__ws": hold_ws}),
    }
    for path, text in files.items():
        with open(path, "w") as handle:
            handle.write(text)
    return sorted(files)


def test_worst_slack_is_the_lower_corner_in_both_orders():
    for corners, hold in ((SLOW_WORSE, 0.2), (FAST_WORSE, -0.2)):
        slack = {corner: flow_seq.corner_slack(text) for corner, text in corners.items()}
        assert flow_seq.worst(slack, "setup") == 12.5
        assert flow_seq.worst(slack, "hold") == hold


@pytest.mark.parametrize("text", [
    "setup 12.5\n",
    "setup 12.5\nhold 0.2\nhold 0.1\n",
    "setup 12.5\nhold nan?\n",
    "setup 12.5\nhold 1e+30\n",
    "setup 12.5\nhold 0.2\nrecovery 0.5\n",
    "setup 12.5 ns\nhold 0.2\n",
    "",
])
def test_incomplete_or_garbled_corner_report_fails(text):
    with pytest.raises(ReportError):
        flow_seq.corner_slack(text)


def test_router_violations_are_counted_by_entry():
    assert flow_seq.route_drc_count(DRT_TWO) == 2
    assert flow_seq.route_drc_count("") == 0


def test_electrical_counts_from_the_final_report():
    assert flow_seq.finish_counts(FINISH) == {"slew": 3, "fanout": 0, "cap": 1}


@pytest.mark.parametrize("text", [
    FINISH.replace("max fanout violation count 0", ""),
    FINISH.replace("max cap violation count 1", "max cap violation count x"),
    FINISH + "max slew violation count 0\n",
])
def test_missing_or_garbled_electrical_count_fails(text):
    with pytest.raises(ReportError):
        flow_seq.finish_counts(text)


def test_klayout_markers_and_a_cut_database():
    assert flow_seq.klayout_count(LYRDB_TWO) == 2
    with pytest.raises(ReportError):
        flow_seq.klayout_count(LYRDB_TWO[:120])


def test_figures_of_a_whole_run(tmp_path):
    write_run(str(tmp_path))
    violations, setup, hold, slack, shared, parts = flow_seq.figures(str(tmp_path))
    assert parts == {"route": 2, "antenna": 1, "slew": 3, "fanout": 0, "cap": 1, "klayout": 2}
    assert violations == 9
    assert (setup, hold) == (12.5, 0.2)
    assert slack["fast"]["hold"] == 0.9
    assert shared == {"finish__timing__setup__ws": 11.0, "finish__timing__hold__ws": 0.1}


def test_negative_hold_at_the_fast_corner_is_reported(tmp_path):
    write_run(str(tmp_path), corners=FAST_WORSE)
    assert flow_seq.figures(str(tmp_path))[2] == -0.2


@pytest.mark.parametrize("index", range(8))
def test_each_missing_report_fails(tmp_path, index):
    os.remove(write_run(str(tmp_path))[index])
    with pytest.raises(ReportError):
        flow_seq.figures(str(tmp_path))


def test_router_report_and_metrics_that_disagree_fail(tmp_path):
    write_run(str(tmp_path), drc_errors=0)
    with pytest.raises(ReportError):
        flow_seq.figures(str(tmp_path))


def test_metrics_that_are_not_numbers_fail(tmp_path):
    write_run(str(tmp_path), antenna="N/A")
    with pytest.raises(ReportError):
        flow_seq.figures(str(tmp_path))


def test_missing_flow_fails(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", "/nonexistent/nokit")
    assert flow_seq.main() == 2


def test_failing_flow_fails(tmp_path):
    flow_home = tmp_path / "flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("finish drc:\n\t@echo stopped; exit 3\n")
    work = tmp_path / "work"
    work.mkdir()
    with pytest.raises(ReportError):
        flow_seq.run_flow(str(work), str(flow_home))
    assert "stopped" in (work / "flow.log").read_text()
