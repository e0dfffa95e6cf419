import argparse
import cmath
import itertools
import json
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from gmid import budget, imd2, kit, measure, netlist, oppoint
from gmid import table as tables
from gmid.size import mixer

PARTS = ("transconductor", "quad", "load")

# Devices that each ideal part replaces
REPLACED = {
    "transconductor": ("XM1", "XM2"),
    "quad": ("XM3", "XM4", "XM5", "XM6"),
    "load": ("XM7", "XM8", "XM9", "XM10", "XM11", "XM12", "XM13", "XMR", "XRR2", "XCCP", "XCCN"),
}


class StudyError(RuntimeError):
    pass


# IDEAL PARTS

def bias(points):
    """Averages over both LO states of the figures that the ideal parts hold fixed."""
    def mean(device, output):
        return 0.5 * sum(state[output] for state in points[device].values())
    return {"i_branch": mean("M1", "ids"), "gm": mean("M1", "gm"), "v_tail": mean("M1", "vds"),
            "i_source": mean("M7", "ids")}


def ideal_lines(part, values, vocm):
    """Study elements in place of a part: a linear transconductor around the DC bias, a commutator
    that holds the tails at their mean voltage and steers their currents with the LO, or fixed
    source currents with the load's midpoint tied to the output common mode."""
    if part == "transconductor":
        return [f"BM1 TP VSS I={{{values['i_branch']:.6g} + {values['gm']:.6g}*(v(GP)-v(IBIAS))}}",
                f"BM2 TN VSS I={{{values['i_branch']:.6g} + {values['gm']:.6g}*(v(GN)-v(IBIAS))}}"]
    if part == "quad":
        return [f"VTP TP VSS {values['v_tail']:.6g}",
                f"VTN TN VSS {values['v_tail']:.6g}",
                "BM3 OUTN VSS I={-i(VTP)*v(LOP)/vdd}",
                "BM4 OUTP VSS I={-i(VTP)*v(LON)/vdd}",
                "BM5 OUTP VSS I={-i(VTN)*v(LOP)/vdd}",
                "BM6 OUTN VSS I={-i(VTN)*v(LON)/vdd}"]
    if part == "load":
        return [f"IM7 VDD OUTP {values['i_source']:.6g}",
                f"IM8 VDD OUTN {values['i_source']:.6g}",
                f"VCM CM VSS {vocm:.6g}"]
    raise StudyError(f"unknown part {part!r}")


def variant_cell(cell_text, ideal, values, vocm):
    """The core's subcircuit with each part named in IDEAL replaced by its study elements."""
    lines = cell_text.splitlines()
    names = {name for part in ideal for name in REPLACED[part]}
    found = {line.split()[0].upper() for line in lines if line.split() and line.split()[0].upper() in names}
    if found != names:
        raise StudyError(f"the core lacks {', '.join(sorted(names - found))}, which the study replaces")
    kept = [line for line in lines if not (line.split() and line.split()[0].upper() in names)]
    end = next(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    added = ["* study elements"] + [line for part in ideal for line in ideal_lines(part, values, vocm)]
    return "\n".join(kept[:end] + added + kept[end:]) + "\n"


def label(ideal):
    return "+".join(part for part in PARTS if part not in ideal) or "none"


# RUNS

def variants():
    """Every choice of ideal parts, the real core first."""
    return [tuple(part for part, keep in zip(PARTS, flags) if not keep)
            for flags in itertools.product((True, False), repeat=len(PARTS))]


def im3(folder):
    """Level and phase of the larger IM3 tone at the output, beside the bench's figures."""
    settings = measure.read_settings(folder, "twotone", measure.BENCH_SETTINGS["twotone"])
    time, waves = measure.read_waves(Path(folder, "twotone.txt"), ("rf", "out"))
    start, stop = settings["t_start"], settings["t_stop"]
    low = 2 * settings["f_if1"] - settings["f_if2"]
    high = 2 * settings["f_if2"] - settings["f_if1"]
    first, second = measure.tones(time, waves["out"], [low, high], start, stop)
    return first if abs(first) >= abs(second) else second


def run_variant(folder, text):
    budget.run(folder, text)
    try:
        figures = measure.twotone_figures(folder, floor_check=False)
    except measure.MeasureError as error:
        figures = {"error": str(error)}
    figures["im3"] = im3(folder)
    return figures


def iip3_study(args):
    design = netlist.load_design(args.design)
    settings = netlist.bench_settings(design, args.design)
    cell_text = Path(args.netlist).read_text()
    jobs = []
    for corner_name in args.corners:
        corner = kit.corner(corner_name)
        points = oppoint.run_corner(design, settings, corner, args.netlist, Path(args.out, corner_name, "op"))
        values = bias(points)
        for ideal in variants():
            folder = Path(args.out, corner_name, label(ideal))
            folder.mkdir(parents=True, exist_ok=True)
            cell = folder / "cell.spice"
            cell.write_text(variant_cell(cell_text, ideal, values, design["predicted"][corner_name]["vocm_v"]))
            text = budget.deck(args.bench, corner, [cell], args.step * 1e-12, reltol=budget.CHEAP_RELTOL)
            jobs.append((corner_name, ideal, folder, text))
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(run_variant, [job[2] for job in jobs], [job[3] for job in jobs]))

    print(f"IM3 of the twotone bench with parts of the core made ideal, {args.step:g} ps largest step")
    print(f"{'corner':8} {'real parts':32} {'gain dB':>8} {'IIP3 dBm':>9} {'IM3 dBV':>8} {'phase':>7}")
    for (corner_name, ideal, _, _), result in zip(jobs, results):
        level = measure.dbv(result["im3"])
        phase = math.degrees(math.atan2(result["im3"].imag, result["im3"].real))
        gain = f"{result['cg2_db']:8.2f}" if "cg2_db" in result else f"{'':8}"
        iip3 = f"{result['iip3_dbm']:9.2f}" if "iip3_dbm" in result else f"{'buried':>9}"
        print(f"{corner_name:8} {label(ideal):32} {gain} {iip3} {level:8.1f} {phase:7.1f}")
    return 0


# KNOWN MISMATCH

# Tones 10 and 11 MHz above the LO put the IM2 at 1 MHz and the run's floor bins at 3, 4 and 5 MHz,
# and a 1 us window after 0.5 us of settling holds whole periods of every tone. This proxy costs a
# seventh of the twotone bench.
PROXY_IF = (10e6, 11e6)
PROXY_WINDOW = (0.5e-6, 1.5e-6)
STIMULI = ("proxy", "twotone")

# Threshold offsets a decade apart on one device of each kind
OFFSETS = {"M3": (1e-3, 10e-3), "M7": (0.5e-3, 5e-3), "M1": (1e-3, 10e-3)}

# An IMD2 phasor within this angle of 0 or 180 degrees has a sign
SIGN_ANGLE = 45.0


def stimulus_bench(design, stimulus):
    """The twotone bench, or its short proxy, at the design's frequencies and levels."""
    settings = netlist.bench_settings(design)
    if stimulus == "twotone":
        return netlist.twotone_bench(design, settings, "gmid.study from the design")
    if stimulus == "proxy":
        proxy = dict(settings, f_if=PROXY_IF[0], f_if2=PROXY_IF[1])
        return netlist.twotone_bench(design, proxy, "gmid.study from the design", window=PROXY_WINDOW)
    raise StudyError(f"unknown stimulus {stimulus!r}; the stimuli are {', '.join(STIMULI)}")


def offset_lines(design, name, delvto):
    """Control lines that shift the threshold of one device of the core and print the shift back."""
    devices = imd2.devices_of(design)
    if name not in devices:
        raise StudyError(f"the design has no device {name}")
    parameter = f"@n.xdut.x{name.lower()}.n{devices[name]['model']}[delvto]"
    return [f"alter {parameter}={delvto:.6g}", f"print {parameter} > offset.txt"]


def read_offset(folder, expected):
    """The threshold shift that the run applied, which must be the one asked for.

    ngspice ignores an alter of a device that does not exist and prints nothing for it, so a missing
    line means the offset never reached the core."""
    path = Path(folder, "offset.txt")
    text = path.read_text(errors="replace") if path.is_file() else ""
    match = re.search(r"\[delvto\]\s*=\s*(\S+)", text)
    if not match:
        raise StudyError(f"{path}: the run did not print the device's delvto, so the offset was not applied")
    value = float(match.group(1))
    if not math.isclose(value, expected, rel_tol=1e-6, abs_tol=1e-12):
        raise StudyError(f"{path}: the run applied delvto = {value:g} V where {expected:g} V was asked for")
    return value


def deck_with_offset(bench_text, corner, cell, folder, lines, step):
    """The bench at one corner at the sign-off options and the cheap reltol, with LINES before its transient."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "bench.sp"
    bench.write_text(bench_text)
    text = budget.deck(bench, corner, [cell], step, reltol=budget.CHEAP_RELTOL)
    before = text.splitlines()
    tran = next(index for index, line in enumerate(before) if line.startswith("tran "))
    return "\n".join(before[:tran] + lines + before[tran:]) + "\n"


def imd2_phasor(folder):
    """Complex output IMD2 at the tone spacing, against cos(dw t) of the two tones' power envelope."""
    settings = measure.read_settings(folder, "twotone", measure.BENCH_SETTINGS["twotone"])
    time, waves = measure.read_waves(Path(folder, "twotone.txt"), ("rf", "out"))
    spacing = abs(settings["f_if2"] - settings["f_if1"])
    (phasor,) = measure.tones(time, waves["out"], [spacing], settings["t_start"], settings["t_stop"])
    return phasor


def phasor_sign(phasor):
    """+1 or -1 for a phasor near 0 or 180 degrees, refused in between."""
    angle = math.degrees(cmath.phase(phasor))
    if abs(angle) <= SIGN_ANGLE:
        return 1
    if abs(angle) >= 180 - SIGN_ANGLE:
        return -1
    raise StudyError(f"the IMD2 phasor lies at {angle:.1f} degrees, more than {SIGN_ANGLE:g} degrees from both 0 "
                     f"and 180, so it has no sign")


def static_offset(folder):
    """Mean differential output over the run's window."""
    settings = measure.read_settings(folder, "twotone", measure.BENCH_SETTINGS["twotone"])
    time, waves = measure.read_waves(Path(folder, "twotone.txt"), ("rf", "out"))
    t, v = measure.window(time, waves["out"], settings["t_start"], settings["t_stop"])
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def known_mismatch_run(folder, text, delvto):
    """Simulated IIP2 (or its bound), IMD2 sign, floor and static offset of one run."""
    budget.run(folder, text)
    if delvto:
        read_offset(folder, delvto)
    notes = []
    figures = measure.twotone_figures(folder, notes=notes, margins=measure.STUDY_MARGINS_DB)
    phasor = imd2_phasor(folder)
    resolved = "im2_dbv" in figures
    return {"iip2_dbm": figures["iip2_nominal_dbm"], "resolved": resolved,
            "sign": phasor_sign(phasor) if resolved else 0, "phase_deg": math.degrees(cmath.phase(phasor)),
            "im2_dbv": measure.dbv(phasor), "floor_dbv": figures["floor_dbv"], "cg_db": figures["cg2_db"],
            "offset_v": static_offset(folder), "notes": notes}


def known_mismatch_cases(corners, offsets=OFFSETS, symmetric=False):
    """(corner, device, delvto) of each run, with the symmetric core first at each corner if asked for."""
    return [(corner, name, delvto) for corner in corners
            for name, sizes in ([("none", (0.0,))] if symmetric else []) + list(offsets.items()) for delvto in sizes]


def known_mismatch(design_path, cell, corners, stimulus, out, workers, tables_folder="build/tables", offsets=OFFSETS,
                   symmetric=False):
    """Each known offset run on the schematic beside the model's prediction, at each corner."""
    design = netlist.load_design(design_path)
    found = mixer.open_tables(tables_folder)
    bench_text = stimulus_bench(design, stimulus)
    cases = known_mismatch_cases(corners, offsets, symmetric)
    folders, texts = [], []
    for corner_name, name, delvto in cases:
        folder = Path(out, stimulus, corner_name, f"{name}_{delvto * 1e3:g}mV")
        folders.append(folder)
        lines = offset_lines(design, name, delvto) if delvto else []
        texts.append(deck_with_offset(bench_text, kit.corner(corner_name), cell, folder, lines,
                                      design["spec"]["bench"]["tran_step"]))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(known_mismatch_run, folders, texts, [delvto for _, _, delvto in cases]))
    rows = []
    for (corner_name, name, delvto), run in zip(cases, runs):
        model = imd2.prediction(design, found, corner_name, name, delvto) if delvto else None
        rows.append({"corner": corner_name, "device": name, "delvto_v": delvto, "simulated": run,
                     "model": model and {key: value for key, value in model.items() if key != "mismatch"}})
    return rows


def known_mismatch_table(rows, stimulus):
    lines = [f"Known threshold offsets on the schematic, {stimulus} stimulus, against the IMD2 model",
             f"{'corner':8} {'device':6} {'delvto':>7} {'epsilon':>10} {'model':>8} {'simulated':>10} {'sign':>9} "
             f"{'IM2 dBV':>8} {'floor':>7} {'offset mV':>16}"]
    for row in rows:
        run, model = row["simulated"], row["model"] or {"epsilon": 0.0, "iip2_dbm": math.inf, "sign": 0, "offset_v": 0.0}
        simulated = f"{run['iip2_dbm']:10.1f}" if run["resolved"] else f">{run['iip2_dbm']:9.1f}"
        signs = f"{model['sign']:+d}/{run['sign']:+d}" if run["resolved"] else f"{model['sign']:+d}/none"
        offsets = f"{model['offset_v'] * 1e3:7.3f}/{run['offset_v'] * 1e3:.3f}"
        im2 = f"{run['im2_dbv']:8.1f}" if run["resolved"] else f"{'under':>8}"
        lines.append(f"{row['corner']:8} {row['device']:6} {row['delvto_v'] * 1e3:5.1f}mV {model['epsilon']:10.3e} "
                     f"{model['iip2_dbm']:8.1f} {simulated} {signs:>9} {im2} {run['floor_dbv']:7.1f} "
                     f"{offsets:>16}")
    return "\n".join(lines)


def imd2_study(args):
    rows = known_mismatch(args.design, args.netlist, args.corners, args.stimulus, args.out, args.workers, args.tables,
                          symmetric=True)
    text = known_mismatch_table(rows, args.stimulus)
    print(text)
    out = Path(args.out, args.stimulus)
    out.mkdir(parents=True, exist_ok=True)
    (out / "known_mismatch.json").write_text(json.dumps(rows, indent=1) + "\n")
    print(f"wrote {out / 'known_mismatch.json'}")
    return 0


# PARTS OF THE IMD2

# Devices whose drain current the parts study reads, with the output that each drain reaches
AMMETERS = {"XM3": "OUTN", "XM4": "OUTP", "XM5": "OUTP", "XM6": "OUTN", "XM7": "OUTP", "XM8": "OUTN"}


def ammeter_cell(cell_text):
    """The core with a 0 V source between each switch's and each source's drain and its output.

    The current of VAn flows from the output into the switch, or from the source into the output."""
    lines, found = [], set()
    for line in cell_text.splitlines():
        words = line.split()
        if words and words[0].upper() in AMMETERS:
            name = words[0].upper()
            output = AMMETERS[name]
            if words[1] != output:
                raise StudyError(f"{name} has its drain on {words[1]}, not on {output}")
            inner = f"D{name[2:]}"
            lines.append(" ".join([words[0], inner] + words[2:]))
            source = f"VA{name[2:]}"
            lines.append(f"{source} {output} {inner} 0" if name in ("XM3", "XM4", "XM5", "XM6") else
                         f"{source} {inner} {output} 0")
            found.add(name)
        else:
            lines.append(line)
    if found != set(AMMETERS):
        raise StudyError(f"the core lacks {', '.join(sorted(set(AMMETERS) - found))}, whose current the study reads")
    return "\n".join(lines) + "\n"


PROBES = [f"i(v.xdut.va{name[2:].lower()})" for name in AMMETERS] + ["v(xdut.pg)", "v(xdut.tp)"]


def probe_lines():
    return [f"save {' '.join(PROBES)}"], f"wrdata parts.txt {' '.join(PROBES)}"


def parts(folder, gm_source):
    """IMD2 phasors of the core's and the sources' currents at each output, and of PG and the tail TP.

    Each is held to the floor of its own signal in the bins of the twotone post, and carries whether it
    stands TWOTONE_MARGIN_DB above it."""
    settings = measure.read_settings(folder, "twotone", measure.BENCH_SETTINGS["twotone"])
    time, waves = measure.read_waves(Path(folder, "parts.txt"), PROBES)
    start, stop = settings["t_start"], settings["t_stop"]
    spacing = abs(settings["f_if2"] - settings["f_if1"])
    bins = measure.floor_frequencies(settings["f_if1"], settings["f_if2"], stop - start)
    current = {name: waves[f"i(v.xdut.va{name[2:].lower()})"] for name in AMMETERS}
    core = {"OUTP": current["XM4"] + current["XM5"], "OUTN": current["XM3"] + current["XM6"]}
    sources = {"OUTP": current["XM7"], "OUTN": current["XM8"]}
    signals = {"core_cm": 0.5 * (core["OUTP"] + core["OUTN"]), "core_difference": core["OUTP"] - core["OUTN"],
               "sources_cm": 0.5 * (sources["OUTP"] + sources["OUTN"]),
               "sources_difference": sources["OUTP"] - sources["OUTN"],
               "pg": waves["v(xdut.pg)"], "pg_current": -gm_source * waves["v(xdut.pg)"], "tail": waves["v(xdut.tp)"]}
    found = {}
    for name, values in signals.items():
        phasor, *floor = measure.tones(time, values, [spacing] + bins, start, stop)
        floor = max(abs(value) for value in floor)
        found[name] = {"phasor": phasor, "floor": floor,
                       "resolved": bool(floor > 0 and abs(phasor) >= floor * 10 ** (measure.TWOTONE_MARGIN_DB / 20))}
    return found


def parts_run(folder, text, delvto, gm_source):
    run = known_mismatch_run(folder, text, delvto)
    return dict(run, parts=parts(folder, gm_source))


def source_gm(design, found, corner_name):
    predicted = design["predicted"][corner_name]
    source = imd2.devices_of(design)["M7"]
    corner = kit.corner(corner_name)
    pmos = found["sg13_lv_pmos", corner_name]
    return float(tables.evaluate(pmos, "GM_W", source["l"], predicted["vsg_source_v"], corner.vdd - predicted["vocm_v"],
                                 0.0)) * source["w"]


def parts_study(args):
    design = netlist.load_design(args.design)
    found = mixer.open_tables(args.tables)
    bench_text = stimulus_bench(design, args.stimulus)
    saved, written = probe_lines()
    cases = [(corner, name, delvto) for corner in args.corners for name, delvto in
             [("none", 0.0), ("M7", OFFSETS["M7"][0]), ("M3", OFFSETS["M3"][0])]]
    cell_text = Path(args.netlist).read_text()
    variant = "linear" if args.linear_input else "real"
    cells = {corner_name: cell_text for corner_name in args.corners}
    if args.linear_input:
        settings = netlist.bench_settings(design, args.design)
        for corner_name in args.corners:
            corner = kit.corner(corner_name)
            points = oppoint.run_corner(design, settings, corner, args.netlist, Path(args.out, variant, corner_name, "op"))
            cells[corner_name] = variant_cell(cell_text, ("transconductor",), bias(points),
                                              design["predicted"][corner_name]["vocm_v"])
    folders, texts, gains = [], [], []
    for corner_name, name, delvto in cases:
        folder = Path(args.out, variant, args.stimulus, corner_name, f"{name}_{delvto * 1e3:g}mV")
        folder.mkdir(parents=True, exist_ok=True)
        cell = folder / "cell.spice"
        cell.write_text(ammeter_cell(cells[corner_name]))
        lines = saved + (offset_lines(design, name, delvto) if delvto else [])
        text = deck_with_offset(bench_text, kit.corner(corner_name), cell, folder, lines,
                                design["spec"]["bench"]["tran_step"])
        text = re.sub(r"(?m)^(wrdata twotone\.txt .*)$", lambda match: match.group(1) + "\n" + written, text)
        folders.append(folder)
        texts.append(text)
        gains.append(source_gm(design, found, corner_name))
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        runs = list(pool.map(parts_run, folders, texts, [delvto for _, _, delvto in cases], gains))

    # A part under its margin prints as the bound that its floor and the margin set, after "<".
    def shown(part, scale, width):
        if part["resolved"]:
            return f"{part['phasor'].real * scale:+{width}.2f}"
        bound = part["floor"] * 10 ** (measure.TWOTONE_MARGIN_DB / 20) * scale
        return f"<{bound:{width - 1}.2f}"

    inputs = "linear input devices" if args.linear_input else "the kit's input devices"
    print(f"IMD2 currents at the outputs, in-phase parts in nA against cos(dw t), {args.stimulus} stimulus, {inputs}")
    print(f"{'corner':8} {'offset':10} {'core CM':>8} {'through PG':>10} {'core P-N':>8} {'sources P-N':>11} "
          f"{'PG uV':>7} {'tail mV':>8} {'IIP2 dBm':>9}")
    for (corner_name, name, delvto), run in zip(cases, runs):
        found_parts = run["parts"]
        label = "none" if not delvto else f"{name} {delvto * 1e3:g} mV"
        iip2 = f"{run['iip2_dbm']:9.1f}" if run["resolved"] else f">{run['iip2_dbm']:8.1f}"
        print(f"{corner_name:8} {label:10} {shown(found_parts['core_cm'], 1e9, 8)} "
              f"{shown(found_parts['pg_current'], 1e9, 10)} {shown(found_parts['core_difference'], 1e9, 8)} "
              f"{shown(found_parts['sources_difference'], 1e9, 11)} {shown(found_parts['pg'], 1e6, 7)} "
              f"{shown(found_parts['tail'], 1e3, 8)} {iip2}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gmid.study")
    commands = parser.add_subparsers(dest="command", required=True)
    iip3 = commands.add_parser("iip3", help="IM3 of the core with its parts made ideal in turn")
    iip3.add_argument("--design", default="design/mixer.json", help="design file")
    iip3.add_argument("--netlist", default="cells/mixer_core.spice", help="schematic of the core")
    iip3.add_argument("--bench", default="benches/mixer/twotone.sp", help="twotone bench")
    iip3.add_argument("--corners", nargs="+", default=["tt", "ss_hot"], choices=list(kit.CORNERS))
    iip3.add_argument("--step", type=float, default=10.0, help="largest time step in ps")
    iip3.add_argument("--workers", type=int, default=8, help="runs at once, one thread each")
    iip3.add_argument("--out", default="build/study/iip3", help="folder for the runs")
    iip3.set_defaults(run=iip3_study)

    def imd2_arguments(command, out):
        command.add_argument("--design", default="design/mixer.json", help="design file")
        command.add_argument("--netlist", default="cells/mixer_core.spice", help="schematic of the core")
        command.add_argument("--tables", default="build/tables", help="folder of the tables")
        command.add_argument("--stimulus", default="twotone", choices=STIMULI,
                             help="the twotone bench's tones, or the proxy 10 and 11 MHz above the LO in a 1 us window")
        command.add_argument("--corners", nargs="+", default=list(kit.CORNERS), choices=list(kit.CORNERS))
        command.add_argument("--workers", type=int, default=8, help="runs at once, one thread each")
        command.add_argument("--out", default=out, help="folder for the runs")

    known = commands.add_parser("imd2", help="known threshold offsets on the schematic against the IMD2 model")
    imd2_arguments(known, "build/study/imd2")
    known.set_defaults(run=imd2_study)

    split = commands.add_parser("imd2-parts", help="IMD2 currents of the core and the sources at each output")
    imd2_arguments(split, "build/study/imd2-parts")
    split.add_argument("--linear-input", action="store_true",
                       help="replace the input devices by the linear study element of the iip3 study")
    split.set_defaults(run=parts_study)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (StudyError, budget.BudgetError, oppoint.OperatingPointError, netlist.DesignError, measure.MeasureError,
            imd2.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
