import math
from dataclasses import dataclass

from gmid import kit, measure
from gmid import table as tables

# Each pin of the twotone bench carries a tone of amplitude a in antiphase to the other, so the
# differential tone is 2a and its power into 50 ohm is a^2 / 25, 20 log10(a) + 16.02 in dBm.
PIN_DBM_OF_AMPLITUDE = 10 * math.log10(4 / (2 * measure.R_REFERENCE) / 1e-3)

# Devices of the core that the known-mismatch runs offset, with the side and the output they reach
SWITCHES = {"M3": ("P", "OUTN"), "M4": ("P", "OUTP"), "M5": ("N", "OUTP"), "M6": ("N", "OUTN")}
SOURCES = {"M7": "OUTP", "M8": "OUTN"}
INPUTS = {"M1": "P", "M2": "N"}


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Mismatch:
    """Relative mismatch terms of the core, each counted positive toward OUTP.

    duty_p and duty_n are the share of the LO period for which the tail TP or TN reaches OUTP less the
    share for which it reaches OUTN (the thesis's eta_nom times delta eta of each pair). sources is
    (I7 - I8) / I of the PMOS sources, g2 and amplitude are (P - N) over the mean of the input
    devices' second-order coefficient and of their gate amplitude, and current is (P - N) over the
    mean of their DC currents."""

    duty_p: float = 0.0
    duty_n: float = 0.0
    sources: float = 0.0
    g2: float = 0.0
    amplitude: float = 0.0
    current: float = 0.0


# BEHAVIOURAL MODEL

def effective(mismatch):
    """Effective IMD2 mismatch: the differential IMD2 current that the load converts, over the IMD2 current
    g2 A^2 of one input device."""
    m = mismatch
    return m.duty_p + m.duty_n + (m.g2 / 2 + m.amplitude) * (m.duty_p - m.duty_n) - m.sources


def effective_static(mismatch):
    """Effective static mismatch: the differential DC current that the load converts, over one branch current."""
    m = mismatch
    return m.duty_p + m.duty_n + (m.current / 2) * (m.duty_p - m.duty_n) - m.sources


def constant_dbm(gm, g2, divider, delivered):
    """IIP2 in dBm of an effective mismatch of one, at the RF pins.

    The IMD2 current eps g2 A^2 of the gate amplitude A meets the downconverted current (4 / pi) gm A
    delivered at A = 4 delivered gm / (pi g2 eps), and the gate sees the pin amplitude times divider."""
    if not (gm > 0 and divider > 0 and delivered > 0) or g2 == 0:
        raise ModelError(f"the IIP2 constant needs positive gm, divider and delivered share and a non-zero g2, got "
                         f"gm = {gm:g} S, g2 = {g2:g} A/V^2, divider = {divider:g}, delivered = {delivered:g}")
    return 20 * math.log10(4 * delivered * gm / (math.pi * divider * abs(g2))) + PIN_DBM_OF_AMPLITUDE


def iip2_dbm(epsilon, gm, g2, divider, delivered):
    """IIP2 in dBm at the RF pins, which falls 20 dB for each decade of effective mismatch and is infinite at zero."""
    constant = constant_dbm(gm, g2, divider, delivered)
    return math.inf if epsilon == 0 else constant - 20 * math.log10(abs(epsilon))


def imd2_sign(epsilon, g2):
    """Sign of the differential output IMD2 against the power envelope cos(dw t) of the two tones.

    The load turns a differential IMD2 current drawn toward OUTP into a voltage at OUTP below OUTN, so
    the output is -R eps g2 A^2 cos(dw t)."""
    product = epsilon * g2
    return 0 if product == 0 else (-1 if product > 0 else 1)


def static_offset_v(mismatch, current, output_resistance):
    """Static differential output offset V(OUTP) - V(OUTN) of the branch current CURRENT."""
    return -output_resistance * current * effective_static(mismatch)


# KNOWN OFFSETS

def switch_duty(device, delvto, edge, vdd, f_lo):
    """Duty mismatch of a threshold offset on one switch under the pulse LO, as direct leakage.

    Both LO pins ramp over EDGE in opposite senses, so their difference slews at 2 VDD / EDGE. An offset
    DELVTO moves each crossing of the pair by DELVTO EDGE / (2 VDD), and the switch with the higher
    threshold conducts for twice that less per LO period while its partner conducts for twice that more."""
    if device not in SWITCHES:
        raise ModelError(f"{device} is not a switch of the core; the switches are {', '.join(SWITCHES)}")
    side, output = SWITCHES[device]
    shift = 4 * delvto * edge / (2 * vdd) * f_lo
    toward_outp = -shift if output == "OUTP" else shift
    return Mismatch(duty_p=toward_outp) if side == "P" else Mismatch(duty_n=toward_outp)


def source_mismatch(pmos, source, bias, delvto):
    """Current mismatch of a threshold offset on one PMOS source, from the table at the source's bias."""
    nominal = tables.evaluate(pmos, "ID_W", source["l"], bias["VGS"], bias["VDS"], 0.0)
    shifted = tables.evaluate(pmos, "ID_W", source["l"], bias["VGS"] - delvto, bias["VDS"], 0.0)
    relative = relative_difference(nominal, shifted)
    return Mismatch(sources=relative if SOURCES[source["name"]] == "OUTP" else -relative)


def relative_difference(nominal, shifted):
    """(shifted - nominal) over the mean of the two, the mismatch of a pair in which one device is shifted."""
    return float((shifted - nominal) / (0.5 * (shifted + nominal)))


def input_mismatch(nmos, device, bias, delvto):
    """Second-order and current mismatch of a threshold offset on one input device, from the table."""
    _, g2, _ = tables.taylor(nmos, device["l"], bias["VGS"], bias["VDS"], 0.0)
    _, g2_shifted, _ = tables.taylor(nmos, device["l"], bias["VGS"] - delvto, bias["VDS"], 0.0)
    current = tables.evaluate(nmos, "ID_W", device["l"], bias["VGS"], bias["VDS"], 0.0)
    current_shifted = tables.evaluate(nmos, "ID_W", device["l"], bias["VGS"] - delvto, bias["VDS"], 0.0)

    sign = 1 if INPUTS[device["name"]] == "P" else -1
    return Mismatch(g2=sign * relative_difference(g2, g2_shifted),
                    current=sign * relative_difference(current, current_shifted))


def devices_of(design):
    return {device["name"]: device for device in design["devices"]}


def offset_mismatch(design, found, corner_name, name, delvto):
    """Mismatch terms of a threshold offset DELVTO on device NAME of the core at one corner."""
    corner = kit.corner(corner_name)
    devices = devices_of(design)
    if name not in devices:
        raise ModelError(f"the design has no device {name}")
    predicted = design["predicted"][corner_name]
    spec = design["spec"]
    if name in SWITCHES:
        return switch_duty(name, delvto, spec["bench"]["lo_edge"], corner.vdd, spec["f_lo"])
    if name in SOURCES:
        bias = {"VGS": predicted["vsg_source_v"], "VDS": corner.vdd - predicted["vocm_v"]}
        return source_mismatch(found["sg13_lv_pmos", corner_name], devices[name], bias, delvto)
    if name in INPUTS:
        bias = {"VGS": predicted["vgs_input_v"], "VDS": predicted["tail_v"]}
        return input_mismatch(found["sg13_lv_nmos", corner_name], devices[name], bias, delvto)
    raise ModelError(f"{name} is neither a switch, a PMOS source nor an input device of the core")


def prediction(design, found, corner_name, name, delvto):
    """The model's IIP2, IMD2 sign and static offset for a threshold offset on one device."""
    predicted = design["predicted"][corner_name]
    mismatch = offset_mismatch(design, found, corner_name, name, delvto)
    epsilon = effective(mismatch)
    gm, g2 = predicted["gm_s"], predicted["g2_a_v2"]
    divider, delivered = predicted["input_divider"], predicted["rf_delivered"]
    return {
        "mismatch": mismatch,
        "epsilon": epsilon,
        "constant_dbm": constant_dbm(gm, g2, divider, delivered),
        "iip2_dbm": iip2_dbm(epsilon, gm, g2, divider, delivered),
        "sign": imd2_sign(epsilon, g2),
        "offset_v": static_offset_v(mismatch, predicted["branch_current_a"], predicted["r_output_ohm"]),
    }
