"""Mismatch record of the bias bench."""

import argparse
import json
import math
import os
import subprocess
import sys
import threading
import time
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ngspice

ROOT = ngspice.ROOT
CORNERS = ("tt", "ss_cold")
SAMPLES = 300
WORKERS = 3
ATTEMPTS = 2
SAMPLE_TIMEOUT_S = 600
RETRY_WAIT_S = 20
FIGURES = ("core_ma", "untrimmed_ma", "code")
RECORD = ROOT / "build" / "records" / "mismatch"
DOCUMENT = ROOT / "doc" / "mismatch.md"
PLOT = ROOT / "doc" / "img" / "mismatch.png"
COMMAND = "python3 -m lna.mismatch"


def limits(row="core_current"):
    """Low and high limit of a specification row, from the locked limits."""
    table = tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())
    for spec in table.get("spec", []):
        if spec.get("name") == row:
            return float(spec["min"]), float(spec["max"])
    raise KeyError(f"no row {row} in signoff/lna.limits.toml")


def statistics(values, low, high):
    """Mean, sample sigma, extremes, 3-sigma span and count outside [low, high]."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError(f"{values.size} values, at least 2 are needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("values that are not numbers")
    if not low < high:
        raise ValueError(f"limits {low} and {high} are not in order")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return {
        "count": int(values.size),
        "mean": mean,
        "sigma": sigma,
        "lowest": float(np.min(values)),
        "highest": float(np.max(values)),
        "minus_3sigma": mean - 3 * sigma,
        "plus_3sigma": mean + 3 * sigma,
        "below": int(np.count_nonzero(values < low)),
        "above": int(np.count_nonzero(values > high)),
    }


def code_histogram(codes):
    """How many samples trimmed to each code, 0 to 15."""
    counts = Counter()
    for code in codes:
        if code != int(code) or not 0 <= code <= 15:
            raise ValueError(f"trim code {code} is not a 4-bit code")
        counts[int(code)] += 1
    return [counts[code] for code in range(16)]


def result_path(corner, sample):
    return RECORD / "results" / corner / f"sample_{sample:03d}.json"


def sample_environment(ctx):
    env = dict(os.environ)
    env.update(SIGNOFF_HEADER=str(ctx.header), SIGNOFF_NETLIST=str(ctx.netlist),
               SIGNOFF_DIR=str(ctx.workdir), SIGNOFF_CORNER=ctx.corner,
               SIGNOFF_VDD=f"{ctx.vdd:g}", SIGNOFF_TEMP=f"{ctx.temp:g}",
               SIGNOFF_SEED=str(ctx.seed), SPICE_USERINIT_DIR=str(ctx.init_dir),
               OMP_NUM_THREADS="1")
    return env


def run_sample(corner, sample, workdir):
    """Run the bias bench on one sample as the sign-off command would; figures or an error."""
    ctx = ngspice.local_context(workdir, corner, seed=sample)
    try:
        result = subprocess.run([sys.executable, "-m", "lna.benches.bias"], cwd=ROOT,
                                env=sample_environment(ctx), capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=SAMPLE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return None, f"no result within {SAMPLE_TIMEOUT_S} s"
    if result.returncode != 0:
        tail = [line for line in result.stderr.splitlines() if line.strip()][-1:]
        return None, f"exit {result.returncode}: {' '.join(tail)}"
    figures = ngspice.parse_figures(result.stdout)
    missing = [name for name in FIGURES if name not in figures or not math.isfinite(figures[name])]
    if missing:
        return None, "no " + ", ".join(missing) + " in the output"
    return {name: figures[name] for name in FIGURES}, None


def run_worker(worker, jobs, lock, progress):
    """Run a worker's share of samples in its own folder, keeping each result."""
    workdir = RECORD / "work" / f"worker{worker}"
    for corner, sample in jobs:
        failure = result_path(corner, sample).with_suffix(".failed.json")
        earlier = json.loads(failure.read_text())["errors"] if failure.is_file() else []
        errors = []
        figures = None
        for attempt in range(ATTEMPTS):
            # wait before the second try, since a failure can come from a file being edited
            if attempt:
                time.sleep(RETRY_WAIT_S)
            figures, error = run_sample(corner, sample, workdir)
            if figures is not None:
                break
            errors.append(error)
        record = {"corner": corner, "sample": sample, "figures": figures,
                  "errors": earlier + errors}
        path = result_path(corner, sample)
        if figures is None:
            path = failure
        else:
            failure.unlink(missing_ok=True)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record, indent=1) + "\n")
        with lock:
            progress["done"] += 1
            state = ("core {core_ma:.4f} mA, untrimmed {untrimmed_ma:.4f} mA, code {code:.0f}"
                     .format(**figures) if figures else "failed: " + "; ".join(errors))
            print(f"mismatch: [{progress['done']}/{progress['total']}] {corner} sample {sample}: "
                  f"{state}", flush=True)


def run_record(corners, samples, workers):
    """Run every sample that has no kept result, spread over the workers."""
    jobs = [(corner, sample) for corner in corners for sample in range(1, samples + 1)
            if not result_path(corner, sample).is_file()]
    print(f"mismatch: {len(jobs)} samples to run, "
          f"{len(corners) * samples - len(jobs)} kept from an earlier run", flush=True)
    if not jobs:
        return

    # extract the drawn blocks once, before the workers share them
    ngspice.extracted_cells()
    lock = threading.Lock()
    progress = {"done": 0, "total": len(jobs)}
    shares = [jobs[worker::workers] for worker in range(workers)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_worker, worker, share, lock, progress)
                   for worker, share in enumerate(shares) if share]
        for future in futures:
            future.result()


def collect(corner, samples):
    """Kept results of one corner, and the samples that failed or are missing."""
    results, failed = [], []
    for sample in range(1, samples + 1):
        path = result_path(corner, sample)
        if path.is_file():
            results.append(json.loads(path.read_text()))
            continue
        failure = path.with_suffix(".failed.json")
        errors = json.loads(failure.read_text())["errors"] if failure.is_file() else ["not run"]
        failed.append((sample, "; ".join(errors)))
    return results, failed


def summary_rows(stats, label):
    return [f"| {label} | {stats['mean']:.4f} | {stats['sigma'] * 1e3:.1f} | "
            f"{stats['lowest']:.4f} | {stats['highest']:.4f} | "
            f"{stats['minus_3sigma']:.4f} to {stats['plus_3sigma']:.4f} | "
            f"{stats['below'] + stats['above']} ({stats['below']} low, {stats['above']} high) |"]


def write_document(corners, samples, low, high):
    """Write doc/mismatch.md and doc/img/mismatch.png from the kept results."""
    lines = ["# Bias mismatch record", "",
             f"Generated by `{COMMAND}` (`make mismatch`). Do not edit, run it again.", "",
             f"The bias bench (`python3 -m lna.benches.bias`) was run on {samples} fixed-seed "
             "mismatch samples at each corner below, with seeds 1 to "
             f"{samples}, on the {ngspice.netlist_description()}. "
             "Each sample is trimmed as in production, and the core current "
             "is read at the trimmed code and at the untrimmed mid-scale code 8. "
             f"The limit is the specification's {low:g} to {high:g} mA. "
             "Currents are in mA and sigma in uA.", ""]
    data = {}
    for corner in corners:
        results, failed = collect(corner, samples)
        if len(results) < 2:
            raise SystemExit(f"mismatch: {len(results)} results at {corner}, too few for a record")
        trimmed = [r["figures"]["core_ma"] for r in results]
        untrimmed = [r["figures"]["untrimmed_ma"] for r in results]
        codes = [r["figures"]["code"] for r in results]
        data[corner] = (trimmed, untrimmed)
        histogram = code_histogram(codes)
        lines += [f"## {corner}", "",
                  f"{len(results)} of {samples} samples ran.", "",
                  "| Core current | Mean | Sigma (uA) | Lowest | Highest | Mean +/- 3 sigma "
                  "| Outside the limit |",
                  "|---|---|---|---|---|---|---|"]
        lines += summary_rows(statistics(trimmed, low, high), "after trim")
        lines += summary_rows(statistics(untrimmed, low, high), "untrimmed, code 8")
        used = [code for code in range(16) if histogram[code]]
        lines += ["", "| Trim code | " + " | ".join(str(code) for code in used) + " |",
                  "|---" * (len(used) + 1) + "|",
                  "| Samples | " + " | ".join(str(histogram[code]) for code in used) + " |", ""]
        if failed:
            lines += ["Samples that failed to run (each was run at least twice):", ""]
            lines += [f"- sample {sample}: {error}" for sample, error in failed]
        else:
            lines.append("No sample failed to run.")
        retried = [r for r in results if r.get("errors")]
        if retried:
            lines += ["", "Samples that gave a result only when run again, with the errors "
                      "of the failed runs:", ""]
            lines += [f"- sample {r['sample']}: {'; '.join(r['errors'])}" for r in retried]
        lines.append("")
    lines += ["![Core current over the mismatch samples](img/mismatch.png)", ""]
    DOCUMENT.write_text("\n".join(lines))
    print(f"mismatch: wrote {DOCUMENT}", flush=True)
    plot(data, low, high)


def plot(data, low, high):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(data), figsize=(4.2 * len(data), 3.2), dpi=80,
                                squeeze=False)
    for axis, (corner, (trimmed, untrimmed)) in zip(axes[0], data.items()):
        bins = np.linspace(min(low, *trimmed, *untrimmed) - 0.02,
                           max(high, *trimmed, *untrimmed) + 0.02, 41)
        axis.hist(untrimmed, bins=bins, alpha=0.6, label="untrimmed, code 8")
        axis.hist(trimmed, bins=bins, alpha=0.6, label="after trim")
        for limit in (low, high):
            axis.axvline(limit, color="k", linestyle="--", linewidth=1)
        axis.set_xlabel("core current (mA)")
        axis.set_ylabel("samples")
        axis.set_title(f"{corner}, {len(trimmed)} samples", fontsize=9)
        axis.legend(fontsize=7, loc="upper left")
        axis.grid(True, alpha=0.3)
    figure.suptitle("Core current, extracted core and DAC; generated by make mismatch",
                    fontsize=9)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    plt.close(figure)
    print(f"mismatch: wrote {PLOT}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--report-only", action="store_true",
                        help="write the record from the kept results without running")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= WORKERS:
        parser.error(f"at most {WORKERS} workers")
    low, high = limits()
    if not args.report_only:
        run_record(args.corners, args.samples, args.workers)
    write_document(args.corners, args.samples, low, high)
    return 0


if __name__ == "__main__":
    sys.exit(main())
