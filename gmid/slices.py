import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gmid import kit, measure
from gmid.sweep import SweepError, check_log

# SLICING OF A LONG WINDOW
# Each slice starts EARLY before its part of the window, so that the common-mode loop and the bias
# network settle (their slowest time constant is near 25 ns), and runs OVERLAP into the next part.
SLICES = 4
EARLY = 0.4e-6
OVERLAP = 0.1e-6

# Each slice prints its Newton iterations into its log, for the budget.
ITERATIONS_LINE = "rusage traniter tranpoints"


class SliceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Slice:
    index: int
    origin: float
    begin: float
    end: float
    stop: float


def plan(start, stop, count=SLICES, early=EARLY, overlap=OVERLAP, period=None):
    """Slices of the window from START to STOP, each starting EARLY before its part at a whole number
    of LO PERIODs, and each but the last running OVERLAP into the next part."""
    if count < 1 or not stop > start:
        raise SliceError(f"cannot cut the window {start:g} s to {stop:g} s into {count} slices")
    length = (stop - start) / count
    if count > 1 and not 0 < overlap < length:
        raise SliceError(f"an overlap of {overlap:g} s does not fit slices of {length:g} s")
    slices = []
    for index in range(count):
        begin = start + index * length
        end = begin + length
        origin = max(0.0, begin - early)
        if period is not None:
            cycles = origin / period
            if abs(cycles - round(cycles)) > 1e-6:
                raise SliceError(f"slice {index} would start at {origin:g} s, not a whole number of LO periods of {period:g} s")
        slices.append(Slice(index, origin, begin, end, end + overlap if index < count - 1 else end))
    return slices


# DECKS OF THE SLICES

def csparam(text, name):
    match = re.search(rf"(?m)^\.csparam {name}=(\S+)$", text)
    if not match:
        raise SliceError(f"the bench sets no .csparam {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise SliceError(f"the bench's .csparam {name}={match.group(1)} is no number") from None


def lo_period(text):
    match = re.search(r"(?m)^\.param flo=(\S+)", text)
    if not match:
        raise SliceError("the bench sets no .param flo")
    return 1 / float(match.group(1))


def slice_deck(text, piece, header, netlist, count):
    """The bench's deck for one slice, with the kit's header and the cells of the run included."""
    lines = text.splitlines()
    body = "\n".join(lines[1:]) + "\n"
    body, shifted = re.subn(r"(?m)^\.param torigin=0$", f".param torigin={piece.origin:.12g}", body)
    if shifted != 1:
        raise SliceError("the bench holds no '.param torigin=0' line, so its tones cannot start a slice")
    body, ran = re.subn(r"(?m)^tran (\S+) (\S+)$",
                        lambda match: f"tran {match.group(1)} {piece.stop - piece.origin:.12g} "
                                      f"{piece.begin - piece.origin:.12g} {match.group(1)}\n{ITERATIONS_LINE}", body)
    if ran != 1:
        raise SliceError("the bench holds no single line of the form 'tran STEP STOP'")
    body, counted = re.subn(r"(?m)^\.csparam slices=1$", f".csparam slices={count}", body)
    if counted != 1:
        raise SliceError("the bench holds no '.csparam slices=1' line")
    return f"{lines[0]}, slice {piece.index}\n.include {header}\n.include {netlist}\n{body}"


def run_slices(decks, folder):
    """All slices at once, one ngspice process of one thread each, checked when all have ended."""
    folders = []
    processes = []
    for index, text in enumerate(decks):
        place = Path(folder, f"slice{index}")
        place.mkdir(parents=True, exist_ok=True)
        (place / "deck.sp").write_text(text)
        log = (place / "ngspice.log").open("w")
        processes.append((subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=place, env=kit.environment(place),
                                           stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT), log))
        folders.append(place)
    codes = []
    for process, log in processes:
        codes.append(process.wait())
        log.close()
    for place, code in zip(folders, codes):
        check_log((place / "ngspice.log").read_text(errors="replace"), place / "deck.sp", code)
    return folders


# JOINS

def read_slice(folder, piece):
    """Time on the run's own axis and the two waves of one slice, from its first point to its last."""
    time, waves = measure.read_waves(Path(folder, "twotone.txt"), ("rf", "out"))
    time = time + piece.origin
    if time[0] > piece.begin + 1e-15 or time[-1] < piece.stop - 1e-15:
        raise SliceError(f"{folder}: the slice spans {time[0]:.6g} s to {time[-1]:.6g} s, short of "
                         f"{piece.begin:.6g} s to {piece.stop:.6g} s")
    return time, waves


def mean_over(time, values, start, stop):
    """Mean from START to STOP exactly, with the wave interpolated at both ends."""
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise SliceError(f"the wave spans {time[0]:.6g} s to {time[-1]:.6g} s, short of {start:.6g} s to {stop:.6g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.trapezoid(v, t) / (stop - start))


def join(pieces, parts):
    """The joined waves and the step of the output at each join.

    A step is the mean of the earlier slice over the overlap less that of the later one."""
    times, rfs, outs, steps = [], [], [], []
    for number, (piece, (time, waves)) in enumerate(zip(pieces, parts)):
        last = number == len(pieces) - 1
        keep = (time >= piece.begin - 1e-15) & ((time <= piece.end + 1e-15) if last else (time < piece.end - 1e-15))
        times.append(time[keep])
        rfs.append(waves["rf"][keep])
        outs.append(waves["out"][keep])
        if not last:
            later_time, later = parts[number + 1]
            steps.append(mean_over(time, waves["out"], piece.end, piece.stop)
                         - mean_over(later_time, later["out"], piece.end, piece.stop))
    return np.concatenate(times), np.concatenate(rfs), np.concatenate(outs), steps


def write_joined(folder, time, rf, out, steps, pieces, settings_text):
    folder = Path(folder)
    np.savetxt(folder / "twotone.txt", np.column_stack([time, rf, time, out]), fmt="%.12e")
    (folder / "twotone.settings").write_text(settings_text)
    joins = {"steps_v": steps, "at_s": [piece.end for piece in pieces[:-1]]}
    (folder / "twotone.joins").write_text(json.dumps(joins) + "\n")


def slice_decks(bench, header, netlist, count=SLICES, early=EARLY, overlap=OVERLAP):
    """The slices of the bench's window and a deck for each."""
    text = Path(bench).read_text()
    start, stop = csparam(text, "t_start"), csparam(text, "t_stop")
    pieces = plan(start, stop, count, early, overlap, lo_period(text))
    return pieces, [slice_deck(text, piece, header, netlist, count) for piece in pieces]


def sliced_run(bench, folder, header, netlist, count=SLICES, early=EARLY, overlap=OVERLAP):
    """Run the bench as COUNT slices in FOLDER and leave the joined waves and the joins there."""
    pieces, decks = slice_decks(bench, header, netlist, count, early, overlap)
    folders = run_slices(decks, folder)
    parts = [read_slice(place, piece) for place, piece in zip(folders, pieces)]
    settings = [Path(place, "twotone.settings").read_text() for place in folders]
    if any(other != settings[0] for other in settings[1:]):
        raise SliceError("the slices printed different settings")
    time, rf, out, steps = join(pieces, parts)
    write_joined(folder, time, rf, out, steps, pieces, settings[0])
    return steps


# COMMAND BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gmid.slices",
                                     description="the twotone bench run as overlapping slices, joined and measured")
    parser.add_argument("bench", help="the bench's deck, with '.param torigin=0' and '.csparam slices=1'")
    parser.add_argument("--slices", type=int, default=SLICES)
    parser.add_argument("--early", type=float, default=EARLY, help="start of each slice before its part, in s")
    parser.add_argument("--overlap", type=float, default=OVERLAP, help="overlap of neighbouring slices, in s")
    args = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"error: {error.args[0]} is not set; this command runs as a sign-off command bench", file=sys.stderr)
        return 1
    try:
        sliced_run(args.bench, folder, header, netlist, args.slices, args.early, args.overlap)
    except (SliceError, SweepError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return measure.main(["twotone", folder])


if __name__ == "__main__":
    sys.exit(main())
