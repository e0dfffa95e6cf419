import argparse
import json
import math
import re
import resource
import tomllib
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from gmid import kit, measure, netlist
from gmid.slices import ITERATIONS_LINE
from gmid.sweep import check_log

REFERENCE_OPTIONS = ".option reltol=1e-4"

# ngspice's own reltol, which the op and gain benches keep and the schematic studies of the IIP3
# and the IMD2 were taken at
CHEAP_RELTOL = 1e-3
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

def deck(bench, corner, cells, step, reference=False, reltol=None, vdd=None):
    """A bench at one corner with its largest time step set, at the sign-off options or the reference's.

    RELTOL replaces the bench's own. The transient's Newton iterations are printed into the log."""
    text = netlist.corner_deck(bench, corner, cells, vdd)
    text, count = re.subn(r"(?m)^tran (\S+) (\S+)$", rf"tran {step:g} \2 0 {step:g}\n{ITERATIONS_LINE}", text)
    if count != 1:
        raise BudgetError(f"{bench}: expected one tran line of the form 'tran STEP STOP'")
    options = [f".option {bench_options()}"] if bench_options() else []
    if reference:
        options.append(REFERENCE_OPTIONS)
    if reltol is not None:
        text = re.sub(r"(?m)^\.option reltol=\S+\n", "", text)
        options.append(f".option reltol={reltol:g}")
    lines = text.splitlines()
    return "\n".join(lines[:1] + options + lines[1:]) + "\n"




def iterations(folder):
    """Newton iterations of the run's transient, from its log."""
    log = Path(folder, "ngspice.log").read_text(errors="replace")
    match = re.search(r"(?m)^Transient iterations = (\d+)", log)
    if not match:
        raise BudgetError(f"{folder}: the log holds no count of transient iterations")
    return int(match.group(1))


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
    texts = [deck(bench, corner, [args.netlist], step, reference, reltol=None if reference else CHEAP_RELTOL)
             for _, step, reference in runs]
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
    texts = [deck(bench, corner, [path], step, reltol=CHEAP_RELTOL) for path, step in runs]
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


# ACCURACY STUDY
# Each setting is (largest step, reltol). The grid runs at every corner against the reference of
# the same corner, and the tighter run checks the reference. The first six settings are every
# combination of two steps and three tolerances. None of them held the IIP3 at ff_cold, so three
# tighter ones followed, and then two beside the best of those.
ACCURACY_GRID = ((10e-12, 1e-3), (20e-12, 1e-3), (10e-12, 3e-4), (20e-12, 3e-4), (10e-12, 1e-4), (20e-12, 1e-4),
                 (20e-12, 1e-5), (10e-12, 1e-5), (5e-12, 1e-4),
                 (20e-12, 3e-6), (15e-12, 1e-5))
ACCURACY_REFERENCE = (2.5e-12, 1e-4)
ACCURACY_TIGHTER = (1.25e-12, 1e-5)
TODAY = (10e-12, 1e-3)

# An RF setting must keep the IM2 error this far under the IM2 of IIP2_TARGET_DBM at tones of
# IM2_RULE_TONE_DBM, the calib bench's level.
IIP2_TARGET_DBM = 50.0
IM2_ERROR_BELOW_DB = 20.0
IM2_RULE_TONE_DBM = -20.0


def setting_of(text):
    """(largest step, reltol) from STEP_PS,RELTOL, the grid's own where it is one of them."""
    try:
        step, reltol = (float(word) for word in text.split(","))
    except ValueError:
        raise BudgetError(f"{text!r} is no setting of the form STEP_PS,RELTOL") from None
    grid = list(ACCURACY_GRID)
    return next((setting for setting in grid if math.isclose(setting[0], step * 1e-12) and math.isclose(setting[1], reltol)),
                (step * 1e-12, reltol))


def setting_name(setting):
    step, reltol = setting
    return f"{step * 1e12:g}ps_reltol{reltol:g}"


def im2_limit(pin_dbm, gain_db, iip2_dbm=IIP2_TARGET_DBM):
    """Peak differential output IM2 of a mixer with IIP2_DBM at tones of PIN_DBM each."""
    power = 2 * pin_dbm - iip2_dbm + gain_db
    return math.sqrt(2 * measure.R_REFERENCE * 1e-3 * 10 ** (power / 10))


def proxy_result(folder):
    """Gain, IIP3 and the complex output products of one proxy run, with no floor rule applied."""
    spectrum = measure.twotone_spectrum(folder)
    return {"cg_db": spectrum["cg_db"], "iip3_dbm": spectrum["iip3_dbm"], "pin_dbm": spectrum["pin_dbm"],
            "im2": spectrum["im2"], "im3": spectrum["im3"], "bins": max(abs(value) for value in spectrum["bins"]),
            "iterations": iterations(folder)}


def compare(result, reference):
    """Errors of a run against the reference of its corner.

    The IM2 and IM3 errors are the magnitudes of the phasor differences, the IM3's the larger of
    its two tones. Each is also given over the run's own high-order bins."""
    im2_error = abs(result["im2"] - reference["im2"])
    im3_error = max(abs(mine - theirs) for mine, theirs in zip(result["im3"], reference["im3"]))
    return {"gain_error_db": result["cg_db"] - reference["cg_db"],
            "iip3_error_db": result["iip3_dbm"] - reference["iip3_dbm"],
            "im2_error_dbv": measure.dbv(im2_error), "im3_error_dbv": measure.dbv(im3_error),
            "im2_over_bins_db": measure.dbv(im2_error) - measure.dbv(result["bins"]),
            "im3_over_bins_db": measure.dbv(im3_error) - measure.dbv(result["bins"]),
            "im2_limit_dbv": measure.dbv(im2_limit(IM2_RULE_TONE_DBM, result["cg_db"])) - IM2_ERROR_BELOW_DB}


def accurate(errors):
    """Whether a run keeps the RF rules against its reference."""
    return (abs(errors["gain_error_db"]) <= GAIN_TOLERANCE_DB and abs(errors["iip3_error_db"]) <= IIP3_TOLERANCE_DB
            and errors["im2_error_dbv"] <= errors["im2_limit_dbv"])


def choose(settings, errors_by_corner, iterations_by_setting):
    """The setting that keeps the RF rules at every corner with the fewest iterations, or None."""
    kept = [setting for setting in settings if all(accurate(errors[setting]) for errors in errors_by_corner.values())]
    return min(kept, key=lambda setting: iterations_by_setting[setting]) if kept else None


def nearest(settings, errors_by_corner):
    """Of the settings that keep the gain and the IM2 rule at every corner, the one whose largest IIP3
    error is least, or None."""
    def kept(errors):
        return abs(errors["gain_error_db"]) <= GAIN_TOLERANCE_DB and errors["im2_error_dbv"] <= errors["im2_limit_dbv"]

    def worst(setting):
        return max(abs(errors[setting]["iip3_error_db"]) for errors in errors_by_corner.values())

    candidates = [setting for setting in settings if all(kept(errors[setting]) for errors in errors_by_corner.values())]
    return min(candidates, key=worst) if candidates else None


def margins(setting, errors_by_corner):
    """Per-run margins of IM2 and IM3 over the high-order bins at SETTING: the largest excess over the
    bins at any corner plus the floor margin, and never less than the floor margin."""
    return {product: max(measure.TWOTONE_MARGIN_DB,
                         max(errors[setting][f"{product}_over_bins_db"] for errors in errors_by_corner.values())
                         + measure.TWOTONE_MARGIN_DB)
            for product in ("im2", "im3")}


def proxy_bench_file(design_path, folder, tone_dbm=None):
    """The twotone proxy of gmid.study written for this study, at the design's tone level or TONE_DBM."""
    from gmid import study
    design = netlist.load_design(design_path)
    if tone_dbm is not None:
        design = dict(design, spec=dict(design["spec"], bench=dict(design["spec"]["bench"], twotone_tone_dbm=tone_dbm)))
    path = Path(folder, f"proxy{'' if tone_dbm is None else f'_{tone_dbm:g}dbm'}.sp")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(study.stimulus_bench(design, "proxy"))
    return path


def accuracy_runs(args):
    """(corner, setting, tone level, folder, deck) of every run of the study."""
    benches = {None: proxy_bench_file(args.design, args.out)}
    for level in args.levels:
        benches[level] = proxy_bench_file(args.design, args.out, level)
    grid = list(ACCURACY_GRID)
    runs = []
    for corner_name in args.corners:
        corner = kit.corner(corner_name)
        for setting in [ACCURACY_REFERENCE] + grid:
            runs.append((corner_name, setting, None))
        if corner_name in args.tighter:
            runs.append((corner_name, ACCURACY_TIGHTER, None))
        if corner_name == args.corners[0]:
            for level in args.levels:
                runs += [(corner_name, ACCURACY_REFERENCE, level), (corner_name, args.confirm, level)]
    made = []
    for corner_name, setting, level in runs:
        name = setting_name(setting) + ("" if level is None else f"_{level:g}dbm")
        folder = Path(args.out, corner_name, name)
        text = deck(benches[level], kit.corner(corner_name), [args.netlist], setting[0], reltol=setting[1])
        made.append((corner_name, setting, level, folder, text))
    # The longest runs start first, so that the pool ends together.
    made.sort(key=lambda run: run[1][0] * run[1][1] ** 0.25)
    return made


def reused(folder, text):
    """The cost of an earlier run of the same deck in FOLDER, or None."""
    folder = Path(folder)
    if (folder / "cost.json").is_file() and (folder / "deck.sp").is_file() and (folder / "deck.sp").read_text() == text:
        return json.loads((folder / "cost.json").read_text())
    return None


def run_all(folders, texts, workers, reuse=False):
    """The cost of each deck's run in its folder, taking an earlier run of the same deck where REUSE."""
    kept = {index: reused(folder, text) for index, (folder, text) in enumerate(zip(folders, texts))} if reuse else {}
    missing = [index for index in range(len(folders)) if kept.get(index) is None]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        fresh = dict(zip(missing, pool.map(run, [folders[index] for index in missing], [texts[index] for index in missing])))
    return [kept.get(index) or fresh[index] for index in range(len(folders))]


def accuracy_command(args):
    runs = accuracy_runs(args)
    costs = run_all([folder for *_, folder, _ in runs], [text for *_, text in runs], args.workers, args.reuse)
    results = {}
    for (corner_name, setting, level, folder, _), cost in zip(runs, costs):
        results[corner_name, setting, level] = dict(cost, **proxy_result(folder))
    grid = list(ACCURACY_GRID)
    errors_by_corner = {corner_name: {setting: compare(results[corner_name, setting, None],
                                                       results[corner_name, ACCURACY_REFERENCE, None])
                                      for setting in grid}
                        for corner_name in args.corners}
    iterations_by_setting = {setting: sum(results[corner_name, setting, None]["iterations"] for corner_name in args.corners)
                             for setting in grid}

    print(f"twotone proxy (tones {study_tones()}) on {args.netlist}, {transistors(args.netlist)} transistors, "
          f"one thread per run")
    header = (f"{'corner':8} {'setting':22} {'gain dB':>8} {'IIP3 dBm':>9} {'IM2 dBV':>8} {'bins dBV':>9} "
              f"{'d gain':>7} {'d IIP3':>7} {'IM2 err':>8} {'limit':>7} {'IM3 err':>8} {'IM2/bins':>8} {'IM3/bins':>8} "
              f"{'iterations':>10} {'CPU s':>7}  keeps")
    print(header)
    for corner_name in args.corners:
        reference = results[corner_name, ACCURACY_REFERENCE, None]
        shown = [ACCURACY_REFERENCE] + grid + ([ACCURACY_TIGHTER] if (corner_name, ACCURACY_TIGHTER, None) in results else [])
        for setting in shown:
            result = results[corner_name, setting, None]
            errors = compare(result, reference)
            mark = "" if setting in (ACCURACY_REFERENCE, ACCURACY_TIGHTER) else ("yes" if accurate(errors) else "no")
            print(f"{corner_name:8} {setting_name(setting):22} {result['cg_db']:8.3f} {result['iip3_dbm']:9.2f} "
                  f"{measure.dbv(result['im2']):8.1f} {measure.dbv(result['bins']):9.1f} {errors['gain_error_db']:7.3f} "
                  f"{errors['iip3_error_db']:7.2f} {errors['im2_error_dbv']:8.1f} {errors['im2_limit_dbv']:7.1f} "
                  f"{errors['im3_error_dbv']:8.1f} {errors['im2_over_bins_db']:8.1f} {errors['im3_over_bins_db']:8.1f} "
                  f"{result['iterations']:10d} {result['cpu_s']:7.0f}  {mark}")
    for level in args.levels:
        first = args.corners[0]
        reference = results[first, ACCURACY_REFERENCE, level]
        result = results[first, args.confirm, level]
        errors = compare(result, reference)
        print(f"at {level:g} dBm per tone, {first}, {setting_name(args.confirm)} against the reference: gain error "
              f"{errors['gain_error_db']:+.3f} dB, IIP3 error {errors['iip3_error_db']:+.2f} dB, IM2 "
              f"{measure.dbv(result['im2']):.1f} dBV against {measure.dbv(reference['im2']):.1f} dBV, IM2 error "
              f"{errors['im2_error_dbv']:.1f} dBV against a limit of {errors['im2_limit_dbv']:.1f} dBV")
    chosen = choose(grid, errors_by_corner, iterations_by_setting)
    today = iterations_by_setting.get(TODAY)
    status = 0
    if chosen is None:
        chosen = nearest(grid, errors_by_corner)
        if chosen is None:
            print("no setting of the grid keeps the gain and the IM2 rule at every corner")
            return 1
        worst = max(errors_by_corner, key=lambda corner: abs(errors_by_corner[corner][chosen]["iip3_error_db"]))
        print(f"no setting of the grid keeps the RF rules at every corner; the nearest, which keeps the gain and "
              f"the IM2 rule everywhere, misses the IIP3 rule by the most at {worst}: "
              f"{errors_by_corner[worst][chosen]['iip3_error_db']:+.2f} dB")
        status = 1
    found = margins(chosen, errors_by_corner)
    print(f"chosen: {setting_name(chosen)}, {iterations_by_setting[chosen]} iterations over the corners"
          + (f", {iterations_by_setting[chosen] / today:.2f} times those of {setting_name(TODAY)}" if today else ""))
    print(f"per-run margins over the high-order bins: IM2 {found['im2']:.1f} dB, IM3 {found['im3']:.1f} dB")
    return status


def study_tones():
    from gmid import study
    return f"LO + {study.PROXY_IF[0] / 1e6:g} MHz and LO + {study.PROXY_IF[1] / 1e6:g} MHz"


# OP BENCH AT THE CHEAP SETTING
# Every corner at 1.2 V, and ss_hot at its own supply, as the op rows run
OP_RUNS = (("tt", 1.2), ("ss_hot", 1.2), ("ff_cold", 1.2), ("ss_hot", None))


def op_command(args):
    bench = Path("benches/mixer/op.sp")
    runs = [(corner_name, vdd, setting) for corner_name, vdd in OP_RUNS for setting in (args.cheap, ACCURACY_REFERENCE)]
    folders = [Path(args.out, f"{corner_name}_{'own' if vdd is None else f'{vdd:g}V'}_{setting_name(setting)}")
               for corner_name, vdd, setting in runs]
    texts = [deck(bench, kit.corner(corner_name), [args.netlist], setting[0], reltol=setting[1], vdd=vdd)
             for corner_name, vdd, setting in runs]
    run_all(folders, texts, args.workers, args.reuse)
    names = ("core_ma", "vocm_err_mv", "overshoot_pct", "settle_ns")
    print(f"op bench on {args.netlist}, {setting_name(args.cheap)} against {setting_name(ACCURACY_REFERENCE)}")
    print(f"{'corner':8} {'VDD':>5} " + " ".join(f"{name:>22}" for name in names))
    for index in range(0, len(runs), 2):
        corner_name, vdd, _ = runs[index]
        cheap, tight = measure.op_figures(folders[index]), measure.op_figures(folders[index + 1])
        shown = f"{kit.corner(corner_name).vdd if vdd is None else vdd:g}"
        print(f"{corner_name:8} {shown:>5} " + " ".join(f"{cheap[name]:10.3f} ({cheap[name] - tight[name]:+8.3f})"
                                                      for name in names))
    return 0


# COST MODEL
# Simulated time of each item of the whole mixer's CI, as (runs, simulated us per run, setting,
# longest serial span of one run in us). A sliced window of 10 us is four slices that each start
# 0.4 us early and overlap the next by 0.1 us. A calib sample runs 5.5 us of calibration and then its
# slices.
SLICED_WINDOW_US = 10.0 + 4 * 0.4 + 3 * 0.1
SLICE_US = 0.4 + 2.5 + 0.1
CI_ITEMS = (
    ("op, 3 corners at 1.2 V and ss_hot at 1.08 V", 4, 1.1, "cheap", 1.1),
    ("gain, 3 corners and a crossing", 4, 1.2, "cheap", 1.2),
    ("twotone, 3 corners and a crossing, 4 slices each", 4, SLICED_WINDOW_US, "rf", SLICE_US),
    ("calib, 4 samples at tt", 4, 5.5 + SLICED_WINDOW_US, "rf", 5.5 + SLICE_US),
    ("gm_l_doubled fault, 3 gain runs", 3, 1.2, "cheap", 1.2),
)
WHOLE_MIXER_TRANSISTORS = 19 + 23


def projection(cheap_s_per_us, rf_s_per_us, cores, fixed_s):
    """CPU of each CI item, and the wall time on CORES: the fixed part and then the simulations, kept
    busy on every core, but never shorter than the longest serial span of one run."""
    rows = []
    for name, runs, simulated, setting, serial in CI_ITEMS:
        rate = cheap_s_per_us if setting == "cheap" else rf_s_per_us
        rows.append((name, runs, runs * simulated, setting, runs * simulated * rate, serial * rate))
    cpu = sum(row[4] for row in rows)
    longest = max(row[5] for row in rows)
    return rows, cpu, fixed_s + max(cpu / cores, longest)


def model_command(args):
    from gmid import study
    proxy = proxy_bench_file(args.design, args.out)
    gain_bench, _ = BENCHES["gain"]
    runs = []
    for label, path in (("extracted", args.extracted), ("schematic", args.schematic)):
        runs.append((label, path, "rf", proxy, args.rf, study.PROXY_WINDOW[1]))
        runs.append((label, path, "cheap", gain_bench, args.cheap, measure.GAIN_WINDOW[1]))
    corner = kit.corner("tt")
    folders = [Path(args.out, f"{label}_{setting}_{setting_name(chosen)}") for label, _, setting, _, chosen, _ in runs]
    texts = [deck(bench, corner, [path], chosen[0], reltol=chosen[1]) for _, path, _, bench, chosen, _ in runs]
    costs = run_all(folders, texts, args.workers, args.reuse)

    print(f"cost at tt, one thread per run, {args.workers} runs at once")
    print(f"{'netlist':10} {'transistors':>11} {'bench':8} {'setting':22} {'iterations':>10} {'CPU s':>7} "
          f"{'s per us':>9} {'us per iteration':>16}")
    rate = {}
    for (label, path, setting, _, chosen, simulated), cost, folder in zip(runs, costs, folders):
        count = iterations(folder)
        rate[label, setting] = cost["cpu_s"] / (simulated * 1e6)
        print(f"{label:10} {transistors(path):11d} {'proxy' if setting == 'rf' else 'gain':8} {setting_name(chosen):22} "
              f"{count:10d} {cost['cpu_s']:7.0f} {rate[label, setting]:9.1f} {1e6 * cost['cpu_s'] / count:16.1f}")
    for setting in ("rf", "cheap"):
        share = 1 - rate["schematic", setting] / rate["extracted", setting]
        print(f"wiring share at the {setting} setting: {100 * share:.0f} % of the extracted core's cost")

    per_transistor = {setting: rate["extracted", setting] / transistors(args.extracted) for setting in ("rf", "cheap")}
    for title, count in (("extracted core", transistors(args.extracted)), ("whole mixer", WHOLE_MIXER_TRANSISTORS)):
        cheap, rf = per_transistor["cheap"] * count, per_transistor["rf"] * count
        print(f"\n{title}, {count} transistors with wiring like the core's: {cheap:.0f} s per us at the cheap setting, "
              f"{rf:.0f} s per us at the RF setting")
        rows, cpu, _ = projection(cheap, rf, 1, 0)
        print(f"{'item':46} {'runs':>4} {'simulated us':>12} {'setting':>7} {'CPU min':>8} {'longest run min':>15}")
        for name, runs_, simulated, setting, seconds, serial in rows:
            print(f"{name:46} {runs_:4d} {simulated:12.1f} {setting:>7} {seconds / 60:8.0f} {serial / 60:15.0f}")
        print(f"{'all':46} {'':4} {sum(row[2] for row in rows):12.1f} {'':>7} {cpu / 60:8.0f}")
        for cores in (8, 2):
            _, _, wall = projection(cheap, rf, cores, args.fixed_minutes * 60)
            print(f"CI on {cores} cores: about {wall / 60:.0f} minutes, with {args.fixed_minutes:g} minutes of build, "
                  f"layout checks and tests")
    return 0


# TWOTONE STUDY
# The study holds the 100 kHz twotone at tt at the bench's own setting against the reference. It
# also holds the sliced run against the unsliced one with a known offset on one switch, whose IM2
# then stands clear of the floor.
SLICING_DEVICE = "M3"
SLICING_OFFSET = 10e-3
SLICED_GAIN_DB = 0.1
SLICED_IIP3_DB = 0.3
SLICED_IM2_DB = 1.0


def base(net):
    return net.split("__")[0].lower()


def extracted_instances(design, name, path):
    """Instances of the extracted netlist at PATH that are fingers of the design's device NAME, found by
    the base names of their drain, gate and source nets, with drain and source either way round."""
    device = next((device for device in design["devices"] if device["name"] == name), None)
    if device is None or device["model"] not in kit.DEVICES:
        raise BudgetError(f"the design has no transistor {name}")
    nets = device["nets"]
    wanted = (nets["g"].lower(), frozenset((nets["d"].lower(), nets["s"].lower())))
    found = []
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5] == device["model"]:
            if (base(words[2]), frozenset((base(words[1]), base(words[3])))) == wanted:
                found.append(words[0].lower())
    if not found:
        raise BudgetError(f"{path}: no instance has the gate, drain and source nets of {name}")
    return found


def offset_bench(bench, folder, design, name, delvto, netlist_path):
    """The bench with a threshold offset on every finger of device NAME, printed back after the run."""
    model = next(device["model"] for device in design["devices"] if device["name"] == name)
    paths = [f"@n.xdut.{instance}.n{model}[delvto]" for instance in extracted_instances(design, name, netlist_path)]
    lines = Path(bench).read_text().splitlines()
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    added = [f"alter {path}={delvto:.6g}" for path in paths] + [f"print {' '.join(paths)} > offset.txt"]
    path = Path(folder, f"{Path(bench).stem}_{name.lower()}_offset.sp")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines[:tran] + added + lines[tran:]) + "\n")
    return path, len(paths)


def applied_offsets(folder, count, expected):
    text = Path(folder, "offset.txt").read_text(errors="replace") if Path(folder, "offset.txt").is_file() else ""
    values = [float(value) for value in re.findall(r"\[delvto\]\s*=\s*(\S+)", text)]
    if len(values) != count or not all(math.isclose(value, expected, rel_tol=1e-6) for value in values):
        raise BudgetError(f"{folder}: the run applied delvto {values} where {count} fingers at {expected:g} V were asked for")


def twotone_plan(args):
    """Decks and folders of the twotone study: the reference, the bench and the offset bench unsliced,
    and the offset bench's slices."""
    from gmid import slices
    design = netlist.load_design(args.design)
    corner = kit.corner("tt")
    bench = Path(BENCHES["twotone"][0])
    offset, fingers = offset_bench(bench, args.out, design, args.device, args.offset, args.netlist)
    runs = {"reference": (bench, ACCURACY_REFERENCE), "bench": (bench, None), "offset": (offset, None)}
    texts = {name: (deck(path, corner, [args.netlist], setting[0], reltol=setting[1]) if setting else own_deck(path, corner, args.netlist))
             for name, (path, setting) in runs.items()}
    folders = {name: Path(args.out, name) for name in runs}

    # slices beside the unsliced runs
    sliced = Path(args.out, "offset_sliced")
    sliced.mkdir(parents=True, exist_ok=True)
    header = sliced.resolve() / "header.spice"
    header.write_text("\n".join(kit.model_lines(corner) + [f".option {bench_options()}" if bench_options() else "",
                                                          f".param vdd={corner.vdd:g}", f".temp {corner.temp:g}"]) + "\n")
    _, decks = slices.slice_decks(offset, header, Path(args.netlist).resolve())
    return runs, texts, folders, offset, fingers, sliced, header, decks


def twotone_command(args):
    from gmid import slices
    runs, texts, folders, offset, fingers, sliced, header, decks = twotone_plan(args)
    names = [name for name in runs if not (args.reuse and reused(folders[name], texts[name]))]
    done = args.reuse and Path(sliced, "twotone.joins").is_file() and all(
        Path(sliced, f"slice{index}", "deck.sp").is_file() and Path(sliced, f"slice{index}", "deck.sp").read_text() == text
        for index, text in enumerate(decks))
    with ProcessPoolExecutor(max_workers=len(runs)) as pool:
        pending = {name: pool.submit(run, folders[name], texts[name]) for name in names}
        if not done:
            slices.sliced_run(offset, sliced, header, Path(args.netlist).resolve())
        for future in pending.values():
            future.result()
    for folder in (folders["offset"], *[Path(sliced, f"slice{index}") for index in range(slices.SLICES)]):
        applied_offsets(folder, fingers, args.offset)

    results = {name: measure.twotone_figures(folders[name], floor_check=False) for name in runs}
    results["offset_sliced"] = measure.twotone_figures(sliced, floor_check=False)
    floors = {name: measure.twotone_figures(folder, notes=[]) for name, folder in [*folders.items(), ("offset_sliced", sliced)]}
    print(f"twotone at tt on {args.netlist}; offset runs with delvto = {args.offset:g} V on the {fingers} fingers of {args.device}")
    print(f"{'run':14} {'gain dB':>8} {'IIP3 dBm':>9} {'IM2 dBV':>8} {'floor dBV':>9} {'IIP2 dBm':>9} {'join uV':>8} "
          f"{'iterations':>10}")
    for name, result in results.items():
        folder = sliced if name == "offset_sliced" else folders[name]
        count = (sum(iterations(Path(sliced, f"slice{index}")) for index in range(slices.SLICES))
                 if name == "offset_sliced" else iterations(folder))
        shown = floors[name]
        iip2 = f"{shown['iip2_nominal_dbm']:9.1f}" + ("" if "im2_dbv" in shown else " (bound)")
        # The IIP3 column gives the run's own level, and marks where the post would print a bound.
        iip3 = f"{result['iip3_dbm']:9.2f}" + ("" if shown["iip3_dbm"] == result["iip3_dbm"] else "*")
        print(f"{name:14} {result['cg2_db']:8.3f} {iip3} {result['im2_dbv']:8.1f} "
              f"{result['floor_dbv']:9.1f} {iip2} {result.get('join_step_uv', 0.0):8.2f} {count:10d}")
    print("* the larger IM3 lies under its margin over the run's floor, so the post would print the IIP3 as a bound")
    bench_result, reference = results["bench"], results["reference"]
    print(f"bench against reference: gain {bench_result['cg2_db'] - reference['cg2_db']:+.3f} dB, "
          f"IIP3 {bench_result['iip3_dbm'] - reference['iip3_dbm']:+.2f} dB")
    whole, cut = results["offset"], results["offset_sliced"]
    differences = {"gain": cut["cg2_db"] - whole["cg2_db"], "IIP3": cut["iip3_dbm"] - whole["iip3_dbm"],
                   "IM2": cut["im2_dbv"] - whole["im2_dbv"]}
    clear = "im2_dbv" in floors["offset"] and "im2_dbv" in floors["offset_sliced"]
    holds = (abs(differences["gain"]) <= SLICED_GAIN_DB and abs(differences["IIP3"]) <= SLICED_IIP3_DB
             and clear and abs(differences["IM2"]) <= SLICED_IM2_DB)
    print(f"sliced against unsliced: gain {differences['gain']:+.3f} dB, IIP3 {differences['IIP3']:+.2f} dB, IM2 "
          f"{differences['IM2']:+.2f} dB{'' if clear else ' (an IM2 under its floor)'}: "
          f"{'within' if holds else 'outside'} {SLICED_GAIN_DB:g} dB, {SLICED_IIP3_DB:g} dB and {SLICED_IM2_DB:g} dB")
    return 0 if holds else 1


def own_deck(bench, corner, netlist_path):
    """The bench at its own step and reltol, with the sign-off options, counting its iterations."""
    text = netlist.corner_deck(bench, corner, [netlist_path])
    text, count = re.subn(r"(?m)^(tran \S+ \S+)$", rf"\1\n{ITERATIONS_LINE}", text)
    if count != 1:
        raise BudgetError(f"{bench}: expected one tran line of the form 'tran STEP STOP'")
    options = [f".option {bench_options()}"] if bench_options() else []
    lines = text.splitlines()
    return "\n".join(lines[:1] + options + lines[1:]) + "\n"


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

    accuracy = commands.add_parser("accuracy", help="the twotone proxy on a netlist at every corner over the RF settings")
    accuracy.add_argument("--netlist", required=True, help="netlist of mixer_core, the extracted one")
    accuracy.add_argument("--design", default="design/mixer.json", help="design that the proxy bench is written from")
    accuracy.add_argument("--corners", nargs="+", default=list(kit.CORNERS), choices=list(kit.CORNERS))
    accuracy.add_argument("--tighter", nargs="*", default=["tt", "ff_cold"], choices=list(kit.CORNERS),
                          help="corners whose reference is checked against the tighter run")
    accuracy.add_argument("--levels", type=float, nargs="*", default=[-20.0],
                          help="further tone levels in dBm, run at the first corner for the reference and --confirm")
    accuracy.add_argument("--confirm", help="setting of the level runs, as STEP_PS,RELTOL; the design's RF setting if left out")
    accuracy.add_argument("--workers", type=int, default=6, help="runs at once, one thread each")
    accuracy.add_argument("--out", default="build/budget/accuracy", help="folder for the runs")
    accuracy.add_argument("--reuse", action="store_true", help="keep the runs of an earlier invocation of the same decks")

    model = commands.add_parser("model", help="cost of the extracted core and its schematic, and the CI projection")
    model.add_argument("--extracted", required=True, help="extracted netlist of mixer_core")
    model.add_argument("--schematic", default="cells/mixer_core.spice", help="schematic netlist of mixer_core")
    model.add_argument("--design", default="design/mixer.json", help="design that the proxy bench is written from")
    model.add_argument("--rf", default="20,1e-4", help="RF setting, as STEP_PS,RELTOL")
    model.add_argument("--cheap", default="10,1e-3", help="setting of the op and gain benches, as STEP_PS,RELTOL")
    model.add_argument("--fixed-minutes", type=float, default=12.0, help="CI time outside the sign-off simulations")
    model.add_argument("--workers", type=int, default=4, help="runs at once, one thread each")
    model.add_argument("--out", default="build/budget/model", help="folder for the runs")
    model.add_argument("--reuse", action="store_true", help="keep the runs of an earlier invocation of the same decks")

    twotone = commands.add_parser("twotone", help="the twotone at tt: its setting against the reference, sliced "
                                                   "against unsliced")
    twotone.add_argument("--netlist", required=True, help="extracted netlist of mixer_core")
    twotone.add_argument("--design", default="design/mixer.json", help="design of the committed core")
    twotone.add_argument("--device", default=SLICING_DEVICE, help="device of the known offset")
    twotone.add_argument("--offset", type=float, default=SLICING_OFFSET, help="its threshold offset in V")
    twotone.add_argument("--out", default="build/budget/twotone", help="folder for the runs")
    twotone.add_argument("--reuse", action="store_true", help="keep the runs of an earlier invocation of the same decks")

    op = commands.add_parser("op", help="the op bench at the cheap setting against the reference at every row's corner")
    op.add_argument("--netlist", required=True, help="extracted netlist of mixer_core")
    op.add_argument("--cheap", default="10,1e-3", help="setting of the op bench, as STEP_PS,RELTOL")
    op.add_argument("--workers", type=int, default=4, help="runs at once, one thread each")
    op.add_argument("--out", default="build/budget/op", help="folder for the runs")
    op.add_argument("--reuse", action="store_true", help="keep the runs of an earlier invocation of the same decks")

    args = parser.parse_args(argv)
    for path in [getattr(args, name, None) for name in ("netlist", "extracted", "schematic")] + getattr(args, "netlists", []):
        if path is not None and not Path(path).is_file():
            print(f"error: {path}: no such netlist", file=sys.stderr)
            return 1
    try:
        if args.command == "model":
            args.rf, args.cheap = setting_of(args.rf), setting_of(args.cheap)
        if args.command == "op":
            args.cheap = setting_of(args.cheap)
        if args.command == "accuracy":
            if args.confirm is None:
                bench = netlist.load_design(args.design)["spec"]["bench"]
                args.confirm = setting_of(f"{bench['rf_step'] * 1e12:g},{bench['rf_reltol']:g}")
            else:
                args.confirm = setting_of(args.confirm)
        args.steps = [step * 1e-12 for step in getattr(args, "steps", [])]
        return {"steps": steps_command, "cost": cost_command, "accuracy": accuracy_command,
                "model": model_command, "twotone": twotone_command, "op": op_command}[args.command](args)
    except (BudgetError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
