"""Tests of the routed test logic's figures, with a stand-in for OpenSTA."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

import flow_figures  # noqa: E402

DRC_REPORT = """violation type: Metal Spacing
\tsrcs: net:done net:VDD
\tbbox = (56.2800, 130.7450) - (56.4200, 130.8300) on Layer met2
violation type: Short
\tsrcs: net:_0412_ net:count[3]
\tbbox = (20.1000, 14.0000) - (20.2400, 14.1400) on Layer met1
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""

ROUTE_METRICS = {
    "detailedroute__route__drc_errors": 2,
    "detailedroute__antenna__violating__nets": 1,
    "detailedroute__antenna__violating__pins": 2,
}

DRC_DATABASE = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>rivdiv_test</top-cell>
 <categories>
  <category>
   <name>m1.2</name>
   <description>m1.2 : min. m1 spacing : 0.14um</description>
  </category>
 </categories>
 <items>
{items} </items>
</report-database>
"""

DRC_ITEM = """  <item>
   <category>'m1.2'</category>
   <cell>rivdiv_test</cell>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (10.2,4.5;10.4,4.5)|(10.4,4.6;10.2,4.6)</value>
   </values>
  </item>
"""

STA_LOG = """Startpoint: edges[1]$_DFFE_PN0P_
                           0.42   slack (MET)

worst slack max {setup}
worst slack min {hold}
"""

FINAL_METRICS = {
    "finish__timing__drv__max_slew": 0,
    "finish__timing__drv__max_cap": 1,
    "finish__timing__drv__max_fanout": 0,
    "finish__timing__setup__ws": 0.5,
}

STAND_IN = """import os, sys
from pathlib import Path
corner = Path(os.environ["FLOW_STA_LIBERTY"]).stem
log = Path(os.environ["STAND_IN_LOGS"]) / (corner + ".log")
sys.stdout.write(log.read_text())
"""


def flow_folder(tmp_path, drc=DRC_REPORT, route_log=ROUTE_LOG, route=ROUTE_METRICS,
                antennas="", klayout=DRC_DATABASE.format(items=DRC_ITEM * 3),
                final=FINAL_METRICS, slow=(0.25, 0.31), fast=(3.5, 0.12)):
    """A flow's WORK_HOME with its reports, and a stand-in OpenSTA that prints each corner's log."""
    work = tmp_path / "flow"
    parts = {}
    for part in ("results", "reports", "logs"):
        parts[part] = work / part / "sky130hd" / "rivdiv_test" / "base"
        parts[part].mkdir(parents=True)
    (parts["results"] / "6_final.v").write_text("module rivdiv_test; endmodule\n")
    (parts["results"] / "6_final.spef").write_text("*SPEF\n")
    if drc is not None:
        (parts["reports"] / "5_route_drc.rpt").write_text(drc)
    if route is not None:
        (parts["logs"] / "5_2_route.json").write_text(json.dumps(route))
    if route_log is not None:
        (parts["logs"] / "5_2_route.log").write_text(route_log)
    if antennas is not None:
        (parts["reports"] / "drt_antennas.log").write_text(antennas)
    if klayout is not None:
        (parts["reports"] / "6_drc.lyrdb").write_text(klayout)
    if final is not None:
        (parts["logs"] / "6_report.json").write_text(json.dumps(final))

    stand_in_logs = tmp_path / "sta_logs"
    stand_in_logs.mkdir()
    corners = []
    for corner, figures in (("slow", slow), ("fast", fast)):
        liberty = tmp_path / f"{corner}.lib"
        liberty.write_text("library () {}\n")
        corners += ["--corner", f"{corner}={liberty}"]
        text = figures if isinstance(figures, str) else STA_LOG.format(setup=figures[0],
                                                                       hold=figures[1])
        (stand_in_logs / f"{corner}.log").write_text(text)
    sta = tmp_path / "sta"
    sta.write_text(f"#!{sys.executable}\n{STAND_IN}")
    sta.chmod(0o755)
    return ["--work", str(work), "--sta", str(sta)] + corners, stand_in_logs


def run(tmp_path, monkeypatch, **parts):
    args, logs = flow_folder(tmp_path, **parts)
    monkeypatch.setenv("STAND_IN_LOGS", str(logs))
    return args


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines)


def test_known_reports_give_known_figures(tmp_path, monkeypatch, capsys):
    args = run(tmp_path, monkeypatch)
    assert flow_figures.main(args) == 0
    found = printed(capsys)
    assert found["drc_violations"] == "2"
    assert found["antenna_violations"] == "1"
    assert found["klayout_drc_violations"] == "3"
    assert found["max_cap_violations"] == "1"
    assert found["violations"] == "7"
    assert float(found["setup_slack_slow_ns"]) == 0.25
    assert float(found["hold_slack_fast_ns"]) == 0.12
    assert float(found["setup_slack_ns"]) == 0.25
    assert float(found["hold_slack_ns"]) == 0.12


def test_clean_route_counts_nothing(tmp_path, monkeypatch, capsys):
    final = dict(FINAL_METRICS, finish__timing__drv__max_cap=0)
    route = dict.fromkeys(ROUTE_METRICS, 0)
    route_log = ROUTE_LOG.replace("Found 1 net", "Found 0 net").replace("Found 2 pin", "Found 0 pin")
    args = run(tmp_path, monkeypatch, drc="", route=route, route_log=route_log,
               klayout=DRC_DATABASE.format(items=""), final=final)
    assert flow_figures.main(args) == 0
    assert printed(capsys)["violations"] == "0"


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((-0.2, 0.3), (1.5, 0.1), -0.2, 0.1),
    ((1.5, 0.1), (-0.2, 0.3), -0.2, 0.1),
])
def test_worst_corner_in_both_orders(tmp_path, monkeypatch, capsys, slow, fast, setup, hold):
    args = run(tmp_path, monkeypatch, slow=slow, fast=fast)
    assert flow_figures.main(args) == 0
    found = printed(capsys)
    assert float(found["setup_slack_ns"]) == setup
    assert float(found["hold_slack_ns"]) == hold


def test_worst_of_unequal_slacks():
    assert flow_figures.worst({"slow": -0.3, "fast": 0.2}) == -0.3
    assert flow_figures.worst({"slow": 0.2, "fast": -0.3}) == -0.3


@pytest.mark.parametrize("part", ["drc", "route", "route_log", "antennas", "klayout", "final"])
def test_missing_report_fails(tmp_path, monkeypatch, capsys, part):
    args = run(tmp_path, monkeypatch, **{part: None})
    assert flow_figures.main(args) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("parts", [
    {"route_log": "[INFO ANT-0002] Found 0 net violations.\n"},
    {"klayout": DRC_DATABASE.replace(" <items>\n{items} </items>\n", "")},
    {"route": {"detailedroute__route__drc_errors": 2}},
    {"final": {"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0}},
    {"slow": "worst slack max 0.25\n"},
    {"fast": "worst slack min 0.12\n"},
    {"route": dict(ROUTE_METRICS, detailedroute__route__drc_errors=0)},
    {"route": dict(ROUTE_METRICS, detailedroute__antenna__violating__nets=0)},
    {"drc": DRC_REPORT.replace("\tsrcs: net:_0412_ net:count[3]\n", "")},
], ids=["antenna pins", "KLayout items", "antenna metrics", "fanout", "hold", "setup", "DRC against metric",
        "antenna against metric", "DRC entry"])
def test_missing_line_fails(tmp_path, monkeypatch, capsys, parts):
    args = run(tmp_path, monkeypatch, **parts)
    assert flow_figures.main(args) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("parts", [
    {"slow": STA_LOG.format(setup="0.2x5", hold=0.31)},
    {"fast": STA_LOG.format(setup=3.5, hold="INF")},
    {"slow": "Warning: There is 1 unconstrained endpoint.\n" + STA_LOG.format(setup=1, hold=1)},
    {"route_log": ROUTE_LOG.replace("Found 1 net", "Found l net")},
    {"final": dict(FINAL_METRICS, finish__timing__drv__max_slew=-1)},
    {"final": dict(FINAL_METRICS, finish__timing__drv__max_slew="N/A")},
    {"drc": DRC_REPORT.replace("violation type: Short", "violation Short")},
    {"klayout": DRC_DATABASE.format(items=DRC_ITEM)[:-40]},
    {"klayout": DRC_DATABASE.format(items="").replace("rivdiv_test", "core")},
], ids=["setup", "hold with no path", "constraint warning", "antenna", "negative count",
        "count as text", "DRC entry", "KLayout truncated", "KLayout of another cell"])
def test_garbled_number_fails(tmp_path, monkeypatch, capsys, parts):
    args = run(tmp_path, monkeypatch, **parts)
    assert flow_figures.main(args) == 1
    assert capsys.readouterr().out == ""


def test_failing_sta_fails(tmp_path, monkeypatch, capsys):
    args = run(tmp_path, monkeypatch)
    sta = Path(args[args.index("--sta") + 1])
    sta.write_text(f"#!{sys.executable}\nimport sys\nsys.exit(3)\n")
    assert flow_figures.main(args) == 1


def test_missing_sta_fails(tmp_path, monkeypatch):
    args = run(tmp_path, monkeypatch)
    args[args.index("--sta") + 1] = str(tmp_path / "no_sta")
    assert flow_figures.main(args) == 1


def test_missing_netlist_fails(tmp_path, monkeypatch):
    args = run(tmp_path, monkeypatch)
    work = Path(args[args.index("--work") + 1])
    (work / "results" / "sky130hd" / "rivdiv_test" / "base" / "6_final.spef").unlink()
    assert flow_figures.main(args) == 1


def test_script_exits_non_zero_on_a_missing_flow(tmp_path):
    liberty = tmp_path / "slow.lib"
    liberty.write_text("library () {}\n")
    result = subprocess.run([sys.executable, str(TOOLS / "flow_figures.py"),
                             "--work", str(tmp_path / "none"), "--corner", f"slow={liberty}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
