"""Hand runs of one bench deck"""

import argparse
import sys
import time

from . import bench, kit, ngspice, rf

ROOT = kit.ROOT
EXTRACTED = ROOT / "build" / "extracted"


def cells(schematic):
    """The cell files of a hand run: the drawn blocks as last extracted, unless schematic."""
    files = []
    for name in ngspice.LEAF_CELLS:
        extracted = EXTRACTED / f"{name}.spice"
        if name in kit.drawn_cells() and not schematic:
            if not extracted.is_file():
                raise ngspice.SimulationError(
                    f"no {extracted}: run signoff extract signoff/{name}.toml {name}, "
                    "or pass --schematic")
            files.append(extracted)
        else:
            files.append(ROOT / "cells" / f"{name}.spice")
    return files


def settings(ctx, name, code, extra):
    """Values for load_deck: the code, the source temperature and probes the deck asks for."""
    known = ngspice.deck_settings(name)
    values = {}
    if code is not None:
        bench.bits(code)
        values["code"] = code
    if "dtemp" in known:
        values["dtemp"] = rf.source_dtemp(ctx.temp)
    if any(key.endswith("_probe") for key in known):
        values.update({key: path for key, path in bench.probes(ctx).items() if key in known})
    for item in extra:
        key, equals, value = item.partition("=")
        if not equals:
            raise ValueError(f"--set {item}: not NAME=VALUE")
        values[key.strip()] = value.strip()
    return values


def report_files(ctx, since):
    """Each Touchstone file that the run wrote, with its figures, and every other output."""
    for path in sorted(ctx.workdir.iterdir()):
        if not path.is_file() or path.stat().st_mtime < since:
            continue
        if path.suffix == ".s2p":
            network = rf.read_touchstone(path)
            low, high = rf.SWEEP
            if network.f[0] >= high * (1 - 1e-9):
                figures = rf.high_figures(network)
                print(f"{path.stem}: " + ", ".join(f"{key} = {value:.5f}"
                                                    for key, value in figures.items()))
            elif network.f[0] <= low * (1 + 1e-9) and network.f[-1] >= high * (1 - 1e-9):
                figures = rf.figures(network)
                print(f"{path.stem}: s21_db = {figures['s21_db']:.4f}, "
                      f"s11_max_db = {figures['s11_max_db']:.4f}, k_min = {figures['k_min']:.4f}")
            else:
                print(f"{path.stem}: s21_db = {rf.gain_db(network):.4f}")
        elif path.suffix == ".raw":
            print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one deck of benches/ at a corner")
    parser.add_argument("name", help="deck name, benches/NAME.spice")
    parser.add_argument("--code", type=int, help="trim code, 0 to 15")
    parser.add_argument("--corner", default="tt", help="corner of the specification")
    parser.add_argument("--seed", type=int, help="mismatch seed; none runs without mismatch")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the drawn blocks from their schematics")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="set another .param or control variable of the deck")
    args = parser.parse_args(argv)

    # write the header and the cell list for the corner
    folder = f"{args.name}_{args.corner}" + (f"_seed{args.seed}" if args.seed is not None else "")
    ctx = ngspice.local_context(ROOT / "build" / "deck" / folder, args.corner, args.seed,
                                cells=cells(args.schematic))
    values = settings(ctx, args.name, args.code, args.set)
    print(f"deck: {args.name} at {args.corner} in {ctx.workdir}", file=sys.stderr)
    for key, value in values.items():
        print(f"deck: {key} = {value}", file=sys.stderr)

    # run the deck and print its figures
    start = time.time()
    run = ngspice.run(ctx, args.name, ngspice.load_deck(ctx, args.name, **values))
    for key, value in run.figures.items():
        print(f"{key} = {value:.6g}")
    report_files(ctx, start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
