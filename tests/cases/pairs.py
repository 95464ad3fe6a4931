"""Synthetic sine pairs with known figures, written as ngspice wrdata records."""

import math

import numpy

STEP = 2e-9


def pair(cycles=24, frequency=1e6, amp_i=0.150, amp_q=0.140, lag_deg=92.0, harmonics_i=None,
         offset_i=0.005, offset_q=-0.003, envelope=None):
    """Time, OUTI and OUTQ. OUTQ lags OUTI by lag_deg; harmonics_i maps order to share of the fundamental."""
    time = numpy.arange(0, cycles / frequency, STEP)
    scale = envelope(time) if envelope else 1.0
    phase = 2 * math.pi * frequency * time + 0.3
    inphase = offset_i + scale * amp_i * numpy.cos(phase)
    for order, share in (harmonics_i or {}).items():
        inphase = inphase + scale * amp_i * share * numpy.cos(order * phase + 0.7 * order)
    quadrature = offset_q + scale * amp_q * numpy.cos(phase - math.radians(lag_deg))
    return time, inphase, quadrature


def write(path, time, inphase, quadrature):
    with open(path, "w") as handle:
        handle.write(" time                v(outi)-v(vmid)     v(outq)-v(vmid)\n")
        for row in zip(time, inphase, quadrature):
            handle.write(" ".join(f"{value: .12e}" for value in row) + "\n")
