import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .model import thermal_voltage

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "leakfit.limits.toml"

KITS = {"sky130hd": ("sky130A", "sky130_fd_sc_hd"), "sky130hdll": ("sky130A", "sky130_fd_sc_hdll")}

MODEL_FILES = [
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]


class SetupError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def vt(self):
        return thermal_voltage(self.temp)

    @property
    def vvg_high(self):
        return self.vdd - 4 * self.vt


def kit_paths(kit):
    if kit not in KITS:
        raise SetupError(f"unknown kit '{kit}': this project characterises {', '.join(sorted(KITS))}")
    pdk, library = KITS[kit]
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    combined = root / pdk / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SetupError(f"kit '{kit}' needs {combined}, which is missing")
    return combined, library


def load_corners(limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SetupError(f"cannot read the corner table {limits}: {error}") from error
    corners = {}
    for entry in data.get("corner", []):
        corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        corners[corner.name] = corner
    if not corners:
        raise SetupError(f"{limits} names no corner")
    return data.get("kit"), corners


def corner(name, limits=LIMITS):
    _, corners = load_corners(limits)
    if name not in corners:
        raise SetupError(f"unknown corner '{name}': the specification has {', '.join(corners)}")
    return corners[name]


# DECK HEADER
# The same model files, in the same order, as signoff's own header, so that a
# bench run and the main job simulate the same devices.

def header(corner, kit="sky130hd"):
    combined, _ = kit_paths(kit)
    lines = [f"* {corner.name}"]
    for name in ("MC_MM_SWITCH", "MC_PR_SWITCH"):
        lines.append(f".param {name}=0")
    for name in ("corner_factor", "process_mc_factor", "mismatch_factor"):
        lines.append(f".param {name}=1")
    for pattern in MODEL_FILES:
        path = combined / pattern.format(process=corner.process)
        if not path.is_file():
            raise SetupError(f"model file {path} is missing for corner {corner.name}")
        lines.append(f".include {path}")
    lines += [".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def header_file(corner, folder, kit="sky130hd"):
    given = os.environ.get("SIGNOFF_HEADER")
    if given and os.environ.get("SIGNOFF_CORNER") == corner.name:
        return Path(given)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header.{corner.name}.spice"
    path.write_text(header(corner, kit))
    return path
