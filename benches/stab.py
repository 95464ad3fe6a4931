#!/usr/bin/env python3
import cmath
import math
import os
import re
import subprocess
import sys

COA_LEVEL = "spice/coa.spice"
SWEEP = "dec 20 1 3g"
BIAS = "5u"


class BenchError(Exception):
    pass


# NETLIST

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line for line in lines if line.strip() and not line.lstrip().startswith("*")]


def read_cells(text):
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = {"name": words[1], "ports": ports, "body": []}
            cells[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current["body"].append(line)
    return cells


def split_element(line):
    # Nets and the model come before the first parameter; quoted expressions only follow an "=".
    match = re.search(r"\s\S+=", line)
    if match is None:
        return line.split(), ""
    return line[:match.start()].split(), line[match.start():]


def gate_indices(words, kind):
    letter = words[0][0].lower()
    model = words[-1].lower()
    if kind == "mos" and (letter == "m" or (letter == "x" and "fet" in model)):
        return [2]
    if kind == "quad" and letter == "x" and model == "quad":
        return [5, 6]
    return []


def open_cell(cell, name, breaks):
    """Copy a cell with every gate of the given kind on each break net moved to a new net.

    Returns the text and, for each break, whether its driver net had to be added as a port.
    Added ports follow the cell's own: the driver net where it is internal, then the load net.
    """
    ports = list(cell["ports"])
    port_keys = {port.lower() for port in ports}
    body = [split_element(line) for line in cell["body"]]
    added = []
    for net, kind in breaks:
        load = f"{net}_LOAD"
        moved = 0
        for words, _ in body:
            for index in gate_indices(words, kind):
                if index < len(words) - 1 and words[index].lower() == net.lower():
                    words[index] = load
                    moved += 1
        if moved == 0:
            raise BenchError(f"no {kind} gate on net {net} in cell {cell['name']}")
        internal = net.lower() not in port_keys
        if internal:
            ports.append(net)
        ports.append(load)
        added.append(internal)
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [" ".join(words) + tail for words, tail in body]
    lines.append(f".ends {name}")
    return "\n".join(lines), added


def open_level(level, name, opened):
    """Copy a SPICE level with the instances of opened cells moved to their copies.

    opened maps a cell name to its copy's name, the cell's ports, its break nets and whether each
    was added as a port. Returns the text, the ports added to the level, and one record
    (instance, net, driver, load) for each break, in the level's own net names.
    """
    ports = list(level["ports"])
    keys = {port.lower() for port in ports}
    body = []
    records = []
    for line in level["body"]:
        words, tail = split_element(line)
        model = words[-1].lower()
        if words[0][0].lower() == "x" and model in opened:
            copy, cell_ports, nets, added = opened[model]
            pins = words[1:-1]
            position = {port.lower(): index for index, port in enumerate(cell_ports)}
            extra = []
            for net, internal in zip(nets, added):
                tag = f"{words[0]}_{net}"
                driver = tag if internal else pins[position[net.lower()]]
                load = f"{tag}_LOAD"
                extra += [driver, load] if internal else [load]
                for item in (driver, load):
                    if item.lower() not in keys:
                        ports.append(item)
                        keys.add(item.lower())
                records.append((words[0], net, driver, load))
            words = [words[0]] + pins + extra + [copy]
        body.append(" ".join(words) + tail)
    text = "\n".join([f".subckt {name} {' '.join(ports)}"] + body + [f".ends {name}"])
    return text, ports[len(level["ports"]):], records


def coa_loops(name, prefix, level, added, records, base):
    """Nets for an opened COA and its cmfb loops: the output common mode and the YB replica."""
    names = {port.lower(): net for port, net in zip(level["ports"], base)}
    names.update({port.lower(): f"{prefix}_{port.lower()}" for port in added})
    nets = base + [names[port.lower()] for port in added]
    loops = []
    for _, net, driver, load in records:
        if net.upper() == "REF":
            loops.append(Loop(f"{name}_cm", "se", [(names[driver.lower()], names[load.lower()])]))
        elif net.upper() == "RX":
            loops.append(Loop(f"{name}_replica", "se", [(names[driver.lower()], names[load.lower()])]))
    if len(loops) != 2:
        raise BenchError(f"{level['name']} holds {len(loops)} cmfb loops, expected two")
    return nets, loops


def connect(cell, nets, prefix):
    """Nets for an instance, by port name. Each IB port gets its own bias sink."""
    result, bias = [], []
    for port in cell["ports"]:
        key = port.upper()
        if key in nets:
            result.append(nets[key])
        elif key.startswith("IB"):
            result.append(f"{prefix}_{port.lower()}")
            bias.append(f"I{prefix.upper()}_{key} {prefix}_{port.lower()} 0 {BIAS}")
        else:
            raise BenchError(f"{cell['name']} has a port {port} that the bench does not drive")
    return result, bias


def place(cell, name, breaks, nets, prefix):
    """An opened copy of a cell, its instance nets, its bias sinks and a probe pair for each break."""
    text, added = open_cell(cell, f"{name}_open", breaks)
    instance, bias = connect(cell, nets, prefix)
    probes = []
    for (net, _), internal in zip(breaks, added):
        driver = f"{prefix}_{net.lower()}" if internal else nets[net.upper()]
        load = f"{prefix}_{net.lower()}_load"
        instance += [driver, load] if internal else [load]
        probes.append((driver, load))
    line = f"X{prefix.upper()} {' '.join(instance)} {name}_open"
    return text, [line] + bias, probes


# LOOPS
# Each loop is a name, a mode and its probes (a series source from driver net to load net and a
# shunt current into the driver net). Sources are added with zero AC drive and switched in turn.

class Loop:
    def __init__(self, name, mode, probes):
        self.name = name
        self.mode = mode
        self.probes = probes

    def sources(self):
        lines = []
        for index, (driver, load) in enumerate(self.probes):
            phase = " 180" if self.mode == "dm" and index == 1 else ""
            lines.append(f"Vp_{self.name}_{index} {driver} {load} dc 0 ac 0{phase}")
            lines.append(f"Ip_{self.name}_{index} 0 {driver} dc 0 ac 0{phase}")
        return lines

    def drive(self):
        # AC magnitude of each series and each shunt source, for a unit injection in the loop's mode
        if self.mode == "se":
            return 1.0, 1.0
        return 0.5, 1.0

    def vectors(self):
        names = [f"v({driver})" for driver, _ in self.probes]
        names += [f"i(vp_{self.name}_{index})" for index in range(len(self.probes))]
        return names

    def control(self, folder):
        voltage, current = self.drive()
        count = len(self.probes)
        lines = []
        for run, (vmag, imag) in (("v", (voltage, 0)), ("i", (0, current))):
            for index in range(count):
                lines.append(f"alter vp_{self.name}_{index} acmag={vmag}")
                lines.append(f"alter ip_{self.name}_{index} acmag={imag}")
            lines.append(f"ac {SWEEP}")
            lines.append(f"wrdata {folder}/{self.name}_{run}.txt {' '.join(self.vectors())}")
            lines.append("destroy all")
        for index in range(count):
            lines.append(f"alter vp_{self.name}_{index} acmag=0")
            lines.append(f"alter ip_{self.name}_{index} acmag=0")
        return lines


def read_wrdata(path, columns):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}: not a number in {line[:60]!r}") from None
        if len(values) != 3 * columns:
            raise BenchError(f"{path}: {len(values)} columns, want {3 * columns}")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}: a value is not finite")
        rows.append((values[0], [complex(values[3 * k + 1], values[3 * k + 2]) for k in range(columns)]))
    if len(rows) < 20:
        raise BenchError(f"{path}: {len(rows)} frequencies, the sweep did not finish")
    return rows


def return_ratio(loop, folder):
    """Tian's return ratio, from the voltage-driven and the current-driven runs."""
    count = len(loop.probes)
    voltage_run = read_wrdata(f"{folder}/{loop.name}_v.txt", 2 * count)
    current_run = read_wrdata(f"{folder}/{loop.name}_i.txt", 2 * count)
    if len(voltage_run) != len(current_run):
        raise BenchError(f"{loop.name}: the two runs differ in length")
    frequency, ratio = [], []
    for (f1, first), (f2, second) in zip(voltage_run, current_run):
        if abs(f1 - f2) > 1e-9 * f1:
            raise BenchError(f"{loop.name}: the two runs differ in frequency")
        if loop.mode == "se":
            a, b, c, d = first[0], first[1], second[0], second[1]
        else:
            a, b = first[0] - first[1], (first[2] - first[3]) / 2
            c, d = second[0] - second[1], (second[2] - second[3]) / 2
        denominator = 2 * (b * c - a * d) + a + d
        if denominator == 0 or denominator == 1:
            raise BenchError(f"{loop.name}: degenerate probe data at {f1:.4g} Hz")
        frequency.append(f1)
        ratio.append(-1 / (1 - 1 / denominator))
    return frequency, ratio


def margin(frequency, ratio):
    """Crossover and phase margin at the highest-frequency unity crossing of |T|."""
    phase = [math.degrees(cmath.phase(ratio[0]))]
    for value in ratio[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        phase.append(phase[-1] + step - 360 * round(step / 360))
    level = [math.log10(abs(value)) if value != 0 else -300 for value in ratio]
    crossing = None
    for index in range(len(level) - 1):
        if (level[index] >= 0) != (level[index + 1] >= 0):
            crossing = index
    if crossing is None:
        raise BenchError("no unity crossing of the loop gain")
    if level[-1] >= 0:
        raise BenchError("the loop gain is above unity at the end of the sweep")
    share = level[crossing] / (level[crossing] - level[crossing + 1])
    low, high = math.log10(frequency[crossing]), math.log10(frequency[crossing + 1])
    cross = 10 ** (low + share * (high - low))
    angle = phase[crossing] + share * (phase[crossing + 1] - phase[crossing])
    pm = (180 + angle + 180) % 360 - 180
    return cross, pm


# DECK

def build(netlist_text, coa_text, netlist, header, folder):
    cells = read_cells(netlist_text)
    levels = read_cells(coa_text)
    for name in ("doccii", "cmfb", "quad", "quadin", "tune", "vcm", "outbuf"):
        if name not in cells:
            raise BenchError(f"cell {name} is not in the netlist")
    if "coa" not in levels:
        raise BenchError(f"{COA_LEVEL} holds no coa")

    # COA LEVEL
    # The cmfb is opened at its amplifier's gate on the sensed output common mode (REF) and at
    # the replica amplifier's input (RX), which follows YB through two source followers. Both
    # COAs use the opened copy.
    cmfb_breaks = [("REF", "mos"), ("RX", "mos")]
    cmfb_open, cmfb_added = open_cell(cells["cmfb"], "cmfb_open", cmfb_breaks)
    opened = {"cmfb": ("cmfb_open", cells["cmfb"]["ports"], [net for net, _ in cmfb_breaks], cmfb_added)}
    coa_open, coa_added, coa_records = open_level(levels["coa"], "coa_open", opened)

    # the core's capacitors in 10 um units as drawn: 8 for C2b and C4, 9 for C2a
    mim = "sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=8 m=8"
    mim_in = "sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=9 m=9"
    kick = "sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1"
    lead = "0 sky130_fd_pr__res_high_po_0p35 W=0.35 L=12 mult=1 m=1"  # in series with C4, as in the core
    supply = {"VDD": "vdd", "VSS": "0"}
    loops = []
    copies = [cmfb_open, coa_open]
    deck = [
        "* SUPPLY AND REFERENCES",
        "VDD vdd 0 {vdd}",
        "VCM vcm 0 0.5",
        "VC1 vc1 0 1.40",
        "VC2 vc2 0 1.30",
        "VG4 vg4 0 1.30",
        "VHOLD hold 0 0.5",
    ]

    # ALL-PASS SECTION
    # V2 and the integrator inputs are held at VCM. R3 and C2b are on the load side of the break.
    ports = dict(supply, P="a_p1", N="a_n1", OP="a_v1p", ON="a_v1n", VCM="vcm", TRIM="a_trim", RST="vdd")
    base, bias = connect(levels["coa"], ports, "a")
    nets, cmfb_loop = coa_loops("coa1", "a", levels["coa"], coa_added, coa_records, base)
    deck += [""] + bias + [
        "XA " + " ".join(nets) + " coa_open",
        "XA_R1 hold hold a_p1 a_n1 vc1 vc2 0 quadin",
        f"XA_C2AP hold a_p1 {mim_in}",
        f"XA_C2AN hold a_n1 {mim_in}",
        "XA_R3 a_v1nf a_v1pf a_p1 a_n1 vc1 vc2 0 quad",
        f"XA_C2BP a_v1nf a_p1 {mim}",
        f"XA_C2BN a_v1pf a_n1 {mim}",
        "XA_R4 a_v1p a_v1n hold hold vc1 vg4 0 quad",
        f"XA_CKP 0 a_p1 {kick}",
        f"XA_CKN 0 a_n1 {kick}",
        "CA_P1 a_p1 0 200f",
        "CA_N1 a_n1 0 200f",
        "CA_V1P a_v1p 0 20f",
        "CA_V1N a_v1n 0 20f",
    ]
    loops.append(Loop("coa1_dm", "dm", [("a_v1p", "a_v1pf"), ("a_v1n", "a_v1nf")]))
    loops += cmfb_loop

    # INTEGRATOR
    # The chokes close the loop at DC only. They sit on the driver side, so T is that of C4 alone.
    ports = dict(supply, P="b_p2", N="b_n2", OP="b_v2p", ON="b_v2n", VCM="vcm", TRIM="b_trim", RST="vdd")
    base, bias = connect(levels["coa"], ports, "b")
    nets, cmfb_loop = coa_loops("coa2", "b", levels["coa"], coa_added, coa_records, base)
    deck += [""] + bias + [
        "XB " + " ".join(nets) + " coa_open",
        "XB_R4 hold hold b_p2 b_n2 vc1 vg4 0 quad",
        f"XB_C4P b_v2nf b_p2z {mim}",
        f"XB_C4N b_v2pf b_n2z {mim}",
        f"XB_RZ4P b_p2 b_p2z {lead}",
        f"XB_RZ4N b_n2 b_n2z {lead}",
        "LB_P b_v2n b_p2 1k",
        "LB_N b_v2p b_n2 1k",
        "XB_R1 b_v2n b_v2p hold hold vc1 vc2 0 quadin",
        f"XB_C2AP b_v2p hold {mim_in}",
        f"XB_C2AN b_v2n hold {mim_in}",
        "CB_P2 b_p2 0 100f",
        "CB_N2 b_n2 0 100f",
        "CB_V2P b_v2p 0 20f",
        "CB_V2N b_v2n 0 20f",
    ]
    loops.append(Loop("coa2_dm", "dm", [("b_v2p", "b_v2pf"), ("b_v2n", "b_v2nf")]))
    loops += cmfb_loop

    # TUNE
    # master loop at the replica quad's VC1 gate, AP driver, P clamp, VC2 and preset replicas
    breaks = [("VC1", "quad"), ("FB", "mos"), ("A2O", "mos"), ("VC2", "mos"), ("VPG", "mos")]
    ports = dict(supply, VTUNE="t_vtune", VCM="vcm", VC1="t_vc1", VC2="t_vc2", VPRE="t_vpre")
    text, lines, probes = place(cells["tune"], "tune", breaks, ports, "t")
    copies.append(text)
    deck += ["", "VT_SOURCE t_source 0 1.0", "RT_SOURCE t_source t_vtune 10k"] + lines + [
        "XT_R1 hold hold hold hold t_vc1 t_vc2 0 quad",
        "XT_R3 hold hold hold hold t_vc1 t_vc2 0 quad",
        "XT_R4 hold hold hold hold t_vc1 vg4 0 quad",
        "CT_VC1 t_vc1 0 50f",
        "CT_VPRE t_vpre 0 50f",
    ]
    for label, probe in zip(("master", "ap", "clamp", "vc2", "preset"), probes):
        loops.append(Loop(f"tune_{label}", "se", [probe]))

    # VCM
    ports = dict(supply, VMID="v_vmid", VCM="v_vcm")
    text, lines, probes = place(cells["vcm"], "vcm", [("X", "mos")], ports, "v")
    copies.append(text)
    deck += ["", "RV_TOP vdd v_vmid 20k", "RV_BOTTOM v_vmid 0 20k", "CV_MID v_vmid 0 100p"] + lines
    deck.append("CV_LOAD v_vcm 0 500f")
    loops.append(Loop("vcm", "se", probes))

    # OUTPUT BUFFER
    # in operation (ENDLY high) and with the fast servo of the start-up (ENDLY low); the shift
    # reference is read once
    breaks = [("SHIFT", "mos"), ("SENSE", "mos"), ("SREF", "mos")]
    for prefix, endly in (("o", "vdd"), ("s", "0")):
        ports = dict(supply, INP="hold", INN="hold", VMID=f"{prefix}_vmid", OUT=f"{prefix}_out", ENDLY=endly)
        text, lines, probes = place(cells["outbuf"], "outbuf", breaks, ports, prefix)
        deck += [
            "",
            f"R{prefix.upper()}_TOP vdd {prefix}_vmid 20k",
            f"R{prefix.upper()}_BOTTOM {prefix}_vmid 0 20k",
            f"C{prefix.upper()}_MID {prefix}_vmid 0 100p",
            f"C{prefix.upper()}_LOAD {prefix}_out 0 2p",
        ] + lines
        if prefix == "o":
            copies.append(text)
            loops.append(Loop("outbuf_main", "se", probes[0:1]))
            loops.append(Loop("outbuf_servo", "se", probes[1:2]))
            loops.append(Loop("outbuf_shift", "se", probes[2:3]))
        else:
            deck.append(f"VS_TIE {' '.join(probes[0])} 0")
            deck.append(f"VS_TIE_SREF {' '.join(probes[2])} 0")
            loops.append(Loop("outbuf_start", "se", probes[1:2]))

    # CORE SERVO
    # The whole core with VG4 held where G4 is about 0.7 G, so its resonance is damped. Each probe
    # sits between a servo output and the trim pin it drives.
    if "servo" not in cells:
        raise BenchError("cell servo is not in the netlist")
    copies.append(coa_text)
    ports = dict(supply, OP="c_v1p", ON="c_v1n", VCM="vcm", RST="0")
    first, bias_first = connect(levels["coa"], dict(ports, P="c_p1", N="c_n1", TRIM="c_t1l"), "c1")
    ports.update(OP="c_v2p", ON="c_v2n")
    second, bias_second = connect(levels["coa"], dict(ports, P="c_p2", N="c_n2", TRIM="c_t2l"), "c2")
    servo, bias_servo = connect(cells["servo"], dict(supply, V1P="c_v1p", V1N="c_v1n", V2P="c_v2p",
                                                     V2N="c_v2n", TRIM1="c_t1d", TRIM2="c_t2d", ENDLY="vdd"), "cs")
    deck += ["", "VG4_DAMPED c_vg4 0 1.33"] + bias_first + bias_second + bias_servo + [
        "XC1 " + " ".join(first) + " coa",
        "XC2 " + " ".join(second) + " coa",
        "XCS " + " ".join(servo) + " servo",
        "XC_R1 c_v2n c_v2p c_p1 c_n1 vc1 vc2 0 quadin",
        "XC_R3 c_v1n c_v1p c_p1 c_n1 vc1 vc2 0 quad",
        "XC_R4 c_v1p c_v1n c_p2 c_n2 vc1 c_vg4 0 quad",
        f"XC_C2AP c_v2p c_p1 {mim_in}",
        f"XC_C2AN c_v2n c_n1 {mim_in}",
        f"XC_C2BP c_v1n c_p1 {mim}",
        f"XC_C2BN c_v1p c_n1 {mim}",
        f"XC_C4P c_v2n c_p2z {mim}",
        f"XC_C4N c_v2p c_n2z {mim}",
        f"XC_RZ4P c_p2 c_p2z {lead}",
        f"XC_RZ4N c_n2 c_n2z {lead}",
    ]
    loops.append(Loop("servo_i", "se", [("c_t2d", "c_t2l")]))
    loops.append(Loop("servo_q", "se", [("c_t1d", "c_t1l")]))

    # PROBES AND RUNS
    deck += ["", "* PROBES"]
    for loop in loops:
        deck += loop.sources()
    control = ["set num_threads=1", "save " + " ".join(vector for loop in loops for vector in loop.vectors())]
    for loop in loops:
        control += loop.control(folder)
    control += [".endc", ".end", ""]
    title = ["Roscoa loop stability"] + header + [f".include {netlist}"]
    return "\n".join(title + copies + [""] + deck + [""]), "\n".join(control), loops


def header_lines():
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not os.path.isfile(header):
        raise BenchError("SIGNOFF_HEADER does not name a file")
    lines = [f".include {os.path.abspath(header)}"]
    with open(header) as handle:
        text = handle.read()
    if not re.search(r"^\s*\.param\b.*\bvdd\s*=", text, re.IGNORECASE | re.MULTILINE):
        if not os.environ.get("SIGNOFF_VDD"):
            raise BenchError(f"neither {header} nor SIGNOFF_VDD sets the supply")
        lines.append(f".param vdd={float(os.environ['SIGNOFF_VDD'])}")
    return lines


PROBLEMS = (r"^Error", r"\berror\b.*\bsingular\b", r"Transient op", r"simulation\(s\) aborted")


def run_ngspice(deck, folder, name, problems=PROBLEMS, environment=None):
    path = os.path.abspath(os.path.join(folder, f"{name}.sp"))
    with open(path, "w") as handle:
        handle.write(deck)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    env=environment)
        except OSError as error:
            raise BenchError(f"ngspice did not start: {error}") from None
    with open(log_path) as log:
        log_text = log.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {log_path}")
    for pattern in problems:
        if re.search(pattern, log_text, re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"ngspice reported a problem ({pattern}); see {log_path}")
    return log_text


def nodesets(path):
    # node voltages of the operating point, as ngspice's print all writes them; branch currents
    # and device-internal values carry a '#'
    if not os.path.isfile(path):
        raise BenchError(f"{path} was not written")
    lines = []
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
            if match is None:
                raise BenchError(f"{path}: unread line: {line.strip()}")
            name, value = match.groups()
            if "#" in name:
                continue
            try:
                float(value)
            except ValueError:
                raise BenchError(f"{path}: {name} has no value") from None
            lines.append(f".nodeset v({name})={value}")
    if not lines:
        raise BenchError(f"{path} holds no node voltage")
    return lines


def main():
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    header = header_lines()
    with open(netlist) as handle:
        netlist_text = handle.read()
    with open(COA_LEVEL) as handle:
        coa_text = handle.read()
    os.makedirs(folder, exist_ok=True)

    circuit, control, loops = build(netlist_text, coa_text, netlist, header, folder)
    init = os.path.join(folder, ".spiceinit")
    if not os.path.exists(init):
        with open(init, "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    for loop in loops:
        for run in ("v", "i"):
            stale = os.path.join(folder, f"{loop.name}_{run}.txt")
            if os.path.exists(stale):
                os.remove(stale)

    # Every ac run solves the operating point again, and from the junctions' initial values the
    # fixtures need gmin stepping, about 7 s at tt, 38 times. The point is solved once here, and
    # .nodeset lines start each later solution from it (about 0.9 s).
    points = os.path.join(folder, "op.txt")
    if os.path.exists(points):
        os.remove(points)
    run_ngspice(circuit + "\n.control\nset num_threads=1\nop\nset width=1000\n"
                f"print all > {points}\n.endc\n.end\n", folder, "stab_op")
    run_ngspice(circuit + "\n" + "\n".join(nodesets(points)) + "\n.control\n" + control, folder, "stab")

    figures = []
    for loop in loops:
        frequency, ratio = return_ratio(loop, folder)
        try:
            cross, pm = margin(frequency, ratio)
        except BenchError as error:
            raise BenchError(f"{loop.name}: {error}") from None
        figures.append(f"pm_{loop.name}_deg = {pm:.2f}")
        figures.append(f"fc_{loop.name}_mhz = {cross / 1e6:.6g}")
        figures.append(f"pm_deg = {pm:.2f}")
    print("\n".join(figures))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"stab: {error}")
