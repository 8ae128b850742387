import tomllib

import pytest

from lna import crossings
from lna.crossings import ResultsError

LIMITS = '''kind = "models"
kit = "sky130"

[models]
no_liberty = "no logic arcs"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[spec]]
name = "s21"
figure = "rf.s21_db"
min = 10
unit = "dB"
about = "S21 at 2.44 GHz, \\"after\\" trim"

[[spec]]
name = "core_current"
figure = "bias.core_ma"
min = 2.2
max = 2.8
samples = 30
corners = ["tt", "ss_cold"]

[[spec]]
name = "power"
figure = "power.supply_mw"
max = 10
corners = ["tt"]
reason = "typical only"
'''

CONFIG = '''include = "signoff/amp.limits.toml"

[library]
cells = ["lna_core", "bias_dac"]
schematic = "cells/{cell}.spice"

[spice]
options = "itl1=1000"

[[bench]]
name = "rf"
command = "python3 -m lna.benches.rf"
cell = ["lna_core", "bias_dac"]
'''

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz, "after" trim | at least 10 | 9.5 | dB | slow_cold | 9.5 | 9.5 | missed |
"""

VALUES = "row,where,value,unit,netlist\ns21,slow_cold,9.5,dB,layout\n"


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "amp.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "amp.toml").write_text(CONFIG)
    return tmp_path


def spec_folder(tmp_path, table=TABLE, values=VALUES):
    (tmp_path / "out" / "spec").mkdir(parents=True)
    if table is not None:
        (tmp_path / "out" / "spec" / "table.md").write_text(table)
    if values is not None:
        (tmp_path / "out" / "spec" / "values.csv").write_text(values)
    return tmp_path / "out"


def test_copy_has_crossings_and_keeps_rows(project):
    print("crossings: writing a copy of a configuration that includes its limits")
    config, left_out = crossings.crossing_config("signoff/amp.toml", root=project)
    copy = tomllib.loads(crossings.dump_toml(config, "copy"))

    names = [case["name"] for case in crossings.CROSSINGS]
    assert [corner["name"] for corner in copy["corner"]] == names
    assert copy["corner"] == crossings.CROSSINGS
    assert "include" not in copy
    assert copy["kind"] == "models" and copy["models"]["no_liberty"] == "no logic arcs"
    assert copy["library"]["schematic"] == "cells/{cell}.spice"
    assert copy["spice"]["options"] == "itl1=1000"
    assert copy["bench"][0]["cell"] == ["lna_core", "bias_dac"]

    rows = {row["name"]: row for row in copy["spec"]}
    assert rows["s21"] == {"name": "s21", "figure": "rf.s21_db", "min": 10, "unit": "dB",
                           "about": 'S21 at 2.44 GHz, "after" trim'}
    assert rows["core_current"]["min"] == 2.2 and rows["core_current"]["max"] == 2.8
    assert rows["core_current"]["corners"] == names
    assert "samples" not in rows["core_current"]
    assert "power" not in rows
    assert left_out == [("power", "judged at tt only")]


def test_analog_copy_keeps_typical_corner(project):
    print("crossings: an analog copy keeps its typical corner in front of the crossings")
    analog = LIMITS.replace('kind = "models"', 'kind = "analog"').replace(
        '[models]\nno_liberty = "no logic arcs"\n', "")
    (project / "signoff" / "block.toml").write_text(analog)
    config, _ = crossings.crossing_config("signoff/block.toml", root=project)
    copy = tomllib.loads(crossings.dump_toml(config))
    assert [corner["name"] for corner in copy["corner"]] == \
        ["tt"] + [case["name"] for case in crossings.CROSSINGS]


def test_writer_round_trip():
    print("crossings: writing awkward values and reading them back")
    document = {"name": 'a "b" \\ c\nd\te\x01', "count": 3, "ratio": 1e-06, "on": False,
                "big": float("inf"), "list": [1.62, -20, "x"],
                "table": {"inline": {"vddio": 3.0}, "key with space": 1},
                "row": [{"name": "one", "at": {"temp": [-20, 85]}}, {"name": "two"}]}
    assert tomllib.loads(crossings.dump_toml(document)) == document


def test_results_read(tmp_path):
    print("crossings: reading a known table and values file")
    out = spec_folder(tmp_path)
    config = tomllib.loads(LIMITS)
    rows = crossings.verdicts(out, config)
    assert rows["s21"] == {"limit": "at least 10", "status": "missed", "unit": "dB",
                           "worst": "9.5", "value": 9.5, "netlist": "layout"}


@pytest.mark.parametrize("table, values, message", [
    (TABLE, None, "values.csv is missing"),
    (None, VALUES, "table.md is missing"),
    (TABLE, "row,where,value,unit,netlist\ns21,slow_cold,9.x5,dB,layout\n", "not a number"),
    (TABLE, "row,where,value\ns21,slow_cold,9.5\n", "does not start with"),
    (TABLE, "row,where,value,unit,netlist\ns21,slow_cold,9.5\n", "wrong number of fields"),
    ("garbled\n", VALUES, "no table"),
    (TABLE.splitlines()[0] + "\n|---|\n", VALUES, "no rows"),
    (TABLE.replace("| missed |", "|"), VALUES, "cells in"),
])
def test_missing_or_garbled_results_fail(tmp_path, table, values, message):
    print(f"crossings: a results folder that must fail with '{message}'")
    out = spec_folder(tmp_path, table, values)
    with pytest.raises(ResultsError, match=message):
        crossings.verdicts(out, tomllib.loads(LIMITS))


def test_run_without_results_is_a_failure():
    print("crossings: a run that crashed and left nothing is printed as a failure")
    entry = {"block": "amplifier", "config": "signoff/amp.toml", "bench": "rf",
             "figures": ["s21_db"]}
    result = {"entry": entry, "case": "slow_cold", "exit": 1, "seconds": 1.0, "figures": {},
              "rows": {}, "error": "out/spec/values.csv is missing",
              "last_line": "Traceback"}
    figures, verdicts, problems, outcome = crossings.describe(result, tomllib.loads(LIMITS))
    assert outcome.startswith("FAIL")
    assert figures == ["s21_db = none"]
    assert verdicts == ["s21: no verdict"]
    assert "no figure printed for s21_db" in problems


def test_missed_row_is_a_failure():
    print("crossings: a run whose row signoff judged missed is printed as a failure")
    entry = {"block": "amplifier", "config": "signoff/amp.toml", "bench": "rf",
             "figures": ["s21_db"]}
    rows = {"s21": {"limit": "at least 10", "status": "missed", "unit": "dB", "worst": "9.5",
                    "value": 9.5, "netlist": "layout"}}
    result = {"entry": entry, "case": "slow_cold", "exit": 1, "seconds": 1.0,
              "figures": {"s21_db": 9.5}, "rows": rows, "error": None, "last_line": ""}
    _, verdicts, problems, outcome = crossings.describe(result, tomllib.loads(LIMITS))
    assert outcome == "FAIL (row missed)"
    assert problems == []
    assert verdicts == ["s21: missed (9.5 dB, layout, limit at least 10 dB)"]


def test_changed_inputs_found(tmp_path):
    print("crossings: an input edited during the runs is found")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "core.spice").write_text("* core\n")
    (tmp_path / "cells" / "mux.spice").write_text("* mux\n")
    before = crossings.input_state(tmp_path, ("cells",), files=[])
    (tmp_path / "cells" / "mux.spice").write_text("* mux, edited\n")
    (tmp_path / "cells" / "new.spice").write_text("* new\n")
    after = crossings.input_state(tmp_path, ("cells",), files=[])
    assert crossings.changed_inputs(before, after) == ["cells/mux.spice", "cells/new.spice"]
    assert crossings.changed_inputs(after, after) == []
