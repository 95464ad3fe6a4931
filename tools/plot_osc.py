#!/usr/bin/env python3
"""Plot the last cycles of OUTI and OUTQ and their spectrum from the osc bench's record."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, __file__.rsplit("/", 2)[0] + "/measure")
import sine  # noqa: E402


def main(record, picture, title):
    time, inphase, quadrature = sine.read(record)
    crossings = sine.rising_crossings(time, inphase)
    start, stop = crossings[-21], crossings[-1]
    keep = (time >= start) & (time < stop)
    figure, (waves, spectrum) = plt.subplots(2, 1, figsize=(7, 6))

    # WAVEFORMS
    waveforms(waves, time, inphase, quadrature, time >= crossings[-4], "time (us)", 1.5)

    # SPECTRUM
    for signal, name in ((inphase, "OUTI"), (quadrature, "OUTQ")):
        part = signal[keep] - numpy.mean(signal[keep])
        window = numpy.hanning(len(part))
        magnitude = numpy.abs(numpy.fft.rfft(part * window)) * 2 / numpy.sum(window)
        frequency = numpy.fft.rfftfreq(len(part), time[1] - time[0])
        spectrum.plot(1e-6 * frequency, 20 * numpy.log10(numpy.maximum(magnitude, 1e-9)), label=name)
    spectrum.set_xlim(0, 10)
    spectrum.set_ylim(-120, 0)
    finish(spectrum, "frequency (MHz)", "dBV")
    save(figure, picture, title)


def startup(record, picture, title):
    """OUTI and OUTQ from the EN edge, over the first 60 us."""
    time, inphase, quadrature = sine.read(record)
    figure, axes = plt.subplots(figsize=(7, 3.2))
    waveforms(axes, time, inphase, quadrature, time <= 60e-6, "time (us), EN rises at 1 us", 0.6)
    save(figure, picture, title)


def waveforms(axes, time, inphase, quadrature, keep, label, width):
    axes.plot(1e6 * time[keep], 1e3 * inphase[keep], label="OUTI - VMID", linewidth=width)
    axes.plot(1e6 * time[keep], 1e3 * quadrature[keep], label="OUTQ - VMID", linewidth=width)
    finish(axes, label, "mV")


def finish(axes, xlabel, ylabel):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(loc="upper right")
    axes.grid(True)


def save(figure, picture, title):
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:4])
    if len(sys.argv) > 5:
        startup(sys.argv[1], sys.argv[4], sys.argv[5])
