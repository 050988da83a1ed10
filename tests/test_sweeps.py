import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import sweeps  # noqa: E402
from sweeps import SweepError  # noqa: E402


def skew_table(nulls):
    return [{"skew_ps": skew, "null_db": null} for skew, null in nulls]


def test_null_window_stops_at_the_first_shallow_null_each_side():
    table = skew_table([(-3, 20), (-2, 31), (-1, 35), (0, 40), (1, 33), (2, 29), (3, 45)])
    assert sweeps.null_window(table) == (-2, 1)
    assert sweeps.null_window(list(reversed(table))) == (-2, 1)


def test_null_window_is_none_when_the_centre_misses():
    assert sweeps.null_window(skew_table([(-1, 35), (0, 25), (1, 35)])) is None


def test_search_misses_count_shallow_nulls():
    table = [{"null_db": 29.9}, {"null_db": 30.0}, {"null_db": 12.0}]
    assert len(sweeps.search_misses(table)) == 2


def test_read_sweep_checks_header_and_rows(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text("skew_ps,search_code,balance_code,null_code,null_db\n-1.0,17,17.5,17.2,38.1\n")
    assert sweeps.read_sweep(good, "skew")[0]["balance_code"] == 17.5
    bad_header = tmp_path / "header.csv"
    bad_header.write_text("skew,code\n1,2\n")
    with pytest.raises(SweepError):
        sweeps.read_sweep(bad_header, "skew")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("skew_ps,search_code,balance_code,null_code,null_db\n-1.0,17,x,17.2,38.1\n")
    with pytest.raises(SweepError):
        sweeps.read_sweep(garbled, "skew")
    short = tmp_path / "short.csv"
    short.write_text("skew_ps,search_code,balance_code,null_code,null_db\n-1.0,17\n")
    with pytest.raises(SweepError):
        sweeps.read_sweep(short, "skew")
    with pytest.raises(SweepError):
        sweeps.read_sweep(tmp_path / "absent.csv", "skew")
