"""Tests of the trim and sensitivity searches with a stand-in for the simulator."""

import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

import sensitivity  # noqa: E402
import trim  # noqa: E402


def edge_divider(low_edge, high_edge):
    """A divider that works from its code's lower to upper band edge."""
    def decide(code, fin):
        return fin >= low_edge[code] and fin <= high_edge[code]
    return decide


def test_lowest_code_needs_both_edges():
    # code 2 reaches 4.70 GHz, code 4 reaches 5.06 GHz, so 4 is the answer
    low = [4.9e9, 4.8e9, 4.6e9, 4.6e9, 4.5e9, 4.5e9, 4.4e9, 4.4e9]
    high = [4.9e9, 5.0e9, 5.0e9, 5.0e9, 5.1e9, 5.2e9, 5.2e9, 5.3e9]
    assert trim.lowest_code(edge_divider(low, high)) == 4


def test_lowest_code_with_edges_in_the_other_order():
    # here the upper edge comes first and the lower edge binds
    low = [4.9e9, 4.8e9, 4.8e9, 4.8e9, 4.8e9, 4.6e9, 4.5e9, 4.5e9]
    high = [5.1e9, 5.1e9, 5.1e9, 5.2e9, 5.2e9, 5.2e9, 5.3e9, 5.3e9]
    decide = edge_divider(low, high)
    assert trim.lowest_code(decide) == 5
    assert trim.lowest_code(decide, edges=list(reversed(trim.EDGES))) == 5


def test_lowest_code_keeps_the_lowest():
    assert trim.lowest_code(lambda code, fin: True) == 0


def test_no_code_gives_none():
    assert trim.lowest_code(lambda code, fin: code > 7) is None


def test_lowest_code_stops_at_first_pass():
    tried = []

    def decide(code, fin):
        tried.append(code)
        return code >= 3
    assert trim.lowest_code(decide) == 3
    assert max(tried) == 3


@pytest.mark.parametrize("edge", [12.0, 57.3, 101.0, 199.0])
def test_bisection_finds_the_edge(edge):
    found = sensitivity.bisect(lambda vin: vin >= edge, 10.0, 200.0, 7)
    assert edge <= found <= edge + 190.0 / 2**7


def test_bisection_reports_a_passing_value():
    seen = []

    def decide(vin):
        seen.append(vin)
        return vin >= 80.0
    found = sensitivity.bisect(decide, 10.0, 200.0, 7)
    assert found in seen + [200.0]
    assert found >= 80.0


def test_bisection_of_an_inverted_decision_is_far_off():
    # a swapped sense, passing below the edge, ends at the top of the range
    found = sensitivity.bisect(lambda vin: vin < 80.0, 10.0, 200.0, 7)
    assert found > 190.0


@pytest.mark.parametrize("script", ["sensitivity.py", "trim.py"])
def test_searches_fail_outside_signoff(script, tmp_path):
    done = subprocess.run([sys.executable, str(TOOLS / script)], capture_output=True,
                          text=True, cwd=tmp_path, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "is not set" in done.stderr
    assert "=" not in done.stdout


# steps of make trim

STEPS = """trim: code 0 at 4.70 GHz divides 1 swing 1271 mV
trim: code 0 at 5.06 GHz divides 0 swing 3 mV
trim: code 1 at 4.70 GHz divides 1 swing 1290 mV
trim: code 1 at 5.06 GHz divides 1 swing 1302 mV
trim_code = 1
"""


def test_search_steps_reads_each_step():
    steps, code = trim.search_steps(STEPS)
    assert code == 1
    assert steps[1] == (0, 5.06e9, 0, 3.0)
    assert [step[0] for step in steps] == [0, 0, 1, 1]


def test_search_without_a_code_gives_none():
    steps, code = trim.search_steps(STEPS.replace("trim_code = 1\n", ""))
    assert code is None
    assert len(steps) == 4


def test_garbled_step_fails():
    with pytest.raises(ValueError):
        trim.search_steps("trim: code 2 at 4.70 GHz divides yes swing 12 mV\n")


def test_two_codes_fail():
    with pytest.raises(ValueError):
        trim.search_steps(STEPS + "trim_code = 3\n")


# recorded codes and the trim bench's figures

def test_recorded_codes_are_read():
    assert set(trim.CORNERS) <= set(trim.recorded_codes())


def test_missing_recorded_code_fails(tmp_path):
    path = tmp_path / "trim_codes.spice"
    path.write_text(".param trim_code_tt=0 trim_code_ss_cold=1 trim_code_ss_hot=2\n")
    with pytest.raises(trim.divider_runs.RunError, match="ff_cold"):
        trim.recorded_codes(path)


def bench_figures(monkeypatch, capsys, found, recorded, index=2):
    codes = {"tt": 1, "ss_cold": 0, "ss_hot": 6, "ff_cold": 3}
    codes[trim.CORNERS[index]] = recorded
    monkeypatch.setenv("SIGNOFF_CORNER_INDEX", str(index))
    monkeypatch.setattr(trim, "recorded_codes", lambda: codes)
    monkeypatch.setattr(trim.divider_runs, "environment", lambda: (None, None, None))
    monkeypatch.setattr(trim, "search", lambda folder, header, netlist: found)
    status = trim.main([])
    lines = capsys.readouterr().out.splitlines()
    return status, dict(line.split(" = ") for line in lines)


def test_bench_reports_the_recorded_code(monkeypatch, capsys):
    status, figures = bench_figures(monkeypatch, capsys, found=5, recorded=5)
    assert status == 0
    assert figures == {"trim_code": "5", "trim_found": "1", "trim_recorded": "1"}


def test_bench_reports_a_stale_record(monkeypatch, capsys):
    # the other corners' codes must not be taken for this one's
    status, figures = bench_figures(monkeypatch, capsys, found=6, recorded=5, index=3)
    assert status == 0
    assert figures["trim_recorded"] == "0"
    status, figures = bench_figures(monkeypatch, capsys, found=4, recorded=5)
    assert figures["trim_recorded"] == "0"


def test_bench_reports_no_code(monkeypatch, capsys):
    status, figures = bench_figures(monkeypatch, capsys, found=None, recorded=5)
    assert status == 0
    assert figures == {"trim_found": "0", "trim_recorded": "0"}
