import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

R_REFERENCE = 50.0

# BENCH TIMING
GAIN_WINDOW = (0.2e-6, 1.2e-6)
TWOTONE_WINDOW = (1e-6, 11e-6)
OP_RAMP = 0.3e-6
OP_SENSE_SPAN = 0.2e-6
OP_STEP_AT = 0.8e-6
OP_STOP = 1.1e-6

# BENCH SETTINGS
BENCH_SETTINGS = {
    "gain": ("f_lo", "f_if", "p_in_dbm", "t_start", "t_stop"),
    "op": ("f_lo", "t_step", "t_stop"),
    "twotone": ("f_lo", "f_if1", "f_if2", "p_in_dbm", "t_start", "t_stop", "slices"),
}
SETTING_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# ACCEPTANCE
FLOOR_MARGIN_DB = 20.0
FLOOR_BINS = (2, 3, 4, 5, 6, 7)
PIN_TOLERANCE_DB = 0.5

# A two-tone run measures its own numerical floor in the bins at 3, 4 and 5 times the tone spacing,
# which only products of order six, eight and ten reach. Every bin nearer its tones holds an
# intermodulation product of lower order. An output tone counts as a figure only where it stands
# TWOTONE_MARGIN_DB over the highest of those bins.
TWOTONE_FLOOR_MULTIPLES = (3, 4, 5)
TWOTONE_FLOOR_ORDER = 6
TWOTONE_MARGIN_DB = 20.0

# The numerical error of the RF setting gathers at the IM2 and IM3 frequencies above those bins, so
# each product stands over them by its own margin, the settings study's largest excess of that
# product's error over the bins at any corner plus TWOTONE_MARGIN_DB. At 15 ps and reltol 1e-5 the
# IM2's error stood at most 7.5 dB over the bins (ss_hot) and the IM3's 19.3 dB (ff_cold).
TWOTONE_MARGINS_DB = {"im2": 27.5, "im3": 39.3}

# The schematic studies of the IIP3 and the IMD2 run at the cheap setting, where the settings study
# measured no margins on the schematic, so they keep the least margin.
STUDY_MARGINS_DB = {"im2": TWOTONE_MARGIN_DB, "im3": TWOTONE_MARGIN_DB}

# A step of d at a fraction x of the window puts a peak of 2 d sin(pi x) / pi into its first bin,
# the most that a join can put into any bin of the window.
JOIN_FACTOR = 2 / math.pi


class MeasureError(ValueError):
    pass


# SETTINGS

def read_settings(folder, bench, keys):
    """Values of the name = value lines that a bench deck prints beside its waveforms."""
    path = Path(folder, f"{bench}.settings")
    if not path.is_file():
        raise MeasureError(f"{path}: no settings file; the bench deck did not write it")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = SETTING_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}, line {number}: not a name = number line: {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: {name} is not finite: {text!r}")
        if name not in keys:
            raise MeasureError(f"{path}, line {number}: {name} is not a setting of the {bench} bench")
        if name in values:
            raise MeasureError(f"{path}, line {number}: {name} is given twice")
        values[name] = value
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return values


# WAVEFORMS

def read_waves(path, names):
    """Columns of an ngspice wrdata file, which repeats the time column before every vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file; the simulation did not write it")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled waveform file ({error})") from None
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {', '.join(names)}")
    if data.shape[0] < 16 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: too few or non-finite samples")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    waves = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    return time, waves


def window(time, values, start, stop):
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"the waveform spans {time[0]:.4g} s to {time[-1]:.4g} s, short of the window {start:.4g} s to {stop:.4g} s")
    keep = (time >= start - 1e-15) & (time <= stop + 1e-15)
    return time[keep], values[keep]


def whole_periods(frequency, length, tolerance=1e-6):
    cycles = frequency * length
    return abs(cycles - round(cycles)) <= tolerance * max(1.0, cycles) and round(cycles) >= 1


def tone(time, values, frequency, start, stop):
    """Complex peak amplitude of one tone, by a rectangular DFT over a window of whole periods."""
    if not whole_periods(frequency, stop - start):
        raise MeasureError(f"the window of {stop - start:.6g} s does not hold whole periods of {frequency:.6g} Hz")
    t, v = window(time, values, start, stop)
    step = np.diff(t)
    if step.max() > 1 / (8 * frequency):
        raise MeasureError(f"samples {step.max():.3g} s apart are too sparse for {frequency:.6g} Hz")
    phasor = np.exp(-2j * math.pi * frequency * t)
    integrand = v * phasor
    return 2 * np.sum(0.5 * (integrand[1:] + integrand[:-1]) * step) / (stop - start)


def tones(time, values, frequencies, start, stop):
    """Complex peak amplitudes of several tones over one window, which must hold whole periods of each."""
    for frequency in frequencies:
        if not whole_periods(frequency, stop - start):
            raise MeasureError(f"the window of {stop - start:.6g} s does not hold whole periods of {frequency:.6g} Hz")
    return [tone(time, values, frequency, start, stop) for frequency in frequencies]


def numerical_floor(time, values, frequency, start, stop):
    """Median level of the DFT bins 2 to 7 bins either side of a tone, over the same window."""
    length = stop - start
    cycles = round(frequency * length)
    levels = [abs(tone(time, values, frequency + offset / length, start, stop))
              for distance in FLOOR_BINS for offset in (distance, -distance) if cycles + offset > 0]
    return float(np.median(levels))


def clear_tone(time, values, frequency, start, stop, name):
    """A tone, refused when it stands less than FLOOR_MARGIN_DB above the numerical floor beside it."""
    amplitude = tone(time, values, frequency, start, stop)
    check_floor(amplitude, time, values, frequency, start, stop, name)
    return amplitude


def check_floor(amplitude, time, values, frequency, start, stop, name):
    floor = numerical_floor(time, values, frequency, start, stop)
    if abs(amplitude) == 0 or abs(amplitude) < floor * 10 ** (FLOOR_MARGIN_DB / 20):
        raise MeasureError(f"the {name} tone at {frequency:.6g} Hz is {dbv(amplitude):.2f} dBV against a numerical floor of "
                           f"{dbv(floor):.2f} dBV, less than the {FLOOR_MARGIN_DB:g} dB margin; the tone is absent or buried")


def dbv(amplitude):
    return 20 * math.log10(abs(amplitude)) if abs(amplitude) > 0 else -math.inf


def dbm(amplitude):
    return 10 * math.log10((abs(amplitude) ** 2 / 2) / R_REFERENCE / 1e-3)


def input_power(amplitude, declared, name):
    power = dbm(amplitude)
    if abs(power - declared) > PIN_TOLERANCE_DB:
        raise MeasureError(f"the {name} measures {power:.3f} dBm, {power - declared:+.3f} dB from the {declared:g} dBm "
                           f"that the bench declares, past the {PIN_TOLERANCE_DB:g} dB tolerance")
    return power


# GAIN BENCH

def gain_figures(folder):
    settings = read_settings(folder, "gain", BENCH_SETTINGS["gain"])
    time, waves = read_waves(Path(folder, "gain.txt"), ("rf", "out"))
    start, stop = settings["t_start"], settings["t_stop"]
    rf = clear_tone(time, waves["rf"], settings["f_lo"] + settings["f_if"], start, stop, "RF input")
    out = clear_tone(time, waves["out"], settings["f_if"], start, stop, "IF output")
    pin = input_power(rf, settings["p_in_dbm"], "RF input")
    return {"cg_db": 20 * math.log10(abs(out) / abs(rf)), "pin_dbm": pin}


# TWOTONE BENCH

def floor_frequencies(f_if1, f_if2, length):
    """Bins of the run's own floor, refused where a product of lower order than TWOTONE_FLOOR_ORDER lands."""
    spacing = abs(f_if2 - f_if1)
    bins = [multiple * spacing for multiple in TWOTONE_FLOOR_MULTIPLES]
    reach = TWOTONE_FLOOR_ORDER - 1
    products = sorted(((first, second) for first in range(-reach, reach + 1) for second in range(-reach, reach + 1)
                       if 0 < abs(first) + abs(second) <= reach), key=lambda pair: (abs(pair[0]) + abs(pair[1]), -pair[0]))
    for first, second in products:
        product = abs(first * f_if1 + second * f_if2)
        for frequency in bins:
            if abs(product - frequency) < 0.5 / length:
                raise MeasureError(f"the floor bin at {frequency:.6g} Hz holds the product {first} f_if1 {second:+d} "
                                   f"f_if2 of order {abs(first) + abs(second)}, under {TWOTONE_FLOOR_ORDER}; choose "
                                   f"intermediate frequencies further apart from their spacing")
    return bins


def twotone_spectrum(folder):
    """Input level, gain, IIP3 and the complex output products of a two-tone run, with no floor rule.

    The IIP3 is taken from the larger IM3 tone. The floor bins are those that floor_frequencies names."""
    settings = read_settings(folder, "twotone", BENCH_SETTINGS["twotone"])
    time, waves = read_waves(Path(folder, "twotone.txt"), ("rf", "out"))
    start, stop = settings["t_start"], settings["t_stop"]
    f_lo, f_if1, f_if2 = settings["f_lo"], settings["f_if1"], settings["f_if2"]
    inputs = {"first RF input": f_lo + f_if1, "second RF input": f_lo + f_if2}
    outputs = {"first IF output": f_if1, "second IF output": f_if2, "2 f_if1 - f_if2 IM3": 2 * f_if1 - f_if2,
               "2 f_if2 - f_if1 IM3": 2 * f_if2 - f_if1, "IM2": abs(f_if2 - f_if1)}
    spacing = np.diff(sorted(outputs.values()))
    if min(outputs.values()) <= 0 or spacing.min() < 0.5 / (stop - start):
        raise MeasureError(f"intermediate frequencies of {f_if1:.6g} Hz and {f_if2:.6g} Hz do not give five separate "
                           f"positive output tones over the window of {stop - start:.6g} s")
    bins = floor_frequencies(f_if1, f_if2, stop - start)

    # amplitudes
    amplitudes = dict(zip(inputs, tones(time, waves["rf"], list(inputs.values()), start, stop)))
    amplitudes.update(zip(outputs, tones(time, waves["out"], list(outputs.values()), start, stop)))
    for name in inputs:
        check_floor(amplitudes[name], time, waves["rf"], inputs[name], start, stop, name)
    rf1, rf2, out1, out2, im3_first, im3_second, im2 = amplitudes.values()

    # input level and gain
    pin1 = input_power(rf1, settings["p_in_dbm"], "first RF input")
    pin2 = input_power(rf2, settings["p_in_dbm"], "second RF input")
    gain = 0.5 * (dbv(out1) - dbv(rf1) + dbv(out2) - dbv(rf2))
    larger = 0 if abs(im3_first) >= abs(im3_second) else 1
    beside = ((pin1, out1), (pin2, out2))
    return {"pin_dbm": 0.5 * (pin1 + pin2), "cg_db": gain, "im2": im2, "im3": (im3_first, im3_second),
            "beside": beside, "larger": larger, "iip3_dbm": intercept(*beside[larger], (im3_first, im3_second)[larger]),
            "outputs": (out1, out2), "frequencies": outputs,
            "bins": tones(time, waves["out"], bins, start, stop), "bin_frequencies": bins, "settings": settings}


def intercept(pin, fundamental, im3):
    return pin + 0.5 * (dbv(fundamental) - dbv(im3))


def join_floor(folder, settings):
    """The peak that the steps at the joins of a sliced run can put into a bin of its window, in V."""
    count = settings["slices"]
    if count != round(count) or count < 1:
        raise MeasureError(f"{folder}: the run declares {count:g} slices")
    if count == 1:
        return 0.0, []
    path = Path(folder, "twotone.joins")
    if not path.is_file():
        raise MeasureError(f"{path}: no joins file for a run of {count:g} slices")
    try:
        joins = json.loads(path.read_text())
        steps = [float(value) for value in joins["steps_v"]]
        places = [float(value) for value in joins["at_s"]]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: garbled joins file ({error})") from None
    if len(steps) != count - 1 or len(places) != count - 1 or not all(map(math.isfinite, steps + places)):
        raise MeasureError(f"{path}: {len(steps)} steps for a run of {count:g} slices")
    start, stop = settings["t_start"], settings["t_stop"]
    if not all(start < place < stop for place in places):
        raise MeasureError(f"{path}: a join lies outside the window {start:g} s to {stop:g} s")
    bound = JOIN_FACTOR * sum(abs(step) * abs(math.sin(math.pi * (place - start) / (stop - start)))
                              for step, place in zip(steps, places))
    return bound, steps


def twotone_figures(folder, floor_check=True, notes=None, margins=None):
    """Intercept points of the two-tone run, each held to the run's own numerical floor.

    The floor is the highest of the bins that floor_frequencies names, with what the joins of a
    sliced run can add. An IM3 or IM2 tone less than its margin over it, TWOTONE_MARGINS_DB unless
    MARGINS are given, is not resolved. The intercept is then printed as the bound that a tone just
    at that margin would give, which the true figure can only exceed, and a line for NOTES says so;
    a caller that passes no NOTES gets that line as a MeasureError. Without floor_check every tone is reported however low it
    lies, for the studies that compare runs with each other."""
    spectrum = twotone_spectrum(folder)
    outputs, bins = spectrum["frequencies"], spectrum["bin_frequencies"]
    joins, steps = join_floor(folder, spectrum["settings"])
    floor = max(abs(value) for value in spectrum["bins"]) + joins
    if floor == 0:
        raise MeasureError(f"the output holds nothing at all in its floor bins at {', '.join(f'{value:.6g}' for value in bins)} "
                           f"Hz, so the run's numerical floor cannot be measured")
    out1, out2 = spectrum["outputs"]
    im3_first, im3_second = spectrum["im3"]
    im2, pin, gain = spectrum["im2"], spectrum["pin_dbm"], spectrum["cg_db"]
    amplitudes = dict(zip(outputs, (out1, out2, im3_first, im3_second, im2)))
    beside = dict(zip(("2 f_if1 - f_if2 IM3", "2 f_if2 - f_if1 IM3"), spectrum["beside"]))
    larger = ("2 f_if1 - f_if2 IM3", "2 f_if2 - f_if1 IM3")[spectrum["larger"]]
    joined = {"join_step_uv": 1e6 * max(abs(step) for step in steps)} if steps else {}

    def iip3(name, level):
        return intercept(*beside[name], level)

    if not floor_check:
        return {"iip3_dbm": iip3(larger, amplitudes[larger]), "cg2_db": gain, "im2_dbv": dbv(im2), "pin_dbm": pin,
                "floor_dbv": dbv(floor), **joined}

    # tones against the run's own floor
    margins = TWOTONE_MARGINS_DB if margins is None else margins
    least = {product: floor * 10 ** (margin / 20) for product, margin in margins.items()}
    fundamental = floor * 10 ** (TWOTONE_MARGIN_DB / 20)
    for name in ("first IF output", "second IF output"):
        if abs(amplitudes[name]) < fundamental:
            raise MeasureError(f"the {name} tone at {outputs[name]:.6g} Hz is {dbv(amplitudes[name]):.2f} dBV, less than "
                               f"{TWOTONE_MARGIN_DB:g} dB above the run's numerical floor of {dbv(floor):.2f} dBV; the "
                               f"tone is absent or buried")
    unresolved = []
    if abs(amplitudes[larger]) >= least["im3"]:
        figures = {"iip3_dbm": iip3(larger, amplitudes[larger])}
    else:
        figures = {"iip3_dbm": min(iip3(name, least["im3"]) for name in beside)}
        unresolved.append(f"both IM3 tones lie less than {margins['im3']:g} dB above the run's numerical floor "
                          f"of {dbv(floor):.2f} dBV (the larger is {dbv(amplitudes[larger]):.2f} dBV at "
                          f"{outputs[larger]:.6g} Hz), so iip3_dbm is a bound: the IIP3 is at least "
                          f"{figures['iip3_dbm']:.2f} dBm")
    figures["cg2_db"] = gain
    if abs(im2) >= least["im2"]:
        figures.update(im2_dbv=dbv(im2), iip2_nominal_dbm=2 * pin - dbm(im2) + gain)
    else:
        figures["iip2_nominal_dbm"] = 2 * pin - dbm(least["im2"]) + gain
        unresolved.append(f"the IM2 at {outputs['IM2']:.6g} Hz is {dbv(im2):.2f} dBV, less than "
                          f"{margins['im2']:g} dB above the run's numerical floor of {dbv(floor):.2f} dBV, so "
                          f"iip2_nominal_dbm is a bound: the IIP2 is at least {figures['iip2_nominal_dbm']:.1f} dBm")
    if unresolved and notes is None:
        raise MeasureError("; ".join(unresolved))
    if notes is not None:
        notes.extend(unresolved)
    figures.update(pin_dbm=pin, floor_dbv=dbv(floor), **joined)
    return figures


# OP BENCH

def smooth(time, values, span):
    """Mean over a sliding span, which removes the LO ripple of a period of span."""
    grid = np.arange(time[0], time[-1], span / 64)
    level = np.interp(grid, time, values)
    kernel = np.ones(64) / 64
    return grid[63:], np.convolve(level, kernel, mode="valid")


def step_response(time, values, step_at, settle_band=0.02):
    """Peak excursion, overshoot past the final value in per cent of the peak, and settling time of a disturbance."""
    before = values[time < step_at]
    after = time >= step_at
    if before.size < 8 or np.count_nonzero(after) < 8:
        raise MeasureError("the step response has too few samples on one side of the step")
    base = np.mean(before[-max(8, before.size // 8):])
    t, v = time[after] - step_at, values[after] - base
    final = np.mean(v[-max(8, v.size // 8):])
    peak_index = int(np.argmax(np.abs(v - final)))
    peak = v[peak_index] - final
    if peak == 0:
        raise MeasureError("the step left no excursion to measure")
    rest = v[peak_index:] - final
    overshoot = max(0.0, -np.min(rest * np.sign(peak))) / abs(peak) * 100
    outside = np.nonzero(np.abs(v - final) > settle_band * abs(peak))[0]
    settle = t[outside[-1] + 1] if outside.size and outside[-1] + 1 < t.size else (t[0] if not outside.size else math.inf)
    if not math.isfinite(settle):
        raise MeasureError("the response does not settle inside the window")
    return {"peak": peak, "final": final, "overshoot_pct": overshoot, "settle_s": settle}


def op_figures(folder):
    settings = read_settings(folder, "op", BENCH_SETTINGS["op"])
    time, waves = read_waves(Path(folder, "op.txt"), ("supply", "ibias", "outp", "outn", "vref"))
    step_at, stop = settings["t_step"], settings["t_stop"]
    sense = (step_at - OP_SENSE_SPAN, step_at)

    # run must reach t_stop
    window(time, time, sense[0], stop)

    t, current = window(time, waves["supply"] + waves["ibias"], *sense)
    supply = np.trapezoid(current, t) / (t[-1] - t[0])
    grid, reference = smooth(time, waves["vref"], 1 / settings["f_lo"])
    _, reference = window(grid, reference, *sense)
    grid, vocm = smooth(time, 0.5 * (waves["outp"] + waves["outn"]), 1 / settings["f_lo"])
    g, level = window(grid, vocm, *sense)
    kept = grid <= stop + 1e-15
    response = step_response(grid[kept], vocm[kept], step_at)
    return {
        "core_ma": supply * 1e3,
        "vocm_err_mv": (np.mean(level) - np.mean(reference)) * 1e3,
        "overshoot_pct": response["overshoot_pct"],
        "settle_ns": response["settle_s"] * 1e9,
    }


# POST SCRIPTS

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not 1 <= len(argv) <= 2 or argv[0] not in BENCH_SETTINGS:
        print("usage: python3 -m gmid.measure gain|op|twotone [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    notes = []
    try:
        if argv[0] == "gain":
            figures = gain_figures(folder)
        elif argv[0] == "twotone":
            figures = twotone_figures(folder, notes=notes)
        else:
            figures = op_figures(folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
