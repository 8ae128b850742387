# Core: slice ratio over the resistor corners with the resonant middle inductor

## Seen

With LM at 17 nH, Ls at 2.8 nH and copies of exactly 25 R_LM (652 ohm) and 25 R_Ls (107 ohm), the core's ratio bench read +0.62% at tt, +2.20% at ss_cold, +2.56% at ss_hot, -1.56% at ff_cold and -0.85% at ff_hot (signed, extracted core), against the 2% that the core's own configuration allows.

## Cause

The res_high_po copies follow the resistor corner (about +-15%), while the lumped inductor's series resistance does not. The copy of R_Ls sets the slice's gate-source voltage against M1's, so its share of the spread grows with Ls, and the larger LM adds its own share through the slice's drain voltage. The spread over the corners was 4.1%, and the tt offset of +0.6% put ss_hot over the budget.

## What was tried

Ratio bench on copies of the extracted core, signed error in %:

| Ls (nH) | R_Ls copy bar l (um) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 2.8 | 2.5 (25 R_Ls) | +0.62 | +2.56 | +2.20 | -1.56 | -0.85 |
| 2.8 | 2.3 | -0.02 | +1.89 | +1.47 | -2.15 | -1.37 |
| 2.5 | 2.1 (25 R_Ls) | +0.65 | +2.40 | +2.12 | -1.33 | -0.70 |
| 2.5 | 1.95 | +0.16 | +1.89 | +1.54 | -1.78 | -1.10 |
| 2.2 | 1.69 (25 R_Ls) | +0.64 | +2.20 | | -1.12 | |

## Fix

Ls 2.5 nH, with each copy of R_Ls 4% under 25 R_Ls (two bars of w 5.73 um and l 1.95 um, 92 ohm), which centres the error at tt between the resistor corners. The signed error now runs from -1.78% to +1.89%, inside the 2% budget with about 0.1% to spare; the crossings of the ranges are in doc/crossings.md.

## Command

    signoff sim signoff/lna_core.toml ratio
