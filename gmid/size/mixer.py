import copy
import difflib
import json
import math
import tomllib
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from gmid import kit, measure
from gmid import table as tables

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
PORTS = ["RFP", "RFN", "LOP", "LON", "OUTP", "OUTN", "IBIAS", "VDD", "VSS"]

# RPPD AND CMIM
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_WIDTH_BIAS = 6e-9
RPPD_HEADS = 70e-6          # ohm metre, both heads together
CMIM_DENSITY = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}   # F/um^2
GRID = 10e-9


class SpecError(ValueError):
    pass


class SizingError(SpecError):
    """A refusal that already names its spec keys, devices and corner."""


@dataclass
class Miss:
    """A spec value that the sized design does not hold, what moves it, and the edits suggested first."""
    key: str
    message: str
    advice: list
    edits: dict


class Refusal(SpecError):
    """Every miss of a sized design, with the design and its target rows for the report."""

    def __init__(self, misses, design=None, rows=(), spec=None, found=None):
        super().__init__(misses[0].message)
        self.misses, self.design, self.rows, self.spec, self.found = misses, design, list(rows), spec, found


# SPEC FORMAT

@dataclass(frozen=True)
class Key:
    name: str
    unit: str
    low: float
    high: float
    meaning: str
    tolerance: float = None
    absolute: bool = False
    devices: str = ""

    def allowed(self):
        """The tolerance as text, empty for a key that is no target."""
        if self.tolerance is None:
            return ""
        return f"{self.tolerance:g} {self.unit}" if self.absolute else f"{self.tolerance * 100:g} %"


SPEC_FORMAT = {
    "mixer": (
        Key("vdd", "V", 1.08, 1.32, "nominal supply, at which the core current is predicted; each corner keeps its own supply"),
        Key("f_lo", "Hz", 0.5e9, 5e9, "LO frequency, a whole multiple of the gain window's 1 MHz bin"),
        Key("core_current_max", "A", 0.5e-3, 20e-3, "largest predicted core current at vdd that the sizer accepts"),
        Key("gain_min_db", "dB", 0, 40, "least predicted conversion gain at any corner that the sizer accepts"),
        Key("iip3_min_dbm", "dBm", -30, 30, "least predicted IIP3 at any corner that the sizer accepts"),
        Key("ibias", "A", 10e-6, 200e-6, "reference current sunk into IBIAS"),
        Key("transistor_max", "count", 14, 42, "largest number of transistors of the core, one for each finger of "
            "its layout and each a PSP device of the extracted netlist; the core's share of the whole mixer's 42 "
            "beside the tuner"),
    ),
    "transconductor": (
        Key("gm_id", "S/A", 4, 25, "gm/ID of M1 and M2 at tt", 0.15, devices="M1 and M2"),
        Key("l", "m", 0.13e-6, 2e-6, "length of M1 and M2"),
        Key("l_replica", "m", 0.13e-6, 2e-6, "length of the replica MB and the CMFB tail M13"),
        Key("branch_current", "A", 0.2e-3, 5e-3, "drain current of M1 and of M2 at tt", 0.10, devices="M1 and M2"),
        Key("coupling_loss_db", "dB", 0.1, 3, "loss of the divider of the coupling capacitor and the gate capacitance at tt", 0.2, True, "CP and CN"),
        Key("r_gate_bias", "ohm", 1e3, 100e3, "rppd from IBIAS to each transconductor gate", 0.02, devices="RBP and RBN"),
    ),
    "quad": (
        Key("gm_id", "S/A", 3, 25, "gm/ID of an on switch at tt, at the VDS that the output common mode leaves it", 0.15, devices="M3 to M6"),
        Key("l", "m", 0.13e-6, 2e-6, "length of M3 to M6"),
    ),
    "load": (
        Key("gm_id_source", "S/A", 3, 20, "gm/ID of the PMOS sources M7 and M8 at tt", 0.15, devices="M7 and M8"),
        Key("l_source", "m", 0.5e-6, 2e-6, "length of M7 and M8, 0.5 um or more for their output resistance"),
        Key("r_load", "ohm", 200, 5000, "rppd from each output to the sensed midpoint CM", 0.02, devices="RLP and RLN"),
        Key("r_width", "m", 0.5e-6, 10e-6, "width of the load resistors"),
        Key("vocm_ratio", "", 0.35, 0.7, "output common mode at tt as a fraction of VDD, set by the reference diode "
            "MR over RR2, which follows VDD less an NMOS threshold at the other corners", 0.02, devices="MR and RR2"),
    ),
    "cmfb": (
        Key("tail_current", "A", 5e-6, 200e-6, "tail current of the CMFB amplifier, mirrored from IBIAS in whole fingers", 0.10, devices="M13"),
        Key("gm_id_input", "S/A", 3, 25, "gm/ID of the CMFB input pair M9 and M10", 0.15, devices="M9 and M10"),
        Key("l", "m", 0.13e-6, 2e-6, "length of the CMFB pair and mirror"),
        Key("gm_id_mirror", "S/A", 3, 25, "gm/ID of the CMFB mirror M11 and M12", 0.15, devices="M11 and M12"),
        Key("unity_gain", "Hz", 1e6, 500e6, "CMFB unity-gain frequency that sets the Miller capacitors CCP and CCN", 0.05, devices="CCP and CCN"),
        Key("r_width", "m", 0.5e-6, 10e-6, "width of the reference and gate bias resistors"),
    ),
    "bench": (
        Key("f_if", "Hz", 1e6, 20e6, "IF of the gain bench's tone, a whole multiple of the gain window's 1 MHz bin"),
        Key("gain_tone_dbm", "dBm", -70, -20, "differential power of the gain bench's RF tone into 50 ohm"),
        Key("f_if2", "Hz", 1.05e6, 20e6, "IF of the twotone bench's second tone, a whole multiple of the twotone window's 100 kHz bin above f_if, which keeps both IM3 tones and the IM2 at positive frequencies apart from each other and from the fundamentals"),
        Key("twotone_tone_dbm", "dBm", -50, -10, "differential power of each twotone RF tone into 50 ohm"),
        Key("lo_edge", "s", 5e-12, 100e-12, "rise and fall time of the benches' pulse LO"),
        Key("tran_step", "s", 1e-12, 50e-12, "largest time step of the op and gain benches' transients"),
        Key("rf_step", "s", 1e-12, 50e-12, "largest time step of the benches that read an IM2 or an IM3"),
        Key("rf_reltol", "", 1e-6, 1e-3, "relative tolerance of the benches that read an IM2 or an IM3"),
    ),
}


# Keys of earlier specs that the sizer now works out itself
REMOVED_KEYS = {
    ("transconductor", "vds"): "the sizer takes the tail voltage that the on switches leave M1 and M2",
    ("quad", "vds"): "the sizer takes the VDS that the output common mode leaves an on switch, and quad.gm_id is "
                     "the gm/ID there",
    ("cmfb", "r_divider"): "the reference is the diode MR over RR2, and the sizer takes the length of RR2 from "
                           "load.vocm_ratio",
}


def key_format(section, name):
    return next(key for key in SPEC_FORMAT[section] if key.name == name)


def section_name(section):
    return "[mixer]" if section == "mixer" else f"[mixer.{section}]"


def read_spec(path):
    path = Path(path)
    if path.is_dir():
        raise SpecError(f"{path} is a folder; gmid size takes a spec file such as specs/mixer.toml")
    if not path.is_file():
        raise SpecError(f"{path}: no such spec file")
    try:
        spec = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None
    unknown = [name for name in spec if name != "mixer"]
    if unknown:
        raise SpecError(f"{path}: unknown section [{unknown[0]}]; the spec holds [mixer] and its subsections")
    if "mixer" not in spec:
        raise SpecError(f"{path}: the spec has no [mixer] section")
    mixer = spec["mixer"]
    for section, keys in SPEC_FORMAT.items():
        values = mixer if section == "mixer" else mixer.get(section)
        if not isinstance(values, dict):
            raise SpecError(f"{path}: the spec has no {section_name(section)} section")
        known = {key.name for key in keys} | (set(SPEC_FORMAT) - {"mixer"} if section == "mixer" else set())
        for name in values:
            if (section, name) in REMOVED_KEYS:
                raise SpecError(f"{path}: {section_name(section)} {name} is no longer a key; {REMOVED_KEYS[section, name]}")
            if name not in known:
                close = difflib.get_close_matches(name, sorted(known), n=1)
                hint = f"; did you mean {close[0]}?" if close else ""
                raise SpecError(f"{path}: {section_name(section)} has an unknown key {name}{hint}")
        for key in keys:
            where = f"{path}: {section_name(section)} {key.name}"
            if key.name not in values:
                raise SpecError(f"{where} is missing")
            value = values[key.name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpecError(f"{where} = {value!r} is not a number")
            if not key.low <= value <= key.high:
                unit = f" {key.unit}" if key.unit else ""
                raise SpecError(f"{where} = {value:g}{unit} lies outside {key.low:g} to {key.high:g}{unit}")
            if key.unit == "count" and value != int(value):
                raise SpecError(f"{where} = {value:g} is no whole number")
            values[key.name] = float(value)
    bin_width = 1 / (measure.GAIN_WINDOW[1] - measure.GAIN_WINDOW[0])
    for section, name in (("mixer", "f_lo"), ("bench", "f_if")):
        value = mixer[name] if section == "mixer" else mixer[section][name]
        if abs(value / bin_width - round(value / bin_width)) > 1e-9 * value / bin_width:
            raise SpecError(f"{path}: {section_name(section)} {name} = {value:g} Hz is no whole multiple of "
                            f"{bin_width:g} Hz, so the gain window would not hold whole periods")
    twotone_bin = 1 / (measure.TWOTONE_WINDOW[1] - measure.TWOTONE_WINDOW[0])
    f_if2, f_if = mixer["bench"]["f_if2"], mixer["bench"]["f_if"]
    if abs(f_if2 / twotone_bin - round(f_if2 / twotone_bin)) > 1e-9 * f_if2 / twotone_bin:
        raise SpecError(f"{path}: [mixer.bench] f_if2 = {f_if2:g} Hz is no whole multiple of {twotone_bin:g} Hz, "
                        f"so the twotone window would not hold whole periods")
    outputs = sorted((f_if, f_if2, 2 * f_if - f_if2, 2 * f_if2 - f_if, f_if2 - f_if))
    closest = min(higher - lower for lower, higher in zip(outputs, outputs[1:]))
    if not f_if < f_if2 or min(outputs[0], closest) < twotone_bin * (1 - 1e-9):
        raise SpecError(f"{path}: [mixer.bench] f_if2 = {f_if2:g} Hz must lie above f_if = {f_if:g} Hz and keep the "
                        f"fundamentals, both IM3 tones and the IM2 at positive frequencies at least {twotone_bin:g} Hz apart")
    return mixer


def spec_format():
    lines = ["<!-- Generated by gmid spec-format from the key table of gmid/size/mixer.py; edit that table, not this file. -->",
             "", "# Spec format", "",
             "A spec file is TOML with a [mixer] section and one subsection for each part of the mixer. Every key below "
             "must be given, as a number in the unit shown, within its range. The sizer refuses a missing key, an "
             "unknown or misspelt key, a value that is not a number and a value out of its range, and names the key.",
             "",
             "Some keys are targets. After sizing, `gmid size` prints the figure it reached beside each target, at tt, "
             "and refuses the design where the two differ by more than the tolerance shown. Whole fingers, the "
             "resistor grid and the capacitor grid keep most figures a little off their targets. The limits of "
             "[mixer] hold the predicted gain, IIP3 and core current at every corner and the transistor count. A "
             "refusal names the key, the devices and the corner, says which keys move the figure and which way, "
             "and prints a spec that sizes where it finds one.",
             "",
             "The sizer works out the VDS of the transconductor and of an on switch itself, from the output common "
             "mode and the switches' gate drive, and refuses the keys transconductor.vds and quad.vds of earlier "
             "specs.",
             ""]
    for section, keys in SPEC_FORMAT.items():
        lines += [f"## {section_name(section)}", "", "| Key | Unit | Range | Tolerance | Meaning |", "|---|---|---|---|---|"]
        for key in keys:
            unit = key.unit or "ratio"
            lines.append(f"| {key.name} | {unit} | {key.low:g} to {key.high:g} | {key.allowed()} | {key.meaning} |")
        lines.append("")
    return "\n".join(lines)


# GEOMETRY

def snap(value):
    return round(value / GRID) * GRID


def fingers(width, finger):
    """Whole fingers of the tables' width, at least one."""
    count = max(1, round(width / finger))
    return count, count * finger


def rppd_length(resistance, width, sheet=RPPD_SHEET["typ"]):
    length = (resistance - RPPD_HEADS / width) * (width + RPPD_WIDTH_BIAS) / sheet
    if length <= 0:
        raise SpecError(f"an rppd of {resistance:g} ohm is too short at {width * 1e6:g} um wide")
    return snap(length)


def rppd_resistance(width, length, corner="typ"):
    return RPPD_SHEET[corner] * length / (width + RPPD_WIDTH_BIAS) + RPPD_HEADS / width


def cmim_side(capacitance):
    return snap(math.sqrt(capacitance / CMIM_DENSITY["typ"]) * 1e-6)


def cmim_value(side, corner="typ"):
    return CMIM_DENSITY[corner] * (side * 1e6) ** 2


# TABLES

def open_tables(folder):
    found = {}
    for device in (NMOS, PMOS):
        for name in kit.CORNERS:
            found[device, name] = tables.load(Path(folder, f"{device}_{name}.npz"), device=device, corner=name)
            if device == NMOS:
                found[device, name, "narrow"] = tables.load(Path(folder, "narrow", f"{device}_{name}.npz"), device=device,
                                                            corner=name, sweep=tables.NARROW)
    return found


def at(table, out, width, **bias):
    return tables.lookup(table, out, **bias) * width


def replica_vgs(table, width, current, length):
    """VGS of a diode-connected device carrying a current, where VDS follows VGS."""
    vgs = 0.6
    for _ in range(30):
        new = tables.vgs_for(table, ID_W=current / width, L=length, VDS=vgs, VSB=0.0)
        if abs(new - vgs) < 1e-7:
            return new
        vgs = new
    raise SpecError("the replica's operating point does not converge")


@contextmanager
def origin(keys, devices, corner):
    """Name the spec keys, the devices and the corner behind a refusal from the tables or the geometry."""
    try:
        yield
    except SizingError:
        raise
    except (SpecError, tables.RangeError) as error:
        raise SizingError(f"{keys}: {devices} at {corner}: {error}") from None


# SIZING

# Least VDS of an on switch that the sizer solves for
SWITCH_VDS_MIN = 0.03

# Finger counts of the replica MB that the sizer tries
REPLICA_COUNTS = range(1, 9)


def quad_tail(nmos, spec):
    """Tail voltage at which an on switch at the quad's gm/ID target, gate at VDD, takes the VDS that
    the output common mode leaves it, and the current per width that it then carries."""
    vdd, quad_spec = spec["vdd"], spec["quad"]
    vocm = spec["load"]["vocm_ratio"] * vdd
    edge = vocm - SWITCH_VDS_MIN

    def bias(tail):
        return dict(GM_ID=quad_spec["gm_id"], L=quad_spec["l"], VDS=vocm - tail, VSB=tail)

    def miss(tail):
        return vdd - tables.vgs_for(nmos, **bias(tail)) - tail

    with origin("quad.gm_id, quad.l, load.vocm_ratio", "switches M3 to M6", "tt"):
        low = max(nmos.axes["VSB"][0], vocm - 0.5)
        if miss(edge) > 0:
            reach = tables.lookup(nmos, "GM_ID", L=quad_spec["l"], VGS=vdd - edge, VDS=SWITCH_VDS_MIN, VSB=edge)
            raise SpecError(f"with the gate at {vdd:g} V and the drain at the output common mode of {vocm:.3f} V, an "
                            f"on switch reaches gm/ID {reach:.2f} at most, at a VDS of {SWITCH_VDS_MIN * 1e3:g} mV; "
                            f"a lower quad.gm_id or a higher load.vocm_ratio brings it within reach")
        if miss(low) < 0:
            raise SpecError(f"an on switch at gm/ID {quad_spec['gm_id']:g} needs more gate drive than VDD gives at an "
                            f"output common mode of {vocm:.3f} V; a higher quad.gm_id or a lower load.vocm_ratio brings it within reach")
        tail = brentq(miss, low, edge, xtol=1e-9)
        return tail, tables.lookup(nmos, "ID_W", **bias(tail))


def size(spec, tables_folder="build/tables", found=None):
    found = found or open_tables(tables_folder)
    gm_spec, quad_spec = spec["transconductor"], spec["quad"]
    load_spec, cmfb_spec = spec["load"], spec["cmfb"]
    vdd, current = spec["vdd"], gm_spec["branch_current"]
    nmos, pmos, narrow = found[NMOS, "tt"], found[PMOS, "tt"], found[NMOS, "tt", "narrow"]
    vocm = load_spec["vocm_ratio"] * vdd

    # switching quad
    # The on switch works in triode between the output common mode and the tail, so it is sized at
    # the VDS that its own gate drive leaves it, and the transconductor at the tail voltage.
    tail, switch_density = quad_tail(nmos, spec)

    # transconductor and replica
    # The current per width of the kit's devices depends on the finger width, so every device is
    # drawn in fingers of the width that its table was swept with. The replica and the
    # transconductor are then both quantised. Every finger is a transistor of the extracted
    # netlist and sets the cost of its transients, so we take the pair with the fewest fingers
    # that holds the branch current and the gm/ID within their tolerances, and the pair nearest
    # both where none does.
    wide, fine = tables.SWEEP.finger, tables.NARROW.finger
    current_tolerance = key_format("transconductor", "branch_current").tolerance
    ratio_tolerance = key_format("transconductor", "gm_id").tolerance
    candidates = []
    for replica_count in REPLICA_COUNTS:
        with origin("ibias, transconductor.l_replica", "replica MB", "tt"):
            vgs = replica_vgs(narrow, replica_count * fine, spec["ibias"], gm_spec["l_replica"])
        bias = dict(L=gm_spec["l"], VGS=vgs, VDS=tail, VSB=0.0)
        with origin("transconductor.l, ibias", "transconductor M1 and M2", "tt"):
            density, ratio = tables.lookup(nmos, "ID_W", **bias), tables.lookup(nmos, "GM_ID", **bias)
        for count in range(1, 41):
            current_miss = abs(count * wide * density / current - 1)
            ratio_miss = abs(ratio / gm_spec["gm_id"] - 1)
            holds = current_miss <= current_tolerance and ratio_miss <= ratio_tolerance
            candidates.append((not holds, replica_count + count if holds else 0, 2 * current_miss + ratio_miss,
                               replica_count, count, vgs, count * wide * density))
    _, _, _, replica_count, input_fingers, vgs_input, reached = min(candidates)
    replica_width, input_width = replica_count * fine, input_fingers * wide
    switch_fingers, switch_width = fingers(reached / switch_density, wide)

    # pmos sources and loads
    with origin("load.gm_id_source, load.l_source, load.vocm_ratio", "sources M7 and M8", "tt"):
        source_density = tables.lookup(pmos, "ID_W", GM_ID=load_spec["gm_id_source"], L=load_spec["l_source"], VDS=vdd - vocm, VSB=0.0)
    source_fingers, source_width = fingers(reached / source_density, wide)
    with origin("load.r_load, load.r_width", "loads RLP and RLN", "tt"):
        load_length = rppd_length(load_spec["r_load"], load_spec["r_width"])

    # cmfb amplifier
    # The tail mirrors the replica in whole fingers, so its current is the nearest multiple of
    # IBIAS over the replica's finger count, and the pair is sized for that current.
    tail_fingers = max(1, round(replica_count * cmfb_spec["tail_current"] / spec["ibias"]))
    tail_width = tail_fingers * fine
    half = spec["ibias"] * tail_fingers / replica_count / 2
    # The pair works in weak inversion in wide fingers, so that its gate-source voltage leaves the
    # tail M13 in saturation under VREF at every corner.
    with origin("cmfb.gm_id_input, cmfb.l", "CMFB pair M9 and M10", "tt"):
        ota_density = tables.lookup(nmos, "ID_W", GM_ID=cmfb_spec["gm_id_input"], L=cmfb_spec["l"], VDS=OTA_VDS, VSB=OTA_VSB)
        ota_fingers, ota_width = fingers(half / ota_density, wide)
        gm_ota = tables.lookup(nmos, "GM_W", ID_W=half / ota_width, L=cmfb_spec["l"], VDS=OTA_VDS, VSB=OTA_VSB) * ota_width
    with origin("cmfb.gm_id_mirror, cmfb.l", "CMFB mirror M11 and M12", "tt"):
        mirror_density = tables.lookup(pmos, "ID_W", GM_ID=cmfb_spec["gm_id_mirror"], L=cmfb_spec["l"], VDS=MIRROR_VDS, VSB=0.0)
    mirror_fingers, mirror_width = fingers(half / mirror_density, wide)
    miller_side = cmim_side(gm_ota / (2 * math.pi * cmfb_spec["unity_gain"]) / 2)

    # reference and coupling
    # MR is drawn like the switches, so that VREF follows VDD less their threshold over the corners.
    with origin("load.vocm_ratio, cmfb.r_width", "reference MR and RR2", "tt"):
        reference = tables.lookup(narrow, "ID_W", L=quad_spec["l"], VGS=vdd - vocm, VDS=vdd - vocm, VSB=vocm) * fine
        lower = rppd_length(vocm / reference, cmfb_spec["r_width"])
    with origin("transconductor.r_gate_bias, cmfb.r_width", "gate bias RBP and RBN", "tt"):
        bias_length = rppd_length(gm_spec["r_gate_bias"], cmfb_spec["r_width"])
    with origin("transconductor.coupling_loss_db", "coupling CP and CN", "tt"):
        input_cap = tables.lookup(nmos, "CGG_W", L=gm_spec["l"], VGS=vgs_input, VDS=tail, VSB=0.0) * input_width
    kept = 10 ** (-gm_spec["coupling_loss_db"] / 20)
    coupling_side = cmim_side(input_cap * kept / (1 - kept))

    sizes = {
        "input": (input_width, gm_spec["l"], input_fingers),
        "replica": (replica_width, gm_spec["l_replica"], replica_count),
        "switch": (switch_width, quad_spec["l"], switch_fingers),
        "source": (source_width, load_spec["l_source"], source_fingers),
        "ota": (ota_width, cmfb_spec["l"], ota_fingers),
        "mirror": (mirror_width, cmfb_spec["l"], mirror_fingers),
        "tail": (tail_width, gm_spec["l_replica"], tail_fingers),
        "load": (load_spec["r_width"], load_length),
        "gate_bias": (cmfb_spec["r_width"], bias_length),
        "reference": (fine, quad_spec["l"], 1),
        "lower": (cmfb_spec["r_width"], lower),
        "coupling": coupling_side,
        "miller": miller_side,
    }
    design = {"generator": None, "cell": "mixer_core", "ports": PORTS, "devices": devices(sizes)}
    design["predicted"] = {name: predict(spec, design, found, corner) for name, corner in kit.CORNERS.items()}
    for name, corner in kit.CORNERS.items():
        design["predicted"][name]["core_ma_nominal"] = predict(spec, design, found, corner, vdd=spec["vdd"])["core_ma"]
    design["predicted"]["ota_gm_s"] = gm_ota
    design["achieved"] = achieved(spec, design, found)
    design["spec"] = spec
    return design


# Bias that the CMFB pair and mirror are sized at
OTA_VDS, OTA_VSB = 0.3, 0.2
MIRROR_VDS = 0.5


def devices(sizes):
    def mos(name, model, role, d, g, s, b, key):
        width, length, count = sizes[key]
        return {"name": name, "model": model, "role": role, "nets": {"d": d, "g": g, "s": s, "b": b},
                "w": width, "l": length, "ng": count}

    def res(name, role, p, n, key):
        width, length = sizes[key]
        return {"name": name, "model": "rppd", "role": role, "nets": {"p": p, "n": n, "b": "VSS"}, "w": width, "l": length}

    def cap(name, role, p, n, key):
        side = sizes[key]
        return {"name": name, "model": "cap_cmim", "role": role, "nets": {"p": p, "n": n}, "w": side, "l": side}

    return [
        mos("MB", NMOS, "replica", "IBIAS", "IBIAS", "VSS", "VSS", "replica"),
        mos("M1", NMOS, "transconductor", "TP", "GP", "VSS", "VSS", "input"),
        mos("M2", NMOS, "transconductor", "TN", "GN", "VSS", "VSS", "input"),
        mos("M3", NMOS, "switch", "OUTN", "LOP", "TP", "VSS", "switch"),
        mos("M4", NMOS, "switch", "OUTP", "LON", "TP", "VSS", "switch"),
        mos("M5", NMOS, "switch", "OUTP", "LOP", "TN", "VSS", "switch"),
        mos("M6", NMOS, "switch", "OUTN", "LON", "TN", "VSS", "switch"),
        mos("M7", PMOS, "source", "OUTP", "PG", "VDD", "VDD", "source"),
        mos("M8", PMOS, "source", "OUTN", "PG", "VDD", "VDD", "source"),
        mos("M9", NMOS, "cmfb_input", "D9", "CM", "TAIL", "VSS", "ota"),
        mos("M10", NMOS, "cmfb_input", "PG", "VREF", "TAIL", "VSS", "ota"),
        mos("M11", PMOS, "cmfb_mirror", "D9", "D9", "VDD", "VDD", "mirror"),
        mos("M12", PMOS, "cmfb_mirror", "PG", "D9", "VDD", "VDD", "mirror"),
        mos("M13", NMOS, "cmfb_tail", "TAIL", "IBIAS", "VSS", "VSS", "tail"),
        res("RBP", "gate_bias", "IBIAS", "GP", "gate_bias"),
        res("RBN", "gate_bias", "IBIAS", "GN", "gate_bias"),
        res("RLP", "load", "OUTP", "CM", "load"),
        res("RLN", "load", "OUTN", "CM", "load"),
        mos("MR", NMOS, "reference", "VDD", "VDD", "VREF", "VSS", "reference"),
        res("RR2", "reference", "VREF", "VSS", "lower"),
        cap("CP", "coupling", "RFP", "GP", "coupling"),
        cap("CN", "coupling", "RFN", "GN", "coupling"),
        cap("CCP", "compensation", "PG", "OUTP", "miller"),
        cap("CCN", "compensation", "PG", "OUTN", "miller"),
    ]


# Devices drawn in fingers of the narrow tables' width; all others take the wide tables' fingers
NARROW_DEVICES = ("MB", "M13", "MR")


def device(design, name):
    return next(entry for entry in design["devices"] if entry["name"] == name)


# PREDICTION

def predict(spec, design, found, corner, vdd=None):
    """Bias point and figures at one corner, from the tables of that corner."""
    vdd = corner.vdd if vdd is None else vdd
    nmos, pmos, narrow = found[NMOS, corner.name], found[PMOS, corner.name], found[NMOS, corner.name, "narrow"]
    replica, input_device = device(design, "MB"), device(design, "M1")
    switch, source = device(design, "M3"), device(design, "M7")
    f_lo = spec["f_lo"]

    # bias point
    with origin("load.vocm_ratio, quad.l", "reference MR and RR2", corner.name):
        vocm, reference_current = reference_voltage(narrow, design, vdd, corner.res)
    with origin("ibias, transconductor.l_replica", "replica MB", corner.name):
        vgs = replica_vgs(narrow, replica["w"], spec["ibias"], replica["l"])
    # The on switch in triode needs much more gate drive as its VDS shrinks, so a fixed-point
    # iteration on the tail diverges there. We bracket the tail between the least VDS that the
    # sizer solves for on either device, or 0.5 V on the switch, and search it.
    def transconductor(tail):
        return tables.lookup(nmos, "ID_W", L=input_device["l"], VGS=vgs, VDS=tail, VSB=0.0) * input_device["w"]

    def switch_vgs(tail):
        return tables.vgs_for(nmos, ID_W=transconductor(tail) / switch["w"], L=switch["l"], VDS=vocm - tail, VSB=tail)

    def excess(tail):
        # Where the switch needs more gate drive than the tables hold, the tail must lie lower.
        strongest = tables.lookup(nmos, "ID_W", L=switch["l"], VGS=nmos.axes["VGS"][-1], VDS=vocm - tail, VSB=tail)
        if transconductor(tail) / switch["w"] >= strongest:
            return -1.0
        return vdd - switch_vgs(tail) - tail

    with origin("transconductor.branch_current, quad.gm_id, quad.l", "transconductor M1 and switches M3 to M6", corner.name):
        edge, low = vocm - SWITCH_VDS_MIN, max(SWITCH_VDS_MIN, vocm - 0.5)
        if excess(edge) > 0:
            raise SpecError(f"the switches would sit under {SWITCH_VDS_MIN * 1e3:g} mV of VDS at an output common mode "
                            f"of {vocm:.3f} V; a lower quad.gm_id draws them in fewer fingers")
        if excess(low) < 0:
            raise SpecError(f"the switches cannot carry the transconductor's current with the gate at {vdd:g} V "
                            f"and the output at {vocm:.3f} V")
        tail = brentq(excess, low, edge, xtol=1e-9)
        current, vgs_switch = transconductor(tail), switch_vgs(tail)
    bias = dict(L=input_device["l"], VGS=vgs, VDS=tail, VSB=0.0)
    switch_bias = dict(L=switch["l"], VGS=vgs_switch, VDS=vocm - tail, VSB=tail)
    with origin("load.gm_id_source, load.l_source, load.vocm_ratio", "sources M7 and M8", corner.name):
        vsg = tables.vgs_for(pmos, ID_W=current / source["w"], L=source["l"], VDS=vdd - vocm, VSB=0.0)
    source_bias = dict(L=source["l"], VGS=vsg, VDS=vdd - vocm, VSB=0.0)

    # small signal
    gm = at(nmos, "GM_W", input_device["w"], **bias)
    gds_input = at(nmos, "GDS_W", input_device["w"], **bias)
    gm_switch = at(nmos, "GM_W", switch["w"], **switch_bias) + at(nmos, "GMB_W", switch["w"], **switch_bias)
    gds_switch = at(nmos, "GDS_W", switch["w"], **switch_bias)
    gds_source = at(pmos, "GDS_W", source["w"], **source_bias)
    tail_cap = at(nmos, "CDD_W", input_device["w"], **bias) + 2 * at(nmos, "CGS_W", switch["w"], **switch_bias)
    input_cap = at(nmos, "CGG_W", input_device["w"], **bias)
    coupling = cmim_value(device(design, "CP")["w"], corner.cap)

    # output resistance
    # The LO commutates the output's IF voltage onto the tail as a square wave, which the tail's
    # capacitance takes up as a switched-capacitor conductance 4 fLO Ctail beside gds of the
    # transconductor. The on switch is a common-gate stage over that tail admittance.
    load = rppd_resistance(device(design, "RLP")["w"], device(design, "RLP")["l"], corner.res)
    tail_admittance = gds_input + 4 * f_lo * tail_cap
    switched = gds_switch * tail_admittance / (tail_admittance + gm_switch + gds_switch)
    output = 1 / (1 / load + gds_source + switched)

    # conversion
    # The RF current of the transconductor divides between the switch's source and the
    # transconductor's own gds and the tail capacitance at fLO.
    source_admittance = gm_switch + gds_switch
    delivered = abs(source_admittance / (source_admittance + gds_input + 2j * math.pi * f_lo * tail_cap))
    divider = coupling / (coupling + input_cap)
    gain = 2 / math.pi * divider * gm * delivered * output

    # third order
    # The on switches work in triode, so the tail follows the output's IF voltage, and the RF
    # current, along a bent surface. The transconductor's drain current along that surface, and
    # the switched tail capacitance, turn its third-order parts into output current, and the PMOS
    # sources add their own third-order conductance. These act on the output swing and the RF
    # current, and the transconductor's g3 acts on the gate swing.
    surface = tail_surface(nmos, switch, input_device, vgs, vdd, vocm)
    sampled = 4 * f_lo * tail_cap
    c3_switch = surface["current_bend"] + sampled * surface["bend"]
    cross = surface["current_cross"] + sampled * surface["cross"]
    c3_source = tables.drain_taylor(pmos, source["l"], vsg, vdd - vocm, 0.0)[2] * source["w"]
    g1, g2, g3 = (value * input_device["w"] for value in tables.taylor(nmos, input_device["l"], vgs, tail, 0.0))
    swing, rf_current = gain / 2, gm * divider * delivered / 2
    terms = {
        "transconductor": 0.75 * g3 / g1 * (divider / 2) ** 2,
        "switch": -0.75 * output * c3_switch * swing ** 2 - 0.5 * output * cross * rf_current ** 2,
        "source": -0.75 * output * c3_source * swing ** 2,
    }
    iip3 = intercept(sum(terms.values()), corner.name)

    # current
    ota_current = spec["ibias"] * device(design, "M13")["ng"] / replica["ng"]
    core = 2 * current + spec["ibias"] + ota_current + reference_current
    return {
        "vgs_input_v": vgs, "tail_v": tail, "vgs_switch_v": vgs_switch, "vsg_source_v": vsg, "vocm_v": vocm,
        "branch_current_a": current, "gm_s": gm, "g2_a_v2": g2, "g3_a_v3": g3,
        "r_load_ohm": load, "r_source_ohm": 1 / gds_source, "r_switched_ohm": 1 / switched,
        "r_output_ohm": output, "tail_cap_f": tail_cap, "tail_admittance_s": tail_admittance,
        "rf_delivered": delivered, "input_divider": divider,
        "cg_db": 20 * math.log10(gain), "core_ma": core * 1e3,
        "tail_slope": surface["slope"], "c3_switch_a_v3": c3_switch, "c3_source_a_v3": c3_source,
        **{f"iip3_{name}_dbm": intercept(term, corner.name) for name, term in terms.items()},
        "iip3_dbm": iip3,
    }


def reference_voltage(narrow, design, vdd, res):
    """VREF where the diode MR from VDD carries the current of RR2 to VSS, and that current."""
    diode, resistor = device(design, "MR"), device(design, "RR2")
    resistance = rppd_resistance(resistor["w"], resistor["l"], res)
    strongest = narrow.axes["VGS"][-1]

    def excess(vref):
        drive = vdd - vref
        return tables.lookup(narrow, "ID_W", L=diode["l"], VGS=drive, VDS=drive, VSB=vref) * diode["w"] - vref / resistance

    low, high = max(vdd - strongest, narrow.axes["VSB"][0]) + 1e-6, min(vdd, narrow.axes["VSB"][-1]) - 1e-6
    if excess(low) < 0 or excess(high) > 0:
        raise SpecError(f"MR and RR2 of {resistance:.0f} ohm find no VREF between {low:.3f} V and {high:.3f} V")
    vref = brentq(excess, low, high, xtol=1e-9)
    return vref, vref / resistance


def tail_surface(nmos, switch, input_device, vgs, vdd, vocm, step=0.02, share=0.05, points=7):
    """Third-order coefficients of the tail voltage and of the transconductor's current against the output
    voltage and the RF current of the on switch.

    The LO holds the switch's gate at VDD. For each output voltage and added RF current near the bias,
    the tail settles where the switch carries the transconductor's current at that tail voltage plus
    the RF current. Returns the tail's slope dVt/dVo, and for the tail and for the transconductor's
    current the coefficients of Vo^3 (bend) and of Vo I^2 (cross)."""
    low = max(vdd - nmos.axes["VGS"][-1], nmos.axes["VSB"][0]) + 1e-6

    def transconductor(source):
        return float(tables.evaluate(nmos, "ID_W", input_device["l"], vgs, source, 0.0)) * input_device["w"]

    def tail_at(out, added):
        def miss(source):
            drain = float(tables.evaluate(nmos, "ID_W", switch["l"], vdd - source, out - source, source)) * switch["w"]
            return drain - transconductor(source) - added
        # Solve each tail to the last digits. The switch term at ss_hot is a near cancellation of two
        # fitted bends, and a tail known to 0.1 nV moved it by 2e-6 of itself.
        try:
            return brentq(miss, low, out - 1e-6, xtol=1e-15)
        except ValueError:
            raise SizingError(f"quad.l, load.vocm_ratio: switches M3 to M6 cannot carry the transconductor's current "
                              f"with an output at {out:.3f} V and the gate at {vdd:.3f} V") from None

    current = transconductor(tail_at(vocm, 0.0))
    offsets = np.arange(points) - points // 2
    outputs, added = np.meshgrid(step * offsets, share * current * offsets)
    tails = np.vectorize(lambda out, extra: tail_at(vocm + out, extra))(outputs, added)
    currents = np.vectorize(transconductor)(tails)
    tail = surface_fit(tails, step, share * current)
    drawn = surface_fit(currents, step, share * current)
    return {"slope": float(tail[1, 0]), "bend": float(tail[3, 0]), "cross": float(tail[1, 2]),
            "current_bend": float(drawn[3, 0]), "current_cross": float(drawn[1, 2])}


def surface_fit(values, step, unit):
    """Coefficients (j, k) of x^j y^k, j + k <= 4, fitted to VALUES on a square grid of odd size whose
    rows step y by UNIT and whose columns step x by STEP, centred on zero."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[0] != values.shape[1] or values.shape[0] % 2 == 0 or values.shape[0] < 5:
        raise SizingError(f"a surface fit needs a square grid of odd size of at least 5, not {values.shape}")
    if not np.all(np.isfinite(values)):
        raise SizingError("a surface fit got a value that is not finite")

    # Fit on the grid's own counts and scale the coefficients afterwards. In volts and amperes the
    # basis has a condition number near 3e17, and the fit moved in the eighth digit with the BLAS kernel.
    offsets = np.arange(values.shape[0]) - values.shape[0] // 2
    columns, rows = np.meshgrid(offsets, offsets)
    powers = [(j, k) for j in range(5) for k in range(5) if j + k <= 4]
    basis = np.stack([columns.ravel() ** j * rows.ravel() ** k for j, k in powers], axis=1).astype(float)
    fitted = np.linalg.lstsq(basis, values.ravel(), rcond=None)[0]
    return {(j, k): float(value) / step ** j / unit ** k for (j, k), value in zip(powers, fitted)}


def intercept(ratio, corner_name):
    """IIP3 in dBm for an IM3-to-fundamental ratio of RATIO times the square of the differential input amplitude."""
    if ratio == 0:
        raise SizingError(f"transconductor.gm_id, load.vocm_ratio: at {corner_name} the third-order terms cancel "
                          f"exactly, so the IIP3 estimate is undefined")
    return 10 * math.log10(1 / abs(ratio) / 2 / measure.R_REFERENCE / 1e-3)


# TARGETS

def achieved(spec, design, found):
    """The figure reached at tt for each target key of the spec, and for the assumed VDS of each stage."""
    nmos, pmos = found[NMOS, "tt"], found[PMOS, "tt"]
    tt = design["predicted"]["tt"]
    input_device, switch, source = device(design, "M1"), device(design, "M3"), device(design, "M7")
    ota, mirror = device(design, "M9"), device(design, "M11")
    switch_vds = tt["vocm_v"] - tt["tail_v"]
    half = spec["ibias"] * device(design, "M13")["ng"] / device(design, "MB")["ng"] / 2
    gm_ota = tables.lookup(nmos, "GM_W", ID_W=half / ota["w"], L=ota["l"], VDS=OTA_VDS, VSB=OTA_VSB) * ota["w"]
    figures = {
        "transconductor.gm_id": tables.lookup(nmos, "GM_ID", L=input_device["l"], VGS=tt["vgs_input_v"], VDS=tt["tail_v"], VSB=0.0),
        "transconductor.branch_current": tt["branch_current_a"],
        "transconductor.coupling_loss_db": -20 * math.log10(tt["input_divider"]),
        "transconductor.r_gate_bias": rppd_resistance(device(design, "RBP")["w"], device(design, "RBP")["l"]),
        "quad.gm_id": tables.lookup(nmos, "GM_ID", L=switch["l"], VGS=tt["vgs_switch_v"], VDS=switch_vds, VSB=tt["tail_v"]),
        "load.gm_id_source": tables.lookup(pmos, "GM_ID", L=source["l"], VGS=tt["vsg_source_v"], VDS=spec["vdd"] - tt["vocm_v"], VSB=0.0),
        "load.r_load": rppd_resistance(device(design, "RLP")["w"], device(design, "RLP")["l"]),
        "load.vocm_ratio": tt["vocm_v"] / spec["vdd"],
        "cmfb.tail_current": 2 * half,
        "cmfb.gm_id_input": gm_ota / half,
        "cmfb.gm_id_mirror": tables.lookup(pmos, "GM_ID", ID_W=half / mirror["w"], L=mirror["l"], VDS=MIRROR_VDS, VSB=0.0),
        "cmfb.unity_gain": gm_ota / (2 * math.pi * 2 * cmim_value(device(design, "CCP")["w"])),
    }
    return figures


def targets(spec, figures, unreached=False):
    """Rows of key, target, figure reached, tolerance and whether it holds, in the order of the spec format;
    with UNREACHED, a row without a figure for each target that FIGURES lacks."""
    rows = []
    for section, keys in SPEC_FORMAT.items():
        for key in keys:
            name = f"{section}.{key.name}"
            if name not in figures:
                if unreached and key.tolerance is not None:
                    rows.append({"key": name, "unit": key.unit, "target": spec[section][key.name], "reached": None,
                                 "key_format": key, "holds": None})
                continue
            target, reached = spec[section][key.name], float(figures[name])
            if key.tolerance is None:
                holds = None
            elif key.absolute:
                holds = bool(abs(reached - target) <= key.tolerance)
            else:
                holds = bool(abs(reached / target - 1) <= key.tolerance)
            rows.append({"key": name, "unit": key.unit, "target": target, "reached": reached, "key_format": key, "holds": holds})
    return rows


# REFUSALS

def spec_value(spec, key):
    section, _, name = key.rpartition(".")
    return (spec[section] if section else spec)[name]


def edited(spec, edits):
    trial = copy.deepcopy(spec)
    for key, value in edits.items():
        section, _, name = key.rpartition(".")
        (trial[section] if section else trial)[name] = value
    return trial


def suggested(value, digits=3):
    return float(f"{value:.{digits}g}")


def edit_text(edits):
    return ", ".join(f"{key} = {value:g}" for key, value in edits.items())


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def pair_options(spec, found):
    """The current that one finger of M1 carries at the spec's gm/ID, and the spec edits that put the
    branch current into whole fingers of M1 and MB, fewest fingers of M1 first."""
    gm_spec, cmfb_spec = spec["transconductor"], spec["cmfb"]
    current = gm_spec["branch_current"]
    nmos, narrow = found[NMOS, "tt"], found[NMOS, "tt", "narrow"]
    wide, fine = tables.SWEEP.finger, tables.NARROW.finger
    tail, _ = quad_tail(nmos, spec)
    bias = dict(L=gm_spec["l"], VDS=tail, VSB=0.0)
    with origin("transconductor.gm_id, transconductor.l", "transconductor M1 and M2", "tt"):
        per_finger = tables.lookup(nmos, "ID_W", GM_ID=gm_spec["gm_id"], **bias) * wide
    ratio_key, ibias_key = key_format("transconductor", "gm_id"), key_format("mixer", "ibias")
    tail_tolerance = key_format("cmfb", "tail_current").tolerance
    fewest = max(1, math.floor(current / per_finger))
    options = []
    for count in (fewest, fewest + 1):
        try:
            vgs = tables.vgs_for(nmos, ID_W=current / (count * wide), **bias)
            ratio = tables.lookup(nmos, "GM_ID", VGS=vgs, **bias)
            replica = tables.lookup(narrow, "ID_W", L=gm_spec["l_replica"], VGS=vgs, VDS=vgs, VSB=0.0) * fine
        except (SpecError, tables.RangeError):
            continue
        counts = [number for number in REPLICA_COUNTS if ibias_key.low <= number * replica <= ibias_key.high]
        if not ratio_key.low <= ratio <= ratio_key.high or not counts:
            continue
        replica_count = counts[0]
        tail_count = max(1, round(cmfb_spec["tail_current"] / replica))
        edits = {"transconductor.gm_id": suggested(ratio, 2), "ibias": suggested(replica_count * replica)}
        if abs(tail_count * replica / cmfb_spec["tail_current"] - 1) > tail_tolerance:
            edits["cmfb.tail_current"] = suggested(tail_count * replica)
        options.append({"count": count, "replica": replica_count, "tail": tail_count, "edits": edits})
    return per_finger, options


def pair_advice(spec, found, design):
    current = spec["transconductor"]["branch_current"]
    wide, fine = tables.SWEEP.finger, tables.NARROW.finger
    per_finger, options = pair_options(spec, found)
    fewest = max(1, math.floor(current / per_finger))
    reachable = " and ".join(f"{count * per_finger * 1e3:.3f} mA in {plural(count, 'finger')}"
                             for count in (fewest, fewest + 1))
    advice = [
        f"M1 and M2 are drawn in whole fingers of {wide * 1e6:g} um. At gm/ID {spec['transconductor']['gm_id']:g} a "
        f"finger carries {per_finger * 1e3:.3f} mA at tt, so whole fingers reach {reachable}.",
        f"The branch current is ibias times the mirror ratio of M1 to the replica MB, drawn in whole fingers of "
        f"{wide * 1e6:g} um and {fine * 1e6:g} um, now {device(design, 'M1')['w'] * 1e6:g} um over "
        f"{device(design, 'MB')['w'] * 1e6:g} um. It rises with the fingers of M1 and with ibias, and falls as "
        f"transconductor.gm_id rises, which gives MB more fingers. The CMFB tail M13 mirrors MB too, so "
        f"cmfb.tail_current moves with ibias.",
    ]
    for option in options:
        advice.append(f"{plural(option['count'], 'finger')} of M1, MB in {option['replica']}, M13 in {option['tail']}: "
                      f"{edit_text(option['edits'])}")
    if not options:
        advice.append(f"No gm/ID within its range puts this current into {fewest} or {fewest + 1} fingers of M1.")
    return advice, (options[0]["edits"] if options else {})


def finger_gm_id(spec, found, design, key, count):
    """gm/ID that the devices of a key reach at tt in COUNT whole fingers each, at the bias they are sized at."""
    nmos, pmos = found[NMOS, "tt"], found[PMOS, "tt"]
    width = count * tables.SWEEP.finger
    tt = design["predicted"]["tt"]
    current, vdd, vocm = tt["branch_current_a"], spec["vdd"], tt["vocm_v"]
    half = spec["ibias"] * device(design, "M13")["ng"] / device(design, "MB")["ng"] / 2
    if key == "quad.gm_id":
        tail, _ = quad_tail(nmos, spec)
        return tables.lookup(nmos, "GM_ID", ID_W=current / width, L=spec["quad"]["l"], VDS=vocm - tail, VSB=tail)
    if key == "load.gm_id_source":
        return tables.lookup(pmos, "GM_ID", ID_W=current / width, L=spec["load"]["l_source"], VDS=vdd - vocm, VSB=0.0)
    if key == "cmfb.gm_id_input":
        return tables.lookup(nmos, "GM_ID", ID_W=half / width, L=spec["cmfb"]["l"], VDS=OTA_VDS, VSB=OTA_VSB)
    return tables.lookup(pmos, "GM_ID", ID_W=half / width, L=spec["cmfb"]["l"], VDS=MIRROR_VDS, VSB=0.0)


# Devices drawn in whole fingers at a gm/ID target, by the first device of each pair or quad
FINGER_KEYS = {"M3": "quad.gm_id", "M7": "load.gm_id_source", "M9": "cmfb.gm_id_input", "M11": "cmfb.gm_id_mirror"}
SHARED_SIZE = {"M4": "M3", "M5": "M3", "M6": "M3", "M8": "M7", "M10": "M9", "M12": "M11"}


def finger_key(name):
    return FINGER_KEYS.get(SHARED_SIZE.get(name, name))


def finger_advice(spec, found, design, key, fewer=None):
    """Advice for a gm/ID target of devices drawn in whole fingers, and the target that gives FEWER
    fingers, or the whole-finger gm/ID nearest the spec's target."""
    name = next(first for first, finger_key in FINGER_KEYS.items() if finger_key == key)
    devices = key_format(*key.split(".")).devices
    count = device(design, name)["ng"]
    reached = {}
    for number in sorted({max(1, count - 1), count, count + 1, fewer if fewer is not None else count}):
        try:
            reached[number] = finger_gm_id(spec, found, design, key, number)
        except (SpecError, tables.RangeError):
            continue
    listed = ", ".join(f"{value:.2f} in {plural(number, 'finger')}" for number, value in reached.items())
    advice = [f"{devices} are drawn in whole fingers of {tables.SWEEP.finger * 1e6:g} um and reach gm/ID {listed} at tt. "
              f"A higher {key} takes more fingers."]
    target = spec_value(spec, key)
    if fewer is not None:
        chosen = fewer if fewer in reached else None
    else:
        chosen = min(reached, key=lambda number: abs(math.log(reached[number] / target)), default=None)
    low, high = key_format(*key.split(".")).low, key_format(*key.split(".")).high
    if chosen is None or not low <= reached[chosen] <= high:
        return advice, {}
    return advice, {key: suggested(reached[chosen], 2)}


def tail_advice(spec, design, fewer=None):
    replica_count, tail_count = device(design, "MB")["ng"], device(design, "M13")["ng"]
    step = spec["ibias"] / replica_count
    counts = sorted({max(1, tail_count - 1), tail_count, tail_count + 1})
    listed = ", ".join(f"{number * step * 1e6:.1f} uA in {plural(number, 'finger')}" for number in counts)
    advice = [f"M13 mirrors the replica MB, so its current is ibias over MB's {plural(replica_count, 'finger')} "
              f"times its own fingers: {listed}."]
    target = spec["cmfb"]["tail_current"]
    chosen = fewer if fewer is not None else min(counts, key=lambda number: abs(math.log(number * step / target)))
    key = key_format("cmfb", "tail_current")
    if chosen < 1 or not key.low <= chosen * step <= key.high:
        return advice, {}
    return advice, {"cmfb.tail_current": suggested(chosen * step)}


def target_misses(spec, design, found, rows):
    misses = []
    for row in rows:
        if row["holds"] is not False:
            continue
        key = row["key_format"]
        unit = f" {row['unit']}" if row["unit"] else ""
        verb = "reach" if " and " in key.devices or " to " in key.devices else "reaches"
        message = (f"{row['key']}: {key.devices} at tt {verb} "
                   f"{row['reached']:.4g}{unit} against the target {row['target']:.4g}{unit}, more than the "
                   f"{key.allowed()} that the spec format allows")
        if row["key"] in ("transconductor.branch_current", "transconductor.gm_id"):
            advice, edits = pair_advice(spec, found, design)
        elif row["key"] in FINGER_KEYS.values():
            advice, edits = finger_advice(spec, found, design, row["key"])
        elif row["key"] == "cmfb.tail_current":
            advice, edits = tail_advice(spec, design)
        else:
            advice, edits = [f"It follows from the drawn size of {key.devices} on the {GRID * 1e9:g} nm grid."], {}
        misses.append(Miss(row["key"], message, advice, edits))
    return misses


def budget_misses(spec, design, found):
    transistors = [entry for entry in design["devices"] if entry["model"] in (NMOS, PMOS)]
    count = sum(entry["ng"] for entry in transistors)
    if count <= spec["transistor_max"]:
        return []
    largest = max(transistors, key=lambda entry: entry["ng"])
    excess = count - int(spec["transistor_max"])
    if largest["name"] in ("MB", "M1", "M2"):
        devices = "M1 and M2" if largest["name"] != "MB" else "the replica MB"
        advice, _ = pair_advice(spec, found, design)
        _, options = pair_options(spec, found)
        used = 2 * device(design, "M1")["ng"] + device(design, "MB")["ng"]
        fitting = [option for option in options if 2 * option["count"] + option["replica"] <= used - excess]
        edits = fitting[0]["edits"] if fitting else {}
    elif largest["name"] == "M13":
        devices = "the CMFB tail M13"
        advice, edits = tail_advice(spec, design, fewer=largest["ng"] - excess)
    else:
        key = finger_key(largest["name"])
        devices = key_format(*key.split(".")).devices
        sharing = sum(1 for entry in transistors if finger_key(entry["name"]) == key)
        fewer = largest["ng"] - math.ceil(excess / sharing)
        if fewer >= 1:
            advice, edits = finger_advice(spec, found, design, key, fewer=fewer)
        else:
            advice, edits = finger_advice(spec, found, design, key)[0], {}
    most = f"has the most fingers, {largest['ng']}" if devices.startswith("the ") else \
        f"have the most fingers, {largest['ng']} each"
    message = (f"transistor_max: the core takes {count} transistors, one for each finger, against "
               f"{spec['transistor_max']:g}; {devices} {most}")
    return [Miss("transistor_max", message, advice, edits)]


# The part of the circuit that each IIP3 term of the prediction stands for
IIP3_TERMS = {"transconductor": "the transconductor M1 and M2", "switch": "the switches M3 to M6",
              "source": "the sources M7 and M8"}


def load_for_output(spec, figures, scale):
    """The spec's r_load that scales the output resistance at one corner by SCALE, or None past its range."""
    load, output = figures["r_load_ohm"], figures["r_output_ohm"]
    rest = 1 / output - 1 / load
    needed = 1 / (scale * output) - rest
    if needed <= 0:
        return None
    value = spec["load"]["r_load"] * (1 / needed) / load
    key = key_format("load", "r_load")
    return value if key.low <= value <= key.high else None


def load_advice(spec, figures, corner, scale, spoiled, spoils):
    """Advice and edit of the load that scales the output resistance at one corner by SCALE; SPOILED where that
    would take the other limit past its bar, which SPOILS names."""
    value = load_for_output(spec, figures, scale)
    if value is None:
        return [f"No load within the range of load.r_load reaches it at {corner}."], {}
    if spoiled:
        return [f"load.r_load near {value:.0f} ohm would reach it, but would take {spoils}."], {}
    chosen = math.ceil(value / 10) * 10 if scale > 1 else math.floor(value / 10) * 10
    return [f"load.r_load = {chosen:g} moves the output resistance at {corner} by {20 * math.log10(scale):+.2f} dB, "
            f"and the gain with it."], {"load.r_load": chosen}


def limit_misses(spec, predicted):
    misses = []
    gains = {name: predicted[name]["cg_db"] for name in kit.CORNERS}
    intercepts = {name: predicted[name]["iip3_dbm"] for name in kit.CORNERS}
    currents = {name: predicted[name]["core_ma_nominal"] for name in kit.CORNERS}

    # gain
    corner = min(gains, key=gains.get)
    if gains[corner] < spec["gain_min_db"]:
        figures = predicted[corner]
        message = (f"gain_min_db: predicted conversion gain {gains[corner]:.2f} dB at {corner}, the worst corner, is "
                   f"under {spec['gain_min_db']:g} dB; M1 and M2 into the loads RLP and RLN set it")
        advice = ["The gain rises with load.r_load and with the gm of M1 and M2 (transconductor.branch_current and "
                  "transconductor.gm_id), and falls with transconductor.coupling_loss_db. A larger load lowers "
                  "the IIP3."]
        scale = 10 ** ((spec["gain_min_db"] + 0.1 - gains[corner]) / 20)
        spoiled = min(intercepts.values()) - 30 * math.log10(scale) < spec["iip3_min_dbm"]
        lines, edits = load_advice(spec, figures, corner, scale, spoiled, "the IIP3 under iip3_min_dbm")
        misses.append(Miss("gain_min_db", message, advice + lines, edits))

    # third order
    corner = min(intercepts, key=intercepts.get)
    if intercepts[corner] < spec["iip3_min_dbm"]:
        figures = predicted[corner]
        term = min(IIP3_TERMS, key=lambda name: figures[f"iip3_{name}_dbm"])
        message = (f"iip3_min_dbm: predicted IIP3 {intercepts[corner]:.2f} dBm at {corner}, the worst corner, is under "
                   f"{spec['iip3_min_dbm']:g} dBm; {IIP3_TERMS[term]} set it, {figures[f'iip3_{term}_dbm']:+.2f} dBm "
                   f"on their own")
        edits = {}
        if term == "transconductor":
            advice = ["The transconductor's term acts on the gate swing. A larger transconductor.coupling_loss_db "
                      "raises the IIP3 by as many dB as it lowers the gain."]
        else:
            advice = ["The switch and source terms act on the output swing. At the worst corner a lower load.r_load "
                      "raises them and lowers the gain, a lower load.vocm_ratio puts the switches deeper in triode, "
                      "and a higher quad.gm_id gives the switches more fingers and raises the tail voltage."]
            # The output terms of the committed core rise about 1.5 dB for each dB of output resistance
            # given up, which sets this first estimate. Later rounds of nearest_spec correct it.
            scale = 10 ** (-(spec["iip3_min_dbm"] + 0.3 - intercepts[corner]) / 30)
            spoiled = min(gains.values()) + 20 * math.log10(scale) < spec["gain_min_db"]
            lines, edits = load_advice(spec, figures, corner, scale, spoiled, "the gain under gain_min_db")
            advice += lines
        misses.append(Miss("iip3_min_dbm", message, advice, edits))

    # current
    corner = max(currents, key=currents.get)
    if currents[corner] > spec["core_current_max"] * 1e3:
        branches = 2 * predicted[corner]["branch_current_a"] * 1e3
        message = (f"core_current_max: predicted core current {currents[corner]:.3f} mA at {corner}, the worst corner, "
                   f"is over {spec['core_current_max'] * 1e3:g} mA; M1 and M2 draw {branches:.3f} mA of it")
        advice = ["The core current falls with transconductor.branch_current, cmfb.tail_current and ibias."]
        misses.append(Miss("core_current_max", message, advice, {}))
    return misses


def refuse(spec, predicted):
    misses = limit_misses(spec, predicted)
    if misses:
        raise Refusal(misses, spec=spec)


def misses(spec, design, found, rows):
    return budget_misses(spec, design, found) + target_misses(spec, design, found, rows) + \
        limit_misses(spec, design["predicted"])


SUGGESTION_ROUNDS = 4


def within_ranges(edits):
    """Whether every suggested value lies within its key's range, so that read_spec takes it."""
    for name, value in edits.items():
        section, _, key = name.rpartition(".")
        found = key_format(section or "mixer", key)
        if not found.low <= value <= found.high or (found.unit == "count" and value != int(value)):
            return False
    return True


def nearest_spec(spec, found, rounds=SUGGESTION_ROUNDS):
    """Spec edits that size, found by taking the first suggestion of every miss for up to ROUNDS rounds, in the
    order of the spec format, with the design that they give; None where a round suggests nothing new or
    is refused."""
    edits = {}
    order = [f"{section}.{key.name}".removeprefix("mixer.") for section, keys in SPEC_FORMAT.items() for key in keys]
    for _ in range(rounds + 1):
        trial = edited(spec, edits)
        try:
            design = size(trial, found=found)
            found_misses = misses(trial, design, found, targets(trial, design["achieved"]))
        except (SpecError, tables.RangeError):
            return None
        if not found_misses:
            return dict(sorted(edits.items(), key=lambda item: order.index(item[0]))), design
        new = {}
        for miss in found_misses:
            for key, value in miss.edits.items():
                new.setdefault(key, value)
        if all(edits.get(key) == value for key, value in new.items()):
            return None
        edits.update(new)
        if not within_ranges(edits):
            return None
    return None


# FILES

def rounded(value):
    if isinstance(value, dict):
        return {key: rounded(entry) for key, entry in value.items()}
    if isinstance(value, list):
        return [rounded(entry) for entry in value]
    if isinstance(value, float) or hasattr(value, "dtype"):
        return float(f"{float(value):.6g}")
    return value


def write(spec_path, out_folder="build/generated/design", tables_folder="build/tables"):
    """Size the mixer from a spec file and write OUT_FOLDER/mixer.json; returns the design and its target rows."""
    out = Path(out_folder)
    if out.exists() and not out.is_dir():
        raise SpecError(f"{out} is a file; --out takes the folder that mixer.json goes into")
    spec = read_spec(spec_path)
    found = open_tables(tables_folder)
    design = size(spec, found=found)
    rows = targets(spec, design["achieved"])
    found_misses = misses(spec, design, found, rows)
    if found_misses:
        raise Refusal(found_misses, design, rows, spec, found)
    # The spec is kept as read, so that the benches get its frequencies to the last digit.
    design = dict(rounded(design), spec=spec)
    design["generator"] = f"gmid size from {Path(spec_path).name}"
    body = json.dumps({key: value for key, value in design.items() if key != "generator"}, indent=1, sort_keys=False)
    text = '{"generator": ' + json.dumps(design["generator"]) + ",\n" + body[1:].lstrip("\n") + "\n"
    out.mkdir(parents=True, exist_ok=True)
    path = out / "mixer.json"
    path.write_text(text)
    return design, rows, path
