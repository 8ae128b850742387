"""Device-model headers for runs outside the sign-off command."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "tt": ("tt", 1.80, 27, "nom", "nom"),
    "ss_cold": ("ss", 1.62, -20, "high", "high"),
    "ss_hot": ("ss", 1.62, 85, "high", "high"),
    "ff_cold": ("ff", 1.98, -20, "low", "low"),
    "ff_hot": ("ff", 1.98, 85, "low", "low"),
}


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


def spice_options():
    """The ngspice options of the sign-off configuration, so local runs use the same."""
    return signoff_config().get("spice", {}).get("options", "")


def drawn_cells():
    """The blocks that the sign-off configuration simulates from their layouts."""
    return tuple(cell["name"] for cell in signoff_config().get("cell", []) if cell.get("layout"))


def write_header(path, corner="tt", seed=None):
    """Write a model header for one corner, as the sign-off command lays its own."""
    process, vdd, temp, res, cap = CORNERS[corner]
    models = kit_dir()
    rescap = {"nom": "typical", "high": "high", "low": "low"}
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
        f".include {models}/rescap/res_{rescap[res]}__cap_{rescap[cap]}.spice",
        f".include {models}/rescap/res_{rescap[res]}__cap_{rescap[cap]}__lin.spice",
        f".include {ROOT}/models/ind_q10.spice",
        f".option seed={seed if seed is not None else 1}",
        f".option {spice_options()}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return {"process": process, "vdd": vdd, "temp": temp}
