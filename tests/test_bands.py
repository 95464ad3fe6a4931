import importlib.util
import math
import sys
from pathlib import Path

import numpy
import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE / "cases"))

import pairs  # noqa: E402

SPEC = importlib.util.spec_from_file_location("bands", HERE.parent / "benches" / "bands.py")
bands = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bands)

VDD = 1.8


class FakeIP:
    """Writes the records that an IP with the given frequency law (MHz against VTUNE) would give.

    broken lists the VTUNE values at which the search runs hold no regular oscillation, flat
    those at which they hold no signal at all, and squegging those at which the settled runs
    swing 20% in envelope.
    """

    def __init__(self, folder, frequency, broken=(), flat=(), squegging=()):
        self.folder = folder
        self.frequency = frequency
        self.broken = broken
        self.flat = flat
        self.squegging = squegging
        self.calls = []

    def __call__(self, label, vtunes, settled):
        self.calls.append((label, list(vtunes)))
        stop = bands.SETTLED_STOP if settled else bands.SEARCH_STOP
        records = []
        for index, vtune in enumerate(vtunes, 1):
            frequency = 1e6 * self.frequency(vtune)
            cycles = math.ceil(stop * frequency) + 1
            envelope = None
            if settled and any(math.isclose(vtune, value) for value in self.squegging):
                envelope = lambda time: 1 + 0.2 * numpy.sin(2 * math.pi * 1e5 * time)  # noqa: E731
            time, inphase, quadrature = pairs.pair(cycles=cycles, frequency=frequency, envelope=envelope)
            if any(math.isclose(vtune, value) for value in self.broken):
                wobble = 2 * math.pi * frequency * time + 0.4 * numpy.sin(2 * math.pi * 2.3e5 * time)
                inphase = 0.15 * numpy.cos(wobble)
            if any(math.isclose(vtune, value) for value in self.flat):
                inphase = numpy.full_like(time, 1e-6)
                quadrature = numpy.full_like(time, -1e-6)
            record = self.folder / f"{label}_{index}.txt"
            pairs.write(record, time, inphase, quadrature)
            records.append(str(record))
        return records


def figures(ends):
    lines = bands.report(ends)
    table = {}
    for line in lines:
        name, value = line.split(" = ")
        table.setdefault(name, []).append(float(value))
    return table


# TUNING LAW
@pytest.mark.parametrize("points", [[(0.6, 0.5), (1.4, 1.3)], [(1.4, 1.3), (0.6, 0.5)]])
def test_law_through_two_points(points):
    slope, offset = bands.law(points)
    assert slope == pytest.approx(1.0)
    assert offset == pytest.approx(0.1)
    assert bands.vtune_for(points, 0.8, VDD) == pytest.approx(0.9)
    assert bands.vtune_for(points, 1.25, VDD) == pytest.approx(1.35)


def test_law_extrapolates_below_the_search():
    # ff_cold-like: 0.8 MHz lies below 0.6 V
    points = [(0.6, 0.96), (1.4, 2.08)]
    assert bands.vtune_for(points, 0.8, VDD) == pytest.approx(0.6 - 0.16 / 1.4)


def test_falling_law_is_missed():
    with pytest.raises(bands.Missed):
        bands.law([(0.6, 0.9), (1.4, 0.7)])


def test_law_outside_the_supply_is_missed():
    with pytest.raises(bands.Missed):
        bands.vtune_for([(0.6, 0.05), (1.4, 0.1)], 1.25, VDD)


# CORRECTION
def test_correction_step():
    assert bands.corrected(0.9, 0.76, 0.8, 1.0) == pytest.approx(0.94)
    assert bands.corrected(1.35, 1.30, 1.25, 0.5) == pytest.approx(1.25)


@pytest.mark.parametrize("frequency", [0.8, 0.785, 0.815])
def test_no_correction_within_two_percent(frequency):
    assert bands.corrected(0.9, frequency, 0.8, 1.0) is None


# WHOLE SEARCH ON A KNOWN LAW
def test_straight_law(tmp_path):
    ip = FakeIP(tmp_path, lambda vtune: 0.9 * (vtune + 0.1))
    ends, reasons, notes = bands.band_ends(ip, VDD)
    assert reasons == {}
    assert [label for label, _ in ip.calls] == ["search", "settled"]
    assert ends["lo"]["vtune"] == pytest.approx(0.8 / 0.9 - 0.1, abs=1e-3)
    assert ends["hi"]["vtune"] == pytest.approx(1.25 / 0.9 - 0.1, abs=1e-3)
    table = figures(ends)
    assert table["vtune_lo_v"] == [pytest.approx(0.7889, abs=1e-3)]
    assert table["vtune_hi_v"] == [pytest.approx(1.2889, abs=1e-3)]
    assert table["f_lo_mhz"] == [pytest.approx(0.8, rel=2e-3)]
    assert table["f_hi_mhz"] == [pytest.approx(1.25, rel=2e-3)]
    assert table["quad_end_deg"] == [pytest.approx(2.0, abs=0.05)] * 2
    assert table["amp_end_mv"] == [pytest.approx(140, rel=5e-3)] * 2
    assert len(table["thd_end_pct"]) == 2


def test_bent_law_is_corrected(tmp_path):
    # the straight line through 0.6 and 1.4 V misses this law by 3% at 0.8 MHz and 6% at 1.25 MHz
    ip = FakeIP(tmp_path, lambda vtune: 1.2 * vtune - 0.25 * (vtune - 0.6) * (1.4 - vtune) * 2)
    ends, reasons, notes = bands.band_ends(ip, VDD)
    assert reasons == {}
    assert [label for label, _ in ip.calls] == ["search", "settled", "corrected"]
    assert len(ip.calls[2][1]) == 2
    table = figures(ends)
    assert table["f_lo_mhz"] == [pytest.approx(0.8, rel=0.02)]
    assert table["f_hi_mhz"] == [pytest.approx(1.25, rel=0.02)]
    assert ip.frequency(ends["lo"]["vtune"]) == pytest.approx(0.8, rel=0.02)


# ENDS WITHOUT FIGURES
def test_broken_search_point_falls_back(tmp_path):
    ip = FakeIP(tmp_path, lambda vtune: 0.9 * (vtune + 0.1), broken=[0.6])
    ends, reasons, notes = bands.band_ends(ip, VDD)
    assert reasons == {}
    assert [label for label, _ in ip.calls] == ["search", "fallback", "settled"]
    assert ip.calls[1] == ("fallback", [1.0])
    assert any(note.startswith("search: no regular oscillation at 0.600 V") for note in notes)
    assert ends["lo"]["vtune"] == pytest.approx(0.7889, abs=1e-3)


def test_no_regular_oscillation_prints_nan(tmp_path):
    ip = FakeIP(tmp_path, lambda vtune: 0.9 * (vtune + 0.1), broken=[0.6], flat=[1.0])
    ends, reasons, notes = bands.band_ends(ip, VDD)
    assert set(reasons) == {"lo", "hi"}
    assert any("irregular" in note for note in notes)
    assert [label for label, _ in ip.calls] == ["search", "fallback"]
    table = figures(ends)
    for name in ("vtune_lo_v", "vtune_hi_v", "f_lo_mhz", "f_hi_mhz", "quad_end_deg", "thd_end_pct", "amp_end_mv"):
        assert all(math.isnan(value) for value in table[name]), name
    assert len(table["amp_end_mv"]) == 2


def test_unregulated_end_alone_prints_nan(tmp_path):
    law = lambda vtune: 0.9 * (vtune + 0.1)  # noqa: E731
    ip = FakeIP(tmp_path, law, squegging=[1.25 / 0.9 - 0.1])
    ends, reasons, notes = bands.band_ends(ip, VDD)
    assert list(reasons) == ["hi"]
    assert "not regulated" in reasons["hi"]
    table = figures(ends)
    assert table["f_lo_mhz"] == [pytest.approx(0.8, rel=2e-3)]
    assert math.isnan(table["f_hi_mhz"][0])
    assert table["vtune_hi_v"] == [pytest.approx(1.2889, abs=1e-3)]
    assert not math.isnan(table["amp_end_mv"][0]) and math.isnan(table["amp_end_mv"][1])


def test_short_record_is_a_failed_simulation(tmp_path):
    record = tmp_path / "short.txt"
    pairs.write(record, *pairs.pair(cycles=10))
    with pytest.raises(bands.BenchError):
        bands.search_frequency(str(record))
