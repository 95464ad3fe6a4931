#!/usr/bin/env python3
"""Records too long for CI, on the Verilog-A model fitted by the model bench at each corner."""

import argparse
import csv
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import sine  # noqa: E402
from model import OSDI, PROBLEMS, ip_deck, write_spiceinit  # noqa: E402
from stab import BenchError, run_ngspice  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"]
TUNING = [round(0.40 + 0.05 * step, 2) for step in range(25)]
TUNING_STOP = 80e-6  # s, as the model bench's longest run
SPECTRA = [0.4, 1.0, 1.6]
SETTLE = 100e-6  # s, before the spectrum's window
WINDOW = 2e-3  # s
SAMPLE = 10e-9  # s
CYCLES = 5


def fitted(folder, corner):
    """The model card and the header that the model bench wrote at the corner."""
    run = os.path.abspath(os.path.join(folder, f"fit_{corner}", "spec", "model", corner))
    card, header, netlist = (os.path.join(run, name) for name in ("model.cir", "header.spice", "cells.spice"))
    for path in (card, header, netlist):
        if not os.path.isfile(path):
            raise SystemExit(f"records: {path} is missing; the model bench did not finish at {corner}")
    with open(card) as handle:
        return handle.read(), [f".include {header}", f".include {netlist}"]


def model_deck(card, preamble, runs, label):
    """The osc bench's circuit with the IP replaced by the model, one transient a run."""
    return ip_deck(preamble, card, runs).replace("{label}", label)


def simulate(deck, folder, label):
    """Runs the deck; a failed run leaves its record missing, and its reason goes into the table."""
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    try:
        run_ngspice(deck, folder, label, PROBLEMS)
    except BenchError as error:
        return str(error)
    return "ngspice finished"


# TUNING CURVE

def tuning_curve(folder, out):
    rows = []
    for corner in CORNERS:
        card, preamble = fitted(folder, corner)
        work = os.path.join(folder, "tuning", corner)
        outcome = simulate(model_deck(card, preamble, [(vtune, TUNING_STOP) for vtune in TUNING], "tune"),
                        work, "tune")
        for vtune in TUNING:
            row = {"corner": corner, "vtune_v": f"{vtune:.2f}"}
            try:
                time, inphase, quadrature = sine.read(os.path.join(work, f"tune_{vtune:.2f}.txt"), TUNING_STOP)
                figures = sine.measure_pair(time, inphase, quadrature, CYCLES)
                row.update({"f_mhz": f"{figures['f_hz'] / 1e6:.4f}",
                            "amp_i_mv": f"{1e3 * figures['amp_i']:.1f}", "amp_q_mv": f"{1e3 * figures['amp_q']:.1f}",
                            "thd_pct": f"{max(figures['thd_i'], figures['thd_q']):.3f}",
                            "quad_err_deg": f"{figures['quad_err_deg']:.2f}", "note": ""})
            except sine.BadRecord as error:
                row.update({"f_mhz": "", "amp_i_mv": "", "amp_q_mv": "", "thd_pct": "", "quad_err_deg": "",
                            "note": f"no figure: {error} ({outcome})"})
            rows.append(row)
    with open(os.path.join(out, "tuning_curve.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        points = [(float(row["vtune_v"]), float(row["f_mhz"])) for row in rows
                  if row["corner"] == corner and row["f_mhz"]]
        axes.plot(*zip(*points), marker=".", label=corner)
    for limit in (0.8, 1.25):
        axes.axhline(limit, color="grey", linestyle=":")
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Tuning curve, Verilog-A model fitted at each corner (make records)", fontsize=9)
    axes.grid(True)
    axes.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(out, "tuning_curve.png"), dpi=80)
    return rows


# SPECTRA

def spectrum(time, signal):
    part = signal - numpy.mean(signal)
    window = numpy.blackman(len(part))
    magnitude = numpy.abs(numpy.fft.rfft(part * window)) * 2 / numpy.sum(window)
    return numpy.fft.rfftfreq(len(part), time[1] - time[0]), magnitude


def spur_figures(frequency, magnitude, fundamental):
    """THD over harmonics 2 to 9 and the largest component other than the fundamental up to the
    ninth harmonic, each read as the peak within 6 bins of its place."""
    bin_width = frequency[1] - frequency[0]

    def peak(at):
        index = int(round(at / bin_width))
        low, high = max(index - 6, 0), min(index + 7, len(magnitude))
        return float(numpy.max(magnitude[low:high])) if low < high else 0.0

    carrier = peak(fundamental)
    harmonics = [peak(order * fundamental) for order in range(2, 10)]
    outside = magnitude.copy()
    centre = int(round(fundamental / bin_width))
    outside[max(centre - 12, 0):centre + 13] = 0
    outside[:12] = 0
    # above the ninth harmonic lie only the transient's own steps (20 ns, so near 50 MHz)
    outside[frequency > 9.5 * fundamental] = 0
    spur = int(numpy.argmax(outside))
    return {"thd_pct": 100 * math.sqrt(sum(h ** 2 for h in harmonics)) / carrier,
            "spur_dbc": 20 * math.log10(outside[spur] / carrier), "spur_mhz": frequency[spur] / 1e6}


def spectra(folder, out):
    card, preamble = fitted(folder, "tt")
    work = os.path.join(folder, "spectra")
    stop = SETTLE + WINDOW
    outcome = simulate(model_deck(card, preamble, [(vtune, stop) for vtune in SPECTRA], "long"), work, "long")
    rows = []
    figure, axes = plt.subplots(len(SPECTRA), 1, figsize=(7, 7), sharex=True)
    for plot, vtune in zip(axes, SPECTRA):
        row = {"vtune_v": f"{vtune:.1f}"}
        try:
            time, inphase, quadrature = sine.read(os.path.join(work, f"long_{vtune:.2f}.txt"), stop)
        except sine.BadRecord as error:
            rows.append(dict(row, note=f"no record: {error} ({outcome})"))
            continue
        keep = time >= stop - WINDOW
        uniform = numpy.arange(time[keep][0], time[keep][-1], SAMPLE)
        try:
            figures = sine.measure_pair(time, inphase, quadrature, CYCLES)
        except sine.BadRecord as error:
            rows.append(dict(row, note=f"no figure: {error}"))
            continue
        for name, signal in (("outi", inphase), ("outq", quadrature)):
            frequency, magnitude = spectrum(uniform, numpy.interp(uniform, time, signal))
            found = spur_figures(frequency, magnitude, figures["f_hz"])
            row.update({f"{name}_thd_pct": f"{found['thd_pct']:.3f}", f"{name}_spur_dbc": f"{found['spur_dbc']:.1f}",
                        f"{name}_spur_mhz": f"{found['spur_mhz']:.3f}"})
            plot.plot(frequency / 1e6, 20 * numpy.log10(numpy.maximum(magnitude, 1e-12)), label=name.upper(),
                      linewidth=0.7)
        row.update({"f_mhz": f"{figures['f_hz'] / 1e6:.4f}", "note": ""})
        rows.append(row)
        plot.set_ylim(-160, 0)
        plot.set_ylabel("dBV")
        plot.set_title(f"VTUNE = {vtune:.1f} V, f = {figures['f_hz'] / 1e6:.3f} MHz", fontsize=9)
        plot.grid(True)
        plot.legend(loc="upper right")
    axes[-1].set_xlim(0, 10)
    axes[-1].set_xlabel("frequency (MHz)")
    figure.suptitle("Spectra over 2 ms, Verilog-A model fitted at tt, Blackman window (make records)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "spectra_tt.png"), dpi=80)
    fields = ["vtune_v", "f_mhz"] + [f"{name}_{figure}" for name in ("outi", "outq")
                                     for figure in ("thd_pct", "spur_dbc", "spur_mhz")] + ["note"]
    with open(os.path.join(out, "spectra_tt.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, restval="")
        writer.writeheader()
        writer.writerows(rows)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="where make records put the model bench's runs")
    parser.add_argument("out", help="where the tables and pictures go")
    arguments = parser.parse_args()
    if not os.path.isfile(OSDI):
        raise SystemExit(f"records: {OSDI} is not built (make model)")
    curve = tuning_curve(arguments.folder, arguments.out)
    lines = spectra(arguments.folder, arguments.out)
    missing = [row for row in curve + lines if row.get("note")]
    for row in missing:
        print(f"records: {row}")
    print(f"records: {len(curve)} tuning points, {len(lines)} spectra, {len(missing)} without a figure")


if __name__ == "__main__":
    main()
