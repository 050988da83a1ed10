import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import wiring  # noqa: E402
from wiring import WiringError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "kit_values.itf"


def ladder_drop(sheet, width, low, high, feed, steps=2000):
    """Worst drop along a strip cut into equal pieces, each drawing its share of a unit current
    at its middle, walked out from the feed towards each end."""
    pitch = (high - low) / steps
    middles = [low + pitch * (index + 0.5) for index in range(steps)]
    worst = 0.0
    for end in (low, high):
        side = sorted((middle for middle in middles if (middle - feed) * (end - feed) > 0), key=lambda middle: abs(middle - feed))
        drop, position, carried = 0.0, feed, len(side) / steps
        for middle in side:
            drop += sheet * abs(middle - position) / width * carried
            position, carried = middle, carried - 1 / steps
        worst = max(worst, drop)
    return worst


# kit values

def test_values_read_from_an_itf_file():
    values = wiring.kit_values(CASE, ["Metal1", "Metal2", "TopMetal1"], ["Via1", "TopVia1"])
    assert values == {"Metal1": 0.125, "Metal2": 0.1, "TopMetal1": 0.02, "Via1": 8.0, "TopVia1": 2.5}


def test_a_name_missing_from_the_file_fails():
    with pytest.raises(WiringError, match="TopMetal2"):
        wiring.kit_values(CASE, ["TopMetal2"], [])
    with pytest.raises(WiringError, match="Via2"):
        wiring.kit_values(CASE, [], ["Via2"])


def test_a_garbled_or_zero_value_fails(tmp_path):
    text = CASE.read_text()
    garbled = tmp_path / "garbled.itf"
    garbled.write_text(text.replace("RPSQ=0.125", "RPSQ=x.125"))
    with pytest.raises(WiringError):
        wiring.kit_values(garbled, ["Metal1"], [])
    garbled.write_text(text.replace("RPV=8", "RPV=0"))
    with pytest.raises(WiringError):
        wiring.kit_values(garbled, [], ["Via1"])


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(WiringError):
        wiring.kit_values(tmp_path / "none.itf", ["Metal1"], [])


# strips and cuts

def test_strip_of_known_squares():
    # 10 um by 0.5 um is 20 squares
    assert wiring.strip(0.1, 10000, 500) == pytest.approx(2.0, rel=1e-12)
    assert wiring.strip(0.02, 3000, 6000) == pytest.approx(0.01, rel=1e-12)


def test_via_array_of_known_cuts():
    # 12 columns by 8 rows of 8 ohm cuts
    assert wiring.parallel(8.0, 12 * 8) == pytest.approx(1 / 12, rel=1e-12)


def test_no_cuts_and_a_strip_of_no_width_fail():
    with pytest.raises(WiringError):
        wiring.parallel(8.0, 0)
    with pytest.raises(WiringError):
        wiring.strip(0.1, 1000, 0)


# strips that give off their current along their length

def test_strip_fed_at_one_end_drops_half_its_resistance():
    # 10 squares of 0.1 ohm: R = 1 ohm, worst point 0.5 ohm
    assert wiring.spread(0.1, 2000, 0, 20000, 0) == pytest.approx(0.5, rel=1e-12)
    assert wiring.spread(0.1, 2000, 0, 20000, 0) == pytest.approx(ladder_drop(0.1, 2000, 0, 20000, 0), rel=1e-3)


def test_strip_fed_in_the_middle_drops_an_eighth():
    assert wiring.spread(0.1, 2000, 0, 20000, 10000) == pytest.approx(0.125, rel=1e-12)
    assert wiring.spread(0.1, 2000, 0, 20000, 10000) == pytest.approx(ladder_drop(0.1, 2000, 0, 20000, 10000), rel=1e-3)


def test_the_far_end_is_taken_from_either_side():
    # fed 4 um from one end of 20 um: the far end is 16 um away, 0.1 * 16^2 / (2 * 20 * 2) = 0.32
    assert wiring.spread(0.1, 2000, 0, 20000, 4000) == pytest.approx(0.32, rel=1e-12)
    assert wiring.spread(0.1, 2000, 0, 20000, 16000) == pytest.approx(0.32, rel=1e-12)
    assert wiring.spread(0.1, 2000, 0, 20000, 4000) == pytest.approx(ladder_drop(0.1, 2000, 0, 20000, 4000), rel=1e-3)


def test_a_feed_outside_the_strip_adds_the_gap_at_full_current():
    # 5 um gap at 0.05 ohm/um, then half of the 1 ohm strip
    assert wiring.spread(0.1, 2000, 0, 20000, -5000) == pytest.approx(0.75, rel=1e-12)
    assert wiring.spread(0.1, 2000, 0, 20000, 25000) == pytest.approx(0.75, rel=1e-12)


# a whole path

def test_path_of_a_via_stack_and_a_strap():
    # two levels of 96 cuts at 8 ohm, 24 cuts at 2.5 ohm, and a strap fed in its middle
    terms = [("via1", wiring.parallel(8.0, 96)), ("via2", wiring.parallel(8.0, 96)), ("topvia1", wiring.parallel(2.5, 24)),
             ("strap", wiring.spread(0.02, 4000, 0, 40000, 20000))]
    assert wiring.total(terms) == pytest.approx(1 / 12 + 1 / 12 + 2.5 / 24 + 0.02 * 10 / 8, rel=1e-12)


def test_a_term_that_could_not_be_computed_fails():
    with pytest.raises(WiringError):
        wiring.total([("via1", 0.01), ("strap", None)])
    with pytest.raises(WiringError):
        wiring.total([("via1", math.nan)])
    with pytest.raises(WiringError):
        wiring.total([])
