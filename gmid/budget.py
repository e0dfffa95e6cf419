import argparse
import json
import re
import resource
import tomllib
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from gmid import kit, measure, netlist
from gmid.sweep import check_log

REFERENCE_OPTIONS = ".option reltol=1e-4"
REFERENCE_STEP = 5e-12
STUDY_STEPS = (10e-12, 20e-12, 30e-12, 40e-12)

# Acceptance of a step against the reference
GAIN_TOLERANCE_DB = 0.05
IIP3_TOLERANCE_DB = 0.3
IM2_CEILING_DBV = -120.0

BENCHES = {
    "gain": ("benches/mixer/gain.sp", measure.GAIN_WINDOW),
    "twotone": ("benches/mixer/twotone.sp", measure.TWOTONE_WINDOW),
}


class BudgetError(RuntimeError):
    pass


def bench_options(config="signoff/mixer.toml"):
    return tomllib.loads(Path(config).read_text()).get("spice", {}).get("options", "")


# DECKS

def deck(bench, corner, cells, step, reference=False):
    """A bench at one corner with its largest time step set, at the sign-off options or the reference's."""
    text = netlist.corner_deck(bench, corner, cells)
    text, count = re.subn(r"(?m)^tran (\S+) (\S+)$", rf"tran {step:g} \2 0 {step:g}", text)
    if count != 1:
        raise BudgetError(f"{bench}: expected one tran line of the form 'tran STEP STOP'")
    options = [f".option {bench_options()}"] if bench_options() else []
    if reference:
        options.append(REFERENCE_OPTIONS)
    lines = text.splitlines()
    return "\n".join(lines[:1] + options + lines[1:]) + "\n"


def recovered(log):
    """The log without the initial operating point's singular-matrix warnings, where gmin stepping then converged.

    PSP's internal noise node of a switch can leave the first operating-point matrix singular.
    ngspice then steps gmin and reaches the operating point, and the transient is sound."""
    if not re.search(r"(?m)^Note: Dynamic gmin stepping completed", log):
        return log
    return re.sub(r"(?m)^Warning: singular matrix:.*$", "", log)


def run(folder, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    env = kit.environment(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with (folder / "ngspice.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                              stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    check_log(recovered((folder / "ngspice.log").read_text(errors="replace")), folder / "deck.sp", done.returncode)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    cost = {"wall_s": wall, "cpu_s": cpu}
    (folder / "cost.json").write_text(json.dumps(cost) + "\n")
    return cost


def figures(bench, folder):
    """The bench's figures, with the gain under cg_db for both benches."""
    if bench == "gain":
        return measure.gain_figures(folder)
    found = measure.twotone_figures(folder, floor_check=False)
    return dict(found, cg_db=found["cg2_db"])


def transistors(path):
    """Transistor instances of a netlist, one per finger after extraction."""
    count = 0
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0][0] in "xXmM" and any(word in ("sg13_lv_nmos", "sg13_lv_pmos") for word in words):
            fingers = next((int(float(word[3:])) for word in words if word.lower().startswith("ng=")), 1)
            count += fingers
    return count


# STEP STUDY

def holds(result, reference, bench):
    """Whether a run at a larger step keeps the reference's figures within the study's tolerances."""
    if abs(result["cg_db"] - reference["cg_db"]) > GAIN_TOLERANCE_DB:
        return False
    if bench == "twotone":
        if abs(result["iip3_dbm"] - reference["iip3_dbm"]) > IIP3_TOLERANCE_DB:
            return False
        if not result["im2_dbv"] < IM2_CEILING_DBV:
            return False
    return True


def largest_holding(steps, results, reference, bench):
    """The largest step whose run holds, or None."""
    kept = [step for step, result in zip(steps, results) if holds(result, reference, bench)]
    return max(kept) if kept else None


def steps_command(args):
    bench, window = BENCHES[args.bench]
    corner = kit.corner(args.corner)
    runs = [(f"step_{step * 1e12:g}ps", step, False) for step in args.steps] + [("reference", REFERENCE_STEP, True)]
    folders = [Path(args.out, name) for name, _, _ in runs]
    texts = [deck(bench, corner, [args.netlist], step, reference) for _, step, reference in runs]
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        costs = list(pool.map(run, folders, texts))
    results = [dict(cost, **figures(args.bench, folder)) for cost, folder in zip(costs, folders)]
    reference = results[-1]
    simulated = window[1] * 1e6

    print(f"{args.bench} at {corner.name} on {args.netlist}, {transistors(args.netlist)} transistors, "
          f"{simulated:g} us simulated")
    print(f"{'run':16} {'gain dB':>9} {'IIP3 dBm':>9} {'IM2 dBV':>9} {'CPU s':>8} {'s per us':>9}  holds")
    for (name, step, is_reference), result in zip(runs, results):
        mark = "" if is_reference else ("yes" if holds(result, reference, args.bench) else "no")
        iip3 = f"{result['iip3_dbm']:9.3f}" if "iip3_dbm" in result else f"{'':9}"
        im2 = f"{result['im2_dbv']:9.1f}" if "im2_dbv" in result else f"{'':9}"
        print(f"{name:16} {result['cg_db']:9.3f} {iip3} {im2} {result['cpu_s']:8.0f} {result['cpu_s'] / simulated:9.1f}  {mark}")
    chosen = largest_holding([step for _, step, _ in runs[:-1]], results[:-1], reference, args.bench)
    if chosen is None:
        print("no step holds the reference's figures")
        return 1
    print(f"largest step that holds: {chosen * 1e12:g} ps")
    return 0


# COST PER SIMULATED MICROSECOND

def cost_command(args):
    bench, window = BENCHES[args.bench]
    corner = kit.corner(args.corner)
    runs = [(Path(path), step) for path in args.netlists for step in args.steps]
    folders = [Path(args.out, f"{index}_{path.stem}_{step * 1e12:g}ps") for index, (path, step) in enumerate(runs)]
    texts = [deck(bench, corner, [path], step) for path, step in runs]
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        costs = list(pool.map(run, folders, texts))
    simulated = window[1] * 1e6
    print(f"{args.bench} at {corner.name}, {simulated:g} us simulated, one thread per run")
    print(f"{'netlist':48} {'transistors':>11} {'step':>6} {'gain dB':>8} {'CPU s':>7} {'s per us':>9}")
    for (path, step), cost, folder in zip(runs, costs, folders):
        gain = figures(args.bench, folder)["cg_db"]
        print(f"{str(path):48} {transistors(path):11d} {step * 1e12:4g}ps {gain:8.3f} {cost['cpu_s']:7.0f} "
              f"{cost['cpu_s'] / simulated:9.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gmid.budget")
    commands = parser.add_subparsers(dest="command", required=True)

    steps = commands.add_parser("steps", help="a bench at several largest steps against the tight reference")
    steps.add_argument("--netlist", default="cells/mixer_core.spice", help="netlist of mixer_core")
    steps.add_argument("--bench", default="twotone", choices=list(BENCHES), help="bench to run")
    steps.add_argument("--steps", type=float, nargs="+", default=[step * 1e12 for step in STUDY_STEPS],
                       help="largest time steps in ps")
    steps.add_argument("--corner", default="tt", choices=list(kit.CORNERS), help="corner of the runs")
    steps.add_argument("--workers", type=int, default=5, help="runs at once, one thread each")
    steps.add_argument("--out", default="build/budget/steps", help="folder for the runs")

    cost = commands.add_parser("cost", help="CPU per simulated microsecond of netlists at several largest steps")
    cost.add_argument("netlists", nargs="+", help="netlists of mixer_core, such as the extracted ones")
    cost.add_argument("--bench", default="gain", choices=list(BENCHES), help="bench to run")
    cost.add_argument("--steps", type=float, nargs="+", default=[10.0, 20.0], help="largest time steps in ps")
    cost.add_argument("--corner", default="tt", choices=list(kit.CORNERS), help="corner of the runs")
    cost.add_argument("--workers", type=int, default=4, help="runs at once, one thread each")
    cost.add_argument("--out", default="build/budget/cost", help="folder for the runs")

    args = parser.parse_args(argv)
    args.steps = [step * 1e-12 for step in args.steps]
    for path in [getattr(args, "netlist", None), *getattr(args, "netlists", [])]:
        if path is not None and not Path(path).is_file():
            print(f"error: {path}: no such netlist", file=sys.stderr)
            return 1
    try:
        return steps_command(args) if args.command == "steps" else cost_command(args)
    except (BudgetError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
