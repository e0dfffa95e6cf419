import hashlib
import os
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

# DEVICE LIMITS
L_MIN = 0.13e-6
W_FINGER_MIN = 0.15e-6
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


CORNERS = {
    "tt": Corner("tt", "tt", 1.2, 27),
    "ss_hot": Corner("ss_hot", "ss", 1.08, 85, "bcs", "wcs"),
    "ff_cold": Corner("ff_cold", "ff", 1.32, -40, "wcs", "bcs"),
}


class KitError(RuntimeError):
    pass


def root():
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    path = Path(base, KIT)
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


def models_folder():
    return root() / "libs.tech/ngspice/models"


def osdi_files():
    files = sorted((root() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not files:
        raise KitError("the kit has no compiled OSDI models")
    return files


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}; the corners are {', '.join(CORNERS)}") from None


def model_lines(corner, mismatch=False):
    folder = models_folder()
    end = "_mismatch" if mismatch else ""
    sections = {
        "MOSlv": f"mos_{corner.process}{end}",
        "RES": f"res_{corner.res}{end}",
        "CAP": f"cap_{corner.cap}{end}",
    }
    return [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()]


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in osdi_files()]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def environment(folder):
    write_spiceinit(folder)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK=KIT, OMP_NUM_THREADS="1")
    return env


def fingerprint():
    """A digest of the model files that the tables depend on, standing in for the kit's version."""
    digest = hashlib.sha256()
    folder = models_folder()
    for name in ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"):
        digest.update((folder / name).read_bytes())
    digest.update((root() / "libs.tech/ngspice/osdi/psp103.osdi").read_bytes())
    return digest.hexdigest()[:16]
