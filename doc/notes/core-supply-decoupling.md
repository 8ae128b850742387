# Core: supply decoupling against the 1 nH supply lead

## Seen

With the first value of Cdec (one 30 × 30 µm MIM, 1.8 pF), S21 at tt was 12.8 dB and K fell to 4.6. With three such MIMs (5.4 pF), S21 collapsed to −1.3 dB and NF rose to 3.2 dB.

## Cause

Ld returns to VDD, which reaches the supply through the 1 nH and 0.1 Ω of the package. Cdec and that lead form a parallel resonance with a Q of about 100, which is 3.7 GHz for 1.8 pF and 2.2 GHz for 5.4 pF. Near it, a large impedance sits in series with Ld and detunes the output match.

## Fix

Cdec is 20 MIMs of 30 × 30 µm (36 pF), which moves the resonance to 0.84 GHz, where the input and output capacitors give no gain. At 2.44 GHz VDD then sees about 2 Ω. With 18 pF, the in-band S22 already worsens from −13.7 dB to −9.6 dB.

## Command

Keep only the first one or three `xcdec` instances in a copy of the top level and run the rf bench on it. On the committed values:

    signoff sim signoff/lna.toml rf --corner tt --samples 0
