import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import plot_vfall  # noqa: E402


def test_parse_reads_each_corner_and_temperature():
    text = (
        "div_dc tt temp=0.0: falling_v=1.0019, rising_v=1.0334, hysteresis_mv=31.447\n"
        "div_dc ff_hot temp=70.0: falling_v=1.0206..1.0206, rising_v=1.0582, hysteresis_mv=37.652\n"
        "Not a sign-off.\n"
    )
    results = plot_vfall.parse(text)
    assert results[("tt", 0.0)]["falling_v"] == pytest.approx(1.0019)
    assert results[("ff_hot", 70.0)]["rising_v"] == pytest.approx(1.0582)
    assert results[("ff_hot", 70.0)]["falling_v"] == pytest.approx(1.0206)
    assert len(results) == 2


def test_parse_refuses_a_garbled_figure():
    with pytest.raises(ValueError):
        plot_vfall.parse("div_dc tt temp=27.0: falling_v=abc, rising_v=1.03\n")


def test_parse_finds_nothing_in_an_error_line():
    assert plot_vfall.parse("div_dc tt temp=27.0 ngspice: Error: no such vector\n") == {}
