# Model: tank and tap left free by S21

## Seen

The first fit of the tank and tap to |S21| at codes 0 and 15 (2.04 to 2.84 GHz, tt) gave the same worst misfit, 0.139 dB, for different elements. With the tank inductance held at 8 nH, one start gave Rt = 914 ohm, C1 = 0.50 pF, C2 = 1.24 pF and another Rt = 538 ohm, C1 = 0.29 pF, C2 = 1.33 pF. With the inductance free, the misfit was the same at 4, 8 and 16 nH.

Once S22 was added (below) with 8 nH held, the tank's own capacitance Ct fell to the fit's floor of 0.1 fF at ss_cold and to 6.8 fF at ss_hot, with every figure of the bench unchanged.

## Cause

The magnitude of S21 of a parallel tank with a capacitive tap into 50 ohm fixes its centre, its Q and the pole of the tap, three numbers, while the elements are four once L is held. The gm of each code takes up the level. So the elements are free along one line, and the fitted parameters would change from run to run with no change to the model's S21. Because the model's input is a plain resistance, its tank must also take up the selectivity of the transistors' input match, so its elements are not those of the output network. At the slow corners that asks for less capacitance across 8 nH than the tap alone brings.

## Fix

The fit also matches the model's S22 at 2.44 GHz (one complex value, the mean of both codes) to the transistors'. That fixes the tap on the line without moving the fit of |S21|. S22 over the whole sweep is not used, because it carries only the output network's Q. The inductance is held at 6 nH, which leaves Ct between 0.13 and 0.31 pF at every corner. At tt three starts far apart now give Rt = 719 ohm, Ct = 0.249 pF, C1 = 0.592 pF and C2 = 1.161 pF, with the same 0.139 dB misfit. The bench's figures do not depend on the point chosen on the line: s21_error_db, p1db_dbm and iip3_dbm read the same with 8 nH and 6 nH at all five corners.

## Command

    signoff sim signoff/lna.toml model --corner tt

(and the other four corners), with the tank inductance of lna/model.py at 8 nH and at 6 nH.
