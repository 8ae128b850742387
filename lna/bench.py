"""Pin settings, slice readings and trim shared by the command benches."""

from . import ngspice, transient, trim as trimming

TRIM_TARGET_A = 100e-6
SLICE_FORCE_OHM = 10.0
OPEN_OHM = 1e12


def bits(code):
    if not 0 <= int(code) <= 15 or int(code) != code:
        raise ValueError(f"trim code {code} is not a 4-bit code")
    return [(int(code) >> bit) & 1 for bit in range(4)]


def pins(code, en=1, test_en=0, test_sel=0, rforce=None, tramp=1e-9):
    """Parameter lines for the fixture: trim code, enables, TEST forcing and ramp."""
    if rforce is None:
        rforce = SLICE_FORCE_OHM if (en and test_en and test_sel) else OPEN_OHM
    b = bits(code)
    return (f".param b0={b[0]} b1={b[1]} b2={b[2]} b3={b[3]}\n"
            f".param en={en} test_en={test_en} test_sel={test_sel}\n"
            f".param rforce={rforce:g} tramp={tramp:g}\n")


def cw_ports(p_dbm, frequency, start=0.0):
    """A CW tone from a 50 ohm source on rfin, and a noiseless 50 ohm load on rfout."""
    emf = transient.emf_amplitude(p_dbm)
    return (f"vrf rf_emf 0 dc 0 sin(0 {emf:.6g} {frequency:g} {start:g})\n"
            "rsource rf_emf rfin 50\n"
            "rload rfout 0 50 noisy=0\n")


def alter_code(code):
    """Control lines that change the trim code of a loaded circuit."""
    b = bits(code)
    return "\n".join(f"alterparam b{bit}={b[bit]}" for bit in range(4)) + "\nreset\n"


def slice_currents(ctx, codes=range(16), name="slice"):
    """Slice current drawn from the 0.9 V tester through TEST, for each code.

    Every code runs in one ngspice session, so that a mismatch sample is the
    same for all of them. The slice sinks the current, so it leaves the
    tester's source at its positive node and i(vforce) reads it negative.
    """
    codes = list(codes)
    lines = ["* slice mode, RF ports terminated", pins(codes[0], en=1, test_en=1, test_sel=1),
             "rsource rfin 0 50", "rload rfout 0 50", ".control", "set num_threads=1"]
    for code in codes:
        lines.append(alter_code(code))
        lines.append("op")
        lines.append("let islice = -i(vforce)")
        lines.append(f"echo slice_{code} = $&islice")
    lines += [".endc"]
    body = "\n".join(lines)
    run = ngspice.run(ctx, name, ngspice.deck(ctx, "slice current per code", body))
    return {code: run.figure(f"slice_{code}") for code in codes}


def trimmed_code(ctx, name="trim"):
    """Trim the bias code as production does, against this sample and corner."""
    readings = slice_currents(ctx, name=name)
    result = trimming.trim(lambda code: readings[code], TRIM_TARGET_A)
    return result.code, readings
