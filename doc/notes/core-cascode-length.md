# Core: cascode length and the slice drain voltage

## Seen

With M2, MSC and MRC at the minimum length of 0.15 µm, M1's drain sat at 0.465 V in slice mode at tt and code 8, while the slice input MS had 0.418 V on its drain. The core ran 1.04% above 25 times the slice without mismatch, which takes half of the 2% allowed for the systematic ratio error before any resistor or corner error.

## Cause

MSC works with about 0.5 V across it behind the 0.9 V tester, while M2 has about 1.4 V. At L = 0.15 µm the drain-induced barrier lowering is strong enough that MSC needs about 45 mV more gate-source voltage than M2 for the same current density, so MS's drain sits lower than M1's, and MS conducts less through its own output conductance.

## Fix

M2, MSC and MRC are drawn at L = 0.2 µm, away from the model's bin edge at 0.18 µm. The ratio error without mismatch fell to 0.53%, and the cost at tt is under 0.1 dB of NF and none of S21. The slice keeps its 1:25 copy of M2 (two of its 50 fingers).

## Command

Change `l=0.2` to `l=0.15` on `xm2`, `xmsc` and `xmrc` in a copy of the core, then:

    python3 -m lna.sizing --mismatch

which prints `slice_ratio_nominal_pct` (0.53 on the committed core).
