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


# extracted check of make trim

LINES = """divide ss_hot fin=4700000000.0 trim_code=1.0 vin=0.09: vout_pp=0.41, divides=1, swing_mv=412.5
divide ss_hot fin=5060000000.0 trim_code=1.0 vin=0.09: vout_pp=0.0002, divides=0, swing_mv=0.2
row divides, met on the extracted layout: 1 (at least 1) at ss_hot fin=4700000000.0
"""


def test_divide_lines_reads_each_edge():
    found = trim.divide_lines(LINES, "ss_hot")
    assert found == {4.70e9: (1, 412.5), 5.06e9: (0, 0.2)}


def test_divide_lines_ignores_other_corners():
    assert trim.divide_lines(LINES, "ss_cold") == {}


def test_divide_lines_repeated_edge_fails():
    with pytest.raises(ValueError):
        trim.divide_lines(LINES + LINES.splitlines()[0] + "\n", "ss_hot")


def test_divide_lines_without_divides_fails():
    with pytest.raises(KeyError):
        trim.divide_lines("divide tt fin=4700000000.0 vin=0.09: vout_pp=0.4, swing_mv=400\n", "tt")
