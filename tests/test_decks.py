import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from lna import kit, ngspice

ROOT = kit.ROOT
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)
FILES = sorted((ROOT / "benches").glob("*.spice"))
INCLUDED = {ROOT / match.group(1) for path in FILES for match in map(INCLUDE.match,
            path.read_text().splitlines()) if match}
DECKS = [path for path in FILES if path not in INCLUDED]

# an analysis or alter command at the start of a string or of a line
COMMAND = r"(?:op\b\s*$|op\s*[\"']|tran\s+\S|(?:ac|sp)\s+(?:lin|dec|oct)\b|noise\s+v\(|" \
          r"dc\s+\w+\s+\S+\s+\S+|alter(?:param|mod)?\s)"
STARTS_COMMAND = re.compile(rf"(?:^\s*|(?<!\w)[fFrR]?[\"']\s*){COMMAND}", re.IGNORECASE)

@dataclass
class Context:
    header: Path
    netlist: Path


@pytest.fixture
def context(tmp_path):
    return Context(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")


def fixture_decks():
    return [path.stem for path in DECKS
            if any(INCLUDE.match(line) and "fixture.spice" in line
                   for line in path.read_text().splitlines())]


def test_there_are_decks():
    print(f"decks: {', '.join(path.stem for path in DECKS)}")
    assert {"rf_sp", "rf_noise", "rf_node", "slice", "bias", "detector", "whole",
            "power"} <= {path.stem for path in DECKS}


@pytest.mark.parametrize("path", DECKS, ids=lambda path: path.stem)
def test_deck_has_a_title_line(path):
    first = path.read_text().splitlines()[0]
    assert first.strip(), f"{path.name} begins with an empty line"
    assert not first.lstrip().startswith((".", "*", "+")), f"{path.name}: '{first}'"


@pytest.mark.parametrize("path", sorted(INCLUDED), ids=lambda path: path.name)
def test_included_file_begins_with_a_comment(path):
    assert path.read_text().startswith("* "), f"{path.name} would lose its first line as a title"


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.stem)
def test_deck_includes_exist(path):
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(1))
            assert not target.is_absolute(), f"{path.name} includes the absolute path {target}"
            assert (ROOT / target).is_file(), f"{path.name} includes {target}, which is missing"


@pytest.mark.parametrize("name", fixture_decks())
def test_fixture_deck_sets_what_the_fixture_needs(name):
    known = ngspice.deck_settings(name)
    missing = {"code", "en", "test_en", "test_sel", "tramp"} - known
    assert not missing, f"{name} sets no .param {', '.join(sorted(missing))}"


def trim_level(expression, code):
    """A control-block level expression of a trim pin, at one code, with the logic level 1."""
    text = re.sub(r"\$&?(code|setting)\b|\bsetting\b", str(code), expression)
    text = re.sub(r"\b(logic_high|supply_v)\b", "1", text)
    if not re.fullmatch(r"[\d\s.+\-*/()]+", text.replace("floor", "")):
        raise ValueError(f"cannot evaluate '{expression}'")
    return eval(text, {"__builtins__": {}, "floor": math.floor})


@pytest.mark.parametrize("path", DECKS, ids=lambda path: path.stem)
def test_trim_alters_set_the_bits_of_the_code(path):
    level = None
    for line in path.read_text().splitlines():
        let = re.match(r"^\s*let\s+level\s*=\s*(.*?)\s*$", line)
        if let:
            level = let.group(1)
        alter = re.match(r"^\s*alter\s+vtrim(\d)\s+dc\s*=\s*(.*?)\s*$", line)
        if not alter:
            continue
        bit, expression = int(alter.group(1)), alter.group(2)
        if expression == "$&level":
            expression = level
        for code in range(16):
            assert trim_level(expression, code) == (code >> bit) & 1, f"{path.name}: '{line}'"


def test_load_deck_sets_a_parameter_and_makes_includes_absolute(context):
    text = ngspice.load_deck(context, "rf_noise", code=11, dtemp=-68.15)
    lines = text.splitlines()
    assert lines[0] == "rf noise across the band at one code, full and low power"
    assert lines[1:3] == [f".include {context.header}", f".include {context.netlist}"]
    assert ".param code=11 en=1 test_en=0 test_sel=0 tramp=1n" in lines
    assert ".param dtemp=-68.15" in lines
    assert f".include {ROOT / 'benches' / 'fixture.spice'}" in lines


def test_load_deck_sets_a_control_variable(context):
    probe = "@m.xlna.xcore.x7.msky130_fd_pr__nfet_01v8"
    text = ngspice.load_deck(context, "bias", code=3, m1_probe=probe)
    assert f"set m1_probe = {probe}" in text.splitlines()
    assert "set ms_probe = @m.xlna.xcore.xms.msky130_fd_pr__nfet_01v8" in text.splitlines()


def test_load_deck_puts_a_study_top_level_in_place(context, tmp_path):
    top = tmp_path / "lna_top.spice"
    text = ngspice.load_deck(context, "rf_sp", top=top, code=0)
    assert f".include {top}" in text.splitlines()
    assert "cells/lna_top.spice" not in text


def test_load_deck_refuses_an_unknown_name(context):
    with pytest.raises(ngspice.SimulationError, match="no .param or control variable gain"):
        ngspice.load_deck(context, "rf_sp", code=3, gain=2)


def test_load_deck_refuses_a_missing_deck(context):
    with pytest.raises(ngspice.SimulationError, match="no bench deck"):
        ngspice.load_deck(context, "nodeck")


def test_no_module_builds_an_analysis_or_alter_line():
    found = []
    for path in sorted((ROOT / "lna").rglob("*.py")):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if STARTS_COMMAND.search(line):
                found.append(f"{path.relative_to(ROOT)}:{number}: {line.strip()}")
    print(f"scanned {len(list((ROOT / 'lna').rglob('*.py')))} modules")
    assert not found, "analysis or alter lines in Python:\n" + "\n".join(found)


@pytest.mark.parametrize("line, starts", [
    ('lines.append("op")', True),
    ('text = f"tran {step:g} {stop:g}"', True),
    ('"ac lin 1 1e8 1e8"', True),
    ("body = 'sp lin 991 0.1g 10g'", True),
    ('f"alter v{pin} dc = {level}"', True),
    ("    noise v(rfout) vsrc lin 9 2.4g 2.48g", True),
    ('print(f"rf: noise at code {code}")', False),
    ('for name in ["noise.raw"]:', False),
    ('raise ValueError("no code to alter")', False),
])
def test_scan_finds_analysis_lines(line, starts):
    assert bool(STARTS_COMMAND.search(line)) == starts


def test_fixture_bits_follow_the_code(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    bits = next(line for line in (ROOT / "benches" / "fixture.spice").read_text().splitlines()
                if line.startswith(".param b0="))
    for code in range(16):
        deck = tmp_path / f"bits{code}.spice"
        deck.write_text(f"fixture bits\n.param code={code}\n{bits}\n"
                        ".csparam b0={b0} b1={b1} b2={b2} b3={b3}\nrload a 0 1\n"
                        ".control\nop\necho bits = $&b3$&b2$&b1$&b0\n.endc\n.end\n")
        output = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                cwd=tmp_path, check=True).stdout
        assert f"bits = {code:04b}" in output.splitlines(), f"code {code}: {output}"


def test_corners_come_from_the_limits_file():
    corners = kit.corners()
    assert list(corners) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert corners["tt"] == {"process": "tt", "vdd": 1.8, "temp": 27.0, "res": "nom",
                             "cap": "nom"}
    assert corners["ss_cold"]["vdd"] == 1.62 and corners["ss_cold"]["res"] == "high"
    with pytest.raises(RuntimeError, match="no corner xx_warm"):
        kit.corner_settings("xx_warm")


def test_no_module_holds_its_own_carrier_or_band():
    found = []
    for path in sorted((ROOT / "lna").rglob("*.py")):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if re.search(r"\b2\.4[048]e\+?0?9\b", line):
                found.append(f"{path.relative_to(ROOT)}:{number}: {line.strip()}")
    assert not found, "frequencies of the RF plan written in Python:\n" + "\n".join(found)
