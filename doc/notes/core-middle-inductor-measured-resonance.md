# Core: middle inductor resonance measured, not summed

## Seen

The rf bench gave the LM resonance as 1/(2 pi sqrt(LM (C_d1 + C_s2))), with both node capacitances read from the operating point, and printed 2.436 GHz at tt for the 7 nH LM. The current transfer of the cascode node, measured with 1 A injected at M1's drain and M1's gate and source and M2's drain at AC ground, peaked at 3.83 GHz (3.07) and was 1.50 at 2.44 GHz on the same extracted core and code (`rf_node` deck, tt, code 7).

## Cause

LM is a series element between two shunt capacitances, and M2's source, behind C_s2, is held near 1/gm2 by the cascode. The network is a pi section loaded on one side, so LM resonates mainly with C_d1, and adding C_s2 to it puts the computed resonance far too low.

## Fix

The rf bench now measures the peak of that current transfer from 0.5 to 10 GHz in 10 MHz steps, refined by a parabola through the three largest points, and prints lm_resonance_ghz, lm_transfer (at 2.44 GHz) and lm_transfer_peak. A peak on either end of the sweep stops the bench. The measurement is tested against the closed form of an ideal pi network, in Python and through ngspice, where the summed formula misses by more than 0.5 GHz. LM went from 7 to 17 nH: the measured resonance is 2.40 GHz at tt and 2.36 to 2.44 GHz at the other corners, with a transfer of 2.46 to 2.76 at 2.44 GHz (rf bench, extracted core).

## Command

    signoff sim signoff/lna.toml rf --corner tt
