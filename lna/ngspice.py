"""ngspice runs and their output."""

import functools
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit

ROOT = kit.ROOT
LEAF_CELLS = ("lna_core", "bias_dac", "detector", "test_mux")
DECKS = ROOT / "benches"
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
PARAM_LINE = re.compile(r"^\s*\.param\b", re.IGNORECASE)
SET_LINE = re.compile(r"^(\s*set\s+(\w+)\s*=\s*)(.*?)\s*$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(?:\{[^}]*\}|\S+)")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.\[\]()]*)\s*=\s*(\S+)\s*$")
FAILURES = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"measure.*failed", re.IGNORECASE),
    re.compile(r"source stepping failed", re.IGNORECASE),
    re.compile(r"is not available or has zero length", re.IGNORECASE),
)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left a figure unmeasured."""


@dataclass
class Context:
    """Where a run gets its models, cells and corner."""

    header: Path
    netlist: Path
    workdir: Path
    corner: str
    vdd: float
    temp: float
    seed: int | None = None
    init_dir: Path | None = None


@dataclass
class Run:
    stdout: str
    figures: dict = field(default_factory=dict)
    workdir: Path | None = None

    def figure(self, name):
        if name not in self.figures:
            raise SimulationError(f"no line '{name} = number' in the ngspice output")
        value = self.figures[name]
        if not math.isfinite(value):
            raise SimulationError(f"{name} is {value}")
        return value


def signoff_context():
    """The context that the sign-off command hands to a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by the sign-off command: " + ", ".join(missing) + " unset")
    seed = os.environ.get("SIGNOFF_SEED")
    return Context(header=Path(os.environ["SIGNOFF_HEADER"]),
                   netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                   workdir=Path(os.environ["SIGNOFF_DIR"]),
                   corner=os.environ["SIGNOFF_CORNER"],
                   vdd=float(os.environ["SIGNOFF_VDD"]),
                   temp=float(os.environ["SIGNOFF_TEMP"]),
                   seed=int(seed) if seed else None)


def netlist_description(drawn=None):
    """Which blocks a run simulates extracted and which as schematic, for records."""
    drawn = kit.drawn_cells() if drawn is None else drawn
    unknown = [name for name in drawn if name not in LEAF_CELLS]
    if unknown:
        raise SimulationError(f"drawn blocks {', '.join(unknown)} are not leaf cells")

    def listing(names):
        return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]

    extracted = [name for name in LEAF_CELLS if name in drawn]
    schematic = [name for name in LEAF_CELLS if name not in drawn] + ["lna_top"]
    if not extracted:
        return f"schematic {listing(schematic)}"
    return f"extracted {listing(extracted)}, schematic {listing(schematic)}"

@functools.cache
def extracted_cells():
    """Cell files as the sign-off runs simulate them: the drawn blocks extracted.

    Each drawn block is extracted from its layout by the sign-off command's
    own extraction (build/extracted/CELL.spice), so studies and calibration
    see the netlists that every bench of the sign-off sees. Each block is
    extracted once a process.
    """
    files = []
    drawn = kit.drawn_cells()
    for name in LEAF_CELLS:
        if name not in drawn:
            files.append(ROOT / "cells" / f"{name}.spice")
            continue
        print(f"extracting {name}", file=sys.stderr)
        result = subprocess.run(["signoff", "extract", f"signoff/{name}.toml", name], cwd=ROOT,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
        path = ROOT / "build" / "extracted" / f"{name}.spice"
        if result.returncode != 0 or not path.is_file():
            tail = "\n".join((result.stdout + result.stderr).splitlines()[-5:])
            raise SimulationError(f"signoff extract of {name} failed (run make layout first):\n{tail}")
        files.append(path)
    return tuple(files)


def local_context(workdir, corner="tt", seed=None, cells=None):
    """A context for studies run outside the sign-off command.

    Its runs read the kit's own ngspice start-up lines, so that a device's
    model bin follows its finger width as in the sign-off runs. Without a
    list of cell files it simulates the drawn blocks as extracted.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    init_dir = workdir / "spice"
    init_dir.mkdir(exist_ok=True)
    spinit = kit.kit_dir().parent / "ngspice" / "spinit"
    if not spinit.is_file():
        raise SimulationError(f"no ngspice start-up file {spinit}")
    (init_dir / ".spiceinit").write_text(spinit.read_text() + "set num_threads=1\n")
    header = workdir / "header.spice"
    info = kit.write_header(header, corner, seed)
    netlist = workdir / "cells.spice"
    files = cells or extracted_cells()
    netlist.write_text("".join(f".include {Path(f).resolve()}\n" for f in files))
    return Context(header=header, netlist=netlist, workdir=workdir, corner=corner,
                   vdd=info["vdd"], temp=info["temp"], seed=seed, init_dir=init_dir)


def context():
    """The sign-off context when there is one, else a local typical one."""
    if os.environ.get("SIGNOFF_HEADER"):
        return signoff_context()
    return local_context(ROOT / "build" / "local", "tt")


def deck_path(name):
    path = DECKS / f"{name}.spice"
    if not path.is_file():
        raise SimulationError(f"no bench deck {path}")
    return path


def deck_settings(name):
    """Names that load_deck can set in a deck: its .param names and its control variables."""
    names = set()
    control = False
    for line in deck_path(name).read_text().splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif PARAM_LINE.match(line):
            names.update(match.group(1).lower()
                         for match in ASSIGNMENT.finditer(PARAM_LINE.sub("", line)))
        elif control and SET_LINE.match(line):
            names.add(SET_LINE.match(line).group(2).lower())
    return names


def load_deck(ctx, name, top=None, **params):
    """A bench deck from benches/, set up for this context and these parameter values.

    The deck file is a plain ngspice deck: a title line, then includes relative
    to the project's root and .param lines with default values. The header and
    the cell netlist of the context go in after the title, as the sign-off
    command does for a deck bench, relative includes become absolute, and top
    replaces cells/lna_top.spice in studies. Each keyword sets the value of a
    .param of that name, or of a control variable that the deck's .control
    block sets with "set NAME = default" (device probe paths, which are text);
    a keyword that names neither is an error.
    """
    path = deck_path(name)
    lines = path.read_text().splitlines()
    if not lines or lines[0].lstrip().startswith((".", "*")):
        raise SimulationError(f"{path} has no title line")
    missing = sorted(key for key in params if key.lower() not in deck_settings(name))
    if missing:
        raise SimulationError(f"{path} has no .param or control variable {', '.join(missing)}")
    out = [lines[0], f".include {ctx.header}", f".include {ctx.netlist}"]
    control = False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False

        # make includes absolute, with the study's top level in place of lna_top
        include = INCLUDE.match(line)
        if include:
            target = Path(include.group(1))
            if top is not None and target.as_posix() == "cells/lna_top.spice":
                target = Path(top)
            elif not target.is_absolute():
                target = ROOT / target
            out.append(f".include {target}")
            continue

        # set parameter values
        if PARAM_LINE.match(line):
            for key, value in params.items():
                pattern = re.compile(rf"(\b{re.escape(key)}\s*=\s*)(\{{[^}}]*\}}|\S+)",
                                     re.IGNORECASE)
                line = pattern.sub(lambda match: match.group(1) + format_value(value), line)

        # set control variables
        setting = SET_LINE.match(line) if control else None
        if setting:
            for key, value in params.items():
                if setting.group(2).lower() == key.lower():
                    line = setting.group(1) + format_value(value)
        out.append(line)
    return "\n".join(out) + "\n"


def format_value(value):
    if isinstance(value, float):
        return f"{value:.9g}"
    return str(value)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def check_output(text, expected=()):
    """Raise on any line that shows a failed run, except those listed as expected."""
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in FAILURES):
            if not any(word in line for word in expected):
                raise SimulationError(f"ngspice: {line.strip()}")


def run(ctx, name, text, expected_failures=()):
    """Run one deck in the context's folder and return its printed figures."""
    workdir = Path(ctx.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.spice"
    path.write_text(text)
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    if ctx.init_dir is not None:
        env["SPICE_USERINIT_DIR"] = str(ctx.init_dir)
    elif not env.get("SPICE_USERINIT_DIR"):
        raise SimulationError("no ngspice start-up folder: SPICE_USERINIT_DIR is unset")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, env=env,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-5:])
        raise SimulationError(f"ngspice exited {result.returncode} on {path}:\n{tail}")
    check_output(output, expected_failures)
    return Run(stdout=output, figures=parse_figures(result.stdout), workdir=workdir)


def read_raw(path):
    """Read an ASCII raw file into a list of plots, each a dict of name to array."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            index += 1
            continue
        info = {}
        index += 1
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            info[key.strip()] = value.strip()
            index += 1
        try:
            count = int(info["No. Variables"])
            points = int(info["No. Points"])
        except (KeyError, ValueError) as error:
            raise SimulationError(f"{path}: garbled plot header ({error})") from None
        complex_values = "complex" in info.get("Flags", "")
        names = []
        index += 1
        for _ in range(count):
            if index >= len(lines):
                raise SimulationError(f"{path}: truncated variable list")
            fields = lines[index].split()
            if len(fields) < 3:
                raise SimulationError(f"{path}: garbled variable line '{lines[index]}'")
            names.append(fields[1])
            index += 1
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise SimulationError(f"{path}: no Values section")
        index += 1
        data = np.zeros((points, count), dtype=complex if complex_values else float)
        for point in range(points):
            for variable in range(count):
                while index < len(lines) and not lines[index].strip():
                    index += 1
                if index >= len(lines):
                    raise SimulationError(
                        f"{path}: truncated at point {point} of {points}")
                fields = lines[index].split()
                if variable == 0:
                    if len(fields) != 2 or int(fields[0]) != point:
                        raise SimulationError(f"{path}: garbled point line '{lines[index]}'")
                    text = fields[1]
                else:
                    if len(fields) != 1:
                        raise SimulationError(f"{path}: garbled value line '{lines[index]}'")
                    text = fields[0]
                try:
                    if complex_values:
                        real, imag = text.split(",")
                        data[point, variable] = complex(float(real), float(imag))
                    else:
                        data[point, variable] = float(text)
                except ValueError:
                    raise SimulationError(f"{path}: unreadable value '{text}'") from None
                index += 1
        plots.append({"plotname": info.get("Plotname", ""),
                      "vectors": {name: data[:, i] for i, name in enumerate(names)}})
    if not plots:
        raise SimulationError(f"{path}: no plot in the raw file")
    return plots
