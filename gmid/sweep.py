import os
import re
import subprocess
import sys
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import replace
from pathlib import Path

import numpy as np

from gmid import kit
from gmid.table import EXTENSIVE, QUANTITIES, SWEEP, save

# PSP operating-point outputs saved from the device instance
OUTPUTS = ("ids", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdd",
           "cgsol", "cgdol", "cjd", "sid", "sfl")
NODES = ("g", "d", "b")

# Log lines that mark a failed run; ngspice often exits 0 after them
FAILURES = re.compile(
    r"\berror\b|\baborted\b|iteration limit|timestep too small|singular matrix|no simulations run",
    re.IGNORECASE,
)


class SweepError(RuntimeError):
    pass


def instance(device):
    """Name of the PSP instance inside the kit's subcircuit X1, as ngspice flattens it."""
    return f"n.x1.n{device}"


def polarity(device):
    if device not in kit.DEVICES:
        raise SweepError(f"unknown device {device!r}; the devices are {', '.join(kit.DEVICES)}")
    return -1.0 if device.endswith("pmos") else 1.0


def folder_name(device, corner, length):
    return f"{device}_{corner}_{length * 1e6:g}"


# DECK

def deck(device, corner, length, sweep=SWEEP):
    """One DC sweep over VGS and VDS per VSB, for one device, corner and length.

    The bias sources are turned round for the PMOS so that every swept value is a
    positive magnitude (VSG, VSD, VBS), and the source node is ground throughout.
    """
    sign = polarity(device)
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    name = instance(device)
    if sign > 0:
        sources = ["vg g 0 0", "vd d 0 0", "vb 0 b 0"]
    else:
        sources = ["vg 0 g 0", "vd 0 d 0", "vb b 0 0"]
    saves = " ".join([f"v({node})" for node in NODES] + [f"@{name}[{output}]" for output in OUTPUTS])
    vgs, vds = sweep.vgs, sweep.vds
    lines = [
        f"* gm/ID sweep {device} {corner.name} L={length * 1e6:g}u",
        *kit.model_lines(corner),
        f".temp {corner.temp}",
        *sources,
        f"X1 d g 0 b {device} w={sweep.width * 1e6:g}u l={length * 1e6:g}u ng={sweep.fingers}",
        ".control",
        "set filetype=ascii",
        "set appendwrite",
        f"save {saves}",
        f"foreach vsb {' '.join(f'{value:g}' for value in sweep.vsb)}",
        "  alter vb dc = $vsb",
        f"  dc vg {vgs[0]:g} {vgs[1]:g} {vgs[2]:g} vd {vds[0]:g} {vds[1]:g} {vds[2]:g}",
        "  write sweep.raw",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# NGSPICE

def check_log(text, deck_path, returncode=0):
    """Raise SweepError on the first failure line of an ngspice log, or on a non-zero exit."""
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if FAILURES.search(line):
            message = line.strip()
            following = lines[number] if number < len(lines) else ""
            if following[:1].isspace() and following.strip():
                message += " " + shorten(following.strip())
            raise SweepError(f"ngspice failed on {deck_path}: log line {number}: {message}")
    if returncode != 0:
        last = next((line.strip() for line in reversed(lines) if line.strip()), "(empty log)")
        raise SweepError(f"ngspice failed on {deck_path}: exit code {returncode}, last log line: {last}")


def shorten(text, limit=160):
    return text if len(text) <= limit else text[: limit - 3] + "..."


def simulate(deck_path):
    """Run ngspice in batch mode in the deck's folder and check its log, which is returned."""
    deck_path = Path(deck_path)
    folder = deck_path.parent
    env = kit.environment(folder)
    log = folder / "ngspice.log"
    try:
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=env,
                                    stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SweepError(f"ngspice is not on PATH; cannot run {deck_path}") from None
    text = log.read_text(errors="replace")
    check_log(text, deck_path, result.returncode)
    return text


# RAW FILES

def read_raw(path):
    """Plots of an ascii ngspice raw file as a list of {vector name: values}."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: ngspice wrote no output")
    text = path.read_text(errors="replace")
    if "Binary:" in text:
        raise SweepError(f"{path}: binary raw file; the decks write ascii")
    plots = []
    position = 0
    while True:
        start = text.find("Title:", position)
        if start < 0:
            break
        values_at = text.find("Values:", start)
        if values_at < 0:
            raise SweepError(f"{path}: truncated, plot {len(plots) + 1} has no Values section")
        end = text.find("Title:", values_at)
        end = len(text) if end < 0 else end
        plots.append(read_plot(path, len(plots) + 1, text[start:values_at], text[values_at + len("Values:"):end]))
        position = end
    if not plots:
        raise SweepError(f"{path}: no plot found, the file is empty or garbled")
    return plots


def read_plot(path, number, header, body):
    fields = {}
    names = []
    in_variables = False
    for line in header.splitlines():
        if in_variables:
            parts = line.split()
            if len(parts) >= 2 and parts[0].isdigit():
                names.append(parts[1])
                continue
            in_variables = False
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        elif key:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SweepError(f"{path}: garbled header of plot {number}") from None
    if "complex" in fields.get("Flags", ""):
        raise SweepError(f"{path}: plot {number} is complex, a DC sweep is expected")
    if len(names) != count:
        raise SweepError(f"{path}: plot {number} lists {len(names)} variables, its header says {count}")
    tokens = body.split()
    expected = points * (count + 1)
    if len(tokens) != expected:
        raise SweepError(f"{path}: truncated or garbled plot {number}, {len(tokens)} values where "
                         f"{points} points of {count} variables give {expected}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise SweepError(f"{path}: garbled value in plot {number} ({error})") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise SweepError(f"{path}: garbled point numbering in plot {number}")
    return {name: table[:, column + 1] for column, name in enumerate(names)}


def vector(plot, name, path, number):
    """A vector by plain node or PSP output name; ngspice wraps the latter in i() or v()."""
    for key, values in plot.items():
        if key == f"v({name})" or key.endswith(f"[{name}]") or key.endswith(f"[{name}])"):
            return values
    raise SweepError(f"{path}: plot {number} lacks the vector {name}")


# ONE RUN

def assemble(plots, device, sweep, path):
    """Per-unit-width arrays with the axes (VGS, VDS, VSB) from the plots of one run."""
    sign = polarity(device)
    vgs, vds, vsb = sweep.axis("VGS"), sweep.axis("VDS"), sweep.axis("VSB")
    if len(plots) != len(vsb):
        raise SweepError(f"{path}: {len(plots)} plots where the sweep has {len(vsb)} VSB values")
    shape = (len(vds), len(vgs))
    data = {name: np.empty((len(vgs), len(vds), len(vsb))) for name in QUANTITIES}
    for index, plot in enumerate(plots):
        number = index + 1
        raw = {name: vector(plot, name, path, number) for name in NODES + OUTPUTS}
        if raw["g"].size != shape[0] * shape[1]:
            raise SweepError(f"{path}: plot {number} has {raw['g'].size} points where the sweep has "
                             f"{shape[0] * shape[1]}")
        raw = {name: values.reshape(shape).T for name, values in raw.items()}
        grid_vgs, grid_vds = np.meshgrid(vgs, vds, indexing="ij")
        checks = ((raw["g"], sign * grid_vgs, "VGS"), (raw["d"], sign * grid_vds, "VDS"),
                  (raw["b"], np.full_like(grid_vgs, -sign * vsb[index]), "VSB"))
        for seen, wanted, axis in checks:
            if not np.allclose(seen, wanted, atol=1e-6):
                raise SweepError(f"{path}: plot {number} does not follow the {axis} grid of the sweep")
        values = {
            "ID": raw["ids"],
            "GM": raw["gm"],
            "GDS": raw["gds"],
            "GMB": raw["gmb"],
            "CGG": raw["cgg"] + raw["cgsol"] + raw["cgdol"],
            "CGS": raw["cgs"] + raw["cgsol"],
            "CGD": raw["cgd"] + raw["cgdol"],
            "CDD": raw["cdd"] + raw["cgdol"] + raw["cjd"],
            "VTH": raw["vth"],
            "SID": raw["sid"],
            "SFL": raw["sfl"],
        }
        for name, array in values.items():
            if not np.all(np.isfinite(array)):
                raise SweepError(f"{path}: plot {number} holds NaN or infinite values of {name}")
            data[name][:, :, index] = array / sweep.width if name in EXTENSIVE else array
    if data["ID"][-1, -1, 0] <= 0:
        raise SweepError(f"{path}: drain current at full bias is not positive; the model's sign convention changed")
    return data


def run(device, corner, length, sweep=SWEEP, folder="."):
    """Simulate one device, corner and length in its own folder and return its arrays.

    The raw file is deleted once read, since a full build leaves over half a gigabyte of
    them. After a failure it stays for inspection, beside the deck and the log.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "sweep.cir"
    deck_path.write_text(deck(device, corner, length, sweep))
    raw = folder / "sweep.raw"
    raw.unlink(missing_ok=True)
    simulate(deck_path)
    try:
        data = assemble(read_raw(raw), device, sweep, raw)
    except SweepError as error:
        raise SweepError(f"{deck_path}: {error}") from None
    raw.unlink()
    return data


# PROGRESS

class Progress:
    def __init__(self, total, enabled=True, label="tables", stream=None):
        self.total = total
        self.done = 0
        self.enabled = enabled
        self.label = label
        self.stream = stream or sys.stderr
        self.draw()

    def step(self):
        self.done += 1
        self.draw()
        if self.done == self.total and self.enabled:
            self.stream.write("\n")
            self.stream.flush()

    def stop(self):
        if self.enabled and 0 < self.done < self.total:
            self.stream.write("\n")
            self.stream.flush()

    def draw(self):
        if not self.enabled:
            return
        width = 30
        filled = width * self.done // max(self.total, 1)
        self.stream.write(f"\r{self.label} [{'#' * filled}{'.' * (width - filled)}] {self.done}/{self.total} runs")
        self.stream.flush()


# BUILD

def default_workers():
    """The cores that this process may run on, which taskset and container limits set."""
    return len(os.sched_getaffinity(0))


def build_tables(out_folder="build/tables", workers=None, corners=None, devices=None, lengths=None,
                 progress=True, sweep=None):
    """Sweep every device, corner and length and write one table per device and corner.

    Lengths are in metres. Each run has its own folder under out_folder/runs. Returns the
    paths of the tables written.
    """
    sweep = sweep or SWEEP
    if lengths is not None:
        lengths = tuple(sorted(float(length) for length in lengths))
        if any(length > 1e-3 for length in lengths):
            raise ValueError(f"lengths are in metres, got {lengths}")
        sweep = replace(sweep, lengths=lengths)
    corners = [corners] if isinstance(corners, str) else corners
    devices = [devices] if isinstance(devices, str) else devices
    corners = [kit.corner(name).name for name in (corners or kit.CORNERS)]
    devices = list(devices or kit.DEVICES)
    for device in devices:
        polarity(device)
    workers = workers or default_workers()

    out_folder = Path(out_folder)
    jobs = [(device, corner, index, length)
            for device in devices for corner in corners for index, length in enumerate(sweep.lengths)]
    results = {}
    bar = Progress(len(jobs), enabled=progress)
    pool = ProcessPoolExecutor(max_workers=min(workers, len(jobs)))
    try:
        futures = {
            pool.submit(run, device, corner, length, sweep,
                        out_folder / "runs" / folder_name(device, corner, length)): (device, corner, index)
            for device, corner, index, length in jobs
        }
        pending = set(futures)
        while pending:
            finished, pending = wait(pending, return_when=FIRST_EXCEPTION)
            for future in finished:
                results[futures[future]] = future.result()
                bar.step()
    except BaseException:
        bar.stop()
        raise
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    paths = []
    for device in devices:
        for corner in corners:
            data = {name: np.stack([results[(device, corner, index)][name] for index in range(len(sweep.lengths))])
                    for name in QUANTITIES}
            path = out_folder / f"{device}_{corner}.npz"
            save(path, device, kit.corner(corner), sweep, data)
            paths.append(path)
    return paths

