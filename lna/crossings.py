"""Runs at the crossings of the ranges"""

import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit, ngspice

ROOT = kit.ROOT
BUILD = Path("build/crossings")
DOC = Path("doc/crossings.md")
PARALLEL_RUNS = 2
RUN_TIMEOUT_S = 3600

# Files that the benches read, besides the lna modules that lna/benches imports;
# a change during the runs is printed in the table
INPUTS = ("cells", "benches", "models", "signoff", "lna/benches", "build/gds")
RELATIVE_IMPORT = re.compile(r"^from (\.+)(\w*) import ([\w, ]+)", re.MULTILINE)

# signoff refuses a configuration of these kinds without a typical corner
TYPICAL_REQUIRED = ("analog",)

# Crossings of supply (1.62 to 1.98 V), temperature (-20 to 85 C) and process
CROSSINGS = [
    {"name": "slow_cold", "process": "ss", "vdd": 1.62, "temp": -20},
    {"name": "fast_hot_low_supply", "process": "ff", "vdd": 1.62, "temp": 85},
    {"name": "slow_devices_fast_passives", "process": "ss", "vdd": 1.62, "temp": 85,
     "res": "low", "cap": "low"},
    {"name": "fast_devices_slow_passives", "process": "ff", "vdd": 1.98, "temp": -20,
     "res": "high", "cap": "high"},
]

# Each block's shortest bench and the figures that go into the table
BENCHES = [
    {"block": "lna_core (drawn)", "config": "signoff/lna_core.toml", "bench": "ratio",
     "figures": ["ratio_error_pct", "core_ma", "slice_ua"]},
    {"block": "bias_dac (drawn)", "config": "signoff/bias_dac.toml", "bench": "codes",
     "figures": ["ib_code0_ua", "ib_code8_ua", "ib_code15_ua"]},
    {"block": "amplifier core, matches and top level", "config": "signoff/lna.toml",
     "bench": "rf", "figures": ["code", "s21_db", "nf_max_db", "s11_max_db", "k_min"]},
    {"block": "bias, trim and slice path through test_mux", "config": "signoff/lna.toml",
     "bench": "bias", "figures": ["code", "core_ma", "untrimmed_ma", "slice_ua",
                                  "margin_min_mv"]},
    {"block": "detector and its TEST gate", "config": "signoff/lna.toml",
     "bench": "detector", "figures": ["code", "gain_error_db", "delta_mv", "s21_db"]},
    {"block": "detector and multiplexer alone", "config": "signoff/lna.toml",
     "bench": "detector_block", "figures": ["gain_error_db", "signed_error_db", "delta_mv"]},
]

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class ResultsError(RuntimeError):
    """A results file that is missing, empty or can't be read."""


# TOML writer

def toml_key(key):
    if re.fullmatch(r"[A-Za-z0-9_-]+", key):
        return key
    return toml_string(key)


def toml_string(text):
    out = []
    for char in text:
        if char == '"':
            out.append('\\"')
        elif char == "\\":
            out.append("\\\\")
        elif char == "\n":
            out.append("\\n")
        elif char == "\t":
            out.append("\\t")
        elif ord(char) < 0x20 or ord(char) == 0x7F:
            out.append(f"\\u{ord(char):04X}")
        else:
            out.append(char)
    return '"' + "".join(out) + '"'


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if math.isnan(value):
            return "nan"
        if math.isinf(value):
            return "inf" if value > 0 else "-inf"
        return repr(value)
    if isinstance(value, str):
        return toml_string(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(k)} = {toml_value(v)}" for k, v in value.items()) + "}"
    raise TypeError(f"no TOML form for {type(value).__name__}")


def is_table_array(value):
    return isinstance(value, list) and bool(value) and all(isinstance(v, dict) for v in value)


def dump_toml(document, title=None):
    """TOML text of a configuration: scalars, then tables, then arrays of tables."""
    lines = [f"# {title}"] if title else []
    scalars = {k: v for k, v in document.items()
               if not isinstance(v, dict) and not is_table_array(v)}
    tables = {k: v for k, v in document.items() if isinstance(v, dict)}
    arrays = {k: v for k, v in document.items() if is_table_array(v)}

    for key, value in scalars.items():
        lines.append(f"{toml_key(key)} = {toml_value(value)}")
    for key, table in tables.items():
        lines += ["", f"[{toml_key(key)}]"]
        lines += [f"{toml_key(k)} = {toml_value(v)}" for k, v in table.items()]
    for key, items in arrays.items():
        for item in items:
            lines += ["", f"[[{toml_key(key)}]]"]
            lines += [f"{toml_key(k)} = {toml_value(v)}" for k, v in item.items()]
    return "\n".join(lines) + "\n"


# Configuration copies

def load_config(path, root=ROOT):
    """A configuration with its included files merged in, as signoff adds them up."""
    path = Path(path)
    config = tomllib.loads((root / path).read_text())
    includes = config.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    merged = {}
    for include in includes:
        _merge(merged, load_config(include, root), include)
    _merge(merged, config, str(path))
    return merged


def _merge(into, other, source):
    for key, value in other.items():
        if key not in into:
            into[key] = value
        elif isinstance(value, list) and isinstance(into[key], list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into[key], dict):
            clash = set(value) & set(into[key])
            if clash:
                raise ValueError(f"{source} sets {', '.join(sorted(clash))} of [{key}] again")
            into[key] = {**into[key], **value}
        else:
            raise ValueError(f"{source} sets {key} again")


def crossing_config(path, crossings=CROSSINGS, root=ROOT):
    """A copy of a configuration whose corners are the crossings.

    Rows keep their limits. A row that names its own corners gets the crossings
    if it named every corner of the project, and is left out if it named only
    some (the typical-only rows), because those corners don't exist in the copy.
    Mismatch samples are dropped, so that the rows are judged on the nominal run.
    A kind that needs a typical corner keeps its own, which is not run.
    Returns the copy and the rows left out, with the reason.
    """
    config = load_config(path, root)
    own = config.get("corner", [])
    config["corner"] = [dict(case) for case in crossings]
    names = [case["name"] for case in crossings]

    # keep the typical corner where signoff requires one; it is never run here
    if config.get("kind") in TYPICAL_REQUIRED:
        typical = [dict(corner) for corner in own if corner["process"] == "tt"]
        config["corner"] = typical[:1] + config["corner"]
    own_corners = {corner["name"] for corner in own}

    rows, left_out = [], []
    for row in config.get("spec", []):
        row = dict(row)
        if "corners" in row:
            if set(row["corners"]) != own_corners:
                left_out.append((row["name"], "judged at " + ", ".join(row["corners"])
                                 + " only"))
                continue
            row["corners"] = list(names)
        row.pop("samples", None)
        row.pop("statistic", None)
        rows.append(row)
    config["spec"] = rows
    return config, left_out


def write_copies(benches=BENCHES, crossings=CROSSINGS, root=ROOT, folder=BUILD):
    """Write one copy for each configuration; returns {configuration: (copy, rows left out)}."""
    (root / folder).mkdir(parents=True, exist_ok=True)
    copies = {}
    for entry in benches:
        source = entry["config"]
        if source in copies:
            continue
        config, left_out = crossing_config(source, crossings, root)
        target = folder / Path(source).name
        title = f"{source} at the crossings of the ranges, written by python3 -m lna.crossings"
        (root / target).write_text(dump_toml(config, title))
        copies[source] = (target, left_out)
    return copies


# Results

def read_values(path):
    """Rows of spec/values.csv as a list of dicts with a float value."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or list(reader.fieldnames) != VALUES_HEADER:
            raise ResultsError(f"{path} does not start with {','.join(VALUES_HEADER)}")
        rows = []
        for line, row in enumerate(reader, 2):
            if None in row or any(row[key] is None for key in VALUES_HEADER):
                raise ResultsError(f"{path} line {line} has the wrong number of fields")
            try:
                row["value"] = float(row["value"])
            except ValueError:
                raise ResultsError(f"{path} line {line}: value '{row['value']}' "
                                   "is not a number") from None
            rows.append(row)
    return rows


def read_table(path):
    """Rows of spec/table.md as a list of dicts keyed by the table's header."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if not lines or _cells(lines[0]) != TABLE_HEADER:
        raise ResultsError(f"{path} has no table headed {' | '.join(TABLE_HEADER)}")
    rows = []
    for line in lines[2:]:
        cells = _cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise ResultsError(f"{path}: {len(cells)} cells in '{line}'")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    if not rows:
        raise ResultsError(f"{path} has no rows")
    return rows


def _cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def summary_figures(text, bench, case):
    """Figures of signoff's summary line, 'BENCH CASE: name=number, ...'."""
    figures = {}
    prefix = f"{bench} {case}:"
    for line in text.splitlines():
        if line.startswith(prefix):
            for item in line[len(prefix):].split(","):
                name, _, value = item.strip().partition("=")
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    continue
    return figures


def bench_figures(out, bench, case, output=""):
    """Figures of one run: the bench's own log, then signoff's summary line."""
    figures = {}
    folder = Path(out) / "spec" / bench / case
    for log in ("command.log", "run.log"):
        if (folder / log).is_file():
            figures.update(ngspice.parse_figures((folder / log).read_text(errors="replace")))
    for name, value in summary_figures(output, bench, case).items():
        figures.setdefault(name, value)
    return figures


def verdicts(out, config):
    """Each row's figure and signoff's verdict, from one run's spec folder."""
    values = read_values(out / "spec" / "values.csv")
    table = read_table(out / "spec" / "table.md")
    about = {row.get("about", row["name"]): row["name"] for row in config.get("spec", [])}
    by_name = {}
    for row in table:
        name = about.get(row["Row"])
        if name is None:
            raise ResultsError(f"{out}/spec/table.md has a row that no spec names: {row['Row']}")
        by_name[name] = {"limit": row["Limit"], "status": row["Status"], "unit": row["Unit"],
                         "worst": row["Worst"]}
    for row in values:
        if row["row"] in by_name:
            by_name[row["row"]].update(value=row["value"], netlist=row["netlist"])
    return by_name


# Runs

def out_folder(entry, case_name):
    return BUILD / "out" / f"{Path(entry['config']).stem}.{entry['bench']}.{case_name}"


def run_case(entry, case, copy):
    """One signoff sim of one bench at one crossing; returns what the table needs."""
    bench, name = entry["bench"], case["name"]
    out = out_folder(entry, name)
    command = ["signoff", "sim", str(copy), bench, "--corner", name, "--samples", "0",
               "-j", "1", "--out", str(out)]
    print(f"crossings: {bench} at {name} started", flush=True)
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                              timeout=RUN_TIMEOUT_S)
        output, code = done.stdout + done.stderr, done.returncode
    except subprocess.TimeoutExpired as timeout:
        output = timeout.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        code = None
    seconds = time.monotonic() - start
    (ROOT / BUILD / "out").mkdir(parents=True, exist_ok=True)
    (ROOT / f"{out}.log").write_text(" ".join(command) + "\n\n" + output)
    print(f"crossings: {bench} at {name} finished in {seconds:.0f} s, exit {code}", flush=True)
    return collect(entry, name, copy, code, seconds, output)


def collect(entry, name, copy, code, seconds, output):
    """Figures and verdicts of a finished run, from its output and its spec folder."""
    out = ROOT / out_folder(entry, name)
    result = {"entry": entry, "case": name, "exit": code, "seconds": seconds,
              "figures": bench_figures(out, entry["bench"], name, output), "rows": {},
              "error": None, "last_line": _reason(output)}
    try:
        result["rows"] = verdicts(out, tomllib.loads((ROOT / copy).read_text()))
    except (ResultsError, tomllib.TOMLDecodeError) as error:
        result["error"] = str(error)
    if code is None:
        result["error"] = f"timed out after {RUN_TIMEOUT_S} s"
    return result


def _reason(text):
    """The line of signoff's output that says why a run failed, else its last line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if "exited with" in line or "error" in line.lower():
            return line.split("; see ")[0]
    return lines[-1] if lines else "no output"


def bench_modules(root=ROOT):
    """The lna modules that lna/benches imports, directly or through each other, and lna's data."""
    package = root / "lna"
    found = set(package.glob("*.json"))
    todo = list((package / "benches").glob("*.py"))
    seen = set()
    while todo:
        source = todo.pop()
        if source in seen:
            continue
        seen.add(source)
        for dots, module, names in RELATIVE_IMPORT.findall(source.read_text()):
            base = source.parent
            for _ in range(len(dots) - 1):
                base = base.parent
            candidates = [base / f"{module}.py"] if module else []
            if not module:
                candidates = [base / f"{name.split(' as ')[0].strip()}.py"
                              for name in names.split(",")]
            for candidate in candidates:
                if candidate.is_file() and candidate.parent == package:
                    found.add(candidate)
                if candidate.is_file():
                    todo.append(candidate)
    return sorted(found)


def input_state(root=ROOT, folders=INPUTS, files=None):
    """A hash of every file that the benches read, by path."""
    paths = [path for folder in folders for path in sorted((root / folder).rglob("*"))]
    paths += bench_modules(root) if files is None else [root / name for name in files]
    state = {}
    for path in paths:
        if path.is_file() and "__pycache__" not in path.parts:
            state[str(path.relative_to(root))] = hashlib.sha256(path.read_bytes()).hexdigest()
    return state


def changed_inputs(before, after):
    return sorted(path for path in set(before) | set(after) if before.get(path) != after.get(path))


def validate(copy):
    done = subprocess.run(["signoff", "validate", str(copy)], cwd=ROOT,
                          capture_output=True, text=True)
    return done.returncode, (done.stdout + done.stderr).strip()


# Table

def bench_rows(config, bench):
    return [row for row in config.get("spec", []) if row["figure"].startswith(f"{bench}.")]


def format_figure(value):
    if value is None:
        return "none"
    return f"{value:.4g}"


def describe(result, config):
    """Figures, row verdicts, problems and the outcome of one run, as table cells."""
    entry = result["entry"]
    figures = [f"{name} = {format_figure(result['figures'].get(name))}"
               for name in entry["figures"]]
    problems = []
    if result["error"]:
        problems.append(result["error"])

    # copy signoff's verdict of every row on this bench
    verdict_cells, missed, unmeasured = [], [], []
    rows = bench_rows(config, entry["bench"])
    for row in rows:
        verdict = result["rows"].get(row["name"])
        if verdict is None:
            verdict_cells.append(f"{row['name']}: no verdict")
            unmeasured.append(row["name"])
            continue
        status = verdict["status"]
        shown = f"{verdict['worst']} {verdict['unit']}".strip() if "value" in verdict else "none"
        if verdict.get("netlist") and verdict["netlist"] not in status:
            shown += f", {verdict['netlist']}"
        limit = f"{verdict['limit']} {verdict['unit']}".strip()
        verdict_cells.append(f"{row['name']}: {status} ({shown}, limit {limit})")
        if status.startswith("missed"):
            if "stretch" not in status:
                missed.append(row["name"])
        elif not status.startswith("met") or "value" not in verdict:
            unmeasured.append(row["name"])
    if not rows:
        verdict_cells.append("no row of the configuration judges this bench")

    # a nonzero exit with no missed row means the run itself failed
    missing = [name for name in entry["figures"] if name not in result["figures"]]
    if missing:
        problems.append("no figure printed for " + ", ".join(missing))
    if result["exit"] is not None and result["exit"] != 0 and not missed:
        problems.append(f"signoff exited {result['exit']}: {result['last_line']}")

    if problems or unmeasured:
        outcome = "FAIL (run failed or gave no figure)"
    elif missed:
        outcome = "FAIL (row missed)"
    else:
        outcome = "pass"
    return figures, verdict_cells, problems, outcome


def _cell(text):
    return text.replace("|", "\\|").replace("\n", " ")


def write_doc(results, copies, validations, configs, minutes, changed=(), doc=DOC):
    lines = [
        "# Runs at the crossings of the ranges",
        "",
        "This file is generated by `make crossings` with `python3 -m lna.crossings`, and is "
        "committed with its generator. Don't edit it by hand.",
        "",
        "The sign-off corners put slow devices at low supply with high resistors and "
        "capacitors, and fast devices at high supply with low ones. The cases below cross the "
        "supply range (1.62 to 1.98 V), the temperature range (-20 to 85 C), the process and "
        "the passives the other way, and each block's shortest bench is run once at each. "
        "Every run is `signoff sim` with `--samples 0` on a copy of the block's configuration "
        "in `build/crossings/`, which has the cases as its corners and the rows of the project "
        "with their limits. The verdicts are those of signoff. The bias rows are judged on the "
        "nominal run, without mismatch samples.",
        "",
        "## Cases",
        "",
        "| Case | Process | VDD (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for case in CROSSINGS:
        passives = case.get("res", "typical")
        lines.append(f"| {case['name']} | {case['process']} | {case['vdd']:.2f} | "
                     f"{case['temp']} | {passives} |")

    lines += ["", "## Results", "",
              "| Block | Bench | Case | Figures | Rows (signoff's verdict, figure, limit) | "
              "Outcome |",
              "|---|---|---|---|---|---|"]
    for result in results:
        entry = result["entry"]
        figures, verdict_cells, problems, outcome = describe(result, configs[entry["config"]])
        notes = verdict_cells + problems
        lines.append(f"| {_cell(entry['block'])} | {entry['bench']} | {result['case']} | "
                     f"{_cell('<br>'.join(figures))} | {_cell('<br>'.join(notes))} | "
                     f"{outcome} |")

    failures = [r for r in results if not describe(r, configs[r["entry"]["config"]])[3]
                .startswith("pass")]
    lines += ["", "## Failures", ""]
    if failures:
        lines.append(f"{len(failures)} of {len(results)} runs failed a row or did not finish:")
        lines.append("")
        for result in failures:
            _, verdict_cells, problems, outcome = describe(
                result, configs[result["entry"]["config"]])
            detail = [cell for cell in verdict_cells if not cell.split(": ", 1)[-1]
                      .startswith("met")]
            lines.append(f"- {result['entry']['bench']} at {result['case']}: {outcome}. "
                         + "; ".join(detail + problems) + ".")
    else:
        lines.append(f"Every one of the {len(results)} runs met its rows.")

    lines += ["", "## Configuration copies", "",
              "| Configuration | Copy | signoff validate | Corners not run | Rows left out |",
              "|---|---|---|---|---|"]
    for source, (copy, left_out) in copies.items():
        code, text = validations[source]
        state = "valid" if code == 0 else f"refused (exit {code}): {text.splitlines()[-1]}" \
            if text else f"refused (exit {code})"
        dropped = "<br>".join(f"{name} ({reason})" for name, reason in left_out) or "none"
        case_names = {case["name"] for case in CROSSINGS}
        extra = [corner["name"] for corner in configs[source].get("corner", [])
                 if corner["name"] not in case_names]
        kept = ", ".join(extra) + " (signoff requires a typical corner)" if extra else "none"
        lines.append(f"| {source} | {copy} | {_cell(state)} | {kept} | {_cell(dropped)} |")

    if changed:
        lines += ["", "These inputs of the benches changed while the runs were going, so the "
                  "table can mix two states of the design, and `make crossings` must be run "
                  "again: " + ", ".join(f"`{path}`" for path in changed) + "."]
    lines += ["", f"The {len(results)} runs took {minutes:.1f} minutes, two at a time. The "
              "logs are in `build/crossings/out/`."]
    (ROOT / doc).write_text("\n".join(lines) + "\n")


def main(argv):
    start = time.monotonic()

    # write and validate the copies
    copies = write_copies()
    configs, validations = {}, {}
    for source, (copy, left_out) in copies.items():
        validations[source] = validate(copy)
        configs[source] = tomllib.loads((ROOT / copy).read_text())
        state = "valid" if validations[source][0] == 0 else "refused"
        print(f"crossings: {copy} {state}, {len(left_out)} rows left out", flush=True)
        if validations[source][0] != 0:
            print(validations[source][1], flush=True)

    # --bench NAME runs one bench's cases and leaves doc/crossings.md as it is
    doc, record_path = DOC, ROOT / BUILD / "results.json"
    entries = BENCHES
    if "--bench" in argv:
        name = argv[argv.index("--bench") + 1] if argv.index("--bench") + 1 < len(argv) else ""
        entries = [entry for entry in BENCHES if entry["bench"] == name]
        if not entries:
            print(f"crossings: no bench {name!r}; choose from "
                  + ", ".join(entry["bench"] for entry in BENCHES), flush=True)
            return 2
        doc, record_path = BUILD / f"{name}.md", ROOT / BUILD / f"results_{name}.json"
    jobs = [(entry, case) for entry in entries for case in CROSSINGS]
    if "--table" in argv:
        # read the last runs again from their logs and folders
        record = {(r["config"], r["bench"], r["case"]): r
                  for r in json.loads(record_path.read_text())}
        results = []
        for entry, case in jobs:
            run = record[(entry["config"], entry["bench"], case["name"])]
            log = (ROOT / f"{out_folder(entry, case['name'])}.log").read_text()
            results.append(collect(entry, case["name"], copies[entry["config"]][0],
                                   run["exit"], run["seconds"], log))
        minutes = sum(r["minutes"] for r in record.values()) / len(record)
        changed = sorted({path for r in record.values() for path in r.get("changed", [])})
    else:
        # run every bench at every crossing, two at a time
        before = input_state()
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            futures = [pool.submit(run_case, entry, case, copies[entry["config"]][0])
                       for entry, case in jobs]
            results = [future.result() for future in futures]
        minutes = (time.monotonic() - start) / 60
        changed = changed_inputs(before, input_state())
        record_path.write_text(json.dumps(
            [{"config": r["entry"]["config"], "bench": r["entry"]["bench"], "case": r["case"],
              "exit": r["exit"], "seconds": r["seconds"], "minutes": minutes,
              "changed": changed} for r in results], indent=1))
        for path in changed:
            print(f"crossings: {path} changed during the runs", flush=True)

    # write the table
    write_doc(results, copies, validations, configs, minutes, changed, doc)
    failed = sum(1 for r in results
                 if not describe(r, configs[r["entry"]["config"]])[3].startswith("pass"))
    print(f"crossings: wrote {doc}, {len(results) - failed} of {len(results)} runs passed",
          flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
