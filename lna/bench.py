"""Slice readings, trim and core probes shared by the command benches."""

import re
from pathlib import Path

from . import ngspice, trim as trimming

TRIM_TARGET_A = 100e-6
CODES = range(16)
CORE_DEVICES = {
    "m1": ("D1", "G1", "S1"),
    "ms": ("ms_d", "VB", "ms_s"),
    "mr": ("mr_d", "VB", "mr_s"),
    "msc": ("SLICE", "VCAS", "msc_s"),
}


def bits(code):
    if not 0 <= int(code) <= 15 or int(code) != code:
        raise ValueError(f"trim code {code} is not a 4-bit code")
    return [(int(code) >> bit) & 1 for bit in range(4)]


def slice_currents(ctx, codes=CODES, name="slice"):
    """Slice current drawn from the 0.9 V tester through TEST, for each code.

    The slice deck steps its span of codes in one ngspice session, so that a
    mismatch sample is the same for all of them.
    """
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to read")
    for code in codes:
        bits(code)
    text = ngspice.load_deck(ctx, "slice", first_code=int(min(codes)),
                             final_code=int(max(codes)))
    run = ngspice.run(ctx, name, text)
    return {code: run.figure(f"slice_{int(code)}") for code in codes}


def trimmed_code(ctx, name="trim"):
    """Trim the bias code as production does, against this sample and corner."""
    readings = slice_currents(ctx, name=name)
    result = trimming.trim(lambda code: readings[code], TRIM_TARGET_A)
    return result.code, readings


def netlist_text(path, depth=0):
    """A netlist with its .include lines read in, one level of files at a time."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"no netlist {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if match and depth < 3:
            lines.append(netlist_text(match.group(1), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def core_devices(ctx):
    """Probe paths of one finger of M1, MS, MR and MSC in the simulated core.

    The extracted core numbers its devices anew and splits each device into
    fingers, so each is found by its drain, gate and source nets; a finger
    carries the same current density, so its Vds and Vdsat are the device's.
    """
    text = netlist_text(ctx.netlist)
    match = re.search(r"^\.subckt\s+lna_core\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ngspice.SimulationError(f"no lna_core subcircuit in {ctx.netlist}")
    found = {}
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or "nfet" not in fields[5]:
            continue
        for name, nets in CORE_DEVICES.items():
            if name not in found and [f.lower() for f in fields[1:4]] == [n.lower() for n in nets]:
                found[name] = f"@m.xlna.xcore.{fields[0].lower()}.m{fields[5].lower()}"
    missing = [name for name in CORE_DEVICES if name not in found]
    if missing:
        raise ngspice.SimulationError(f"no device of {', '.join(missing)} in lna_core")
    return found


def steer_current(ctx):
    """The drain current of the multiplexer's steering PMOS, as one ngspice expression.

    The PMOS is found by its nets (drain SLICE, gate slice_on, source VDDA): one
    device in the schematic, one a finger in an extraction, where a finger's drain
    and source may come either way round, so such a finger's current is negated.
    """
    text = netlist_text(ctx.netlist)
    match = re.search(r"^\.subckt\s+test_mux\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ngspice.SimulationError(f"no test_mux subcircuit in {ctx.netlist}")
    terms = []
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or "pfet" not in fields[5]:
            continue
        drain, gate, source = (field.lower() for field in fields[1:4])
        if gate != "slice_on" or {drain, source} != {"slice", "vdda"}:
            continue
        sign = "-" if drain == "vdda" else ""
        terms.append(f"{sign}@m.xlna.xmux.{fields[0].lower()}.m{fields[5].lower()}[id]")
    if not terms:
        raise ngspice.SimulationError("no steering PMOS from SLICE to VDDA in test_mux")
    return '"' + " + ".join(terms) + '"'


def probes(ctx):
    """The device probe variables of the bias deck, for load_deck."""
    found = {f"{name}_probe": path for name, path in core_devices(ctx).items()}
    found["steer_current"] = steer_current(ctx)
    return found
