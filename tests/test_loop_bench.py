"""Tests of the loop bench's band pick and preset."""

import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "loop.py"
SPEC = importlib.util.spec_from_file_location("loop_bench", BENCH)
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)


def tank(start_ghz, step_mhz, kvco_mhz):
    """A made-up oscillator: linear in band code and vctrl."""
    def frequency_of(band, vctrl, swapped):
        return (start_ghz * 1e9 + band * step_mhz * 1e6 + kvco_mhz * 1e6 * (vctrl - 0.625))
    return frequency_of


@pytest.mark.parametrize("start_ghz, expected", [(9.2, 15), (9.19, 16), (9.215, 15)])
def test_band_nearest_mid_range(monkeypatch, start_ghz, expected):
    print(f"bands 52 MHz apart from {start_ghz} GHz")
    monkeypatch.setattr(loop, "frequency_of", tank(start_ghz, 52, 290))
    band, vctrl, kvco = loop.pick_band(())
    assert band == expected
    assert kvco == pytest.approx(290e6, rel=1e-9)
    # 10 GHz within half a band step of mid-range, on the right side
    f_mid = start_ghz * 1e9 + band * 52e6
    assert vctrl == pytest.approx(0.625 + (10e9 - f_mid) / 290e6, abs=1e-9)
    assert abs(vctrl - 0.625) <= 26e6 / 290e6 + 1e-9


def test_vctrl_clamped_to_its_range(monkeypatch):
    print("a tank whose top band still runs slow")
    monkeypatch.setattr(loop, "frequency_of", tank(8.0, 52, 290))
    band, vctrl, _ = loop.pick_band(())
    assert band == 31
    assert vctrl == loop.VCTRL_HIGH


def test_preset_moves_against_a_fast_deck(monkeypatch):
    print("the whole deck runs 12 MHz fast at 0.700 V")
    monkeypatch.setattr(loop, "deck_frequency", lambda *args: 10.012e9)
    vctrl = loop.preset_from_deck(None, None, 16, 0.700, 290e6, [])
    assert vctrl == pytest.approx(0.700 - 12e6 / 290e6, abs=1e-9)


def test_preset_moves_up_for_a_slow_deck(monkeypatch):
    monkeypatch.setattr(loop, "deck_frequency", lambda *args: 9.995e9)
    vctrl = loop.preset_from_deck(None, None, 16, 0.600, 145e6, [])
    assert vctrl == pytest.approx(0.600 + 5e6 / 145e6, abs=1e-9)
