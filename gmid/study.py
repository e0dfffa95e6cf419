import argparse
import itertools
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from gmid import budget, kit, measure, netlist, oppoint

PARTS = ("transconductor", "quad", "load")

# Devices that each ideal part replaces
REPLACED = {
    "transconductor": ("XM1", "XM2"),
    "quad": ("XM3", "XM4", "XM5", "XM6"),
    "load": ("XM7", "XM8", "XM9", "XM10", "XM11", "XM12", "XM13", "XRR1", "XRR2", "XCCP", "XCCN"),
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
    vocm_ratio = design["spec"]["load"]["vocm_ratio"]
    jobs = []
    for corner_name in args.corners:
        corner = kit.corner(corner_name)
        points = oppoint.run_corner(design, settings, corner, args.netlist, Path(args.out, corner_name, "op"))
        values = bias(points)
        for ideal in variants():
            folder = Path(args.out, corner_name, label(ideal))
            folder.mkdir(parents=True, exist_ok=True)
            cell = folder / "cell.spice"
            cell.write_text(variant_cell(cell_text, ideal, values, vocm_ratio * corner.vdd))
            text = budget.deck(args.bench, corner, [cell], args.step * 1e-12)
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
    args = parser.parse_args(argv)
    try:
        return iip3_study(args)
    except (StudyError, budget.BudgetError, oppoint.OperatingPointError, netlist.DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
