"""Tests of the trim-code sweep's reading of its runs (tools/code_sweep.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import code_sweep  # noqa: E402


def test_supply_current_from_the_log():
    log = "vout_pp_mv = 884.19\nivdd_ma = 10.917\nNote: done\n"
    assert code_sweep.supply_current(log) == pytest.approx(10.917)


@pytest.mark.parametrize("log", ["vout_pp_mv = 884.19\n", "ivdd_ma = 10.9\nivdd_ma = 11.0\n",
                                 "ivdd_ma = ten\n"])
def test_missing_or_garbled_current_fails(log):
    with pytest.raises(code_sweep.SweepError):
        code_sweep.supply_current(log)


def rows(code, passing, failing):
    return [{"code": code, "fin_ghz": fin, "divides": 1} for fin in passing] + \
        [{"code": code, "fin_ghz": fin, "divides": 0} for fin in failing]


def test_band_of_each_code_in_either_order():
    table = rows(0, [5.0, 4.4, 4.7], [6.2]) + rows(3, [4.1, 5.9], [4.4])
    assert code_sweep.band(table, 0) == (4.4, 5.0)
    assert code_sweep.band(list(reversed(table)), 0) == (4.4, 5.0)
    assert code_sweep.band(table, 3) == (4.1, 5.9)


def test_code_that_never_divides_has_no_band():
    assert code_sweep.band(rows(2, [], [4.4, 5.0]), 2) is None
