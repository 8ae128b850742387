"""Whole-circuit bench: trim, power-up and a CW tone through the amplifier."""

import sys

from .. import bench, ngspice, plan, transient


def main():
    ctx = ngspice.context()
    print(f"whole: trimming at {ctx.corner}", file=sys.stderr)
    code, _ = bench.trimmed_code(ctx)
    print(f"whole: code {code}, transient from power-up", file=sys.stderr)
    (ctx.workdir / "whole.raw").unlink(missing_ok=True)
    ngspice.run(ctx, "whole", ngspice.load_deck(ctx, "whole", code=code))
    vectors = ngspice.read_raw(ctx.workdir / "whole.raw")[0]["vectors"]
    amplitude = transient.sine_amplitude(vectors["time"], vectors["v(rfout)"], plan.F0)
    gain = transient.gain_db(amplitude, transient.emf_amplitude(plan.P_TEST_DBM))
    print(f"code = {code}")
    print(f"out_amplitude_mv = {amplitude * 1e3:.4f}")
    print(f"gain_db = {gain:.4f}")


if __name__ == "__main__":
    main()
