import cmath
import importlib.util
import math
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("stab", Path(__file__).parent.parent / "benches" / "stab.py")
stab = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stab)


def two_pole(gain, first, second):
    frequency = [10 ** (k / 50) for k in range(0, 50 * 10)]
    ratio = [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequency]
    return frequency, ratio


def exact(gain, first, second):
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain / ((1 + 1j * middle / first) * (1 + 1j * middle / second))) > 1:
            low = middle
        else:
            high = middle
    phase = -math.degrees(math.atan(low / first)) - math.degrees(math.atan(low / second))
    return low, 180 + phase


@pytest.mark.parametrize("second", [3e6, 30e6])
def test_margin_of_two_pole_loop(second):
    frequency, ratio = two_pole(1000, 1e3, second)
    cross, pm = stab.margin(frequency, ratio)
    want_cross, want_pm = exact(1000, 1e3, second)
    assert cross == pytest.approx(want_cross, rel=0.01)
    assert pm == pytest.approx(want_pm, abs=0.5)


def test_margin_without_crossing_fails():
    frequency, ratio = two_pole(0.1, 1e3, 1e6)
    with pytest.raises(stab.BenchError):
        stab.margin(frequency, ratio)


def test_unstable_loop_reads_negative():
    frequency = [10 ** (k / 50) for k in range(0, 50 * 10)]
    ratio = [1e4 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e5) * (1 + 1j * f / 2e5)) for f in frequency]
    _, pm = stab.margin(frequency, ratio)
    assert pm < 0
