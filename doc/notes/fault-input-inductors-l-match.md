# Planted fault: Lg and Ls exchanged, after the L-match

## Seen

With the L-match at the input, the exchange of Lg (4.5 nH) and Ls (2.5 nH) no longer takes S21 under 10 dB: it reads 12.69 dB at tt, 12.30 at ss_cold, 11.53 at ss_hot, 12.96 at ff_cold and 12.43 at ff_hot at the design's codes, where the 7 nH design fell to 3.5 to 5 dB. Its worst in-band S11 is -8.81, -8.98, -8.87, -7.65 and -8.23 dB.

## Cause

A larger Ls no longer moves Re{Zin} much, because the Miller term of M1's resonant drain sets it, and the shunt MIM keeps the input near 50 ohm with a shorter Lg, so the gain falls by only about 2 dB.

## Fix

The fault stays the same slip and is now aimed at the row that catches it: s11 at ff_cold, where the trimmed rf bench on the patched copy reads -7.65 dB against the -8 dB limit (`signoff sim signoff/lna.toml rf --corner ff_cold` on a patched copy). The exchange of C1 and C2 is caught by s21 at ff_cold and ff_hot (8.13 and 7.50 dB at the design's code; 7.50 dB at ff_hot in the trimmed rf bench).
