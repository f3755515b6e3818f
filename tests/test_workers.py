"""Tests of the bench worker count."""

import pytest

from girdclk.spice import SimulationError, workers


def test_one_worker_by_default(monkeypatch):
    monkeypatch.delenv("GIRDCLK_WORKERS", raising=False)
    assert workers() == 1


def test_count_from_the_environment(monkeypatch):
    monkeypatch.setenv("GIRDCLK_WORKERS", "3")
    assert workers() == 3


@pytest.mark.parametrize("text", ["0", "-2", "two", "", "1.5"])
def test_garbled_count_fails(monkeypatch, text):
    print(f"GIRDCLK_WORKERS={text!r} must fail")
    monkeypatch.setenv("GIRDCLK_WORKERS", text)
    with pytest.raises(SimulationError):
        workers()
