#!/usr/bin/env python3
import math
import os
import re
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import sine  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "benches"))
from stab import BenchError, header_lines, read_cells, run_ngspice, split_element  # noqa: E402

CELLS = ["core", "doccii", "cmfb", "quad", "vcm", "tune", "agc", "outbuf", "bias"]
OSDI = os.path.join(ROOT, "build", "model", "roscoa.osdi")
PROBLEMS = (r"^Error", r"\berror\b.*\bsingular\b", r"Transient op(?! started| finished successfully)",
            r"simulation\(s\) aborted", r"timestep too small")

# Frequency comparison: the same bench, the same runs and the same window for transistors and model
RUNS = ((0.4, 80e-6), (1.0, 55e-6), (1.6, 60e-6))  # VTUNE (V), stop (s)
CYCLES = 5
AC_BAND = (0.3e6, 2.0e6)  # Hz, where the COA's gain is fitted

# Core nets the model carries, each with its twin, and the pairs that the model joins by a capacitor
TWIN = {"P1": "N1", "P2": "N2", "V1P": "V1N", "V2P": "V2N", "P2Z": "N2Z"}
TWIN.update({value: key for key, value in TWIN.items()})
SIGNALS = set(TWIN)
ACROSS = {  # (net, net) of one polarity: model parameter
    ("V2P", "P1"): "c2a", ("V1N", "P1"): "c2b", ("V2N", "P2Z"): "c4",
    ("V1P", "P2"): "c_v1_p2", ("V2N", "P1"): "c_v2_p1",
}
SHUNT = {"P1": "c_p1", "P2": "c_p2", "V1P": "c_v1", "V2P": "c_v2", "P2Z": "c_z"}
POSITIVE = {"P1", "P2", "V1P", "V2P", "P2Z"}

# COAs of the drawn core (layout/core.tcl): the prefixes of their inner nets, and their ports in
# the coa cell's order
COAS = {
    1: {"prefixes": ("C1_", "XD1.", "XD2.", "XD3.", "XCM1.", "XP1."),
        "nets": ("VDD", "VSS", "P1", "N1", "V1P", "V1N", "VCM", "IBD1", "IBD2", "IBD3", "IBC1", "TRIM1", "RST")},
    2: {"prefixes": ("C2_", "XD4.", "XD5.", "XD6.", "XCM2.", "XP2."),
        "nets": ("VDD", "VSS", "P2", "N2", "V2P", "V2N", "VCM", "IBD4", "IBD5", "IBD6", "IBC2", "TRIM2", "RST")},
}
SHARED = {"VDD", "VSS", "VCM", "RST"}

# Supply current of the blocks that the model bench does not run (bias, vcm, two output buffers,
# core servo), from the plan's budgets; the model's supply current is not judged
IDD_REST = 150e-6
AGC_PLANT = 130e-6 * 0.15 / (2 * 2e-12)  # 1/s per V of VG4: the agc bench's core stand-in
C_INT = 14.5e-12  # F, the agc's integrating capacitor (85 um MIM)


# NUMBERS

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if match is None:
        raise BenchError(f"not a value: {text}")
    return float(match[1]) * UNITS.get(match[2], 1.0)


def printed(log_text, names):
    """The last value printed under each name, as `name = value` lines of print, echo or meas."""
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match[1] in names:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return found


# BLOCK BENCHES
# Each block bench is run as it is, through the sign-off header and netlist: its own model and
# cell includes are dropped, and only the SPICE levels (spice/) are kept.

def block_deck(path, preamble, control=None):
    with open(os.path.join(ROOT, path)) as handle:
        lines = handle.read().splitlines()
    deck = [lines[0]] + preamble
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            continue
        if keyword == ".param":
            # the supply is the corner's, from the header
            line = re.sub(r"(?i)\bvdd\s*=\s*\S+", "", line)
            if not line.split()[1:]:
                continue
        if keyword == ".include":
            target = os.path.normpath(os.path.join(ROOT, "benches", words[1].strip("\"'")))
            if os.path.relpath(target, ROOT).startswith("spice" + os.sep) and not defines_cell(target):
                deck.append(f".include {target}")
            continue
        deck.append(line)
    text = "\n".join(deck) + "\n"
    if control is not None:
        text = text[:text.lower().index(".control")] + control
    return text


def defines_cell(path):
    with open(path) as handle:
        return any(name in CELLS for name in read_cells(handle.read()))


def quad_fit(figures):
    """K, the conductance at equal gates and the cubic residual of one quad device."""
    steps = numpy.array([0.05, 0.1, 0.2, 0.28])
    conductances = numpy.array([figures[f"g_{int(step * 1000)}_us"] for step in steps]) * 1e-6
    slope, intercept = numpy.polyfit(steps, conductances, 1)
    # i = g v (1 - a3 v^2) at 75 mV a side: HD3 = a3 V^2 / 4
    return {"kq": slope, "g_zero": intercept, "a3": 4 * figures["hd3_pct"] / 100 / 0.075 ** 2,
            "g_sum": figures["g_sum_us"] * 1e-6, "c_quad": figures["c_gate_ff"] * 1e-15}


def tune_fit(figures):
    """The law G = (VTUNE - V0) / (Rt Vx) through the tune bench's three points, Vx = VCM / 5."""
    points = numpy.array([0.4, 1.0, 1.6])
    conductances = numpy.array([figures["g_lo_us"], figures["g_mid_us"], figures["g_hi_us"]]) * 1e-6
    slope, intercept = numpy.polyfit(points, conductances, 1)
    vx = figures["vcm"] / 5
    return {"v0": -intercept / slope, "rt": 1 / (slope * vx), "vx": vx, "vc2": figures["vc2"],
            "preset": figures["d_mv"] / 1000, "vcm_tune": figures["vcm"],
            "law_residual_pct": 100 * numpy.max(numpy.abs(numpy.polyval([slope, intercept], points)
                                                          / conductances - 1))}


def agc_fit(figures):
    """OTA gm and zero resistor that give the agc bench's crossover and margin on its plant."""
    omega = 2 * math.pi * figures["f_cross_khz"] * 1e3
    margin = math.radians(figures["pm_deg"])
    # L = plant gm (1 + s Rz C) / (s^2 C): the margin is the zero's phase at the crossover
    return {"set_gain": figures["amp_mv"] / 150, "r_zero": math.tan(margin) / (omega * C_INT),
            "gm_ota": omega ** 2 * C_INT * math.cos(margin) / AGC_PLANT, "c_int": C_INT}


def gain_fit(frequencies, gains):
    """a0 / ((1 + s / wp)(1 + s / w2)) through the measured gain: a start on a grid of w2, then
    Gauss-Newton on the complex logarithm, so that gain and phase weigh alike."""
    best = None
    for pole in numpy.geomspace(2e6, 1e9, 200):
        inverse = 1 / (gains * (1 + 1j * frequencies / pole))
        # 1 / (gain (1 + s / w2)) = 1 / a0 + j f / (a0 fp)
        u = numpy.mean(inverse.real)
        v = numpy.sum(inverse.imag * frequencies) / numpy.sum(frequencies ** 2)
        if u > 0 and v > 0:
            error = numpy.max(numpy.abs(shape(frequencies, (1 / u, u / v, pole)) / gains - 1))
            if best is None or error < best[0]:
                best = (error, numpy.log([1 / u, u / v, pole]))
    if best is None:
        raise BenchError("the COA's gain fits no two-pole form")
    guess = best[1]
    for _ in range(30):
        residual = numpy.log(shape(frequencies, numpy.exp(guess)) / gains)
        jacobian = numpy.empty((len(frequencies), 3), dtype=complex)
        for index in range(3):
            step = numpy.zeros(3)
            step[index] = 1e-6
            jacobian[:, index] = (numpy.log(shape(frequencies, numpy.exp(guess + step)) / gains) - residual) / 1e-6
        stacked = numpy.concatenate([jacobian.real, jacobian.imag])
        update = numpy.linalg.lstsq(stacked, -numpy.concatenate([residual.real, residual.imag]), rcond=None)[0]
        guess = guess + update
        if numpy.max(numpy.abs(update)) < 1e-9:
            break
    a0, first, pole = numpy.exp(guess)
    error = numpy.max(numpy.abs(shape(frequencies, (a0, first, pole)) / gains - 1))
    return {"a0": a0, "gbw": a0 * first, "pole": pole, "fit_error_pct": 100 * error}


def shape(frequencies, parameters):
    a0, first, pole = parameters
    return a0 / ((1 + 1j * frequencies / first) * (1 + 1j * frequencies / pole))


# The operating point by a transient straight away, where the coa bench's own runs end up after
# its gmin and source stepping have failed: a third of the time
COA_CONTROL = """.option optran=0 0 0 100n 10u 0
.control
op
{followers}
ac lin 18 {low} {high}
let a = (i(vmpa) - i(vmna)) / 4
let yload = (i(vmpa) - i(vmna)) / (v(opa) - v(ona))
let zin = (v(pa) - v(na)) / 2
wrdata {name}_gain.txt real(a) imag(a) real(yload) imag(yload)
let rin = real(zin)
meas ac r_in find rin at=1e6
alter IDP acmag = 0
alter IDN acmag = 0
alter VMPA acmag = 1
alter VMNA acmag = 1
alter VMNA acphase = 180
ac lin 1 1e6 1e6
let yout = -(i(vmpa) - i(vmna)) / (v(opa) - v(ona))
let g_out = real(yout)
let c_out = imag(yout) / (2 * pi * 1e6)
print g_out c_out
.endc
.end
"""

# The supply current at the operating point, and the smallest of the output stage's four limits
# with the outputs at the swing ends, as the coa bench reads them
COA_DC_CONTROL = """.option optran=0 0 0 100n 10u 0
.control
op
let idd_ua = -i(vdda) * 1e6
print idd_ua
dc IDC -4u 4u 8u
let iop = i(vopc) * 1e6
let ion = i(vonc) * 1e6
let op_source = vecmax(iop)
let op_sink = -vecmin(iop)
let on_source = vecmax(ion)
let on_sink = -vecmin(ion)
print op_source op_sink on_source on_sink
.endc
.end
"""


OUTBUF_CONTROL = """.control
alter CP = 1e-18
alter CN = 1e-18
ac lin 1 1e6 1e6
let yin = -i(vp) / v(inp)
let g_buffer = real(yin)
let c_buffer = imag(yin) / (2 * pi * 1e6)
let buffer_gain = mag(v(out) / (v(inp) - v(inn)))
print g_buffer c_buffer buffer_gain
.endc
.end
"""


def outbuf_fit(folder, preamble):
    """The output buffer's gain and the admittance that it puts on each core node."""
    log = run_ngspice(block_deck("benches/outbuf.sp", preamble, OUTBUF_CONTROL), folder, "outbuf", PROBLEMS)
    return printed(log, ["g_buffer", "c_buffer", "buffer_gain"])


def read_columns(path, count):
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] < 2 * count or len(data) < 3:
        raise BenchError(f"{path}: {data.shape[1]} columns, want {2 * count}")
    return data


def coa_fit(folder, preamble, number_, drawn, followers):
    """The COA's gain, input resistance and output admittance from the coa bench's gain section,
    with the COA as drawn where the core is, and the transconductance of its input followers."""
    name = f"coa{number_}"
    control = COA_CONTROL.format(low=AC_BAND[0], high=AC_BAND[1], name=name,
                                 followers=follower_lines("xa", followers))
    text = block_deck("benches/coa.sp", preamble, control)
    if drawn is not None:
        text, count = re.subn(r"(?im)^(XA\s.*\s)coa\s*$", rf"\1coa_drawn{number_}", text)
        if count != 1:
            raise BenchError("the coa bench has no single gain section XA")
        text = text.replace(".control", "* THE COA AS DRAWN\n" + "\n".join(drawn) + "\n\n.control", 1)
    log = run_ngspice(text, folder, name, PROBLEMS)
    data = read_columns(os.path.join(folder, f"{name}_gain.txt"), 4)
    frequencies = data[:, 0]
    gains = data[:, 1] + 1j * data[:, 3]
    loads = data[:, 5] + 1j * data[:, 7]
    figures = printed(log, ["r_in", "g_out", "c_out"] + [f"gm_{index}" for index in range(len(followers))])
    # The bench reads the current that reaches the load, and the model's COA carries its own
    # output admittance: the fit takes the current into a short.
    output = figures["g_out"] + 2j * math.pi * frequencies * figures["c_out"]
    fitted = gain_fit(frequencies, gains * (1 + output / loads))
    at = numpy.argmin(numpy.abs(frequencies - 1.25e6))
    fitted.update(figures)
    fitted["gain_db"] = 20 * math.log10(abs(gains[at]))
    return fitted


# THE CORE'S NETLIST

def core_cell(netlist_text):
    cells = read_cells(netlist_text)
    if "core" not in cells:
        raise BenchError("no .subckt core in the netlist")
    return cells["core"]


def element_nets(line):
    words, _ = split_element(line)
    if words[0].upper().startswith("C"):
        return words[1:3]
    return words[1:-1]


def drawn_coa(core, number_):
    """One COA of the drawn core as a subcircuit in the coa cell's port order: every device of the
    extracted core on that COA's inner nets or its own ports, and every capacitor on its inner
    nets, whose far end is tied to VSS where it lies outside the COA. None for a schematic core,
    whose COAs are instances of the coa cell."""
    if any(line.split()[-1].lower() == "coa" for line in core["body"] if line[0] in "Xx"):
        return None
    spec = COAS[number_]
    ports = spec["nets"]
    # Nets that extraction left unnamed (a_X_Y#, between resistor segments) are the COA's where a
    # device joins them to its inner nets.
    named = {net for line in core["body"] if line[0] in "XxCc" for net in element_nets(line)
             if net.startswith(spec["prefixes"])}
    devices = [element_nets(line) for line in core["body"] if line[0] in "Xx"]
    grown = True
    while grown:
        grown = False
        for nets in devices:
            if any(net in named for net in nets):
                for net in nets:
                    if "#" in net and net not in named:
                        named.add(net)
                        grown = True
    inner = named.__contains__
    lines = []
    for line in core["body"]:
        if line[0] not in "XxCc":
            continue
        nets = element_nets(line)
        if line[0] in "Cc":
            if not any(inner(net) for net in nets):
                continue
        elif not all(inner(net) or net in ports for net in nets) or all(net in SIGNALS or net in SHARED
                                                                          for net in nets):
            continue
        words = line.split()
        for index in range(1, 1 + len(nets)):
            if not inner(words[index]) and words[index] not in ports:
                words[index] = "VSS"
        lines.append(" ".join(words))
    return [f".subckt coa_drawn{number_} {' '.join(ports)}"] + lines + [".ends"]


def input_followers(core, number_):
    """The extracted devices that follow Y onto each input of one COA (XMX of its two input
    conveyors), as (name, model); none for a schematic core."""
    spec = COAS[number_]
    found = []
    for conveyor, net in zip(spec["prefixes"][1:3], spec["nets"][2:4]):
        for line in core["body"]:
            words, _ = split_element(line)
            if line[0] in "Xx" and len(words) == 6 and words[2] == conveyor + "B" and \
                    {words[1], words[3]} == {net, conveyor + "D"}:
                found.append((words[0].lower(), words[5].lower()))
    return found


def follower_lines(path, followers):
    return "\n".join(f"let gm_{index} = @m.{path}.{name}.m{model}[gm]\nprint gm_{index}"
                     for index, (name, model) in enumerate(followers))


def passives(core, folder, preamble):
    """Capacitors and the lead resistor between the core's signal nets, each device measured at
    the corner, and the wiring at those nets, as the model's parameters."""
    values = {name: 0.0 for name in list(ACROSS.values()) + list(SHUNT.values())}
    tests, resistors = [], []
    for line in core["body"]:
        words, parameters = split_element(line)
        if not words or not words[0].upper().startswith(("X", "C")):
            continue
        ends = words[1:3]
        inside = [end for end in ends if end in SIGNALS]
        if not inside:
            continue
        model = words[-1].lower() if words[0].upper().startswith("X") else ""
        internal = any(end.startswith(COAS[1]["prefixes"] + COAS[2]["prefixes"]) for end in ends)
        if words[0].upper().startswith("C") and len(words) >= 4 and "=" not in words[3]:
            if not internal:  # a COA's own wiring is in the coa bench's run
                add_capacitor(values, ends, number(words[3]))
        elif "cap_mim" in model and internal:
            continue  # a COA's own capacitor (the cmfb's sense), carried in its output admittance
        elif "cap_mim" in model:
            tests.append((f"Xc{len(tests) + 1} t{len(tests) + 1} 0 {words[-1]} {parameters}", ends))
        elif "res_" in model and len(inside) == 2:
            resistors.append(f"Xr{len(resistors) + 1} r{len(resistors) + 1} 0 0 {words[-1]} {parameters}")
    if not tests or not resistors:
        raise BenchError("the core holds no capacitor or no lead resistor between its signal nets")
    lines = [f"{test} \nVt{index} t{index} 0 dc 0 ac 1" for index, (test, _) in enumerate(tests, 1)]
    lines += [f"{resistor}\nVr{index} r{index} 0 dc 1" for index, resistor in enumerate(resistors, 1)]
    control = [".control", "op"] + [f"let rr{index} = -1 / i(vr{index})" for index in range(1, len(resistors) + 1)]
    control += [f"print rr{index}" for index in range(1, len(resistors) + 1)]
    control += ["ac lin 1 1e6 1e6"] + [f"let cc{index} = -imag(i(vt{index})) / (2 * pi * 1e6)"
                                        for index in range(1, len(tests) + 1)]
    control += [f"print cc{index}" for index in range(1, len(tests) + 1)] + [".endc", ".end", ""]
    text = "\n".join(["Roscoa model bench: the core's capacitors and lead resistor at the corner"] + preamble
                     + lines + control)
    names = [f"cc{index}" for index in range(1, len(tests) + 1)] + [f"rr{index}" for index in range(1, len(resistors) + 1)]
    figures = printed(run_ngspice(text, folder, "passives", PROBLEMS), names)
    for index, (_, ends) in enumerate(tests, 1):
        add_capacitor(values, ends, figures[f"cc{index}"])
    leads = [figures[f"rr{index}"] for index in range(1, len(resistors) + 1)]
    values["r_lead"] = sum(leads) / len(leads)
    return values


def add_capacitor(values, ends, value):
    """One capacitor of the balanced core, counted per side: each pair in the model stands for
    both polarities, so a side gets half of what its net and its twin's net carry."""
    first, second = ends
    if first in SIGNALS and second in SIGNALS:
        if TWIN[first] == second:
            # across a pair: twice the capacitance from each side to the common mode
            values[SHUNT[first if first in POSITIVE else second]] += 2 * value
            return
        for (one, other), name in ACROSS.items():
            for a, b in ((first, second), (second, first), (TWIN[first], TWIN[second]), (TWIN[second], TWIN[first])):
                if (a, b) == (one, other):
                    values[name] += value / 2
                    return
            for a, b in ((first, TWIN[second]), (TWIN[second], first), (TWIN[first], second),
                         (second, TWIN[first])):
                if (a, b) == (one, other):
                    # the opposite polarity: a negative coupling and a shunt at each end
                    values[name] -= value / 2
                    values[SHUNT[first if first in POSITIVE else TWIN[first]]] += value
                    values[SHUNT[second if second in POSITIVE else TWIN[second]]] += value
                    return
        # between pairs the model does not join: a shunt at each end
        values[SHUNT[first if first in POSITIVE else TWIN[first]]] += value / 2
        values[SHUNT[second if second in POSITIVE else TWIN[second]]] += value / 2
        return
    inside = first if first in SIGNALS else second
    values[SHUNT[inside if inside in POSITIVE else TWIN[inside]]] += value / 2


# RUNS OF THE WHOLE IP
# The osc bench's circuit, with its control block replaced by three short runs; the model runs in
# the same circuit with the IP's instance replaced by the Verilog-A device.

def ip_deck(preamble, model_line=None, runs=RUNS):
    text = block_deck("benches/osc.sp", preamble, "")
    if model_line is not None:
        text, count = re.subn(r"(?im)^XIP\s+(.*)\sroscoa\s*$", r"NIP \1 roscoa_model", text)
        if count != 1:
            raise BenchError("the osc bench has no single XIP instance of roscoa")
        text += model_line + "\n"
    lines = [text, ".control", "set wr_singlescale", "set wr_vecnames", "save v(outi) v(outq) v(vmid)"]
    if model_line is not None:
        lines.insert(2, f"pre_osdi {OSDI}")
    for vtune, stop in runs:
        lines += [f"alterparam vtune={vtune}", "reset", f"tran 5n {stop:g} 0 20n",
                  "linearize v(outi) v(outq) v(vmid)", "let di = v(outi) - v(vmid)", "let dq = v(outq) - v(vmid)",
                  f"wrdata {{label}}_{vtune:.2f}.txt di dq", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def ip_operating_point(folder, preamble, followers):
    """VCM over VMID and the input followers' transconductance in the whole IP, enabled, at its
    operating point. The bias cell's supply monitor returns its current through VCM, which the
    tune bench does not load, and the coa bench's loop holds the inputs at another level than
    the running core does."""
    text = block_deck("benches/osc.sp", preamble, ".control\nop\nlet vcm_ratio = v(xip.vcm) / v(vmid)\n"
                                                   "print vcm_ratio\n" + follower_lines("xip.xcore", followers)
                                                   + "\n.endc\n.end\n")
    text, count = re.subn(r"(?im)^(VEN\s+\S+\s+\S+)\s.*$", r"\1 dc {vdd}", text)
    if count != 1:
        raise BenchError("the osc bench has no single enable source VEN")
    return printed(run_ngspice(text, folder, "ip_op", PROBLEMS),
                   ["vcm_ratio"] + [f"gm_{index}" for index in range(len(followers))])


def frequencies(folder, label, deck):
    for vtune, _ in RUNS:
        stale = os.path.join(folder, f"{label}_{vtune:.2f}.txt")
        if os.path.exists(stale):
            os.remove(stale)
    run_ngspice(deck.replace("{label}", label), folder, label, PROBLEMS)
    found = {}
    for vtune, stop in RUNS:
        record = os.path.join(folder, f"{label}_{vtune:.2f}.txt")
        try:
            time, inphase, quadrature = sine.read(record, stop)
            found[vtune] = sine.measure_pair(time, inphase, quadrature, CYCLES)["f_hz"] / 1e6
        except sine.BadRecord as error:
            raise BenchError(f"{label} at VTUNE = {vtune} V: {error}") from None
    return found


def write_spiceinit(folder):
    init = os.path.join(folder, ".spiceinit")
    if not os.path.exists(init):
        with open(init, "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")


def model_card(parameters):
    words = [f"{name}={value:.6g}" for name, value in sorted(parameters.items())]
    lines, line = [], ".model roscoa_model roscoa"
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line])


def main():
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    if not os.path.isfile(OSDI):
        raise BenchError(f"{OSDI} is not built (make model)")
    netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    os.makedirs(folder, exist_ok=True)
    with open(netlist) as handle:
        netlist_text = handle.read()
    for cell in CELLS:
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", netlist_text, re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"cell {cell} is not in the netlist")
    preamble = header_lines() + [f".include {netlist}"]
    write_spiceinit(folder)
    core = core_cell(netlist_text)

    # FIT
    parameters = {}
    quad = quad_fit(printed(run_ngspice(block_deck("benches/quad.sp", preamble), folder, "quad", PROBLEMS),
                            ["g_50_us", "g_100_us", "g_200_us", "g_280_us", "hd3_pct", "g_sum_us", "c_gate_ff"]))
    tune_figures = printed(run_ngspice(block_deck("benches/tune.sp", preamble), folder, "tune", PROBLEMS),
                           ["g_lo_us", "g_mid_us", "g_hi_us", "vcm", "vc2", "d_mv", "idd_ua"])
    tune = tune_fit(tune_figures)
    agc_figures = printed(run_ngspice(block_deck("benches/agc.sp", preamble), folder, "agc", PROBLEMS),
                          ["amp_mv", "pm_deg", "f_cross_khz", "idd_ua"])
    agc = agc_fit(agc_figures)
    coa_dc = printed(run_ngspice(block_deck("benches/coa.sp", preamble, COA_DC_CONTROL), folder, "coa_dc", PROBLEMS),
                     ["idd_ua", "op_source", "op_sink", "on_source", "on_sink"])
    coa_dc["ipk_ua"] = min(coa_dc[name] for name in ("op_source", "op_sink", "on_source", "on_sink"))
    followers = {index: input_followers(core, index) for index in COAS}
    coas = {index: coa_fit(folder, preamble, index, drawn_coa(core, index), followers[index]) for index in COAS}
    operating = ip_operating_point(folder, preamble, followers[1] + followers[2])
    # Each COA input is its follower's gm in parallel with the rest of the X node, which the bench's
    # resistance gives; the follower's gm is the core's, at the core's operating point.
    for index, coa in coas.items():
        offset = 0 if index == 1 else len(followers[1])
        shift = [operating[f"gm_{offset + number_}"] - coa[f"gm_{number_}"] for number_ in range(len(followers[index]))]
        coa["r_in_core"] = 1 / (1 / coa["r_in"] + (sum(shift) / len(shift) if shift else 0.0))
        coa["i_max"] = coa_dc["ipk_ua"] * 1e-6
    core_values = passives(core, folder, preamble)
    buffer = outbuf_fit(folder, preamble)
    for name in ("c_v1", "c_v2"):
        core_values[name] += buffer["c_buffer"]

    parameters.update({key: quad[key] for key in ("kq", "g_zero", "a3", "g_sum", "c_quad")})
    parameters.update({key: tune[key] for key in ("v0", "rt", "vc2", "preset", "vcm_tune")})
    parameters["vcm_ratio"] = operating["vcm_ratio"]
    parameters.update({key: agc[key] for key in ("set_gain", "r_zero", "gm_ota", "c_int")})
    parameters["i_ota"] = 0.1 * agc["gm_ota"]
    for index, coa in coas.items():
        for key in ("a0", "gbw", "pole", "g_out", "c_out", "i_max"):
            parameters[f"{key}_{index}"] = coa[key]
        parameters[f"r_in_{index}"] = coa["r_in_core"]
    parameters.update(core_values)
    parameters["buffer_gain"] = buffer["buffer_gain"]
    parameters["idd"] = (2 * coa_dc["idd_ua"] + tune_figures["idd_ua"] + agc_figures["idd_ua"]) * 1e-6 + IDD_REST

    # COMPARE
    transistors = frequencies(folder, "transistors", ip_deck(preamble))
    model = frequencies(folder, "model", ip_deck(preamble, model_card(parameters)))
    errors = {vtune: 100 * (model[vtune] / transistors[vtune] - 1) for vtune in transistors}

    lines = [f"f_err_pct = {max(abs(error) for error in errors.values()):.6g}"]
    for vtune, error in errors.items():
        tag = f"{int(round(vtune * 10)):02d}"
        lines += [f"f_transistors_{tag}_mhz = {transistors[vtune]:.6g}", f"f_model_{tag}_mhz = {model[vtune]:.6g}",
                  f"f_err_{tag}_pct = {error:.6g}"]
    for index, coa in coas.items():
        lines += [f"fit_coa{index}_gain_db = {coa['gain_db']:.6g}", f"fit_coa{index}_a0 = {coa['a0']:.6g}",
                  f"fit_coa{index}_gbw_mhz = {coa['gbw'] / 1e6:.6g}", f"fit_coa{index}_pole_mhz = {coa['pole'] / 1e6:.6g}",
                  f"fit_coa{index}_error_pct = {coa['fit_error_pct']:.6g}",
                  f"fit_coa{index}_rin_kohm = {coa['r_in_core'] / 1e3:.6g}",
                  f"fit_coa{index}_rin_bench_kohm = {coa['r_in'] / 1e3:.6g}",
                  f"fit_coa{index}_imax_ua = {coa['i_max'] * 1e6:.6g}",
                  f"fit_coa{index}_gout_us = {coa['g_out'] * 1e6:.6g}", f"fit_coa{index}_cout_ff = {coa['c_out'] * 1e15:.6g}"]
    lines += [f"fit_kq_us_per_v = {quad['kq'] * 1e6:.6g}", f"fit_g_zero_us = {quad['g_zero'] * 1e6:.6g}",
              f"fit_g_sum_us = {quad['g_sum'] * 1e6:.6g}", f"fit_a3_per_v2 = {quad['a3']:.6g}",
              f"fit_c_quad_ff = {quad['c_quad'] * 1e15:.6g}",
              f"fit_v0_v = {tune['v0']:.6g}", f"fit_rt_kohm = {tune['rt'] / 1e3:.6g}", f"fit_vx_mv = {tune['vx'] * 1e3:.6g}",
              f"fit_law_residual_pct = {tune['law_residual_pct']:.6g}", f"fit_vc2_v = {tune['vc2']:.6g}",
              f"fit_vcm_ratio = {parameters['vcm_ratio']:.6g}",
              f"fit_set_gain = {agc['set_gain']:.6g}", f"fit_gm_ota_us = {agc['gm_ota'] * 1e6:.6g}",
              f"fit_r_zero_kohm = {agc['r_zero'] / 1e3:.6g}",
              f"fit_c2a_pf = {core_values['c2a'] * 1e12:.6g}", f"fit_c2b_pf = {core_values['c2b'] * 1e12:.6g}",
              f"fit_c4_pf = {core_values['c4'] * 1e12:.6g}", f"fit_r_lead_kohm = {core_values['r_lead'] / 1e3:.6g}",
              f"fit_buffer_gain = {buffer['buffer_gain']:.6g}", f"fit_c_buffer_ff = {buffer['c_buffer'] * 1e15:.6g}",
              f"fit_g_buffer_us = {buffer['g_buffer'] * 1e6:.6g}", f"fit_idd_ua = {parameters['idd'] * 1e6:.6g}"]
    lines += [f"fit_{name}_ff = {core_values[name] * 1e15:.6g}" for name in SHUNT.values()]
    with open(os.path.join(folder, "model.cir"), "w") as handle:
        handle.write(model_card(parameters) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"model: {error}")
