"""Results table from the benches' sign-off simulations."""

import sys
from pathlib import Path

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


def rows(folder):
    tables = sorted(Path(folder).glob("*.sim.*/spec/table.md"))
    if not tables:
        raise SystemExit(f"no simulation tables under {folder}: run make sim")
    seen = {}
    for table in tables:
        for line in table.read_text().splitlines():
            if line.startswith("| ") and line != HEADER and not line.startswith("|---"):
                name = line.split("|")[1].strip()
                if "not measured" not in line or name not in seen:
                    seen[name] = line
    return list(seen.values())


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/signoff"
    print(HEADER)
    print("|---|---|---|---|---|---|---|---|")
    for line in rows(folder):
        print(line)


if __name__ == "__main__":
    main(sys.argv)
