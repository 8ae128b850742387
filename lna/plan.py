"""RF test plan, read from the deck that every bench includes."""

import re

from .kit import ROOT

PLAN = ROOT / "benches" / "rf_plan.spice"
SUFFIX = {"g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[gkmunpf])?", text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def read(path=PLAN):
    """Every .param of the plan deck, as numbers."""
    values = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
                values[name.lower()] = number(value)
    for name in ("f_lo", "f_hi", "f0", "p_test_dbm", "tone_offset"):
        if name not in values:
            raise ValueError(f"{path}: no .param {name}")
    return values


_PLAN = read()
F0 = _PLAN["f0"]
BAND = (_PLAN["f_lo"], _PLAN["f_hi"])
P_TEST_DBM = _PLAN["p_test_dbm"]
TONE_OFFSET = _PLAN["tone_offset"]
