"""Device-model headers for runs outside the sign-off command."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lna.limits.toml"
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def kit_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        raise RuntimeError(f"no sky130A combined models under {path}")
    return path


def signoff_config():
    return tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())


def corners(path=LIMITS):
    """The specification's corners by name: process, vdd, temp, res and cap."""
    table = {}
    for corner in tomllib.loads(Path(path).read_text()).get("corner", []):
        try:
            table[corner["name"]] = {"process": corner["process"], "vdd": float(corner["vdd"]),
                                     "temp": float(corner["temp"]),
                                     "res": corner.get("res", "nom"),
                                     "cap": corner.get("cap", "nom")}
        except KeyError as error:
            raise RuntimeError(f"{path}: corner {corner.get('name')} has no {error}") from None
    if not table:
        raise RuntimeError(f"{path} has no corners")
    return table


def corner_settings(name, path=LIMITS):
    table = corners(path)
    if name not in table:
        raise RuntimeError(f"no corner {name} in {path}; the corners are {', '.join(table)}")
    return table[name]


def spice_options():
    """The ngspice options of the sign-off configuration, so local runs use the same."""
    return signoff_config().get("spice", {}).get("options", "")


def drawn_cells():
    """The blocks that the sign-off configuration simulates from their layouts."""
    return tuple(cell["name"] for cell in signoff_config().get("cell", []) if cell.get("layout"))


def write_header(path, corner="tt", seed=None):
    """Write a model header for one corner, as the sign-off command lays its own."""
    settings = corner_settings(corner)
    process, res, cap = settings["process"], settings["res"], settings["cap"]
    if res not in RESCAP or cap not in RESCAP:
        raise RuntimeError(f"corner {corner}: unknown resistor or capacitor corner "
                           f"{res}, {cap}")
    models = kit_dir()
    lines = [
        f"* {corner} header",
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {models}/continuous/parameters_fet_{process}.spice",
        f".include {models}/continuous/parameters_res_{res}.spice",
        f".include {models}/continuous/parameters_cap_{cap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {models}/continuous/models_{name}.spice")
    lines += [
        f".include {models}/corners/{process}.spice",
        f".include {models}/corners/{process}/specialized_cells.spice",
        f".include {models}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice",
        f".include {models}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice",
        f".include {ROOT}/models/ind_q10.spice",
        f".option seed={seed if seed is not None else 1}",
        f".option {spice_options()}",
        f".temp {settings['temp']:g}",
        f".param vdd={settings['vdd']:g}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return {"process": process, "vdd": settings["vdd"], "temp": settings["temp"]}
