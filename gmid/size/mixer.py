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


class TargetError(SpecError):
    """A target missed by more than its tolerance; carries every target row for the report."""

    def __init__(self, message, rows):
        super().__init__(message)
        self.rows = rows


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
    ),
    "transconductor": (
        Key("gm_id", "S/A", 4, 25, "gm/ID of M1 and M2 at tt", 0.15),
        Key("l", "m", 0.13e-6, 2e-6, "length of M1 and M2"),
        Key("l_replica", "m", 0.13e-6, 2e-6, "length of the replica MB and the CMFB tail M13"),
        Key("branch_current", "A", 0.2e-3, 5e-3, "drain current of M1 and of M2 at tt", 0.10),
        Key("vds", "V", 0.15, 0.8, "VDS of M1 and M2 assumed while they are sized"),
        Key("coupling_loss_db", "dB", 0.1, 3, "loss of the divider of the coupling capacitor and the gate capacitance at tt", 0.2, True),
        Key("r_gate_bias", "ohm", 1e3, 100e3, "rppd from IBIAS to each transconductor gate", 0.02),
    ),
    "quad": (
        Key("gm_id", "S/A", 3, 25, "gm/ID of an on switch at tt", 0.15),
        Key("l", "m", 0.13e-6, 2e-6, "length of M3 to M6"),
        Key("vds", "V", 0.05, 0.5, "VDS of an on switch assumed while the quad is sized"),
    ),
    "load": (
        Key("gm_id_source", "S/A", 3, 20, "gm/ID of the PMOS sources M7 and M8 at tt", 0.15),
        Key("l_source", "m", 0.5e-6, 2e-6, "length of M7 and M8, 0.5 um or more for their output resistance"),
        Key("r_load", "ohm", 200, 5000, "rppd from each output to the sensed midpoint CM", 0.02),
        Key("r_width", "m", 0.5e-6, 10e-6, "width of the load resistors"),
        Key("vocm_ratio", "", 0.35, 0.7, "output common mode as a fraction of VDD, set by the reference divider", 0.02),
    ),
    "cmfb": (
        Key("tail_current", "A", 5e-6, 200e-6, "tail current of the CMFB amplifier, mirrored from IBIAS in whole fingers", 0.10),
        Key("gm_id_input", "S/A", 3, 25, "gm/ID of the CMFB input pair M9 and M10", 0.15),
        Key("l", "m", 0.13e-6, 2e-6, "length of the CMFB pair and mirror"),
        Key("gm_id_mirror", "S/A", 3, 25, "gm/ID of the CMFB mirror M11 and M12", 0.15),
        Key("unity_gain", "Hz", 1e6, 500e6, "CMFB unity-gain frequency that sets the Miller capacitors CCP and CCN", 0.05),
        Key("r_divider", "ohm", 5e3, 200e3, "total rppd of the reference divider RR1 and RR2", 0.02),
        Key("r_width", "m", 0.5e-6, 10e-6, "width of the divider and gate bias resistors"),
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


def key_format(section, name):
    return next(key for key in SPEC_FORMAT[section] if key.name == name)


def section_name(section):
    return "[mixer]" if section == "mixer" else f"[mixer.{section}]"


def read_spec(path):
    path = Path(path)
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
             "resistor grid and the capacitor grid keep most figures a little off their targets.",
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

def size(spec, tables_folder="build/tables"):
    found = open_tables(tables_folder)
    gm_spec, quad_spec = spec["transconductor"], spec["quad"]
    load_spec, cmfb_spec = spec["load"], spec["cmfb"]
    vdd, current = spec["vdd"], gm_spec["branch_current"]
    nmos, pmos, narrow = found[NMOS, "tt"], found[PMOS, "tt"], found[NMOS, "tt", "narrow"]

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
    for replica_count in range(1, 9):
        with origin("ibias, transconductor.l_replica", "replica MB", "tt"):
            vgs = replica_vgs(narrow, replica_count * fine, spec["ibias"], gm_spec["l_replica"])
        bias = dict(L=gm_spec["l"], VGS=vgs, VDS=gm_spec["vds"], VSB=0.0)
        with origin("transconductor.l, transconductor.vds", "transconductor M1 and M2", "tt"):
            density, ratio = tables.lookup(nmos, "ID_W", **bias), tables.lookup(nmos, "GM_ID", **bias)
        for count in range(1, 41):
            current_miss = abs(count * wide * density / current - 1)
            ratio_miss = abs(ratio / gm_spec["gm_id"] - 1)
            holds = current_miss <= current_tolerance and ratio_miss <= ratio_tolerance
            candidates.append((not holds, replica_count + count if holds else 0, 2 * current_miss + ratio_miss,
                               replica_count, count, vgs))
    _, _, _, replica_count, input_fingers, vgs_input = min(candidates)
    replica_width, input_width = replica_count * fine, input_fingers * wide

    # switching quad
    with origin("quad.gm_id, quad.l, quad.vds", "switches M3 to M6", "tt"):
        tail = 0.45
        for _ in range(30):
            switch_density = tables.lookup(nmos, "ID_W", GM_ID=quad_spec["gm_id"], L=quad_spec["l"], VDS=quad_spec["vds"], VSB=tail)
            vgs_switch = tables.vgs_for(nmos, GM_ID=quad_spec["gm_id"], L=quad_spec["l"], VDS=quad_spec["vds"], VSB=tail)
            tail = vdd - vgs_switch
    switch_fingers, switch_width = fingers(current / switch_density, wide)

    # pmos sources and loads
    vocm = load_spec["vocm_ratio"] * vdd
    with origin("load.gm_id_source, load.l_source, load.vocm_ratio", "sources M7 and M8", "tt"):
        source_density = tables.lookup(pmos, "ID_W", GM_ID=load_spec["gm_id_source"], L=load_spec["l_source"], VDS=vdd - vocm, VSB=0.0)
    source_fingers, source_width = fingers(current / source_density, wide)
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

    # divider and coupling
    with origin("cmfb.r_divider, cmfb.r_width, load.vocm_ratio", "divider RR1 and RR2", "tt"):
        upper = rppd_length((1 - load_spec["vocm_ratio"]) * cmfb_spec["r_divider"], cmfb_spec["r_width"])
        lower = rppd_length(load_spec["vocm_ratio"] * cmfb_spec["r_divider"], cmfb_spec["r_width"])
    with origin("transconductor.r_gate_bias, cmfb.r_width", "gate bias RBP and RBN", "tt"):
        bias_length = rppd_length(gm_spec["r_gate_bias"], cmfb_spec["r_width"])
    with origin("transconductor.coupling_loss_db", "coupling CP and CN", "tt"):
        input_cap = tables.lookup(nmos, "CGG_W", L=gm_spec["l"], VGS=vgs_input, VDS=gm_spec["vds"], VSB=0.0) * input_width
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
        "upper": (cmfb_spec["r_width"], upper),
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
        res("RR1", "divider", "VDD", "VREF", "upper"),
        res("RR2", "divider", "VREF", "VSS", "lower"),
        cap("CP", "coupling", "RFP", "GP", "coupling"),
        cap("CN", "coupling", "RFN", "GN", "coupling"),
        cap("CCP", "compensation", "PG", "OUTP", "miller"),
        cap("CCN", "compensation", "PG", "OUTN", "miller"),
    ]


# Devices drawn in fingers of the narrow tables' width; all others take the wide tables' fingers
NARROW_DEVICES = ("MB", "M13")


def device(design, name):
    return next(entry for entry in design["devices"] if entry["name"] == name)


# PREDICTION

def predict(spec, design, found, corner, vdd=None):
    """Bias point and figures at one corner, from the tables of that corner."""
    vdd = corner.vdd if vdd is None else vdd
    nmos, pmos, narrow = found[NMOS, corner.name], found[PMOS, corner.name], found[NMOS, corner.name, "narrow"]
    replica, input_device = device(design, "MB"), device(design, "M1")
    switch, source = device(design, "M3"), device(design, "M7")
    vocm = spec["load"]["vocm_ratio"] * vdd
    f_lo = spec["f_lo"]

    # bias point
    with origin("ibias, transconductor.l_replica", "replica MB", corner.name):
        vgs = replica_vgs(narrow, replica["w"], spec["ibias"], replica["l"])
    # The search starts 0.1 V under the output, so that a low output common mode does not start
    # the switches at the floor of 30 mV of VDS, where no table holds their current.
    with origin("transconductor.branch_current, quad.gm_id, quad.l", "transconductor M1 and switches M3 to M6", corner.name):
        tail = min(0.45, vocm - 0.1)
        for _ in range(40):
            current = tables.lookup(nmos, "ID_W", L=input_device["l"], VGS=vgs, VDS=tail, VSB=0.0) * input_device["w"]
            vgs_switch = tables.vgs_for(nmos, ID_W=current / switch["w"], L=switch["l"], VDS=max(vocm - tail, 0.03), VSB=tail)
            new = vdd - vgs_switch
            if abs(new - tail) < 1e-6:
                break
            tail = 0.5 * (tail + new)
    bias = dict(L=input_device["l"], VGS=vgs, VDS=tail, VSB=0.0)
    switch_bias = dict(L=switch["l"], VGS=vgs_switch, VDS=max(vocm - tail, 0.03), VSB=tail)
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
    divider_current = vdd / rppd_resistance(device(design, "RR1")["w"], device(design, "RR1")["l"] + device(design, "RR2")["l"], corner.res)
    ota_current = spec["ibias"] * device(design, "M13")["ng"] / replica["ng"]
    core = 2 * current + spec["ibias"] + ota_current + divider_current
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
        try:
            return brentq(miss, low, out - 1e-6, xtol=1e-10)
        except ValueError:
            raise SizingError(f"quad.l, load.vocm_ratio: switches M3 to M6 cannot carry the transconductor's current "
                              f"with an output at {out:.3f} V and the gate at {vdd:.3f} V") from None

    current = transconductor(tail_at(vocm, 0.0))
    offsets = np.arange(points) - points // 2
    outputs, added = np.meshgrid(step * offsets, share * current * offsets)
    tails = np.vectorize(lambda out, extra: tail_at(vocm + out, extra))(outputs, added)
    currents = np.vectorize(transconductor)(tails)
    powers = [(j, k) for j in range(5) for k in range(5) if j + k <= 4]
    basis = np.stack([outputs.ravel() ** j * added.ravel() ** k for j, k in powers], axis=1)
    tail = dict(zip(powers, np.linalg.lstsq(basis, tails.ravel(), rcond=None)[0]))
    drawn = dict(zip(powers, np.linalg.lstsq(basis, currents.ravel(), rcond=None)[0]))
    return {"slope": float(tail[1, 0]), "bend": float(tail[3, 0]), "cross": float(tail[1, 2]),
            "current_bend": float(drawn[3, 0]), "current_cross": float(drawn[1, 2])}


def intercept(ratio, corner_name):
    """IIP3 in dBm for an IM3-to-fundamental ratio of RATIO times the square of the differential input amplitude."""
    if ratio == 0:
        raise SizingError(f"transconductor.gm_id, load.vocm_ratio: at {corner_name} the third-order terms cancel "
                          f"exactly, so the IIP3 estimate is undefined")
    return 10 * math.log10(1 / abs(ratio) / 2 / measure.R_REFERENCE / 1e-3)


def refuse(spec, predicted):
    for name in kit.CORNERS:
        figures = predicted[name]
        if figures["cg_db"] < spec["gain_min_db"]:
            raise SpecError(f"gain_min_db: predicted conversion gain {figures['cg_db']:.2f} dB at {name} is under {spec['gain_min_db']:g} dB")
        if figures["iip3_dbm"] < spec["iip3_min_dbm"]:
            raise SpecError(f"iip3_min_dbm: predicted IIP3 {figures['iip3_dbm']:.2f} dBm at {name} is under {spec['iip3_min_dbm']:g} dBm")
        if figures["core_ma_nominal"] > spec["core_current_max"] * 1e3:
            raise SpecError(f"core_current_max: predicted core current {figures['core_ma_nominal']:.3f} mA at {name} "
                            f"is over {spec['core_current_max'] * 1e3:g} mA")


# TARGETS

def achieved(spec, design, found):
    """The figure reached at tt for each target key of the spec, and for the assumed VDS of each stage."""
    nmos, pmos = found[NMOS, "tt"], found[PMOS, "tt"]
    tt = design["predicted"]["tt"]
    input_device, switch, source = device(design, "M1"), device(design, "M3"), device(design, "M7")
    ota, mirror = device(design, "M9"), device(design, "M11")
    switch_vds = max(tt["vocm_v"] - tt["tail_v"], 0.03)
    half = spec["ibias"] * device(design, "M13")["ng"] / device(design, "MB")["ng"] / 2
    upper, lower = (rppd_resistance(device(design, name)["w"], device(design, name)["l"]) for name in ("RR1", "RR2"))
    gm_ota = tables.lookup(nmos, "GM_W", ID_W=half / ota["w"], L=ota["l"], VDS=OTA_VDS, VSB=OTA_VSB) * ota["w"]
    figures = {
        "transconductor.gm_id": tables.lookup(nmos, "GM_ID", L=input_device["l"], VGS=tt["vgs_input_v"], VDS=tt["tail_v"], VSB=0.0),
        "transconductor.branch_current": tt["branch_current_a"],
        "transconductor.vds": tt["tail_v"],
        "transconductor.coupling_loss_db": -20 * math.log10(tt["input_divider"]),
        "transconductor.r_gate_bias": rppd_resistance(device(design, "RBP")["w"], device(design, "RBP")["l"]),
        "quad.gm_id": tables.lookup(nmos, "GM_ID", L=switch["l"], VGS=tt["vgs_switch_v"], VDS=switch_vds, VSB=tt["tail_v"]),
        "quad.vds": switch_vds,
        "load.gm_id_source": tables.lookup(pmos, "GM_ID", L=source["l"], VGS=tt["vsg_source_v"], VDS=spec["vdd"] - tt["vocm_v"], VSB=0.0),
        "load.r_load": rppd_resistance(device(design, "RLP")["w"], device(design, "RLP")["l"]),
        "load.vocm_ratio": lower / (upper + lower),
        "cmfb.tail_current": 2 * half,
        "cmfb.gm_id_input": gm_ota / half,
        "cmfb.gm_id_mirror": tables.lookup(pmos, "GM_ID", ID_W=half / mirror["w"], L=mirror["l"], VDS=MIRROR_VDS, VSB=0.0),
        "cmfb.unity_gain": gm_ota / (2 * math.pi * 2 * cmim_value(device(design, "CCP")["w"])),
        "cmfb.r_divider": upper + lower,
    }
    return figures


def targets(spec, figures):
    """Rows of key, target, figure reached, tolerance and whether it holds, in the order of the spec format."""
    rows = []
    for section, keys in SPEC_FORMAT.items():
        for key in keys:
            name = f"{section}.{key.name}"
            if name not in figures:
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


def refuse_targets(rows):
    for row in rows:
        if row["holds"] is False:
            key = row["key_format"]
            allowed = key.allowed()
            unit = f" {row['unit']}" if row["unit"] else ""
            raise TargetError(f"{row['key']}: the sizer reached {row['reached']:.4g}{unit} against the target "
                              f"{row['target']:.4g}{unit}, more than the {allowed} that the spec format allows", rows)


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
    design = size(spec, tables_folder)
    rows = targets(spec, design["achieved"])
    refuse_targets(rows)
    refuse(spec, design["predicted"])
    # The spec is kept as read, so that the benches get its frequencies to the last digit.
    design = dict(rounded(design), spec=spec)
    design["generator"] = f"gmid size from {Path(spec_path).name}"
    body = json.dumps({key: value for key, value in design.items() if key != "generator"}, indent=1, sort_keys=False)
    text = '{"generator": ' + json.dumps(design["generator"]) + ",\n" + body[1:].lstrip("\n") + "\n"
    out.mkdir(parents=True, exist_ok=True)
    path = out / "mixer.json"
    path.write_text(text)
    return design, rows, path
