#!/usr/bin/env python3
"""Frequency, quadrature, amplitude, THD, offset and envelope of a sine pair from an ngspice wrdata file.

The file holds a header line and three columns: time, OUTI - VMID and OUTQ - VMID, written with
`set wr_singlescale` and `set wr_vecnames` after `linearize`. Figures are printed as `name = value`.
"""

import argparse
import math
import sys

import numpy

HARMONICS = range(2, 10)
REGULAR = 0.02  # largest spread of the periods in a window, as a share of their mean


class BadRecord(Exception):
    pass


def read(path, stop=None):
    """Time and the two signals. A short, ragged or non-numeric file raises BadRecord."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BadRecord(f"{path}: {error.strerror}") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise BadRecord(f"{path}: {len(rows)} lines, not a record")
    header, body = rows[0], rows[1:]
    if len(header) != 3:
        raise BadRecord(f"{path}: header has {len(header)} columns, want time and two signals")
    try:
        data = numpy.array([[float(word) for word in row] for row in body if len(row) == 3])
    except ValueError as error:
        raise BadRecord(f"{path}: {error}") from None
    if len(data) != len(body):
        bad = next(number for number, row in enumerate(body, 2) if len(row) != 3)
        raise BadRecord(f"{path}: line {bad} has {len(body[bad - 2])} columns, want 3")
    if not numpy.all(numpy.isfinite(data)):
        raise BadRecord(f"{path}: a value is not finite")
    time = data[:, 0]
    steps = numpy.diff(time)
    if numpy.any(steps <= 0):
        raise BadRecord(f"{path}: time does not increase")
    if numpy.ptp(steps) > 1e-3 * numpy.mean(steps):
        raise BadRecord(f"{path}: time steps are uneven; linearize before wrdata")
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise BadRecord(f"{path}: ends at {time[-1]:.4g} s, the run went to {stop:.4g} s")
    return time, data[:, 1], data[:, 2]


def rising_crossings(time, signal):
    """Times at which the signal, less its mean, rises through zero, by linear interpolation."""
    centred = signal - numpy.mean(signal)
    index = numpy.nonzero((centred[:-1] < 0) & (centred[1:] >= 0))[0]
    fraction = -centred[index] / (centred[index + 1] - centred[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window(time, signal, start, stop):
    """Samples in [start, stop): uniform steps, so the window holds whole cycles to within a step."""
    keep = (time >= start) & (time < stop)
    return time[keep], signal[keep]


def phasors(time, signal, frequency, orders):
    """Complex amplitudes (peak) of the given harmonics over the window, and the mean."""
    phase = 2 * math.pi * frequency * (time - time[0])
    found = {}
    for order in orders:
        found[order] = 2 * numpy.mean(signal * numpy.exp(-1j * order * phase))
    return found, float(numpy.mean(signal))


def measure_pair(time, inphase, quadrature, cycles):
    """Figures over the last `cycles` whole cycles of OUTI."""
    crossings = rising_crossings(time, inphase)
    if len(crossings) < cycles + 1:
        raise BadRecord(f"only {max(len(crossings) - 1, 0)} whole cycles, want {cycles}")
    start, stop = crossings[-cycles - 1], crossings[-1]
    periods = numpy.diff(crossings[-cycles - 1:])
    if numpy.ptp(periods) > REGULAR * numpy.mean(periods):
        raise BadRecord(f"the last {cycles} cycles are irregular: periods from {1e6 * periods.min():.4g} "
                        f"to {1e6 * periods.max():.4g} us")
    frequency = cycles / (stop - start)
    result = {"f_hz": frequency}
    for name, signal in (("i", inphase), ("q", quadrature)):
        part_time, part = window(time, signal, start, stop)
        found, mean = phasors(part_time, part, frequency, [1, *HARMONICS])
        fundamental = abs(found[1])
        result[f"amp_{name}"] = fundamental
        result[f"phase_{name}"] = math.degrees(numpy.angle(found[1]))
        result[f"thd_{name}"] = 100 * math.sqrt(sum(abs(found[order]) ** 2 for order in HARMONICS)) / fundamental
        result[f"offset_{name}"] = mean
    # OUTQ lags OUTI by 90 deg: the error is that lag less 90, wrapped into (-180, 180]
    lag = result["phase_i"] - result["phase_q"]
    result["quad_err_deg"] = (lag - 90 + 180) % 360 - 180
    return result


def cycle_amplitudes(time, signal):
    """Fundamental amplitude of each whole cycle, with the time at its middle and its period."""
    crossings = rising_crossings(time, signal)
    middles, amplitudes, periods = [], [], []
    for start, stop in zip(crossings[:-1], crossings[1:]):
        part_time, part = window(time, signal, start, stop)
        if len(part) < 8:
            continue
        found, _ = phasors(part_time, part, 1 / (stop - start), [1])
        middles.append((start + stop) / 2)
        amplitudes.append(abs(found[1]))
        periods.append(stop - start)
    return numpy.array(middles), numpy.array(amplitudes), numpy.array(periods)


def envelope_drift(time, signal, cycles):
    """Change of amplitude between the last two windows of whole cycles, in % of the last."""
    crossings = rising_crossings(time, signal)
    if len(crossings) < 2 * cycles + 1:
        raise BadRecord(f"only {max(len(crossings) - 1, 0)} whole cycles, want {2 * cycles} for the drift")
    edges = crossings[-2 * cycles - 1], crossings[-cycles - 1], crossings[-1]
    amplitudes = []
    for start, stop in zip(edges[:-1], edges[1:]):
        part_time, part = window(time, signal, start, stop)
        found, _ = phasors(part_time, part, cycles / (stop - start), [1])
        amplitudes.append(abs(found[1]))
    return 100 * abs(amplitudes[1] - amplitudes[0]) / amplitudes[1]


def spread(time, signal, cycles):
    """Peak-to-peak spread of the cycle-by-cycle amplitude over the last `cycles` cycles, in % of their mean."""
    _, amplitudes, _ = cycle_amplitudes(time, signal)
    if len(amplitudes) < cycles:
        raise BadRecord(f"only {len(amplitudes)} whole cycles, want {cycles} for the spread")
    last = amplitudes[-cycles:]
    return 100 * float(numpy.ptp(last)) / float(numpy.mean(last))


def rise_time(time, signal, final, period, since, share=0.9):
    """Time from `since` to the middle of the first cycle from which on the output is a sine of
    the final period (within 20%) at or above share x final. Start-up disturbance before it,
    whatever its size, is passed over."""
    middles, amplitudes, periods = cycle_amplitudes(time, signal)
    good = (amplitudes >= share * final) & (numpy.abs(periods - period) <= 0.2 * period)
    low = numpy.nonzero(~good)[0]
    if not len(low):
        return float(middles[0] - since)
    if low[-1] == len(amplitudes) - 1:
        raise BadRecord(f"the amplitude ends below {share:.0%} of {final:.4g}")
    return float(middles[low[-1] + 1] - since)


def pair_rise_time(time, inphase, quadrature, figures, since, share):
    """The later of the two outputs' rise times."""
    period = 1 / figures["f_hz"]
    return max(rise_time(time, inphase, figures["amp_i"], period, since, share),
               rise_time(time, quadrature, figures["amp_q"], period, since, share))


def worst(values, low=None, high=None):
    """The value of several that lies furthest from the middle of [low, high], or the largest for a lone max."""
    if not values:
        raise ValueError("no values")
    if low is None:
        return max(values)
    middle = (low + high) / 2
    return max(values, key=lambda value: abs(value - middle))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("record", help="wrdata file: time, OUTI - VMID, OUTQ - VMID")
    parser.add_argument("--stop", type=float, help="end time of the run; a shorter record is truncated")
    parser.add_argument("--start", type=float, help="pass over the record before this time")
    parser.add_argument("--cycles", type=int, default=10, help="whole cycles in a window")
    parser.add_argument("--frequency-only", metavar="NAME", help="print only the frequency in MHz under this name")
    parser.add_argument("--enable", type=float, help="time of the EN edge, for t90_us")
    parser.add_argument("--rise-only", action="store_true", help="print only the rise time")
    parser.add_argument("--rise-share", type=float, default=0.9, help="share of the final amplitude for the rise time")
    parser.add_argument("--rise-name", default="t90_us", help="name under which the rise time is printed")
    parser.add_argument("--spread-cycles", type=int, default=0, help="cycles over which to take the amplitude spread")
    options = parser.parse_args(argv)
    try:
        time, inphase, quadrature = read(options.record, options.stop)
        if options.start is not None:
            keep = time >= options.start
            time, inphase, quadrature = time[keep], inphase[keep], quadrature[keep]
        figures = measure_pair(time, inphase, quadrature, options.cycles)
        if options.frequency_only:
            print(f"{options.frequency_only} = {figures['f_hz'] / 1e6:.6g}")
            return 0
        if options.rise_only:
            if options.enable is None:
                raise BadRecord("--rise-only needs --enable")
            rise = pair_rise_time(time, inphase, quadrature, figures, options.enable, options.rise_share)
            print(f"{options.rise_name} = {1e6 * rise:.6g}")
            return 0
        amp = [1e3 * figures["amp_i"], 1e3 * figures["amp_q"]]
        thd = [figures["thd_i"], figures["thd_q"]]
        offset = [1e3 * figures["offset_i"], 1e3 * figures["offset_q"]]
        lines = {
            "f_mid_mhz": figures["f_hz"] / 1e6,
            "quad_err_deg": figures["quad_err_deg"],
            "amp_i_mv": amp[0], "amp_q_mv": amp[1], "amp_mv": worst(amp, 120, 180),
            "thd_i_pct": thd[0], "thd_q_pct": thd[1], "thd_pct": worst(thd),
            "offset_i_mv": offset[0], "offset_q_mv": offset[1],
            "env_drift_pct": max(envelope_drift(time, inphase, options.cycles), envelope_drift(time, quadrature, options.cycles)),
        }
        if options.spread_cycles:
            lines["spread_pct"] = worst([spread(time, inphase, options.spread_cycles), spread(time, quadrature, options.spread_cycles)])
        if options.enable is not None:
            lines[options.rise_name] = 1e6 * pair_rise_time(time, inphase, quadrature, figures, options.enable,
                                                            options.rise_share)
    except BadRecord as error:
        print(f"sine.py: error: {error}", file=sys.stderr)
        return 2
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
