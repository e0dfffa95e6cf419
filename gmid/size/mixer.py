import json
import math
import tomllib
from pathlib import Path

from gmid import kit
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


# SPEC FILE

SPEC_KEYS = {
    "mixer": ("vdd", "f_lo", "core_current_max", "gain_min_db", "iip3_min_dbm", "ibias"),
    "transconductor": ("gm_id", "l", "l_replica", "branch_current", "vds", "coupling_loss_db", "r_gate_bias"),
    "quad": ("gm_id", "l", "vds"),
    "load": ("gm_id_source", "l_source", "r_load", "r_width", "vocm_ratio"),
    "cmfb": ("tail_current", "gm_id_input", "l", "gm_id_mirror", "unity_gain", "r_divider", "r_width"),
    "bench": ("f_if", "gain_tone_dbm", "lo_edge", "tran_step"),
}


def read_spec(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such spec file")
    try:
        spec = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None
    if "mixer" not in spec:
        raise SpecError(f"{path}: the spec has no [mixer] section")
    mixer = spec["mixer"]
    for section, keys in SPEC_KEYS.items():
        values = mixer if section == "mixer" else mixer.get(section)
        if not isinstance(values, dict):
            raise SpecError(f"{path}: the spec has no [mixer.{section}] section")
        for key in keys:
            value = values.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SpecError(f"{path}: [mixer{'' if section == 'mixer' else '.' + section}] {key} must be a number")
            if key not in ("gain_min_db", "iip3_min_dbm", "gain_tone_dbm") and value <= 0:
                raise SpecError(f"{path}: {section} {key} = {value} must be positive")
    if mixer["load"]["l_source"] < 0.5e-6:
        raise SpecError(f"{path}: load l_source must be 0.5 um or more for the sources' output resistance")
    for section in ("transconductor", "quad", "cmfb"):
        if mixer[section]["l"] < kit.L_MIN:
            raise SpecError(f"{path}: {section} l is under the kit's {kit.L_MIN * 1e6:g} um")
    return mixer


# GEOMETRY

def snap(value):
    return round(value / GRID) * GRID


def fingers(width, finger):
    """Whole fingers of the tables' width, an even count where there are several, so that the layout can split the device in mirrored halves."""
    count = round(width / finger)
    count = 1 if count <= 1 else 2 * max(1, round(count / 2))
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
            found[device, name] = tables.load(Path(folder, f"{device}_{name}.npz"))
            if device == NMOS:
                found[device, name, "narrow"] = tables.load(Path(folder, "narrow", f"{device}_{name}.npz"), tables.NARROW)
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
    # transconductor are then both quantised, and we pick the pair that lands nearest the
    # branch current and the gm/ID.
    wide, fine = tables.SWEEP.width / tables.SWEEP.fingers, tables.NARROW.width
    best = None
    for replica_count in range(1, 9):
        vgs = replica_vgs(narrow, replica_count * fine, spec["ibias"], gm_spec["l_replica"])
        bias = dict(L=gm_spec["l"], VGS=vgs, VDS=gm_spec["vds"], VSB=0.0)
        density, ratio = tables.lookup(nmos, "ID_W", **bias), tables.lookup(nmos, "GM_ID", **bias)
        for count in range(2, 41, 2):
            miss = 2 * abs(count * wide * density / current - 1) + abs(ratio / gm_spec["gm_id"] - 1)
            if best is None or miss < best[0]:
                best = (miss, replica_count, count, vgs)
    _, replica_count, input_fingers, vgs_input = best
    replica_width, input_width = replica_count * fine, input_fingers * wide

    # switching quad
    tail = 0.45
    for _ in range(30):
        switch_density = tables.lookup(nmos, "ID_W", GM_ID=quad_spec["gm_id"], L=quad_spec["l"], VDS=quad_spec["vds"], VSB=tail)
        vgs_switch = tables.vgs_for(nmos, GM_ID=quad_spec["gm_id"], L=quad_spec["l"], VDS=quad_spec["vds"], VSB=tail)
        tail = vdd - vgs_switch
    switch_fingers, switch_width = fingers(current / switch_density, wide)

    # pmos sources and loads
    vocm = load_spec["vocm_ratio"] * vdd
    source_density = tables.lookup(pmos, "ID_W", GM_ID=load_spec["gm_id_source"], L=load_spec["l_source"], VDS=vdd - vocm, VSB=0.0)
    source_fingers, source_width = fingers(current / source_density, wide)
    load_length = rppd_length(load_spec["r_load"], load_spec["r_width"])

    # cmfb amplifier
    # The tail mirrors the replica in whole fingers, so its current is the nearest multiple of
    # IBIAS over the replica's finger count, and the pair is sized for that current.
    tail_fingers = max(1, round(replica_count * cmfb_spec["tail_current"] / spec["ibias"]))
    tail_width = tail_fingers * fine
    half = spec["ibias"] * tail_fingers / replica_count / 2
    ota_density = tables.lookup(narrow, "ID_W", GM_ID=cmfb_spec["gm_id_input"], L=cmfb_spec["l"], VDS=0.3, VSB=0.2)
    ota_fingers, ota_width = fingers(half / ota_density, fine)
    mirror_density = tables.lookup(pmos, "ID_W", GM_ID=cmfb_spec["gm_id_mirror"], L=cmfb_spec["l"], VDS=0.5, VSB=0.0)
    mirror_fingers, mirror_width = fingers(half / mirror_density, wide)
    gm_ota = tables.lookup(narrow, "GM_W", ID_W=half / ota_width, L=cmfb_spec["l"], VDS=0.3, VSB=0.2) * ota_width
    miller_side = cmim_side(gm_ota / (2 * math.pi * cmfb_spec["unity_gain"]) / 2)

    # divider and coupling
    upper = rppd_length((1 - load_spec["vocm_ratio"]) * cmfb_spec["r_divider"], cmfb_spec["r_width"])
    lower = rppd_length(load_spec["vocm_ratio"] * cmfb_spec["r_divider"], cmfb_spec["r_width"])
    bias_length = rppd_length(gm_spec["r_gate_bias"], cmfb_spec["r_width"])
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
    refuse(spec, design["predicted"])
    return design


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

    # bias point
    vgs = replica_vgs(narrow, replica["w"], spec["ibias"], replica["l"])
    tail = 0.45
    for _ in range(40):
        current = tables.lookup(nmos, "ID_W", L=input_device["l"], VGS=vgs, VDS=tail, VSB=0.0) * input_device["w"]
        vgs_switch = tables.vgs_for(nmos, ID_W=current / switch["w"], L=switch["l"], VDS=max(vocm - tail, 0.03), VSB=tail)
        new = vdd - vgs_switch
        if abs(new - tail) < 1e-6:
            break
        tail = 0.5 * (tail + new)
    bias = dict(L=input_device["l"], VGS=vgs, VDS=tail, VSB=0.0)
    switch_bias = dict(L=switch["l"], VGS=vgs_switch, VDS=max(vocm - tail, 0.03), VSB=tail)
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

    # loading terms
    load = rppd_resistance(device(design, "RLP")["w"], device(design, "RLP")["l"], corner.res)
    branch = (1 + gm_switch / gds_input) / gds_switch
    # A saturated switch holds the tail still, so only the part of the output swing that
    # leaks through its gds is commutated onto the tail capacitance.
    isolation = (gm_switch + gds_switch) / gds_switch
    commutated = isolation / (4 * spec["f_lo"] * tail_cap)
    output = 1 / (1 / load + gds_source + 1 / branch + 1 / commutated)
    divider = coupling / (coupling + input_cap)
    gain = 2 / math.pi * divider * gm * output

    # third order
    g1, g2, g3 = (value * input_device["w"] for value in tables.taylor(nmos, input_device["l"], vgs, tail, 0.0))
    if g3 == 0:
        raise SpecError("g3 is zero at the transconductor's bias, so the IIP3 estimate is undefined")
    gate_peak = math.sqrt(4 / 3 * abs(g1 / g3))
    pin_peak = 2 * gate_peak / divider
    iip3 = 10 * math.log10(pin_peak ** 2 / 2 / 50 / 1e-3)

    # current
    divider_current = vdd / rppd_resistance(device(design, "RR1")["w"], device(design, "RR1")["l"] + device(design, "RR2")["l"], corner.res)
    ota_current = spec["ibias"] * device(design, "M13")["ng"] / replica["ng"]
    core = 2 * current + spec["ibias"] + ota_current + divider_current
    return {
        "vgs_input_v": vgs, "tail_v": tail, "vgs_switch_v": vgs_switch, "vsg_source_v": vsg, "vocm_v": vocm,
        "branch_current_a": current, "gm_s": gm, "g2_a_v2": g2, "g3_a_v3": g3,
        "r_load_ohm": load, "r_source_ohm": 1 / gds_source, "r_branch_ohm": branch, "r_commutated_ohm": commutated,
        "r_output_ohm": output, "tail_cap_f": tail_cap, "input_divider": divider,
        "cg_db": 20 * math.log10(gain), "iip3_dbm": iip3, "core_ma": core * 1e3,
    }


def refuse(spec, predicted):
    for name in kit.CORNERS:
        figures = predicted[name]
        if figures["cg_db"] < spec["gain_min_db"]:
            raise SpecError(f"conversion_gain: predicted {figures['cg_db']:.2f} dB at {name} is under {spec['gain_min_db']} dB")
        if figures["iip3_dbm"] < spec["iip3_min_dbm"]:
            raise SpecError(f"iip3: predicted {figures['iip3_dbm']:.2f} dBm at {name} is under {spec['iip3_min_dbm']} dBm")
        if figures["core_ma_nominal"] > spec["core_current_max"] * 1e3:
            raise SpecError(f"core_current: predicted {figures['core_ma_nominal']:.3f} mA at {name} is over {spec['core_current_max'] * 1e3:g} mA")


# FILES

def rounded(value):
    if isinstance(value, dict):
        return {key: rounded(entry) for key, entry in value.items()}
    if isinstance(value, list):
        return [rounded(entry) for entry in value]
    if isinstance(value, float) or hasattr(value, "dtype"):
        return float(f"{float(value):.6g}")
    return value


def write(spec_path, out="design/mixer.json", tables_folder="build/tables"):
    spec = read_spec(spec_path)
    design = rounded(size(spec, tables_folder))
    design["generator"] = f"gmid size from {Path(spec_path).name}"
    body = json.dumps({key: value for key, value in design.items() if key != "generator"}, indent=1, sort_keys=False)
    text = '{"generator": ' + json.dumps(design["generator"]) + ",\n" + body[1:].lstrip("\n") + "\n"
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    json.loads(text)
    return design
