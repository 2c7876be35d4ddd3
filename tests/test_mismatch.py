import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.mismatch import parse_figures, statistics


def test_parse_figures():
    text = "step 1: code 32, LATCH at 4.7550 us\nerror_before_trim_mv = 1.5362\nfinal_code = 30\n"
    assert parse_figures(text) == {"error_before_trim_mv": 1.5362, "final_code": 30.0}
    assert parse_figures("no figures\n") == {}


@pytest.mark.parametrize("text", ["dc_error_mv = 0.1x\n", "dc_error_mv = nan\n", "dc_error_mv = inf\n"])
def test_parse_figures_garbled(text):
    with pytest.raises(ValueError):
        parse_figures(text)


def test_statistics_known_values():
    result = statistics({1: 1.0, 2: -1.0, 3: 2.0, 4: 2.0}, -1.5, 1.5)
    assert result["mean"] == pytest.approx(1.0)
    assert result["sigma"] == pytest.approx((6 / 3) ** 0.5)
    assert result["yield"] == pytest.approx(0.5)
    assert result["worst"] == 2.0 and result["worst_seed"] == 3


def test_statistics_worst_either_sign():
    assert statistics({1: 0.5, 2: -0.7}, -1.5, 1.5)["worst_seed"] == 2
    assert statistics({1: -0.5, 2: 0.7}, -1.5, 1.5)["worst_seed"] == 2
    assert statistics({1: -0.5, 2: 0.7})["worst"] == 0.7
    assert "yield" not in statistics({1: -0.5, 2: 0.7})


def test_statistics_missing_seed_counts_against_yield():
    result = statistics({1: 0.1, 2: None, 3: 0.2, 4: 0.3}, -1.5, 1.5)
    assert result["values"] == 3 and result["seeds"] == 4
    assert result["yield"] == pytest.approx(0.75)
    assert result["mean"] == pytest.approx(0.2)


def test_statistics_nothing():
    with pytest.raises(ValueError):
        statistics({})
    with pytest.raises(ValueError):
        statistics({1: None, 2: None})
