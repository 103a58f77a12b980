"""Model bench: python3 -m embergap.model_bench, run by signoff at each corner."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from embergap import model
from embergap.measure import MeasureError
from embergap.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CLUSTER_CURRENTS = (3e-6, 4e-6, 5e-6, 6.5e-6, 9e-6)
LEG_CURRENTS = (0.4e-6, 0.2e-6)


def run_deck(name, run_dir, header, netlist):
    """Runs one deck of benches/model behind the corner's header and the cells' netlist."""
    body = (DECKS / f"{name}.sp").read_text().splitlines(keepends=True)
    deck = run_dir / f"{name}.sp"
    deck.write_text(body[0] + f".include {header}\n.include {netlist}\n" + "".join(body[1:]))
    return run_ngspice(deck)


SOLVER = os.environ.get("EMBERGAP_MODEL_SOLVER", "klu")
STEPPING = re.compile(r"gmin stepping|source stepping|transient op", re.IGNORECASE)


def run_ngspice(deck):
    """Runs a deck in its folder and returns its log. EMBERGAP_MODEL_SOLVER=sparse runs the KLU decks
    with Sparse, for the solver check."""
    run_dir = deck.parent
    name = deck.stem
    log = run_dir / f"{name}.log"
    if SOLVER != "klu":
        deck.write_text(deck.read_text().replace(".option klu ", f".option {SOLVER} "))
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if status.returncode != 0 or "Error" in text or "error:" in text.lower():
        raise MeasureError(f"{deck}: ngspice failed, see {log}")
    return text


def stepping_lines(run_dir):
    """Lines of every deck's log that tell of gmin or source stepping or a transient operating point."""
    return sum(len(STEPPING.findall(log.read_text(errors="replace"))) for log in Path(run_dir).glob("*.log")
               if log.name != "command.log")


def spiceinit(run_dir):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, run_dir / ".spiceinit")
    with open(run_dir / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")


def columns(path, *names):
    table = read_wrdata(path)
    return [table.column(name) for name in names]


def sweep(paths, *names):
    """Columns of one or more temperature sweeps, in rising temperature whatever the sweeps' direction."""
    rows = []
    for path in paths:
        rows += zip(*columns(path, "temp-sweep", *names))
    rows.sort()
    temps = [row[0] for row in rows]
    if len(set(temps)) != len(temps):
        raise MeasureError(f"{paths[0]}: a temperature appears twice")
    return [list(column) for column in zip(*rows)]


def slope(xs, ys):
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)


def read_blocks(run_dir):
    """Blocks at each temperature from the cluster and leg sweeps of eg_core."""
    legs = [sweep([run_dir / f"legs_{index}.dat"], "x1", "x2") for index in range(len(LEG_CURRENTS))]
    sweeps = [sweep([run_dir / f"clusters_{index}.dat"], "x1", "x2", "xcore.e2", "vref")
              for index in range(len(CLUSTER_CURRENTS))]
    temps = legs[0][0]
    for table in legs + sweeps:
        if table[0] != temps:
            raise MeasureError("the sweeps of eg_core differ in temperature")

    blocks = []
    for point, temp in enumerate(temps):
        # resistors: slopes against the forced current, so the off sources' leakage drops out
        r3a = slope(LEG_CURRENTS, [leg[1][point] for leg in legs])
        r3b = slope(LEG_CURRENTS, [leg[2][point] for leg in legs])
        r4 = slope(CLUSTER_CURRENTS, [sweep[4][point] for sweep in sweeps])

        # clusters: the leg's share of the forced current goes to R3, the rest to Q1 or R1 and Q2
        q1_currents, q1_vbe, q2_currents, q2_vbe, r1_values = [], [], [], [], []
        for current, (_, x1, x2, e2, _) in zip(CLUSTER_CURRENTS, sweeps):
            q1_currents.append(current - x1[point] / r3a)
            q1_vbe.append(x1[point])
            r1_current = current - x2[point] / r3b
            q2_currents.append(r1_current)
            q2_vbe.append(e2[point])
            r1_values.append((x2[point] - e2[point]) / r1_current)
        r1 = sum(r1_values) / len(r1_values)
        for value in (r1, r3a, r3b, r4):
            if not value > 0 or not math.isfinite(value):
                raise MeasureError(f"a resistor of eg_core reads {value:g} ohm at {temp:g} C")
        blocks.append(model.Blocks(temp, model.Cluster(q1_currents, q1_vbe), model.Cluster(q2_currents, q2_vbe),
                                   r1, r3a, r3b, r4))
    return blocks


SOURCE_TEMPS = (-45.0, -5.0, 25.0, 55.0, 85.0)
GATE_STEP = 0.025
GATE_POINTS = round(0.3 / GATE_STEP) + 1  # 0.3 to 0.6 V below the supply
PIN_OPEN = 1e15
# Q1's junctions, first guessed at their critical voltage, fail Newton's first iteration when X1 is
# held below about 0.5 V at 55 C and above, and that operating point then goes through gmin stepping.
# From 0.6 V they converge at every temperature, so each analysis of the sources deck starts with X1
# there and sweeps it to the model's voltage in steps that each start from the last point.
OFF_START = 0.6
OFF_STEPS = 8


def write_source_points(run_dir, vdd, solutions):
    """Control lines of the sources deck: each temperature with the drains at the model's voltages.

    The off point has the follower pinned and is the last point of a sweep of X1 from OFF_START. The gate
    sweep starts next to it, at the low-current end, with the same sweep of X1 inside each gate step."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, temp in enumerate(SOURCE_TEMPS):
        solution = min(solutions, key=lambda item: abs(item.blocks.temp - temp))
        x1 = round(solution.x1, 6)
        step = (x1 - OFF_START) / OFF_STEPS
        x1_sweep = f"vx1 {OFF_START:g} {x1:.6f} {step:.9g}" if abs(step) > 1e-6 else ""
        lines += [
            f"option temp = {temp:g}",
            f"alter vx1 dc = {OFF_START if x1_sweep else x1:.6f}",
            f"alter vx2 dc = {solution.x2:.6f}",
            f"alter vout dc = {solution.vref:.6f}",
            f"alter vgate dc = {vdd:g}",
            "alter rpcg = 1",
            "alter rpnd = 1",
            f"dc {x1_sweep}" if x1_sweep else "op",
            f"wrdata sources_off_{index}.dat i(vx1) i(vx2) i(vout) v(x1)",
            f"alter rpcg = {PIN_OPEN:g}",
            f"alter rpnd = {PIN_OPEN:g}",
            f"dc {x1_sweep} vgate {vdd - 0.3:.3f} {vdd - 0.6:.3f} {-GATE_STEP:g}",
            f"wrdata sources_on_{index}.dat i(vx1) i(vx2) i(vout) v(gate) v(x1)",
        ]
    lines.append(".endc")
    (run_dir / "sources_points.inc").write_text("\n".join(lines) + "\n")

    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, temp in enumerate(SOURCE_TEMPS):
        solution = min(solutions, key=lambda item: abs(item.blocks.temp - temp))
        lines += [f"option temp = {temp:g}", f"alter vsense dc = {solution.x1:.6f}", "op",
                  f"wrdata sense_{index}.dat i(vsense)"]
    lines.append(".endc")
    (run_dir / "sense_points.inc").write_text("\n".join(lines) + "\n")


def read_mirror(run_dir, solutions, blocks):
    """m2, m3, the sense current and the gate at each source temperature, where M1 carries the model's branch current.

    M1's and M2's currents are what their drains' sources no longer supply once the gate is on. M3's is
    what reaches R4 from the cascode, VREF / R4 plus what VOUT takes, because the off point's VREF
    current holds M3's own leakage through the cascode, about 0.1% of the current, which R4's slope
    leaves out."""
    ratios = []
    for index, temp in enumerate(SOURCE_TEMPS):
        solution = min(solutions, key=lambda item: abs(item.blocks.temp - temp))
        r4 = model.blocks_at(blocks, temp).r4
        off = off_point(run_dir / f"sources_off_{index}.dat", solution.x1)
        sense = columns(run_dir / f"sense_{index}.dat", "i(vsense)")[0][0]
        gate, *on = sweep_by_gate(run_dir / f"sources_on_{index}.dat", solution.x1)
        drains = [[current - off[branch] for current in on[branch]] for branch in range(2)]
        drains.append([current + solution.vref / r4 for current in on[2]])
        # M1's current falls as the gate rises
        points = [point for point in range(len(gate) - 1)
                  if (drains[0][point] - solution.branch) * (drains[0][point + 1] - solution.branch) <= 0]
        if not points:
            raise MeasureError(f"M1 never carries {solution.branch:g} A in the gate sweep at {temp:g} C")
        point = points[0]
        share = (solution.branch - drains[0][point]) / (drains[0][point + 1] - drains[0][point])
        at = [drain[point] + share * (drain[point + 1] - drain[point]) for drain in drains]
        ratios.append((temp, at[1] / at[0], at[2] / at[0], -sense, gate[point] + share * (gate[point + 1] - gate[point])))
    return ratios


def off_point(path, x1):
    """The off point's currents: the X1 sweep's last row, which must sit at the model's X1."""
    table = read_wrdata(path)
    if abs(table.column("v(x1)")[-1] - x1) > 2e-6:
        raise MeasureError(f"{path}: the off point has X1 at {table.column('v(x1)')[-1]:g} V, not {x1:g} V")
    return [table.column(name)[-1] for name in ("i(vx1)", "i(vx2)", "i(vout)")]


def sweep_by_gate(path, x1):
    """The gate sweep's columns in rising gate voltage, from the rows with X1 at the model's voltage."""
    table = read_wrdata(path)
    names = ("v(gate)", "i(vx1)", "i(vx2)", "i(vout)")
    rows = sorted(row for row, at in zip(zip(*(table.column(name) for name in names)), table.column("v(x1)"))
                  if abs(at - x1) <= 2e-6)
    if len(rows) != GATE_POINTS:
        raise MeasureError(f"{path}: {len(rows)} gate points with X1 at {x1:g} V, not {GATE_POINTS}")
    return [list(column) for column in zip(*rows)]


def interpolate(points, temp):
    for (low, *low_values), (high, *high_values) in zip(points, points[1:]):
        if low <= temp <= high:
            share = (temp - low) / (high - low)
            return [a + share * (b - a) for a, b in zip(low_values, high_values)]
    raise MeasureError(f"{temp:g} C is outside the source sweep")


MISMATCH_COPIES = 100
AMPLIFIER_COPIES = 30
OFFSET_RANGE = 0.006


def mismatch_header(header, run_dir):
    """The corner's header with the kit's mismatch sections, whose seed the header fixes."""
    lines = []
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if words[:1] == [".lib"] and any(kind in words[1] for kind in ("MOSlv", "MOShv", "RES", "HBT")):
            line = f"{line}_mismatch"
        lines.append(line)
    path = run_dir / "mismatch_header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def core_devices(netlist):
    """(nodes, model, parameters) of every device line of eg_core in a netlist, in lower case."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"{netlist}: cannot be read ({error.__class__.__name__})") from None
    devices = []
    inside = False
    for line in text.replace("\n+", " ").lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "eg_core"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices.append((plain[:-1], plain[-1], parameters))
    if not devices:
        raise MeasureError(f"no eg_core in {netlist}")
    return devices


def count_units(devices):
    """npn13G2 units of eg_core whose collector is X1 (Q1) or E2 (Q2)."""
    units = {"x1": 0, "e2": 0}
    for nodes, name, _ in devices:
        if name == "npn13g2" and nodes[0] in units:
            units[nodes[0]] += 1
    if not all(units.values()):
        raise MeasureError("no Q1 or Q2 units found in eg_core")
    return units["x1"], units["e2"]


def source_devices(devices):
    """M1 as the netlist has it, one line or several fingers: the parameters of each PMOS from VDD to X1 under GATE."""
    found = [parameters for nodes, name, parameters in devices
             if name == "sg13_lv_pmos" and nodes[:3] == ["x1", "gate", "vdd"]]
    if not found:
        raise MeasureError("no sg13_lv_pmos from VDD to X1 under GATE (M1) in eg_core")
    return found


def segment_size(devices):
    """w, l and b of eg_core's rppd segments, which must all be alike."""
    sizes = {tuple(parameters.get(key, "0") for key in ("w", "l", "b"))
             for _, name, parameters in devices if name == "rppd"}
    if len(sizes) != 1:
        raise MeasureError(f"eg_core's rppd segments come in {len(sizes)} sizes, not one")
    return sizes.pop()


def device_line(name, nodes, model_name, parameters):
    return f"{name} {nodes} {model_name} " + " ".join(f"{key}={value}" for key, value in parameters.items())


def write_mismatch_deck(run_dir, vdd, solution, gate, units, source, segment):
    """Copies of one npn13G2 unit, one PMOS source, one resistor segment and eg_amp, each with its own draw."""
    unit_current = solution.q1_current / units[0]
    width, length, bends = segment
    lines = ["* Embergap model: mismatch of the unit parts",
             f".include mismatch_header.spice", f".include {os.environ['SIGNOFF_NETLIST']}",
             f"VDD VDD 0 {vdd:g}", "VEN EN 0 {vdd}", "VENB ENB 0 0",
             f"VG GATE 0 {gate:.6f}", f"VD DRAIN 0 {solution.x1:.6f}",
             f"VCM CM 0 {solution.x1:.6f}", "VDIFF INP CM 0"]
    for copy in range(MISMATCH_COPIES):
        lines.append(f"IU{copy} 0 U{copy} {unit_current:.6e}")
        lines.append(f"XU{copy} U{copy} U{copy} 0 0 npn13G2 Nx=1 selft=0")
        lines.append(f"VS{copy} DRAIN S{copy} 0")
        for finger, parameters in enumerate(source):
            lines.append(device_line(f"XS{copy}_{finger}", f"S{copy} GATE VDD VDD", "sg13_lv_pmos", parameters))
        lines.append(f"IR{copy} 0 R{copy} {unit_current:.6e}")
        lines.append(f"XR{copy} R{copy} 0 0 rppd w={width} l={length} b={bends}")
    for copy in range(AMPLIFIER_COPIES):
        lines.append(f"VA{copy} GATE A{copy} 0")
        lines.append(f"XA{copy} VDD 0 INP CM A{copy} A{copy} EN ENB eg_amp")
    lines.append(".nodeset " + " ".join(f"v(xa{copy}.tail)=0.3 v(xa{copy}.diode)={{vdd-0.5}}"
                                        for copy in range(AMPLIFIER_COPIES)))
    units = " ".join(f"v(u{copy})" for copy in range(MISMATCH_COPIES))
    segments = " ".join(f"v(r{copy})" for copy in range(MISMATCH_COPIES))
    sources = " ".join(f"i(vs{copy})" for copy in range(MISMATCH_COPIES))
    amplifiers = " ".join(f"i(va{copy})" for copy in range(AMPLIFIER_COPIES))
    # Steps of 0.5 mV left the 30 amplifiers' sweep in wrong states at tt, so it steps 0.15 mV.
    lines += [".option klu reltol=1e-6 abstol=1e-11", ".control", "set wr_singlescale", "set wr_vecnames",
              "op", f"wrdata units.dat {units}", f"wrdata source_copies.dat {sources}", f"wrdata segment_copies.dat {segments}",
              f"dc vdiff {-OFFSET_RANGE:g} {OFFSET_RANGE:g} {OFFSET_RANGE / 40:g}",
              f"wrdata amplifier_copies.dat {amplifiers}", ".endc", ".end"]
    (run_dir / "mismatch.sp").write_text("\n".join(lines) + "\n")


NOISE_SWEEP = "dec 20 10 100k"
NOISE_PARTS = ("amplifier", "source", "r1", "r3a", "r3b", "r4", "q1", "q2", "filter")


def write_noise_deck(run_dir, header, netlist, vdd, solution, gate, units, source, segment):
    """One of each unit part at its own working point, each with its own .noise run.

    The amplifier's and the source's output currents are read through 1 ohm transresistances, so the
    amplifier gives its input-referred density and the source its drain-current density."""
    blocks = solution.blocks
    width, length, bends = segment
    currents = {"r1": solution.r1_current, "r3a": solution.x1 / blocks.r3a, "r3b": solution.x2 / blocks.r3b,
                "r4": solution.vref / blocks.r4}
    lines = ["* Embergap model: noise of the unit parts", f".include {header}", f".include {netlist}",
             f"VDD VDD 0 {vdd:g}", "VEN EN 0 {vdd}", "VENB ENB 0 0", f"VG GATE 0 dc {gate:.6f} ac 1",
             f"VCM CM 0 {solution.x1:.6f}", "VDIFF INP CM dc 0 ac 1",
             "XA VDD 0 INP CM A A EN ENB eg_amp", "VA GATE A 0", "HA AMPLIFIER 0 VA 1",
             f"VD DRAIN 0 {solution.x1:.6f}", "VS DRAIN S 0", "HS SOURCE 0 VS 1"]
    for finger, parameters in enumerate(source):
        lines.append(device_line(f"XS_{finger}", "S GATE VDD VDD", "sg13_lv_pmos", parameters))
    for name, current in currents.items():
        lines.append(f"I{name} 0 {name} dc {current:.6e} ac 1")
        lines.append(f"XR{name} {name} 0 0 rppd w={width} l={length} b={bends}")
    for name, current in (("q1", solution.q1_current / units[0]), ("q2", solution.r1_current / units[1])):
        lines.append(f"I{name} 0 {name} dc {current:.6e} ac 1")
        lines.append(f"X{name} {name} {name} 0 0 npn13G2 Nx=1 selft=0")
    # the output filter with its bypass open and the 2 pF load, driven from an ideal VRAW: the
    # core's source resistance (R4, under 1% of R_F) is left out
    lines += [f"VF FIN 0 dc {solution.vref:.6f} ac 1", "VFB FB 0 0", "VFBB FBB 0 {vdd}",
              "XF 0 FIN FILTER FB FBB 0 eg_filter", "CLF FILTER 0 2p"]
    lines += [".nodeset v(xa.tail)=0.3 v(xa.diode)={vdd-0.5}",
              "* KLU breaks .noise", ".option sparse reltol=1e-6 abstol=1e-11",
              ".control", "set wr_singlescale", "set wr_vecnames", "op",
              "wrdata noise_points.dat " + " ".join(f"v({name})" for name in currents),
              "wrdata source_current.dat i(vs)"]
    inputs = {"amplifier": "vdiff", "source": "vg", "filter": "vf", **{name: f"i{name}" for name in (*currents, "q1", "q2")}}
    for index, part in enumerate(NOISE_PARTS):
        spectrum = "inoise_spectrum" if part == "amplifier" else "onoise_spectrum"
        lines += [f"noise v({part}) {inputs[part]} {NOISE_SWEEP}",
                  f"wrdata noise_{part}.dat noise{2 * index + 1}.{spectrum}"]
    lines += [f"ac {NOISE_SWEEP}", "let filter_gain = mag(v(filter))", "wrdata filter_gain.dat filter_gain",
              ".endc", ".end"]
    (run_dir / "noise_blocks.sp").write_text("\n".join(lines) + "\n")
    return currents


def read_noise_parts(run_dir, currents):
    """The unit parts' densities on the transistor run's frequencies."""
    spectra = {}
    frequencies = None
    for index, part in enumerate(NOISE_PARTS):
        table = read_wrdata(run_dir / f"noise_{part}.dat")
        here = table.column("frequency")
        spectrum = "inoise_spectrum" if part == "amplifier" else "onoise_spectrum"
        spectra[part] = table.column(f"noise{2 * index + 1}.{spectrum}")
        if frequencies is None:
            frequencies = here
        elif here != frequencies:
            raise MeasureError(f"noise_{part}.dat: its frequencies differ from the other parts'")
    gain = read_wrdata(run_dir / "filter_gain.dat")
    if gain.column("frequency") != frequencies:
        raise MeasureError("filter_gain.dat: its frequencies differ from the noise runs'")
    points = read_wrdata(run_dir / "noise_points.dat")
    segment_volts = {name: points.column(name)[0] for name in currents}
    source_current = abs(read_wrdata(run_dir / "source_current.dat").column("i(vs)")[0])
    return model.NoiseParts(frequencies, spectra["amplifier"], spectra["source"], source_current,
                            {name: spectra[name] for name in currents}, segment_volts,
                            {name: segment_volts[name] / current for name, current in currents.items()},
                            spectra["q1"], spectra["q2"], gain.column("filter_gain"), spectra["filter"])


def spread(values):
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def read_sigmas(run_dir, solution, units):
    table = read_wrdata(run_dir / "units.dat")
    vbe = [table.column(f"u{copy}")[0] for copy in range(MISMATCH_COPIES)]
    unit_is = spread(vbe)[1] / solution.blocks.q1.emission_voltage(solution.q1_current)

    table = read_wrdata(run_dir / "source_copies.dat")
    drains = [table.column(f"i(vs{copy})")[0] for copy in range(MISMATCH_COPIES)]
    mean, sigma = spread(drains)
    source_current = sigma / abs(mean)

    table = read_wrdata(run_dir / "segment_copies.dat")
    mean, sigma = spread([table.column(f"r{copy}")[0] for copy in range(MISMATCH_COPIES)])
    segment = sigma / mean
    segment_ohms = mean / (solution.q1_current / units[0])

    # each amplifier's offset is the input difference at which its output current crosses zero
    table = read_wrdata(run_dir / "amplifier_copies.dat")
    difference = table.column("v-sweep")
    offsets = []
    for copy in range(AMPLIFIER_COPIES):
        current = table.column(f"i(va{copy})")
        crossings = [point for point in range(len(current) - 1) if current[point] * current[point + 1] <= 0]
        if not crossings:
            raise MeasureError(f"amplifier copy {copy} has no balance within {OFFSET_RANGE * 1e3:g} mV")
        point = crossings[0]
        share = current[point] / (current[point] - current[point + 1])
        offsets.append(difference[point] + share * (difference[point + 1] - difference[point]))
    amplifier_offset = spread(offsets)[1]
    return model.Sigmas(unit_is, units[0], units[1], source_current, amplifier_offset, segment, segment_ohms)


MACRO_START = 25.0


def write_start(path, blocks, mirror, temp, gate_only=False):
    """Nodesets of the core at the model's working point.

    gate_only leaves X1 free: X1 held below about 0.5 V at 55 C and above fails Newton's first iteration
    as the sources deck's off point does, and the noise deck at fast_hot went through gmin stepping. The
    macro deck starts at 25 C and needs the whole set: with the gate alone it stepped at fast_hot."""
    solution = model.solve(model.blocks_at(blocks, temp))
    gate = interpolate(mirror, temp)[3]
    if gate_only:
        path.write_text(f".nodeset v(gate)={gate:.5f}\n")
        return
    e2 = solution.blocks.q2.at(solution.r1_current)
    path.write_text(
        f".nodeset v(gate)={gate:.5f} v(x1)={solution.x1:.5f} v(x2)={solution.x2:.5f} "
        f"v(vref)={solution.vref:.5f} v(xcore.e2)={e2:.5f}\n")


def model_curve(blocks, temps):
    """The model's VREF at each transistor temperature, from the blocks of the 10 C grid."""
    return [model.solve(model.blocks_at(blocks, temp)).vref for temp in temps]


def read_transistor_noise(run_dir, log):
    """The macro's density at VREF and ngspice's own rms of it."""
    frequencies, density = columns(run_dir / "noise_macro.dat", "frequency", "noise1.onoise_spectrum")
    totals = re.findall(r"onoise_total\s*=\s*(\S+)", log)
    if len(totals) != 1:
        raise MeasureError("the macro's noise run printed no onoise_total")
    return frequencies, density, float(totals[0])


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    spiceinit(run_dir)
    devices = core_devices(netlist)
    units = count_units(devices)
    source = source_devices(devices)
    segment = segment_size(devices)

    run_deck("clusters", run_dir, header, netlist)
    blocks = read_blocks(run_dir)

    # first pass with ideal mirrors, then the sources at the working points it gives
    solutions = [model.solve(block) for block in blocks]
    write_source_points(run_dir, vdd, solutions)
    run_deck("sources", run_dir, header, netlist)
    run_deck("sense", run_dir, header, netlist)
    mirror = read_mirror(run_dir, solutions, blocks)
    for block in blocks:
        block.mirror_x2, block.mirror_vref, block.sense_current, _ = interpolate(mirror, block.temp)

    # the transistors' sweep starts from the model's working point
    write_start(run_dir / "macro_start.inc", blocks, mirror, MACRO_START)
    run_deck("macro", run_dir, header, netlist)
    temps, vref, x1, x2 = sweep([run_dir / "macro_cold.dat", run_dir / "macro_hot.dat"], "vref", "x1", "x2")
    model_vref = model_curve(blocks, temps)
    error = model.largest_difference(model_vref, vref)

    # VREF, the untrimmed sigma and the noise at the corner's own temperature,
    # where the mismatch and noise decks run, from copies of the unit parts
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    corner = model.solve(model.blocks_at(blocks, corner_temp))
    transistor = interpolate(list(zip(temps, vref)), corner_temp)[0]
    gate = interpolate(mirror, corner_temp)[3]
    mismatch_header(header, run_dir)
    write_mismatch_deck(run_dir, vdd, corner, gate, units, source, segment)
    run_ngspice(run_dir / "mismatch.sp")
    sigmas = read_sigmas(run_dir, corner, units)
    terms = model.sigma_terms(corner.blocks, sigmas)

    write_start(run_dir / "noise_start.inc", blocks, mirror, corner_temp, gate_only=True)
    currents = write_noise_deck(run_dir, header, netlist, vdd, corner, gate, units, source, segment)
    run_ngspice(run_dir / "noise_blocks.sp")
    parts = read_noise_parts(run_dir, currents)
    frequencies, transistor_density, transistor_rms = read_transistor_noise(
        run_dir, run_deck("noise", run_dir, header, netlist))
    if frequencies != parts.frequencies:
        raise MeasureError("the block and macro noise runs differ in frequency")
    noise = model.noise_terms(corner.blocks, parts, *units)
    density = model.total_density(noise)
    model_rms = model.rms(frequencies, density)

    with open(run_dir / "model.dat", "w") as out:
        out.write("temp model_vref transistor_vref\n")
        for temp, mine, theirs in zip(temps, model_vref, vref):
            out.write(f"{temp:g} {mine:.7e} {theirs:.7e}\n")
    with open(run_dir / "sigma.dat", "w") as out:
        out.write(f"temp {corner_temp:g}\nvref {corner.vref:.7e}\n")
        for part, value in terms.items():
            out.write(f"{part} {value:.7e}\n")
    with open(run_dir / "noise.dat", "w") as out:
        out.write("frequency model transistor " + " ".join(noise) + "\n")
        for point, frequency in enumerate(frequencies):
            out.write(f"{frequency:.6e} {density[point]:.6e} {transistor_density[point]:.6e} "
                      + " ".join(f"{values[point]:.6e}" for values in noise.values()) + "\n")
    print(f"error_mv = {error * 1e3:.4f}")
    print(f"model_vref_v = {corner.vref:.6f}")
    print(f"transistor_vref_v = {transistor:.6f}")
    print(f"input_error_gain = {model.input_error_gain(corner):.3f}")
    print(f"mirror_vref = {corner.blocks.mirror_vref:.5f}")
    print(f"sense_current_na = {corner.blocks.sense_current * 1e9:.3f}")
    print(f"q1_units = {units[0]}")
    print(f"q2_units = {units[1]}")
    print(f"unit_is_sigma_pct = {sigmas.unit_is * 100:.3f}")
    print(f"source_sigma_pct = {sigmas.source_current * 100:.4f}")
    print(f"amplifier_offset_sigma_mv = {sigmas.amplifier_offset * 1e3:.4f}")
    print(f"segment_sigma_pct = {sigmas.segment * 100:.4f}")
    for part, value in terms.items():
        print(f"sigma_{part}_mv = {value * 1e3:.4f}")
    print(f"model_sigma_mv = {model.root_sum_square(terms.values()) * 1e3:.4f}")
    print(f"noise_model_uvrms = {model_rms * 1e6:.2f}")
    print(f"noise_transistor_uvrms = {transistor_rms * 1e6:.2f}")
    print(f"noise_error_pct = {abs(model_rms - transistor_rms) / transistor_rms * 100:.2f}")
    for part, values in noise.items():
        print(f"noise_{part}_uvrms = {model.rms(frequencies, values) * 1e6:.2f}")
    print(f"stepping_lines = {stepping_lines(run_dir)}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model.ModelError, KeyError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
