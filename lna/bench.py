"""Pin settings, slice readings and trim shared by the command benches."""

import re
from pathlib import Path

from . import ngspice, transient, trim as trimming

TRIM_TARGET_A = 100e-6
SLICE_FORCE_OHM = 10.0
OPEN_OHM = 1e12


def bits(code):
    if not 0 <= int(code) <= 15 or int(code) != code:
        raise ValueError(f"trim code {code} is not a 4-bit code")
    return [(int(code) >> bit) & 1 for bit in range(4)]


def pins(code, en=1, test_en=0, test_sel=0, rforce=None, tramp=1e-9):
    """Parameter lines for the fixture: trim code, enables, TEST forcing and ramp."""
    if rforce is None:
        rforce = SLICE_FORCE_OHM if (en and test_en and test_sel) else OPEN_OHM
    b = bits(code)
    return (f".param b0={b[0]} b1={b[1]} b2={b[2]} b3={b[3]}\n"
            f".param en={en} test_en={test_en} test_sel={test_sel}\n"
            f".param rforce={rforce:g} tramp={tramp:g}\n")


def cw_ports(p_dbm, frequency, start=0.0):
    """A CW tone from a 50 ohm source on rfin, and a noiseless 50 ohm load on rfout."""
    emf = transient.emf_amplitude(p_dbm)
    return (f"vrf rf_emf 0 dc 0 sin(0 {emf:.6g} {frequency:g} {start:g})\n"
            "rsource rf_emf rfin 50\n"
            "rload rfout 0 50 noisy=0\n")


def alter_code(ctx, code):
    """Control lines that change the trim code for the next operating point or sweep.

    They set the DC levels of the fixture's pin sources, which an operating
    point and a small-signal sweep use; a transient would still follow the
    ramps that the deck's parameters gave. Unlike alterparam, alter needs no
    reset, which expands the whole netlist again (about 1 s on the extracted
    core) and would do so for every code.
    """
    return alter_pins(ctx, **{f"trim{bit}": level for bit, level in enumerate(bits(code))})


def alter_pins(ctx, rforce=None, **levels):
    """Control lines that set pins (trim0 to trim3, en, test_en, test_sel) to 0 or 1."""
    lines = []
    for pin, level in levels.items():
        if level not in (0, 1):
            raise ValueError(f"pin {pin} level {level} is not 0 or 1")
        lines.append(f"alter v{pin} dc = {ctx.vdd * level:g}")
    if rforce is not None:
        lines.append(f"alter rforce = {rforce:g}")
    return "\n".join(lines)


def slice_currents(ctx, codes=range(16), name="slice"):
    """Slice current drawn from the 0.9 V tester through TEST, for each code.

    Every code runs in one ngspice session, so that a mismatch sample is the
    same for all of them. The slice sinks the current, so it leaves the
    tester's source at its positive node and i(vforce) reads it negative.
    """
    codes = list(codes)
    lines = ["* slice mode, RF ports terminated", pins(codes[0], en=1, test_en=1, test_sel=1),
             "rsource rfin 0 50", "rload rfout 0 50", ".control", "set num_threads=1"]
    for code in codes:
        lines.append(alter_code(ctx, code))
        lines.append("op")
        lines.append("let islice = -i(vforce)")
        lines.append(f"echo slice_{code} = $&islice")
    lines += [".endc"]
    body = "\n".join(lines)
    run = ngspice.run(ctx, name, ngspice.deck(ctx, "slice current per code", body))
    return {code: run.figure(f"slice_{code}") for code in codes}


def trimmed_code(ctx, name="trim"):
    """Trim the bias code as production does, against this sample and corner."""
    readings = slice_currents(ctx, name=name)
    result = trimming.trim(lambda code: readings[code], TRIM_TARGET_A)
    return result.code, readings


CORE_DEVICES = {
    "m1": ("D1", "G1", "S1"),
    "ms": ("ms_d", "VB", "ms_s"),
    "mr": ("mr_d", "VB", "mr_s"),
    "msc": ("SLICE", "VCAS", "msc_s"),
}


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
