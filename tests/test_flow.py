"""Tuner flow report parsers"""

import json

import pytest

from juleq import flow

TIMING_LOG = """\
Startpoint: count[3]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by ref_clk)
worst setup slack: 31.2468
worst hold slack: 0.1375
"""

ROUTE_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:_0219_
\tbbox = (105.9800, 32.4400) - (106.1850, 32.6150) on Layer Metal2
violation type: Short
\tsrcs: net:_0356_ net:_0922_
\tbbox = (91.2750, 133.8350) - (91.4500, 134.1250) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:net29
\tbbox = (112.2150, 28.6600) - (112.4200, 28.8350) on Layer Metal3
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 465.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
Took 565 seconds: detailed_route -output_drc 5_route_drc.rpt
"""

DRC_DATABASE = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>DRC</description>
 <categories>
  <category><name>M1.b</name><description>Metal1 space</description><categories/></category>
  <category><name>V1.a</name><description>Via1 size</description><categories/></category>
 </categories>
 <cells><cell><name>tuner</name><variant/></cell></cells>
 <items>
  <item><category>'M1.b'</category><cell>tuner</cell><values><value>edge-pair: (1,2;3,4)/(1,5;3,6)</value></values></item>
  <item><category>'M1.b'</category><cell>tuner</cell><values><value>edge-pair: (7,2;9,4)/(7,5;9,6)</value></values></item>
  <item><category>'V1.a'</category><cell>tuner</cell><values><value>polygon: (0,0;0,1;1,1;1,0)</value></values></item>
 </items>
</report-database>
"""

METRICS = {
    "finish__design__instance__count__stdcell": 1692,
    "finish__design__instance__area__stdcell": 23075.5,
    "finish__design__die__area": 74234.5,
    "finish__design__instance__count__class:fill_cell": 9225,
}


def test_slacks_known_answer():
    assert flow.parse_slacks(TIMING_LOG) == (31.2468, 0.1375)


def test_slacks_keep_their_sign():
    log = TIMING_LOG.replace("0.1375", "-0.0420")
    assert flow.parse_slacks(log) == (31.2468, -0.042)


@pytest.mark.parametrize("log", [
    "",
    "worst setup slack: 1.0\n",
    TIMING_LOG.replace("31.2468", "garbled"),
    TIMING_LOG.replace("0.1375", "1000000000000000019884624838656.0000"),
    TIMING_LOG + "worst hold slack: 0.5\n",
])
def test_slacks_missing_or_garbled(log):
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(log)


def test_route_report_counts_markers():
    assert flow.parse_route_report(ROUTE_REPORT) == 3
    assert flow.parse_route_report("") == 0


def test_route_report_garbled():
    with pytest.raises(flow.FlowError):
        flow.parse_route_report(ROUTE_REPORT + "Segmentation fault\n")


def test_route_log_takes_the_last_iteration():
    assert flow.parse_route_log(ROUTE_LOG) == 3
    rising = ROUTE_LOG.replace("= 465.", "= 2.").replace("= 3.", "= 7.")
    assert flow.parse_route_log(rising) == 7


def test_route_log_unfinished():
    with pytest.raises(flow.FlowError):
        flow.parse_route_log(ROUTE_LOG.replace("Took 565 seconds", "Killed after 565 seconds"))
    with pytest.raises(flow.FlowError):
        flow.parse_route_log("")


def test_drc_database_counts_items(tmp_path):
    path = tmp_path / "tuner.lyrdb"
    path.write_text(DRC_DATABASE)
    assert flow.parse_drc_database(path) == 3


def test_drc_database_clean(tmp_path):
    path = tmp_path / "tuner.lyrdb"
    start, end = DRC_DATABASE.index("<items>"), DRC_DATABASE.index("</items>") + len("</items>")
    path.write_text(DRC_DATABASE[:start] + "<items/>" + DRC_DATABASE[end:])
    assert flow.parse_drc_database(path) == 0


@pytest.mark.parametrize("text", [None, "", DRC_DATABASE[:200], DRC_DATABASE.replace("report-database", "report")])
def test_drc_database_missing_or_garbled(tmp_path, text):
    path = tmp_path / "tuner.lyrdb"
    if text is not None:
        path.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.parse_drc_database(path)


def test_metrics_known_answer():
    assert flow.parse_metrics(json.dumps(METRICS)) == (1692, 23075.5, 74234.5)


@pytest.mark.parametrize("change", [
    {"finish__design__instance__count__stdcell": None},
    {"finish__design__instance__area__stdcell": "N/A"},
    {"finish__design__die__area": 1000.0},
])
def test_metrics_missing_or_garbled(change):
    metrics = dict(METRICS, **change)
    metrics = {key: value for key, value in metrics.items() if value is not None}
    with pytest.raises(flow.FlowError):
        flow.parse_metrics(json.dumps(metrics))
    with pytest.raises(flow.FlowError):
        flow.parse_metrics("{garbled")
