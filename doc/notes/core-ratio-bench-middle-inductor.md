# Core: the ratio bench kept the former middle inductor

## Seen

After the tank split, `signoff run signoff/lna_core.toml` failed its slice_ratio row: 2.36 % at ff_cold against the core's own 2 %, with 0.58 to 1.69 % at the other corners.

## Cause

The core's block bench (`benches/lna_core_ratio.spice`) writes the top level's inductors as `.param` values, and LM was still 17 nH there while the core's copies of 25 R_LM had moved to 383 ohm for 10 nH. M1 then saw 26 ohm of drop in its drain against 15.3 ohm in the copies, which the bench read as ratio error.

## Fix

The bench's LM is 10 nH. The same run then reads 0.10 % at tt, 1.39 % at ss_cold, 1.68 % at ss_hot, 1.72 % at ff_cold and 1.08 % at ff_hot, and the layout fault is still caught (`signoff run signoff/lna_core.toml`, SIGNOFF PASS).
