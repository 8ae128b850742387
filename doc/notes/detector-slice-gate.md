# Slice gate drop at ss_cold

## Seen

In slice mode at ss, 1.62 V and -20 C, with the tester holding TEST at 0.9 V and 130 µA flowing, a transmission gate that relies on its PMOS left the slice output SLICE far too low. A PMOS of 100 µm alone left SLICE at -0.02 V, and with a 20 µm NMOS beside it SLICE sat at 0.70 V. The slice cascode MSC needs its drain well above the 0.4 V at its source.

## Cause

With its source at 0.9 V, the PMOS has Vsg = 0.9 V, which is below its threshold at ss and -20 C. The NMOS, whose gate is at VDDA, works as a source follower in weak inversion, since its Vgs is 1.62 V minus SLICE and its threshold rises with SLICE through the body effect. Its drop shrinks only logarithmically with width. Tying the PMOS well to SLICE gained about 10 mV and was not kept.

## Fix

The NMOS of the slice gate is 100 µm wide (20 fingers of 5 µm), and the PMOS stays at 40 µm for the typical and fast corners.

| Case | SLICE (V) | MSC Vds (V) | MSC Vdsat (V) |
|---|---|---|---|
| ss_cold, 1.62 V, ideal 130 µA sink | 0.764 | | |
| ss_cold, code 15, whole amplifier (128.9 µA) | 0.764 | 0.367 | 0.117 |
| tt, code 8, whole amplifier (102.5 µA) | 0.891 | 0.511 | 0.118 |

MSC keeps 250 mV above its Vdsat at ss_cold, against the 100 mV that the headroom rule asks for.

## Command

The gate alone was swept with an ideal current sink on SLICE and 0.9 V through 10 Ω on TEST at ss_cold, tt and ff_hot. The whole-amplifier figures are operating points in slice mode with `lna.bench.pins(15, en=1, test_en=1, test_sel=1)` at ss_cold.
