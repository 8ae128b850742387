"""Whole-circuit bench: trim, power-up and a CW tone through the amplifier."""

import sys

from .. import bench, ngspice, transient

FREQUENCY = 2.44e9
P_IN_DBM = -25.0
RAMP_S = 50e-9
RF_START_S = 350e-9
STOP_S = 450e-9
WINDOW_S = 40e-9

# Trapezoidal steps warp the output match's resonance: against 4 ps, a 10 ps
# step moved the gain by 0.01 to 0.04 dB at ss_hot and ff_cold, and steps of
# about 50 ps under error control by -0.5 and +0.7 dB.
MAX_STEP_S = 10e-12


def deck(ctx, code):
    body = f"""* power-up at code {code}, then a CW tone
{bench.pins(code, en=1, test_en=0, test_sel=0, tramp=RAMP_S)}
{bench.cw_ports(P_IN_DBM, FREQUENCY, RF_START_S)}
.control
set num_threads=1
set filetype=ascii
save v(rfout) v(rfin)
tran {MAX_STEP_S:g} {STOP_S:g} {STOP_S - WINDOW_S:g} {MAX_STEP_S:g}
write whole.raw v(rfout) v(rfin)
.endc
"""
    return ngspice.deck(ctx, "whole circuit from power-up", body)


def main():
    ctx = ngspice.context()
    print(f"whole: trimming at {ctx.corner}", file=sys.stderr)
    code, _ = bench.trimmed_code(ctx)
    print(f"whole: code {code}, transient to {STOP_S * 1e9:.0f} ns", file=sys.stderr)
    ngspice.run(ctx, "whole", deck(ctx, code))
    vectors = ngspice.read_raw(ctx.workdir / "whole.raw")[0]["vectors"]
    time = vectors["time"]
    amplitude = transient.sine_amplitude(time, vectors["v(rfout)"], FREQUENCY)
    gain = transient.gain_db(amplitude, transient.emf_amplitude(P_IN_DBM))
    print(f"code = {code}")
    print(f"out_amplitude_mv = {amplitude * 1e3:.4f}")
    print(f"gain_db = {gain:.4f}")


if __name__ == "__main__":
    main()
