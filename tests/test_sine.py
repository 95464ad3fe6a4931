import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "measure"))
sys.path.insert(0, str(HERE / "cases"))

import pairs  # noqa: E402
import sine  # noqa: E402

SCRIPT = HERE.parent / "measure" / "sine.py"


def run(path, *options):
    done = subprocess.run([sys.executable, SCRIPT, path, *options], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stderr


# KNOWN PAIR
def test_known_pair(tmp_path):
    record = tmp_path / "pair.txt"
    pairs.write(record, *pairs.pair(harmonics_i={2: 0.005, 3: 0.003}))
    code, figures, _ = run(record, "--cycles", "10")
    assert code == 0
    assert figures["f_mid_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert figures["amp_i_mv"] == pytest.approx(150, rel=5e-3)
    assert figures["amp_q_mv"] == pytest.approx(140, rel=5e-3)
    assert figures["quad_err_deg"] == pytest.approx(2.0, abs=0.05)
    assert figures["thd_i_pct"] == pytest.approx(100 * math.hypot(0.005, 0.003), rel=0.02)
    assert figures["thd_q_pct"] < 0.01
    assert figures["offset_i_mv"] == pytest.approx(5.0, abs=0.05)
    assert figures["offset_q_mv"] == pytest.approx(-3.0, abs=0.05)


def test_quadrature_sign(tmp_path):
    record = tmp_path / "leading.txt"
    pairs.write(record, *pairs.pair(lag_deg=88.0))
    code, figures, _ = run(record)
    assert code == 0
    assert figures["quad_err_deg"] == pytest.approx(-2.0, abs=0.05)


def test_frequency_only(tmp_path):
    record = tmp_path / "fast.txt"
    pairs.write(record, *pairs.pair(frequency=1.6e6, cycles=30))
    code, figures, _ = run(record, "--frequency-only", "f_hi_mhz")
    assert code == 0
    assert figures == {"f_hi_mhz": pytest.approx(1.6, rel=1e-3)}


# WORST OF TWO
@pytest.mark.parametrize("values", [[130.0, 175.0], [175.0, 130.0]])
def test_worst_amplitude_both_orders(values):
    assert sine.worst(values, 120, 180) == 175.0


@pytest.mark.parametrize("values", [[0.3, 0.7], [0.7, 0.3]])
def test_worst_thd_both_orders(values):
    assert sine.worst(values) == 0.7


@pytest.mark.parametrize("amps", [(0.125, 0.160), (0.160, 0.125)])
def test_worst_amplitude_printed(tmp_path, amps):
    record = tmp_path / "unequal.txt"
    pairs.write(record, *pairs.pair(amp_i=amps[0], amp_q=amps[1]))
    code, figures, _ = run(record)
    assert code == 0
    assert figures["amp_mv"] == pytest.approx(125, rel=5e-3)


# ENVELOPE
def test_envelope_squegging_caught_by_spread(tmp_path):
    record = tmp_path / "squeg.txt"
    swing = lambda time: 1 + 0.2 * numpy.sin(2 * math.pi * 1e5 * time)  # noqa: E731
    pairs.write(record, *pairs.pair(cycles=60, envelope=swing))
    code, figures, _ = run(record, "--cycles", "10", "--spread-cycles", "20")
    assert code == 0
    assert figures["env_drift_pct"] < 0.5
    assert figures["spread_pct"] > 30


def test_rise_time(tmp_path):
    record = tmp_path / "rise.txt"
    growth = lambda time: 1 - numpy.exp(-time / 5e-6)  # noqa: E731
    pairs.write(record, *pairs.pair(cycles=60, envelope=growth))
    code, figures, _ = run(record, "--cycles", "5", "--enable", "0")
    assert code == 0
    assert figures["t90_us"] == pytest.approx(5 * math.log(10), abs=1.0)


# BAD RECORDS
@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt"])
def test_bad_record_fails(name):
    code, figures, error = run(HERE / "cases" / name)
    assert code != 0
    assert figures == {}
    assert "error" in error


def test_short_run_fails(tmp_path):
    record = tmp_path / "short.txt"
    pairs.write(record, *pairs.pair(cycles=12))
    code, figures, _ = run(record, "--stop", "20e-6")
    assert code != 0 and figures == {}


def test_missing_record_fails(tmp_path):
    code, figures, _ = run(tmp_path / "none.txt")
    assert code != 0 and figures == {}


def test_rise_time_passes_over_start_burst(tmp_path):
    record = tmp_path / "burst.txt"
    shape = lambda time: numpy.where(time < 3e-6, 1.5, numpy.where(time < 10e-6, 0.01, 1 - numpy.exp(-(time - 10e-6) / 2e-6)))  # noqa: E731
    pairs.write(record, *pairs.pair(cycles=40, envelope=shape))
    code, figures, _ = run(record, "--cycles", "5", "--enable", "0")
    assert code == 0
    assert figures["t90_us"] == pytest.approx(10 + 2 * math.log(10), abs=1.0)


def test_irregular_cycles_fail(tmp_path):
    record = tmp_path / "irregular.txt"
    time, inphase, quadrature = pairs.pair(cycles=20)
    wobble = 2 * math.pi * 1e6 * time + 0.4 * numpy.sin(2 * math.pi * 2.3e5 * time)
    pairs.write(record, time, 0.15 * numpy.cos(wobble), quadrature)
    code, figures, error = run(record, "--frequency-only", "f_lo_mhz", "--cycles", "5")
    assert code != 0 and figures == {}
    assert "irregular" in error


# RECOVERY
def test_recovery_after_a_dropout(tmp_path):
    record = tmp_path / "dropout.txt"
    # settled start, a dropout at 20 us, recovery from 25 us with a 3 us time constant
    shape = lambda time: numpy.where(time < 20e-6, 1.0, numpy.where(time < 25e-6, 0.01, 1 - numpy.exp(-(time - 25e-6) / 3e-6)))  # noqa: E731
    pairs.write(record, *pairs.pair(cycles=60, envelope=shape))
    options = ["--cycles", "5", "--start", "18e-6", "--enable", "25e-6", "--rise-only", "--rise-share", "0.5",
               "--rise-name", "t_dip_us"]
    code, figures, _ = run(record, *options)
    assert code == 0
    assert figures["t_dip_us"] == pytest.approx(3 * math.log(2), abs=1.0)


def test_recovery_window_passes_over_the_first_start(tmp_path):
    record = tmp_path / "dropout.txt"
    shape = lambda time: numpy.where(time < 8e-6, 0.01, numpy.where(time < 30e-6, 1.0, numpy.where(time < 34e-6, 0.01, 1.0)))  # noqa: E731
    pairs.write(record, *pairs.pair(cycles=60, envelope=shape))
    common = ["--cycles", "5", "--enable", "34e-6", "--rise-only", "--rise-share", "0.5"]
    code, late, _ = run(record, *common, "--start", "28e-6")
    assert code == 0 and 0 < late["t90_us"] < 2
