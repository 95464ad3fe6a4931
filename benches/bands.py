#!/usr/bin/env python3
import contextlib
import io
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import sine  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "benches"))
from stab import BenchError, header_lines, run_ngspice  # noqa: E402

CELLS = ["core", "quad", "vcm", "tune", "agc", "outbuf", "bias"]
# The core comes from the netlist signoff hands over (extracted, as drawn); only the top level is
# the bench's own.
LEVELS = ["spice/roscoa.spice"]
TARGETS = {"lo": 0.8, "hi": 1.25}  # MHz
TOLERANCE = 0.02  # largest miss of a band end's frequency, as a share of its target
SEARCH = (0.6, 1.4)
FALLBACK = 1.0  # inside the band at every corner
PIN_RANGE = (0.4, 1.6)  # V, VTUNE input range
SEARCH_STOP = 40e-6
SEARCH_CYCLES = 5
SETTLED_STOP = 120e-6
SETTLED_CYCLES = 10
SPREAD_CYCLES = 20
PROBLEMS = (r"^Error", r"\berror\b.*\bsingular\b", r"Transient op(?! started| finished successfully)",
            r"simulation\(s\) aborted", r"timestep too small")
SETTLED_LIMIT = 2.0  # %, drift and spread, as the agc_settled and osc_spread rows
CORE_NODES = ["xip.v1p", "xip.v1n", "xip.v2p", "xip.v2n", "xip.vc1", "xip.vg4"]

SOURCES = """\
* SUPPLY AND REFERENCES
* the bench's own sources draw from VBENCH, so i(VDD) is the IP's supply alone
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}
RMIDA vbench vmid 20k
RMIDB vmid 0 20k
CMID vmid 0 100p
ESET vsetx 0 vmid 0 1
VSETOFF vsets vsetx 0.15
RSET vsets vset 10k
VTUNE vtunes 0 {vtune}
RTUNE vtunes vtune 10k
IBIAS vbench ibias 10u
RBIAS vbench ibias 10meg
CBIAS vbench ibias 1p
VEN ens 0 pwl(0 0 1u 0 1.002u {vdd})
REN ens en 1k

* IP AND LOADS
XIP vdd 0 en ibias vmid vset vtune outi outq roscoa
CLI outi 0 2p
CLQ outq 0 2p
"""


class Missed(Exception):
    """A band end that gives no figures: no regular oscillation, no regulation or no usable law."""


# TUNING LAW

def law(points):
    """Slope (MHz/V) and intercept V0 of f = k (VTUNE - V0) through two (VTUNE, MHz) points."""
    (v_a, f_a), (v_b, f_b) = points
    if v_a == v_b:
        raise Missed(f"both search points lie at VTUNE = {v_a:.3f} V")
    slope = (f_b - f_a) / (v_b - v_a)
    if not slope > 0:
        raise Missed(f"the frequency does not rise with VTUNE: {f_a:.4g} MHz at {v_a:.3f} V, "
                     f"{f_b:.4g} MHz at {v_b:.3f} V")
    return slope, v_a - f_a / slope


def vtune_for(points, target, vdd):
    """VTUNE that the straight law through two points gives for the target frequency."""
    slope, offset = law(points)
    vtune = offset + target / slope
    if not 0 < vtune < vdd:
        raise Missed(f"the law puts {target} MHz at VTUNE = {vtune:.3f} V, outside the supply")
    return vtune


def corrected(vtune, frequency, target, slope):
    """A new VTUNE where the run at vtune missed the target by more than TOLERANCE, else None."""
    if abs(frequency / target - 1) <= TOLERANCE:
        return None
    return vtune + (target - frequency) / slope


# MEASUREMENT
# A record that is short or garbled means the simulation failed; a record that holds no regular
# oscillation is a result, and its band end is printed as nan.

def checked(record, stop):
    try:
        sine.read(record, stop)
    except sine.BadRecord as error:
        raise BenchError(str(error)) from None


def measured(arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = sine.main(arguments)
    if code != 0:
        raise Missed(errors.getvalue().strip().removeprefix("sine.py: error: "))
    figures = {}
    for line in output.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def search_frequency(record):
    checked(record, SEARCH_STOP)
    options = ["--stop", str(SEARCH_STOP), "--cycles", str(SEARCH_CYCLES), "--frequency-only", "f_mhz"]
    return measured([record] + options)["f_mhz"]


def settled_figures(record):
    checked(record, SETTLED_STOP)
    options = ["--stop", str(SETTLED_STOP), "--cycles", str(SETTLED_CYCLES), "--spread-cycles", str(SPREAD_CYCLES)]
    figures = measured([record] + options)
    for name in ("env_drift_pct", "spread_pct"):
        if figures[name] > SETTLED_LIMIT:
            raise Missed(f"not regulated: {name} {figures[name]:.3g}% over {SETTLED_LIMIT}%")
    return figures


# SEARCH AND SETTLED RUNS
# simulate(label, vtunes, settled) runs one ngspice process with one transient a VTUNE and
# returns the records in the same order.

def band_ends(simulate, vdd):
    """VTUNE and settled figures of each band end, the reasons for the ends that missed, and
    notes on the search."""
    ends = {end: {"vtune": None, "figures": None} for end in TARGETS}
    reasons, notes = {}, []

    # SEARCH
    points, failed = [], []
    for vtune, record in zip(SEARCH, simulate("search", SEARCH, False)):
        try:
            points.append((vtune, search_frequency(record)))
        except Missed as error:
            failed.append(f"{vtune:.3f} V ({error})")
    if len(points) < 2:
        try:
            points.append((FALLBACK, search_frequency(simulate("fallback", [FALLBACK], False)[0])))
        except Missed as error:
            failed.append(f"{FALLBACK:.3f} V ({error})")
    notes += [f"search: {frequency:.4g} MHz at {vtune:.3f} V" for vtune, frequency in points]
    notes += [f"search: no regular oscillation at {item}" for item in failed]
    if len(points) < 2:
        for end in ends:
            reasons[end] = "too few search runs oscillated"
        return ends, reasons, notes
    try:
        slope, _ = law(points)
    except Missed as error:
        for end in ends:
            reasons[end] = str(error)
        return ends, reasons, notes
    for end, target in TARGETS.items():
        try:
            ends[end]["vtune"] = vtune_for(points, target, vdd)
        except Missed as error:
            reasons[end] = str(error)

    # SETTLED
    wanted = [end for end in ends if ends[end]["vtune"] is not None]
    records = simulate("settled", [ends[end]["vtune"] for end in wanted], True) if wanted else []
    for end, record in zip(wanted, records):
        try:
            ends[end]["figures"] = settled_figures(record)
        except Missed as error:
            reasons[end] = f"settled run at VTUNE = {ends[end]['vtune']:.3f} V: {error}"

    # CORRECTION
    again = {}
    for end in wanted:
        if ends[end]["figures"] is None:
            continue
        frequency = ends[end]["figures"]["f_mid_mhz"]
        vtune = corrected(ends[end]["vtune"], frequency, TARGETS[end], slope)
        if vtune is None:
            continue
        notes.append(f"{end} end: {frequency:.4g} MHz at VTUNE = {ends[end]['vtune']:.3f} V, "
                     f"corrected to {vtune:.3f} V")
        ends[end] = {"vtune": vtune, "figures": None}
        if 0 < vtune < vdd:
            again[end] = vtune
        else:
            reasons[end] = f"the correction puts VTUNE at {vtune:.3f} V, outside the supply"
    records = simulate("corrected", list(again.values()), True) if again else []
    for (end, vtune), record in zip(again.items(), records):
        try:
            ends[end]["figures"] = settled_figures(record)
        except Missed as error:
            reasons[end] = f"corrected run at VTUNE = {vtune:.3f} V: {error}"

    for end in ends:
        vtune = ends[end]["vtune"]
        if vtune is not None and not PIN_RANGE[0] <= vtune <= PIN_RANGE[1]:
            notes.append(f"{end} end: VTUNE = {vtune:.3f} V lies outside the pin's {PIN_RANGE[0]} to {PIN_RANGE[1]} V")
    return ends, reasons, notes


def report(ends):
    """Figure lines: each end under its own names, then under the common names."""
    own = [("vtune_{}_v", None), ("f_{}_mhz", "f_mid_mhz"), ("quad_{}_deg", "quad_err_deg"),
           ("thd_{}_pct", "thd_pct"), ("thd_{}_i_pct", "thd_i_pct"), ("thd_{}_q_pct", "thd_q_pct"),
           ("amp_{}_mv", "amp_mv"), ("amp_{}_i_mv", "amp_i_mv"), ("amp_{}_q_mv", "amp_q_mv"),
           ("drift_{}_pct", "env_drift_pct"), ("spread_{}_pct", "spread_pct")]
    common = [("quad_end_deg", "quad_err_deg"), ("thd_end_pct", "thd_pct"), ("amp_end_mv", "amp_mv")]
    lines = []
    for end in TARGETS:
        figures = ends[end]["figures"] or {}
        for pattern, key in own:
            value = ends[end]["vtune"] if key is None else figures.get(key)
            lines.append((pattern.format(end), value))
    for end in TARGETS:
        figures = ends[end]["figures"] or {}
        lines += [(name, figures.get(key)) for name, key in common]
    return [f"{name} = {'nan' if value is None else f'{value:.6g}'}" for name, value in lines]


# DECKS

def deck(title, preamble, label, vtunes, settled):
    stop = SETTLED_STOP if settled else SEARCH_STOP
    step = "20n"  # 50 steps a cycle at 1 MHz; against 10 ns, 0.12% in frequency and 0.003% in THD
    probes = ["v(outi)", "v(outq)", "v(vmid)"]
    core = [f"v({node})" for node in CORE_NODES] if settled else []
    lines = [title] + preamble + [f".param vtune={vtunes[0]:.6f}", "", SOURCES, ".control", "set num_threads=1",
                                  "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes + core)]
    for index, vtune in enumerate(vtunes, 1):
        lines += [
            "",
            f"alterparam vtune={vtune:.6f}",
            "reset",
            f"tran 5n {stop:g} 0 {step}",
            "linearize " + " ".join(probes + core),
            "let di = v(outi) - v(vmid)",
            "let dq = v(outq) - v(vmid)",
            f"wrdata {label}_{index}.txt di dq",
        ]
        if core:
            lines.append(f"wrdata {label}_{index}_core.txt {' '.join(core)}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


class Simulator:
    def __init__(self, folder, preamble):
        self.folder = folder
        self.preamble = preamble
        self.environment = dict(os.environ, SPICE_USERINIT_DIR=folder)

    def __call__(self, label, vtunes, settled):
        title = f"Roscoa band ends: {label} runs"
        records = [os.path.join(self.folder, f"{label}_{index}.txt") for index in range(1, len(vtunes) + 1)]
        for record in records:
            if os.path.exists(record):
                os.remove(record)
        log_path = os.path.join(self.folder, f"{label}.log")
        text = run_ngspice(deck(title, self.preamble, label, vtunes, settled), self.folder, label, PROBLEMS,
                           self.environment)
        # With EN low the core and buffer nodes are held by leakage alone, and at some corners
        # Newton finds no operating point. ngspice's transient operating point then ramps the
        # sources from zero, which is a supply ramp with EN low: a start the IP must survive.
        if "Transient op finished successfully" in text:
            print(f"bands: {label} runs: the operating point with EN low came from a source ramp "
                  f"(transient op); see {log_path}", file=sys.stderr)
        for record in records:
            if not os.path.isfile(record):
                raise BenchError(f"{record} was not written; see {log_path}")
        return records


def main():
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    preamble = header_lines()
    with open(netlist) as handle:
        text = handle.read()
    for cell in CELLS:
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"cell {cell} is not in the netlist")
    preamble.append(f".include {netlist}")
    preamble += [f".include {os.path.join(ROOT, level)}" for level in LEVELS]
    vdd = float(os.environ["SIGNOFF_VDD"])
    os.makedirs(folder, exist_ok=True)
    init = os.path.join(folder, ".spiceinit")
    if not os.path.exists(init):
        with open(init, "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")

    ends, reasons, notes = band_ends(Simulator(folder, preamble), vdd)
    for note in notes:
        print(f"bands: {note}", file=sys.stderr)
    for end, reason in reasons.items():
        print(f"bands: {end} end ({TARGETS[end]} MHz) printed as nan: {reason}", file=sys.stderr)
    print("\n".join(report(ends)))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"bands: {error}")
