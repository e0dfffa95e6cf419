import json
import math
import zipfile
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from gmid import kit

FORMAT = 1

QUANTITIES = ("ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD", "CDD", "VTH", "SID", "SFL")
EXTENSIVE = tuple(name for name in QUANTITIES if name != "VTH")
AXES = ("L", "VGS", "VDS", "VSB")
UNITS = {
    "L": "m", "VGS": "V", "VDS": "V", "VSB": "V",
    "ID": "A/m", "GM": "S/m", "GDS": "S/m", "GMB": "S/m",
    "CGG": "F/m", "CGS": "F/m", "CGD": "F/m", "CDD": "F/m",
    "VTH": "V", "SID": "A^2/Hz/m", "SFL": "A^2/Hz/m",
}

# Inputs that can stand in for VGS
INVERSE_INPUTS = ("GM_ID", "ID_W")

# Relative slack on range checks, so that grid values typed by hand pass
SLACK = 1e-9

# Relative distance within which a target counts as reached at a grid node
ROUNDING = 1e-12

# SWEEP LIMITS

# The CMFB devices, at 2 um the longest that the sizer draws, set the top of the L axis
L_MAX = 2e-6
BIAS_MAX = max(corner.vdd for corner in kit.CORNERS.values())


class TableError(RuntimeError):
    pass


class RangeError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    """Bias grid and reference geometry of one table. Voltages in V, lengths and widths in m."""

    vgs: tuple = (0.0, 1.2, 0.01)
    vds: tuple = (0.0, 1.2, 0.025)
    vsb: tuple = (0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9)
    lengths: tuple = (0.13e-6, 0.18e-6, 0.26e-6, 0.36e-6, 0.5e-6, 0.75e-6, 1.0e-6, 2.0e-6)
    width: float = 16e-6
    fingers: int = 1

    def __post_init__(self):
        for name in ("vgs", "vds"):
            grid = numbers(name, getattr(self, name))
            if grid.size != 3:
                raise ValueError(f"sweep {name} must be (start, stop, step), got {getattr(self, name)!r}")
            start, stop, step = grid
            if not (step > 0 and stop > start):
                raise ValueError(f"sweep {name} from {start:g} to {stop:g} V in steps of {step:g} V does not ascend")
            steps = (stop - start) / step
            if abs(steps - round(steps)) > 1e-6:
                raise ValueError(f"sweep {name} from {start:g} to {stop:g} V is not a whole number of {step:g} V steps")
            biases(name, (start, stop))
        vsb = numbers("vsb", self.vsb)
        ascending("vsb", vsb)
        biases("vsb", vsb)

        lengths = numbers("lengths", self.lengths)
        ascending("lengths", lengths)
        for length in lengths:
            if length < kit.L_MIN * (1 - SLACK):
                raise ValueError(f"sweep length {length * 1e6:g} um lies under the kit's minimum "
                                 f"{kit.L_MIN * 1e6:g} um")
            if length > L_MAX * (1 + SLACK):
                raise ValueError(f"sweep length {length * 1e6:g} um lies over {L_MAX * 1e6:g} um, the longest "
                                 f"that any table needs")

        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"sweep fingers must be a whole number of at least 1, got {self.fingers!r}")
        if isinstance(self.width, bool) or not isinstance(self.width, (int, float)) or not math.isfinite(self.width):
            raise ValueError(f"sweep width must be a finite number, got {self.width!r}")
        if self.finger < kit.W_FINGER_MIN * (1 - SLACK):
            raise ValueError(f"sweep finger width {self.finger * 1e6:g} um lies under the kit's minimum "
                             f"{kit.W_FINGER_MIN * 1e6:g} um")

    @property
    def finger(self):
        return self.width / self.fingers

    def axis(self, name):
        if name == "L":
            return np.array(self.lengths, dtype=float)
        if name == "VSB":
            return np.array(self.vsb, dtype=float)
        start, stop, step = getattr(self, name.lower())
        count = int(round((stop - start) / step)) + 1
        return np.round(start + step * np.arange(count), 9)

    def shape(self):
        return tuple(len(self.axis(name)) for name in AXES)

    def settings(self):
        values = asdict(self)
        return {key: list(value) if isinstance(value, tuple) else value for key, value in values.items()}

    @classmethod
    def from_settings(cls, settings):
        return cls(**{key: tuple(value) if isinstance(value, list) else value for key, value in settings.items()})


def numbers(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        array = None
    if array is None or array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"sweep {name} must hold finite numbers, got {values!r}")
    return array


def ascending(name, values):
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"sweep {name} must ascend without repeats, got {', '.join(f'{value:g}' for value in values)}")


def biases(name, values):
    for value in values:
        if value < 0 or value > BIAS_MAX * (1 + SLACK):
            raise ValueError(f"sweep {name} value {value:g} V lies outside 0 to {BIAS_MAX:g} V, the highest "
                             f"corner supply")


# The kit's current per width still changes with the finger width, by a fifth from 12 um to 24 um
# NMOS fingers. Past 16 um the PMOS threshold rises steeply (0.37 V at 16 um, 0.57 V at 48 um,
# L = 0.5 um, tt), so every wide device is drawn in fingers of 16 um.
SWEEP = Sweep()

# Narrow devices carry less current per width, so small single-finger devices get their own tables
NARROW = replace(SWEEP, width=2e-6, fingers=1)


@dataclass
class Table:
    """Per-unit-width device data of one device and corner.

    Arrays have the axes (L, VGS, VDS, VSB). For the PMOS the axes hold the magnitudes
    VSG, VSD and VBS under the same names, and every quantity is stored positive.
    """

    path: Path
    meta: dict
    axes: dict
    data: dict = field(repr=False)

    @property
    def device(self):
        return self.meta["device"]

    @property
    def corner(self):
        return self.meta["corner"]

    def __getitem__(self, name):
        if name in self.axes:
            return self.axes[name]
        return self.data[name]


# FILES

# Metadata that load compares with the caller's request and the installed kit
CHECKED = ("kit", "fingerprint", "device", "corner", "process", "temp", "sweep")


def metadata(device, corner, sweep):
    return {
        "format": FORMAT,
        "kit": kit.KIT,
        "fingerprint": kit.fingerprint(),
        "device": device,
        "corner": corner.name,
        "process": corner.process,
        "temp": corner.temp,
        "sweep": sweep.settings(),
        "units": UNITS,
    }


def save(path, device, corner, sweep, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    shape = sweep.shape()
    arrays = {name: np.asarray(sweep.axis(name)) for name in AXES}
    for name in QUANTITIES:
        values = np.asarray(data[name], dtype=float)
        if values.shape != shape:
            raise TableError(f"{path}: {name} has shape {values.shape}, the sweep gives {shape}")
        arrays[name] = values
    arrays["meta"] = np.array(json.dumps(metadata(device, corner, sweep), sort_keys=True))
    partial = path.with_name(path.name + ".part.npz")
    np.savez_compressed(partial, **arrays)
    partial.replace(path)
    return path


def load(path, *, device, corner, sweep=SWEEP):
    """Read the table of one device and corner (by name) and check it against the caller's request.

    Besides the format, the installed kit and the sweep's grid, the stored device, corner and
    finger geometry must be the ones asked for, so that a table copied under another name
    is refused instead of quietly standing in for the right one.
    """
    path = Path(path)
    if device not in kit.DEVICES:
        raise TableError(f"{path}: unknown device {device!r} asked for; the devices are {', '.join(kit.DEVICES)}")
    if corner not in kit.CORNERS:
        raise TableError(f"{path}: unknown corner {corner!r} asked for; the corners are {', '.join(kit.CORNERS)}")
    if not isinstance(sweep, Sweep):
        raise TypeError(f"sweep must be a Sweep, got {sweep!r}")
    if not path.is_file():
        raise TableError(f"{path}: no such table; build it with gmid tables")
    try:
        with np.load(path, allow_pickle=False) as archive:
            arrays = {name: archive[name] for name in archive.files}
    except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
        raise TableError(f"{path}: garbled table, not a readable NumPy archive ({error})") from None

    missing = [name for name in ("meta",) + AXES + QUANTITIES if name not in arrays]
    if missing:
        raise TableError(f"{path}: garbled table, missing arrays {', '.join(missing)}")
    try:
        meta = json.loads(str(arrays["meta"]))
    except ValueError as error:
        raise TableError(f"{path}: garbled table, unreadable metadata ({error})") from None
    if not isinstance(meta, dict):
        raise TableError(f"{path}: garbled table, the metadata is not a record")
    if meta.get("format") != FORMAT:
        raise TableError(f"{path}: stale table, format {meta.get('format')} where this code reads {FORMAT}")
    absent = [key for key in CHECKED if key not in meta]
    if absent:
        raise TableError(f"{path}: garbled table, the metadata lacks {', '.join(absent)}")
    try:
        stored = Sweep.from_settings(meta["sweep"])
    except (ValueError, TypeError, AttributeError) as error:
        raise TableError(f"{path}: garbled table, unreadable sweep settings ({error})") from None

    # kit
    if meta["kit"] != kit.KIT:
        raise TableError(f"{path}: the table holds kit {meta['kit']} where the installed kit is {kit.KIT}")
    current = kit.fingerprint()
    if meta["fingerprint"] != current:
        raise TableError(
            f"{path}: stale table, kit fingerprint {meta['fingerprint']} differs from the installed kit's {current}"
        )

    # device and corner
    if meta["device"] != device:
        raise TableError(f"{path}: the table holds device {meta['device']} where the caller asked for {device}")
    if meta["corner"] != corner:
        raise TableError(f"{path}: the table holds corner {meta['corner']} where the caller asked for {corner}")
    wanted = kit.corner(corner)
    if (meta["process"], meta["temp"]) != (wanted.process, wanted.temp):
        raise TableError(f"{path}: stale table, corner {corner} holds process {meta['process']} at {meta['temp']} C "
                         f"where the kit's {corner} is process {wanted.process} at {wanted.temp} C")

    # finger geometry
    if stored.fingers != sweep.fingers or not math.isclose(stored.finger, sweep.finger, rel_tol=SLACK):
        raise TableError(f"{path}: the table holds {fingering(stored)} where the caller asked for {fingering(sweep)}")
    if stored != sweep:
        changed = [key for key, value in sweep.settings().items() if stored.settings()[key] != value]
        raise TableError(f"{path}: stale table, sweep settings differ ({', '.join(changed)})")

    axes = {}
    for name in AXES:
        axis = np.asarray(arrays[name], dtype=float)
        if axis.shape != stored.axis(name).shape or not np.allclose(axis, stored.axis(name), rtol=1e-9, atol=1e-12):
            raise TableError(f"{path}: garbled table, axis {name} does not match its sweep settings")
        axes[name] = axis
    shape = stored.shape()
    data = {}
    for name in QUANTITIES:
        values = np.asarray(arrays[name])
        if values.shape != shape:
            raise TableError(f"{path}: garbled table, {name} has shape {values.shape} where {shape} is expected")
        if not np.issubdtype(values.dtype, np.floating) or not np.all(np.isfinite(values)):
            raise TableError(f"{path}: garbled table, {name} holds NaN or non-numeric values")
        data[name] = values.astype(float)
    return Table(path, meta, axes, data)


def fingering(sweep):
    count = f"{sweep.fingers} finger" + ("s" if sweep.fingers != 1 else "")
    return f"{count} of {sweep.finger * 1e6:g} um"


# INTERPOLATION

def check(axis, value, name):
    low, high = axis[0], axis[-1]
    tolerance = SLACK * max(abs(low), abs(high))
    value = np.asarray(value, dtype=float)
    outside = (value < low - tolerance) | (value > high + tolerance)
    if np.any(outside):
        bad = value[outside].flat[0]
        raise RangeError(f"{name} = {bad:.6g} lies outside the table's range {low:.6g} to {high:.6g}")
    return np.clip(value, low, high)


def stencil(axis, value, name, order):
    """Index block and Lagrange weights of the `order` grid points nearest to each value."""
    value = check(axis, value, name)
    if len(axis) == 1:
        return np.zeros(value.shape + (1,), dtype=int), np.ones(value.shape + (1,))
    points = min(order, len(axis))
    right = np.clip(np.searchsorted(axis, value, side="right"), 1, len(axis) - 1)
    first = np.clip(right - points // 2, 0, len(axis) - points)
    index = first[..., None] + np.arange(points)
    nodes = axis[index]
    weights = np.ones(index.shape)
    for j in range(points):
        for k in range(points):
            if j != k:
                weights[..., j] *= (value - nodes[..., k]) / (nodes[..., j] - nodes[..., k])
    return index, weights


def interpolate(table, array, L, VGS, VDS, VSB, method="cubic"):
    """Interpolate a stored array at bias points, logarithmically across L.

    Along VGS, VDS and VSB we use Lagrange polynomials on the nearest grid points. Across L
    the same polynomials run in log L, and on the logarithm of the values wherever these are
    all positive, since most quantities follow a power of L between the coarse L steps.
    """
    order = {"linear": 2, "cubic": 4}[method]
    L, VGS, VDS, VSB = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (L, VGS, VDS, VSB)))
    shape = L.shape
    lengths = table.axes["L"]
    il, wl = stencil(np.log(lengths), np.log(check(lengths, L.ravel(), "L")), "L", order)
    (ig, wg), (id_, wd), (ib, wb) = [stencil(table.axes[name], value.ravel(), name, order)
                                     for name, value in zip(AXES[1:], (VGS, VDS, VSB))]
    values = array[
        il[:, :, None, None, None],
        ig[:, None, :, None, None],
        id_[:, None, None, :, None],
        ib[:, None, None, None, :],
    ]
    nodes = np.einsum("nabcd,nb,nc,nd->na", values, wg, wd, wb)
    positive = np.all(nodes > 0, axis=1)
    with np.errstate(divide="ignore", invalid="ignore"):
        logarithmic = np.exp(np.sum(wl * np.log(np.where(nodes > 0, nodes, 1.0)), axis=1))
    result = np.where(positive, logarithmic, np.sum(wl * nodes, axis=1))
    return result.reshape(shape)


# LOOKUP

def quantity(table, name):
    """Stored array of VTH, or of a width-dependent quantity asked for as NAME_W."""
    if name.endswith("_W") and name[:-2] in EXTENSIVE:
        return table.data[name[:-2]]
    if name in EXTENSIVE:
        raise ValueError(f"{name} is stored per unit width; ask for {name}_W")
    if name in table.data:
        return table.data[name]
    raise ValueError(f"unknown quantity {name!r}")


def terms(name):
    """Numerator and denominator names of an output such as GM_ID, or (name, None)."""
    if name == "FT" or (name.endswith("_W") and name[:-2] in EXTENSIVE) or name in QUANTITIES:
        return name, None
    parts = name.split("_")
    if len(parts) == 2 and parts[0] in QUANTITIES and parts[1] in QUANTITIES:
        return parts[0], parts[1]
    raise ValueError(f"unknown output {name!r}; use a stored name with _W, FT, or a ratio such as GM_ID")


def evaluate(table, name, L, VGS, VDS, VSB, method="cubic"):
    numerator, denominator = terms(name)
    if numerator == "FT":
        gm = interpolate(table, table.data["GM"], L, VGS, VDS, VSB, method)
        cgg = interpolate(table, table.data["CGG"], L, VGS, VDS, VSB, method)
        return gm / (2 * math.pi * cgg)
    if denominator is None:
        return interpolate(table, quantity(table, numerator), L, VGS, VDS, VSB, method)
    top = interpolate(table, table.data[numerator], L, VGS, VDS, VSB, method)
    bottom = interpolate(table, table.data[denominator], L, VGS, VDS, VSB, method)
    with np.errstate(divide="ignore", invalid="ignore"):
        return top / bottom


def lookup(table, out, *, L, VDS, VSB=0.0, VGS=None, method="cubic", **given):
    """Look up one output at a bias point, in the manner of the gm/ID starter kit.

    The output is a plain quantity per unit width (ID_W, CGG_W, SID_W), VTH, FT for
    gm/(2 pi Cgg), or a ratio of two stored quantities (GM_ID, GM_GDS, GM_CGG, SID_GM).
    Give VGS for a direct lookup, or GM_ID or ID_W in its place to look up at the VGS
    where that figure is reached (see vgs_for). With method "cubic" the stored quantities
    are interpolated on the four nearest grid points of each axis, with "linear" on two (see
    interpolate), and ratios are taken after interpolation. Points outside the table raise
    RangeError; nothing is extrapolated.
    """
    terms(out)
    if VGS is None:
        VGS = vgs_for(table, L=L, VDS=VDS, VSB=VSB, method=method, **given)
    elif given:
        raise TypeError(f"give VGS or one of {', '.join(INVERSE_INPUTS)}, not both")
    return evaluate(table, out, L, VGS, VDS, VSB, method)


def column(table, name, L, VDS, VSB, method="cubic"):
    """One output along the whole VGS axis at a fixed L, VDS and VSB."""
    vgs = table.axes["VGS"]
    return evaluate(table, name, np.full(vgs.shape, float(L)), vgs, float(VDS), float(VSB), method)


def vgs_for(table, *, L, VDS, VSB=0.0, method="cubic", **given):
    """VGS at which GM_ID or ID_W reaches the given value, at fixed L, VDS and VSB.

    For GM_ID we search the branch at and above the VGS of the gm/ID maximum, since gate
    and junction leakage bend gm/ID down again in deep weak inversion. A value above the
    maximum or below the value at the top of the VGS axis raises RangeError.
    """
    if len(given) != 1 or next(iter(given)) not in INVERSE_INPUTS:
        raise TypeError(f"give exactly one of {', '.join(INVERSE_INPUTS)}")
    name, target = next(iter(given.items()))
    L, VDS, VSB, target = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (L, VDS, VSB, target)))
    result = np.empty(L.shape)
    for index in np.ndindex(L.shape):
        result[index] = solve(table, name, float(target[index]), float(L[index]), float(VDS[index]),
                              float(VSB[index]), method)
    return result if result.shape else float(result)


def solve(table, name, target, L, VDS, VSB, method):
    vgs = table.axes["VGS"]
    where = f"at L = {L:.4g} m, VDS = {VDS:.4g} V, VSB = {VSB:.4g} V"
    values = column(table, name, L, VDS, VSB, method)
    finite = np.isfinite(values)
    if not np.any(finite):
        raise RangeError(f"{name} is undefined {where}")
    if name == "GM_ID":
        peak = int(np.nanargmax(np.where(finite, values, -np.inf)))
        branch = np.arange(peak, len(vgs))
        sign = -1.0
    else:
        branch = np.arange(len(vgs))
        sign = 1.0

    # A target at a node is returned as is, since the interpolated value there may differ from
    # the column's value in the last bits and leave the root finder without a sign change.
    reached = np.flatnonzero(np.abs(values[branch] - target) <= ROUNDING * abs(target))
    if reached.size:
        return float(vgs[branch[reached[0]]])

    curve = sign * values[branch]
    goal = sign * target
    if not (curve[0] <= goal <= curve[-1]):
        low, high = sorted((values[branch[0]], values[branch[-1]]))
        raise RangeError(f"{name} = {target:.6g} lies outside the table's range {low:.6g} to {high:.6g} {where}")
    rising = np.maximum.accumulate(curve)
    step = int(np.searchsorted(rising, goal, side="left"))
    step = min(max(step, 1), len(branch) - 1)

    def gap(value):
        return sign * (float(evaluate(table, name, L, value, VDS, VSB, method)) - target)

    low, high = vgs[branch[step - 1]], vgs[branch[step]]
    try:
        return float(brentq(gap, low, high, xtol=1e-9))
    except (ValueError, RuntimeError):
        raise RangeError(f"{name} = {target:.6g} is not reached between VGS = {low:.6g} V and {high:.6g} V "
                         f"{where}, although the grid values on either side bracket it") from None


# TAYLOR COEFFICIENTS

def taylor(table, L, VGS, VDS, VSB=0.0, points=7, degree=4):
    """Coefficients g1, g2, g3 of ID(VGS) per unit width around one bias point.

    g1 is the interpolated GM. For g2 and g3 we fit a polynomial of the given degree to the
    GM column over the `points` grid points nearest VGS and take its first and second
    derivative, halved and divided by six. Differentiating GM instead of ID saves one
    numerical derivative.
    """
    vgs = table.axes["VGS"]
    check(vgs, VGS, "VGS")
    gm = column(table, "GM_W", L, VDS, VSB)
    first = int(np.clip(np.searchsorted(vgs, VGS) - points // 2, 0, len(vgs) - points))
    window = slice(first, first + points)
    fit = np.polynomial.Polynomial.fit(vgs[window] - VGS, gm[window], degree)
    slope = fit.deriv(1)(0.0)
    curvature = fit.deriv(2)(0.0)
    g1 = float(evaluate(table, "GM_W", L, VGS, VDS, VSB))
    return g1, slope / 2, curvature / 6


def drain_taylor(table, L, VGS, VDS, VSB=0.0, points=7, degree=4):
    """Coefficients d1, d2, d3 of ID(VDS) per unit width around one bias point, as taylor() does for VGS.

    d1 is the interpolated GDS, and d2 and d3 come from a polynomial fitted to the GDS values over the
    `points` grid points of VDS nearest the bias."""
    vds = table.axes["VDS"]
    check(vds, VDS, "VDS")
    check(table.axes["VGS"], VGS, "VGS")
    first = int(np.clip(np.searchsorted(vds, VDS) - points // 2, 0, len(vds) - points))
    grid = vds[first:first + points]
    gds = evaluate(table, "GDS_W", np.full(grid.shape, float(L)), float(VGS), grid, float(VSB))
    fit = np.polynomial.Polynomial.fit(grid - VDS, gds, degree)
    d1 = float(evaluate(table, "GDS_W", L, VGS, VDS, VSB))
    return d1, fit.deriv(1)(0.0) / 2, fit.deriv(2)(0.0) / 6
