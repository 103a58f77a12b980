"""Model bench: python3 -m embergap.model_bench, run by signoff at each corner."""

import math
import os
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
LEG_CURRENTS = (0.2e-6, 0.4e-6)


def run_deck(name, run_dir, header, netlist):
    """Runs one deck of benches/model behind the corner's header and the cells' netlist."""
    body = (DECKS / f"{name}.sp").read_text().splitlines(keepends=True)
    deck = run_dir / f"{name}.sp"
    deck.write_text(body[0] + f".include {header}\n.include {netlist}\n" + "".join(body[1:]))
    return run_ngspice(deck)


def run_ngspice(deck):
    run_dir = deck.parent
    name = deck.stem
    log = run_dir / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if status.returncode != 0 or "Error" in text or "error:" in text.lower():
        raise MeasureError(f"{deck}: ngspice failed, see {log}")
    return text


def spiceinit(run_dir):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, run_dir / ".spiceinit")
    with open(run_dir / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")


def columns(path, *names):
    table = read_wrdata(path)
    return [table.column(name) for name in names]


def slope(xs, ys):
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)


def read_blocks(run_dir):
    """Blocks at each temperature from the cluster and leg sweeps of eg_core."""
    legs = [columns(run_dir / f"legs_{index}.dat", "temp-sweep", "x1", "x2") for index in range(len(LEG_CURRENTS))]
    sweeps = [columns(run_dir / f"clusters_{index}.dat", "temp-sweep", "x1", "x2", "xcore.e2", "vref")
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


SOURCE_TEMPS = (-40.0, 25.0, 85.0)
GATE_STEP = 0.025


def write_source_points(run_dir, vdd, solutions):
    """Control lines of the sources deck: each temperature with the drains at the model's voltages."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, temp in enumerate(SOURCE_TEMPS):
        solution = min(solutions, key=lambda item: abs(item.blocks.temp - temp))
        lines += [
            f"option temp = {temp:g}",
            f"alter vx1 dc = {solution.x1:.6f}",
            f"alter vsense dc = {solution.x1:.6f}",
            f"alter vx2 dc = {solution.x2:.6f}",
            f"alter vout dc = {solution.vref:.6f}",
            f"alter vgate dc = {vdd:g}",
            "op",
            f"wrdata sources_off_{index}.dat i(vx1) i(vx2) i(vout) i(vsense)",
            f"dc vgate {vdd - 0.6:.3f} {vdd - 0.3:.3f} {GATE_STEP:g}",
            f"wrdata sources_on_{index}.dat i(vx1) i(vx2) i(vout)",
        ]
    lines.append(".endc")
    (run_dir / "sources_points.inc").write_text("\n".join(lines) + "\n")


def read_mirror(run_dir, solutions):
    """m2, m3, the sense current and the gate at each source temperature, where M1 carries the model's branch current."""
    ratios = []
    for index, temp in enumerate(SOURCE_TEMPS):
        solution = min(solutions, key=lambda item: abs(item.blocks.temp - temp))
        off = [column[0] for column in
               columns(run_dir / f"sources_off_{index}.dat", "i(vx1)", "i(vx2)", "i(vout)", "i(vsense)")]
        gate, *on = columns(run_dir / f"sources_on_{index}.dat", "v-sweep", "i(vx1)", "i(vx2)", "i(vout)")
        # each source's current is what its drain's voltage source no longer supplies, and
        # the sense draws what its own source supplies
        drains = [[current - off[branch] for current in on[branch]] for branch in range(3)]
        points = [point for point in range(len(gate) - 1)
                  if (drains[0][point] - solution.branch) * (drains[0][point + 1] - solution.branch) <= 0]
        if not points:
            raise MeasureError(f"M1 never carries {solution.branch:g} A in the gate sweep at {temp:g} C")
        point = points[0]
        share = (solution.branch - drains[0][point]) / (drains[0][point + 1] - drains[0][point])
        at = [drain[point] + share * (drain[point + 1] - drain[point]) for drain in drains]
        ratios.append((temp, at[1] / at[0], at[2] / at[0], -off[3], gate[point] + share * GATE_STEP))
    return ratios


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


def count_units(netlist):
    """npn13G2 units of eg_core whose collector is X1 (Q1) or E2 (Q2)."""
    units = {"x1": 0, "e2": 0}
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "eg_core"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and "npn13g2" in words and words[1] in units:
            units[words[1]] += 1
    if not all(units.values()):
        raise MeasureError(f"no Q1 or Q2 units found in eg_core of {netlist}")
    return units["x1"], units["e2"]


def write_mismatch_deck(run_dir, vdd, solution, gate, units):
    """Copies of one npn13G2 unit, one PMOS source, one resistor segment and eg_amp, each with its own draw."""
    unit_current = solution.q1_current / units[0]
    lines = ["* Embergap model: mismatch of the unit parts",
             f".include mismatch_header.spice", f".include {os.environ['SIGNOFF_NETLIST']}",
             f"VDD VDD 0 {vdd:g}", "VEN EN 0 {vdd}", "VENB ENB 0 0",
             f"VG GATE 0 {gate:.6f}", f"VD DRAIN 0 {solution.x1:.6f}",
             f"VCM CM 0 {solution.x1:.6f}", "VDIFF INP CM 0"]
    for copy in range(MISMATCH_COPIES):
        lines.append(f"IU{copy} 0 U{copy} {unit_current:.6e}")
        lines.append(f"XU{copy} U{copy} U{copy} 0 0 npn13G2 Nx=1 selft=0")
        lines.append(f"VS{copy} DRAIN S{copy} 0")
        lines.append(f"XS{copy} S{copy} GATE VDD VDD sg13_lv_pmos w=80u l=10u ng=8")
        lines.append(f"IR{copy} 0 R{copy} {unit_current:.6e}")
        lines.append(f"XR{copy} R{copy} 0 0 rppd w=1u l=9.4u m=1 b=0")
    for copy in range(AMPLIFIER_COPIES):
        lines.append(f"VA{copy} GATE A{copy} 0")
        lines.append(f"XA{copy} VDD 0 INP CM A{copy} A{copy} EN ENB eg_amp")
    units = " ".join(f"v(u{copy})" for copy in range(MISMATCH_COPIES))
    segments = " ".join(f"v(r{copy})" for copy in range(MISMATCH_COPIES))
    sources = " ".join(f"i(vs{copy})" for copy in range(MISMATCH_COPIES))
    amplifiers = " ".join(f"i(va{copy})" for copy in range(AMPLIFIER_COPIES))
    # Steps of 0.5 mV left the 30 amplifiers' sweep in wrong states at tt, so it steps 0.15 mV.
    lines += [".option sparse reltol=1e-6", ".control", "set wr_singlescale", "set wr_vecnames",
              "op", f"wrdata units.dat {units}", f"wrdata source_copies.dat {sources}", f"wrdata segment_copies.dat {segments}",
              f"dc vdiff {-OFFSET_RANGE:g} {OFFSET_RANGE:g} {OFFSET_RANGE / 40:g}",
              f"wrdata amplifier_copies.dat {amplifiers}", ".endc", ".end"]
    (run_dir / "mismatch.sp").write_text("\n".join(lines) + "\n")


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


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    spiceinit(run_dir)

    run_deck("clusters", run_dir, header, netlist)
    run_deck("macro", run_dir, header, netlist)
    blocks = read_blocks(run_dir)
    temps, vref, x1, x2 = columns(run_dir / "macro.dat", "temp-sweep", "vref", "x1", "x2")
    if temps != [block.temp for block in blocks]:
        raise MeasureError("the transistor and block sweeps differ in temperature")

    # first pass with ideal mirrors, then the sources at the working points it gives
    solutions = [model.solve(block) for block in blocks]
    write_source_points(run_dir, float(os.environ["SIGNOFF_VDD"]), solutions)
    run_deck("sources", run_dir, header, netlist)
    mirror = read_mirror(run_dir, solutions)
    for block in blocks:
        block.mirror_x2, block.mirror_vref, block.sense_current, _ = interpolate(mirror, block.temp)
    solutions = [model.solve(block) for block in blocks]
    model_vref = [solution.vref for solution in solutions]
    error = model.largest_difference(model_vref, vref)

    # VREF and the untrimmed sigma at the corner's own temperature, where the
    # mismatch deck runs, from copies of the unit parts
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    corner = model.solve(model.blocks_at(blocks, corner_temp))
    transistor = interpolate(list(zip(temps, vref)), corner_temp)[0]
    units = count_units(netlist)
    gate = interpolate(mirror, corner_temp)[3]
    mismatch_header(header, run_dir)
    write_mismatch_deck(run_dir, float(os.environ["SIGNOFF_VDD"]), corner, gate, units)
    run_ngspice(run_dir / "mismatch.sp")
    sigmas = read_sigmas(run_dir, corner, units)
    terms = model.sigma_terms(corner.blocks, sigmas)

    with open(run_dir / "model.dat", "w") as out:
        out.write("temp model_vref transistor_vref\n")
        for temp, mine, theirs in zip(temps, model_vref, vref):
            out.write(f"{temp:g} {mine:.7e} {theirs:.7e}\n")
    with open(run_dir / "sigma.dat", "w") as out:
        out.write(f"temp {corner_temp:g}\nvref {corner.vref:.7e}\n")
        for part, value in terms.items():
            out.write(f"{part} {value:.7e}\n")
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


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model.ModelError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
