import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from flow import COUNTS, timing_figures, worst_over

LOG = Path("timing_slow.log")

# the end of a timing log from flow/timing.tcl
TEXT = """\
            0.382   data required time
           -0.714   data arrival time
-----------------------------------------------------------
            0.331   slack (MET)

max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
_282_/C                                 1.00    1.12   -0.12 (VIOLATED)

setup_slack_ns = 79.2407
hold_slack_ns = 0.3313
max_slew_violations = 3
max_capacitance_violations = 0
max_fanout_violations = 12
"""


def figures(slew, capacitance, fanout, setup=79.0, hold=0.3):
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "max_slew_violations": slew,
        "max_capacitance_violations": capacitance,
        "max_fanout_violations": fanout,
    }


def test_counts_read_from_log():
    assert timing_figures(TEXT, "slow", LOG) == figures(3, 0, 12, setup=79.2407, hold=0.3313)
    assert all(type(timing_figures(TEXT, "slow", LOG)[name]) is int for name in COUNTS)


@pytest.mark.parametrize("name", COUNTS)
def test_missing_count_fails(name):
    text = "\n".join(line for line in TEXT.splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(SystemExit):
        timing_figures(text, "slow", LOG)


@pytest.mark.parametrize("name", COUNTS)
def test_count_printed_twice_fails(name):
    with pytest.raises(SystemExit):
        timing_figures(TEXT + f"{name} = 0\n", "slow", LOG)


@pytest.mark.parametrize("value", ["", "-1", "2.0", "nan", "1e3", "0x3", "three", "3 pins"])
def test_garbled_count_fails(value):
    text = TEXT.replace("max_capacitance_violations = 0", f"max_capacitance_violations = {value}")
    with pytest.raises(SystemExit):
        timing_figures(text, "slow", LOG)


def test_count_not_alone_on_its_line_fails():
    text = TEXT.replace("max_fanout_violations = 12", "note: max_fanout_violations = 12")
    with pytest.raises(SystemExit):
        timing_figures(text, "slow", LOG)


def test_worst_over_corners_either_order():
    slow = figures(4, 0, 1, setup=10.0, hold=0.5)
    fast = figures(1, 2, 0, setup=12.0, hold=0.1)
    expected = figures(4, 2, 1, setup=10.0, hold=0.1)
    assert worst_over({"slow": slow, "fast": fast}) == expected
    assert worst_over({"fast": fast, "slow": slow}) == expected


def test_worst_over_corners_all_clean():
    assert worst_over({"slow": figures(0, 0, 0), "fast": figures(0, 0, 0)}) == figures(0, 0, 0)
