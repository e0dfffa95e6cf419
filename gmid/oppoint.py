import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from gmid import budget, kit, measure, netlist

# PSP operating-point outputs, all as magnitudes for either polarity
OUTPUTS = ("ids", "gm", "vds", "vgs", "vdss", "vsat")
STOP = 400e-9
STEP = 10e-12

# A device whose gate overdrive is this far below its threshold is off
OFF_VGT = -0.2
OUTPUTS_OFF = ("vgt",)

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")


class OperatingPointError(RuntimeError):
    pass


def transistors(design):
    return [device for device in design["devices"] if device["model"] in TRANSISTORS]


def instance(device):
    """The PSP instance of a core device as ngspice flattens it inside XDUT."""
    return f"n.xdut.x{device['name'].lower()}.n{device['model']}"


def vector(device, output):
    return f"@{instance(device)}[{output}]"


def sample_times(f_lo, stop=STOP):
    """The middle of each LO state in the last whole LO period: LOP high, then LOP low."""
    period = 1 / f_lo
    start = math.floor(stop / period - 1e-9) * period - period
    return {"LOP high": start + 0.25 * period, "LOP low": start + 0.75 * period}


# DECK

def deck(design, settings, corner, cell_path, stop=STOP):
    devices = transistors(design)
    vectors = [vector(device, output) for device in devices for output in OUTPUTS + OUTPUTS_OFF]
    ports = " ".join("0" if port == "VSS" else port for port in design["ports"])
    lines = [f"{design['cell']} operating points at {corner.name}"]
    lines += kit.model_lines(corner)
    lines += [
        f".param vdd={corner.vdd:g}",
        f".temp {corner.temp:g}",
        f".include {Path(cell_path).resolve()}",
        f".param flo={settings['f_lo']:.10g} tedge={settings['lo_edge']:g}",
        "VLOP LOP 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})",
        "VLON LON 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})",
        f"XDUT {ports} {design['cell']}",
        "CLP OUTP 0 1p",
        "CLN OUTN 0 1p",
        "VDD VDD 0 {vdd}",
        f"IB 0 IBIAS {settings['ibias']:g}",
        "VRFP RFP 0 0",
        "VRFN RFN 0 0",
        *netlist.starting_guess(design)[1:],
        ".control",
        "set numdgt=12",
        f"save {' '.join(vectors)}",
        f"tran {STEP:g} {stop:g}",
        f"wrdata points.txt {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# READING

def read_points(path, devices, times):
    """Each device's outputs at each sample time, interpolated from the wrdata columns."""
    names = [(device["name"], output) for device in devices for output in OUTPUTS + OUTPUTS_OFF]
    try:
        time, waves = measure.read_waves(path, [f"{name}[{output}]" for name, output in names])
    except measure.MeasureError as error:
        raise OperatingPointError(str(error)) from None
    points = {}
    for state, at in times.items():
        if not time[0] <= at <= time[-1]:
            raise OperatingPointError(f"{path}: the run ends at {time[-1]:.4g} s, before the sample at {at:.4g} s")
        for name, output in names:
            value = float(np.interp(at, time, waves[f"{name}[{output}]"]))
            points.setdefault(name, {}).setdefault(state, {})[output] = value
    return points


def region(point):
    if point["vgt"] < OFF_VGT:
        return "off"
    return "saturation" if point["vsat"] >= 0 else "triode"


def summary(point):
    """Region, VDS less VDSAT in mV and gm/ID in S/A of one device in one state."""
    name = region(point)
    if name == "off":
        return {"region": name, "margin_mv": None, "gm_id": None}
    if point["ids"] <= 0:
        raise OperatingPointError(f"a conducting device reports a drain current of {point['ids']:.4g} A")
    return {"region": name, "margin_mv": 1e3 * point["vsat"], "gm_id": point["gm"] / point["ids"]}


def table(design, results):
    """Rows of device, role and LO state with a region, margin and gm/ID per corner.

    A switch gets a row for each LO state; every other device is listed in the LOP-high state and is
    refused if its region changes with the LO."""
    rows = []
    corners = list(results)
    for device in transistors(design):
        name = device["name"]
        states = list(next(iter(results.values()))[name])
        if device["role"] != "switch":
            for corner in corners:
                regions = {region(results[corner][name][state]) for state in states}
                if len(regions) > 1:
                    raise OperatingPointError(f"{name} at {corner} changes region with the LO: {', '.join(sorted(regions))}")
            states = states[:1]
        for state in states:
            cells = [summary(results[corner][name][state]) for corner in corners]
            rows.append({"device": name, "role": device["role"], "state": state if device["role"] == "switch" else "",
                         "cells": cells})
    return rows


def markdown(rows, corners):
    head = "| Device | Role | LO state | " + " | ".join(corners) + " |"
    rule = "|---|---|---|" + "---|" * len(corners)
    lines = [head, rule]
    for row in rows:
        cells = []
        for cell in row["cells"]:
            if cell["region"] == "off":
                cells.append("off")
            else:
                cells.append(f"{cell['region']}, {cell['margin_mv']:+.0f} mV, {cell['gm_id']:.1f} S/A")
        lines.append(f"| {row['device']} | {row['role']} | {row['state']} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# COMMAND

def run_corner(design, settings, corner, cell_path, folder):
    budget.run(folder, deck(design, settings, corner, cell_path))
    return read_points(Path(folder, "points.txt"), transistors(design), sample_times(settings["f_lo"]))


def operating_points(design_path, cell_path, out, corners=None, workers=3):
    design = netlist.load_design(design_path)
    settings = netlist.bench_settings(design, design_path)
    names = corners or list(kit.CORNERS)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = {name: pool.submit(run_corner, design, settings, kit.corner(name), cell_path, Path(out, name))
                for name in names}
        results = {name: job.result() for name, job in jobs.items()}
    return table(design, results), names
