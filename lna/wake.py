"""Power-down, wake-up and low-power figures of the bias-only run."""

import argparse
import re
import sys

import numpy as np

from . import bench, kit, ngspice, plan, transient
from .rf import MeasurementError

TOP = kit.ROOT / "cells" / "lna_top.spice"
WINDOW = 200e-9
# Settled windows end this long before the 50 % point of the edge that ends them
GUARD = 10e-9
CORE_BAND = 0.02
BIAS_BAND = 0.01
OFF_LIMIT_A = 1e-6
GAIN_BAND_DB = 1.0
# The held operating point must give the transient's core current to within this
HOLD_TOLERANCE = 0.01
# The supply lead rings after EN falls, and a 1 ns step leaves that ringing undamped at
# about 0.4 uA, so the off current is averaged over 10 ns, as a meter would, for the sleep time
SLEEP_AVERAGE = 10e-9
# A settled reference may move by this much between its window and the one before:
# a fraction of its value, or for the off current 50 nA
DRIFT = 2e-3
OFF_DRIFT_A = 50e-9
HOLD = """* bias held at the transient's values, through 1 H that is open at RF
vhold_g1 hold_g1 VSS dc 0
lhold_g1 hold_g1 g1 1
vhold_vcas hold_vcas VSS dc 0
lhold_vcas hold_vcas vcas 1
"""


def vector(vectors, name):
    """A vector of a raw file by its name, as ngspice may have typed it: NAME, v(NAME) or i(NAME)."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in vectors:
            return np.real(vectors[key])
    raise MeasurementError(f"no vector {name} in the raw file")


def held_top(path, top=TOP):
    """Write a copy of the top level whose g1 and vcas a DC source holds through 1 H."""
    text = top.read_text()
    ends = re.compile(r"^\.ends\s+lna_top\b", re.IGNORECASE | re.MULTILINE)
    matches = list(ends.finditer(text))
    if len(matches) != 1:
        raise MeasurementError(f"{top}: no single .ends lna_top")
    for net in ("g1", "vcas"):
        if not re.search(rf"\s{net}(\s|$)", text[:matches[0].start()], re.IGNORECASE):
            raise MeasurementError(f"{top}: no net {net} to hold")
    at = matches[0].start()
    path.write_text(text[:at] + HOLD + text[at:])
    return path


def timeline(vectors):
    """The edges of the run: tester level, EN and LOW_POWER, checked against the sequence."""
    time = vector(vectors, "time")
    found = {}
    for name in ("tester_level", "en_pin", "low_power_pin"):
        value = vector(vectors, name)
        high = float(np.max(value))
        if high <= 0:
            raise MeasurementError(f"{name} never rises")
        found[name] = transient.edges(time, value, high / 2)
    (force,), (release,) = counted(found["tester_level"], 1, 1, "the tester level")
    (wake, low_power_wake), (sleep,) = counted(found["en_pin"], 2, 1, "EN")
    (low_power,), _ = counted(found["low_power_pin"], 1, 0, "LOW_POWER")
    edges = {"force": force, "release": release, "wake": wake, "sleep": sleep,
             "low_power": low_power, "low_power_wake": low_power_wake, "end": float(time[-1])}
    order = list(edges)
    for first, second in zip(order, order[1:]):
        if not edges[first] < edges[second]:
            raise MeasurementError(f"edge {second} at {edges[second]:.4g} s comes before "
                                   f"{first} at {edges[first]:.4g} s")

    # check room for the two settled windows that end at each of these edges
    for first, second in (("force", "release"), ("wake", "sleep"), ("sleep", "low_power"),
                          ("low_power_wake", "end")):
        if edges[second] - edges[first] < 2 * WINDOW + GUARD:
            raise MeasurementError(f"{second} comes less than {2 * WINDOW + GUARD:g} s after "
                                   f"{first}")
    if edges["force"] < 2 * WINDOW + GUARD:
        raise MeasurementError("the tester level rises too soon after the start")
    return edges


def counted(found, rising, falling, what):
    up, down = found
    if len(up) != rising or len(down) != falling:
        raise MeasurementError(f"{what} rises {len(up)} and falls {len(down)} times, "
                               f"not {rising} and {falling}")
    return up, down


def settled(time, value, edge, what, limit=None):
    """The average over the window before an edge, after checking the window before it."""
    stop = edge - GUARD
    last = transient.window_average(time, value, stop - WINDOW, stop)
    before = transient.window_average(time, value, stop - 2 * WINDOW, stop - WINDOW)
    limit = DRIFT * abs(last) if limit is None else limit
    if abs(last - before) > limit:
        raise MeasurementError(f"{what} has not settled by {edge:.4g} s: {before:.5g} "
                               f"then {last:.5g}")
    return last


def wake_time(time, vectors, start, stop):
    """Settled core current and bias, and the time after start when each is in its band."""
    figures = {}
    times = {}
    for name, band in (("core_current", CORE_BAND), ("vb", BIAS_BAND), ("vcas", BIAS_BAND)):
        value = vector(vectors, name)
        final = settled(time, value, stop, name)
        figures[name] = final
        times[name] = transient.settle_time(time, value, start, stop - GUARD, final,
                                            band * abs(final))
    return figures, times


def bias_figures(vectors):
    """Figures of the bias-only run, and the bias to hold at the wake-up time and settled."""
    edges = timeline(vectors)
    time = vector(vectors, "time")
    off = vector(vectors, "off_current")
    test = vector(vectors, "test_pin")
    figures = {}

    # power-down, with TEST forced to 0 V and to VDDA, and on the meter after EN falls
    off_windows = {"0v": edges["force"], "vdda": edges["release"], "sleep": edges["low_power"]}
    offs = {name: settled(time, off, stop, f"off current ({name})", OFF_DRIFT_A)
            for name, stop in off_windows.items()}
    for name, value in offs.items():
        figures[f"off_{name}_ua"] = value * 1e6
    figures["off_current_ua"] = abs(transient.worst(offs)[1]) * 1e6
    figures["test_leak_0v_na"] = settled(time, test, edges["force"], "TEST leakage at 0 V",
                                         OFF_DRIFT_A) * 1e9
    figures["test_leak_vdda_na"] = settled(time, test, edges["release"],
                                           "TEST leakage at VDDA", OFF_DRIFT_A) * 1e9

    # wake-up at full power
    final, times = wake_time(time, vectors, edges["wake"], edges["sleep"])
    for name, value in times.items():
        figures[f"wake_{name.split('_')[0]}_us"] = value * 1e6
    _, wake = transient.worst(times)
    at = edges["wake"] + wake
    core_at = float(np.interp(at, time, vector(vectors, "core_current")))
    figures["wake_up_us"] = wake * 1e6
    figures["settled_core_ma"] = final["core_current"] * 1e3
    figures["supply_mw"] = settled(time, vector(vectors, "supply_power"), edges["sleep"],
                                   "full-power supply power") * 1e3
    figures["wake_core_error_pct"] = abs(core_at / final["core_current"] - 1) * 100

    # sleep: off current within 1 uA of zero
    centre, average = transient.moving_average(time, off, SLEEP_AVERAGE)
    figures["sleep_us"] = transient.settle_time(centre, average, edges["sleep"],
                                                edges["low_power"] - GUARD, 0.0, OFF_LIMIT_A) * 1e6

    # low-power mode at the same code
    low, low_times = wake_time(time, vectors, edges["low_power_wake"], edges["end"])
    figures["lp_wake_up_us"] = transient.worst(low_times)[1] * 1e6
    figures["lp_core_ma"] = low["core_current"] * 1e3
    power = settled(time, vector(vectors, "supply_power"), edges["end"], "low-power supply power")
    figures["lp_supply_mw"] = power * 1e3

    hold = {"wake": (float(np.interp(at, time, vector(vectors, "g1"))),
                     float(np.interp(at, time, vector(vectors, "vcas"))), core_at),
            "settled": (settled(time, vector(vectors, "g1"), edges["sleep"], "g1"),
                        final["vcas"], final["core_current"])}
    return figures, hold


def held_run(ctx, code, points, name="whole_held"):
    """Core current and S21 at the carrier with g1 and vcas held at each (g1, vcas) point."""
    if not points:
        raise MeasurementError("no bias to hold")
    top = held_top(ctx.workdir / "lna_top_held.spice")
    lists = {key: "( " + " ".join(f"{point[index]:.9g}" for point in points) + " )"
             for index, key in enumerate(("g1_points", "vcas_points"))}
    run = ngspice.run(ctx, name, ngspice.load_deck(ctx, "whole", top=top, code=code, held=1,
                                                   **lists))
    return [(run.figure(f"held_core_{index}"), run.figure(f"held_s21_db_{index}"))
            for index in range(len(points))]


def gain_figures(ctx, code, hold):
    """Gain at the wake-up time against settled, from S21 at the bias held at each."""
    print("whole: S21 at the bias held at the wake-up time and settled", file=sys.stderr)
    (core_wake, s21_wake), (core_settled, s21_settled) = held_run(
        ctx, code, [hold["wake"][:2], hold["settled"][:2]])
    error = abs(s21_wake - s21_settled)
    hold_error = transient.worst({"wake": core_wake / hold["wake"][2] - 1,
                                  "settled": core_settled / hold["settled"][2] - 1})[1]
    if abs(hold_error) > HOLD_TOLERANCE:
        raise MeasurementError(f"the held bias gives a core current {hold_error * 100:+.2f}% "
                               "from the transient's, so S21 is not at the transient's bias")
    if error > GAIN_BAND_DB:
        raise MeasurementError(f"S21 at the bias of the wake-up time is {error:.3f} dB from "
                               f"settled, outside {GAIN_BAND_DB:g} dB")
    return {"wake_s21_db": s21_wake, "settled_s21_db": s21_settled,
            "wake_gain_error_db": error, "hold_error_pct": abs(hold_error) * 100}


# Method check: a fine RF transient through the wake-up against S21 at the held bias
STUDY_OFFSETS = (150e-9, 200e-9, 250e-9, 300e-9, 360e-9, 400e-9, 500e-9, 650e-9, 800e-9,
                 1e-6, 1.5e-6, 2e-6)
STUDY_RUN = {"en_delay": 950e-9, "rf_start": 100e-9, "rf_stop": "4u", "rf_from": "900n"}
STUDY_WINDOW = 10e-9
STUDY_GRID = 5e-9


def rf_window(vectors, centre, frequency):
    """Gain, core current, g1 and vcas over the RF window centred on a time."""
    time = vectors["time"]
    start, stop = centre - STUDY_WINDOW / 2, centre + STUDY_WINDOW / 2
    t, out = transient.window(time, vectors["v(rfout)"], start, stop)
    amplitude = transient.sine_amplitude(t, out, frequency)
    values = {"gain_db": transient.gain_db(amplitude, transient.emf_amplitude(plan.P_TEST_DBM))}
    for name, key, sign in (("core", "i(vsupply)", -1), ("g1", "v(xlna.g1)", 1),
                            ("vcas", "v(xlna.vcas)", 1)):
        t, value = transient.window(time, vectors[key], start, stop)
        values[name] = sign * transient.cycle_average(t, value, frequency)
    return values


def study(corner="tt", schematic=False):
    """Gain through the wake-up from a fine RF transient, against S21 at the held bias."""
    cells = [kit.ROOT / "cells" / f"{name}.spice" for name in ngspice.LEAF_CELLS] \
        if schematic else None
    ctx = ngspice.local_context(kit.ROOT / "build" / "records" / f"wake_{corner}", corner,
                                cells=cells)
    description = ngspice.netlist_description(() if schematic else None)
    print(f"wake: trim at {corner}, {description}", flush=True)
    code, _ = bench.trimmed_code(ctx)
    print(f"wake: code {code}, RF transient at 10 ps from power-up with EN delayed "
          "(about 10 minutes on the schematic)", flush=True)
    ngspice.run(ctx, "whole_fine", ngspice.load_deck(ctx, "whole", code=code, **STUDY_RUN))

    # gain and bias through the wake-up of the RF run
    rf = ngspice.read_raw(ctx.workdir / "whole.raw")[0]["vectors"]
    (en,), _ = counted(transient.edges(rf["time"], rf["v(en_s)"],
                                       float(np.max(rf["v(en_s)"])) / 2), 1, 0, "EN")
    end = float(rf["time"][-1]) - STUDY_WINDOW
    final = rf_window(rf, end, plan.F0)
    grid = np.arange(STUDY_GRID, end - en, STUDY_GRID)
    windows = [rf_window(rf, en + offset, plan.F0) for offset in grid]
    gains = np.array([w["gain_db"] for w in windows])
    cores = np.array([w["core"] for w in windows])
    gain_wake = transient.settle_time(grid, gains, grid[0], grid[-1], final["gain_db"],
                                      GAIN_BAND_DB)
    core_wake = transient.settle_time(grid, cores, grid[0], grid[-1], final["core"],
                                      CORE_BAND * final["core"])

    # the bench's own bias-only run, from the same deck
    bias = ngspice.read_raw(ctx.workdir / "wake.raw")[0]["vectors"]
    figures, _ = bias_figures(bias)
    edges = timeline(bias)
    time = vector(bias, "time")
    bias_points = [(float(np.interp(edges["wake"] + offset, time, vector(bias, "g1"))),
                    float(np.interp(edges["wake"] + offset, time, vector(bias, "vcas"))))
                   for offset in STUDY_OFFSETS + (edges["sleep"] - GUARD - edges["wake"],)]
    rf_points = [rf_window(rf, en + offset, plan.F0) for offset in STUDY_OFFSETS] + [final]
    print("wake: S21 at the held bias of each time", flush=True)
    held = held_run(ctx, code, [(w["g1"], w["vcas"]) for w in rf_points] + bias_points,
                    name="whole_fine_held")
    count = len(rf_points)
    rf_held, bias_held = held[:count], held[count:]

    print(f"\nwake: {corner}, code {code}, {description}")
    print(f"RF transient: gain within {GAIN_BAND_DB:g} dB of settled after {gain_wake * 1e9:.0f} ns, "
          f"core current within {CORE_BAND * 100:g}% after {core_wake * 1e9:.0f} ns; "
          f"settled {final['gain_db']:.3f} dB and {final['core'] * 1e3:.4f} mA")
    print(f"bias-only run: wake-up {figures['wake_up_us'] * 1e3:.0f} ns (core current "
          f"{figures['wake_core_us'] * 1e3:.0f} ns, VB {figures['wake_vb_us'] * 1e3:.0f} ns, "
          f"VCAS {figures['wake_vcas_us'] * 1e3:.0f} ns)")
    print(f"S21 at the settled bias: {rf_held[-1][1]:.3f} dB (RF run), "
          f"{bias_held[-1][1]:.3f} dB (bias-only run)\n")
    print("| After EN (ns) | RF gain error (dB) | S21 error, RF run's bias (dB) | "
          "S21 error, bias-only run's bias (dB) | Core current, RF run (mA) | "
          "Core current, bias-only run (mA) |")
    print("|---|---|---|---|---|---|")
    for index, offset in enumerate(STUDY_OFFSETS):
        window = rf_points[index]
        core_bias = float(np.interp(edges["wake"] + offset, time, vector(bias, "core_current")))
        print(f"| {offset * 1e9:.0f} | {window['gain_db'] - final['gain_db']:+.3f} | "
              f"{rf_held[index][1] - rf_held[-1][1]:+.3f} | "
              f"{bias_held[index][1] - bias_held[-1][1]:+.3f} | {window['core'] * 1e3:.4f} | "
              f"{core_bias * 1e3:.4f} |")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.wake")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate every block from its schematic")
    args = parser.parse_args(argv)
    return study(args.corner, args.schematic)


if __name__ == "__main__":
    sys.exit(main())
