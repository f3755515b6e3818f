"""Band overlap and Kvco arithmetic of the oscillator bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import dco  # noqa: E402
from girdclk.measure import MeasureError  # noqa: E402


def test_overlaps_of_known_bands():
    print("three bands with overlaps of 30 and 10 MHz")
    low = [9000.0, 9050.0, 9120.0]
    high = [9080.0, 9130.0, 9200.0]
    assert np.allclose(dco.band_overlaps(low, high), [30.0, 10.0])


def test_overlap_picks_the_gap_in_either_order():
    print("a gap between bands gives a negative overlap wherever it sits")
    first = dco.band_overlaps([9000.0, 9100.0, 9150.0], [9080.0, 9200.0, 9250.0])
    second = dco.band_overlaps([9000.0, 9050.0, 9150.0], [9080.0, 9130.0, 9250.0])
    assert np.min(first) == pytest.approx(-20.0)
    assert np.min(second) == pytest.approx(-20.0)
    assert np.argmin(first) == 0 and np.argmin(second) == 1


def test_overlap_refuses_a_falling_band_code():
    print("frequency falling with the band code must fail")
    with pytest.raises(MeasureError):
        dco.band_overlaps([9100.0, 9000.0], [9200.0, 9100.0])


def test_overlap_refuses_swapped_ends():
    print("a band whose top sits below its bottom must fail")
    with pytest.raises(MeasureError):
        dco.band_overlaps([9080.0, 9130.0], [9000.0, 9050.0])


def test_overlap_refuses_missing_or_garbled_input():
    print("empty, unequal or non-finite band lists must fail")
    with pytest.raises(MeasureError):
        dco.band_overlaps([], [])
    with pytest.raises(MeasureError):
        dco.band_overlaps([9000.0, 9050.0], [9080.0])
    with pytest.raises(MeasureError):
        dco.band_overlaps([9000.0, float("nan")], [9080.0, 9130.0])


def test_kvco_of_a_straight_line():
    print("a straight line of 145 MHz/V has no spread")
    vctrl = np.array(dco.KVCO_VCTRL)
    mean, spread = dco.kvco_profile(vctrl, 9900.0 + 145.0 * (vctrl - 0.3))
    assert mean == pytest.approx(145.0)
    assert spread == pytest.approx(0.0, abs=1e-9)


def test_kvco_spread_of_a_bent_line():
    print("segments of 100 and 200 MHz/V give 150 MHz/V and 33 percent")
    mean, spread = dco.kvco_profile([0.3, 0.6, 0.9], [9000.0, 9030.0, 9090.0])
    assert mean == pytest.approx(150.0)
    assert spread == pytest.approx(100.0 / 3.0)


def test_kvco_refuses_a_falling_frequency():
    print("frequency falling with vctrl must fail")
    with pytest.raises(MeasureError):
        dco.kvco_profile([0.3, 0.6, 0.9], [9090.0, 9030.0, 9000.0])


def test_kvco_refuses_missing_or_garbled_input():
    print("too few, unsorted or unequal points must fail")
    with pytest.raises(MeasureError):
        dco.kvco_profile([0.3, 0.9], [9000.0, 9090.0])
    with pytest.raises(MeasureError):
        dco.kvco_profile([0.9, 0.6, 0.3], [9000.0, 9030.0, 9090.0])
    with pytest.raises(MeasureError):
        dco.kvco_profile([0.3, 0.6, 0.9], [9000.0, 9030.0])
