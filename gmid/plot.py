import hashlib
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann, zero_Celsius

from gmid import kit, sweep, table

VDS = 0.6
VSB = 0.0

# Charts beside gm/ID, in panel order
CHARTS = ("ID_W", "FT", "GM_GDS", "GAMMA")
LOGARITHMIC = ("ID_W", "FT")

# PNG text keys that the datasheets read
SOURCE_KEY = "Table"
DIGEST_KEY = "Table SHA-256"
FINGERPRINT_KEY = "Kit fingerprint"


def digest(path):
    hashed = hashlib.sha256()
    with open(path, "rb") as file:
        for block in iter(lambda: file.read(1 << 20), b""):
            hashed.update(block)
    return hashed.hexdigest()


# CURVES

def curves(loaded, vds=VDS, vsb=VSB):
    """gm/ID and the charts' figures along VGS at each length of the table, on the strong side only.

    Returns {length in m: {"VGS", "GM_ID", "ID_W", "FT", "GM_GDS", "GAMMA": arrays}}. As vgs_for does,
    we keep the grid points at and above the VGS of the gm/ID maximum, so that every curve is
    single-valued in gm/ID, and leave out points where gm/ID is not finite. GAMMA is the noise factor
    SID / (4 k T gm) at the table's corner temperature. The kit's PMOS model scales its thermal noise
    by FNTO = 1.85, so the PMOS noise factor lies near twice the NMOS's.
    """
    temperature = loaded.meta["temp"] + zero_Celsius
    vgs = loaded.axes["VGS"]
    found = {}
    for length in loaded.axes["L"]:
        length = float(length)
        gm_id = table.column(loaded, "GM_ID", length, vds, vsb)
        finite = np.isfinite(gm_id)
        if not np.any(finite):
            raise table.RangeError(f"{loaded.path}: GM_ID is undefined at L = {length:.4g} m, VDS = {vds:.4g} V, "
                                   f"VSB = {vsb:.4g} V")
        peak = int(np.argmax(np.where(finite, gm_id, -np.inf)))
        keep = finite & (np.arange(len(vgs)) >= peak)

        values = {"VGS": vgs[keep], "GM_ID": gm_id[keep]}
        for name in ("ID_W", "FT", "GM_GDS"):
            values[name] = table.column(loaded, name, length, vds, vsb)[keep]
        sid = table.column(loaded, "SID_W", length, vds, vsb)[keep]
        gm = table.column(loaded, "GM_W", length, vds, vsb)[keep]
        values["GAMMA"] = sid / (4 * Boltzmann * temperature * gm)
        found[length] = values
    return found


# CHARTS

def chart(loaded, lines, vds=VDS, vsb=VSB):
    pmos = sweep.polarity(loaded.device) < 0
    axis_labels = {"ID_W": r"$|I_D|/W$ (A/m)" if pmos else r"$I_D/W$ (A/m)", "FT": r"$f_T$ (Hz)",
                   "GM_GDS": r"$g_m/g_{ds}$", "GAMMA": r"noise factor $\gamma = S_{ID}/(4kTg_m)$"}
    drain, bulk = ("VSD", "VBS") if pmos else ("VDS", "VSB")
    corner = kit.corner(loaded.corner)

    # Matplotlib adds most of a second to the start of a command, so it is imported only here,
    # where gmid plot draws.
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    # Fixed margins, since the constrained layout took longer than drawing the charts themselves
    figure = Figure(figsize=(11, 8), dpi=120)
    figure.subplots_adjust(left=0.08, right=0.84, bottom=0.08, top=0.92, hspace=0.08, wspace=0.25)
    FigureCanvasAgg(figure)
    panels = figure.subplots(2, 2, sharex=True).ravel()
    for panel, name in zip(panels, CHARTS):
        for length, values in lines.items():
            panel.plot(values["GM_ID"], values[name], label=f"L = {length * 1e6:g} um")
        if name in LOGARITHMIC:
            panel.set_yscale("log")
        panel.set_ylabel(axis_labels[name])
        panel.grid(True, alpha=0.3)
    for panel in panels[2:]:
        panel.set_xlabel(r"$g_m/I_D$ (1/V)")
    handles, legend = panels[0].get_legend_handles_labels()
    figure.legend(handles, legend, loc="center left", bbox_to_anchor=(0.85, 0.5))
    figure.suptitle(f"{loaded.device} at {corner.name} ({corner.process}, {corner.temp:g} C), "
                    f"{drain} = {vds:g} V, {bulk} = {vsb:g} V")
    return figure


def draw(loaded, lines, path, source_digest, vds=VDS, vsb=VSB):
    path = Path(path)
    metadata = {
        "Title": f"gm/ID charts of {loaded.device} at {loaded.corner}",
        SOURCE_KEY: str(loaded.path),
        DIGEST_KEY: source_digest,
        FINGERPRINT_KEY: loaded.meta["fingerprint"],
    }
    partial = path.with_name(path.stem + ".part.png")
    chart(loaded, lines, vds, vsb).savefig(partial, format="png", metadata=metadata)
    partial.replace(path)
    return path


# ALL TABLES

def write(tables="build/tables", out="build/plots", vds=VDS, vsb=VSB):
    """Draw one PNG per device and corner from the wide tables and return their paths.

    Every table is loaded and checked before the first PNG is written, so a refused table leaves
    no chart of any table behind from this run.
    """
    out = Path(out)
    drawn = []
    for device in kit.DEVICES:
        for corner in kit.CORNERS:
            path = Path(tables, f"{device}_{corner}.npz")
            before = digest(path) if path.is_file() else None
            loaded = table.load(path, device=device, corner=corner, sweep=table.SWEEP)

            # Refuse a table that gmid tables replaced during the load, since the recorded digest
            # would then belong to another file than the charts.
            if digest(path) != before:
                raise table.TableError(f"{path}: the table changed while it was read; run gmid plot again")
            drawn.append((loaded, curves(loaded, vds, vsb), before))

    out.mkdir(parents=True, exist_ok=True)
    return [draw(loaded, lines, out / f"{loaded.device}_{loaded.corner}.png", source_digest, vds, vsb)
            for loaded, lines, source_digest in drawn]
