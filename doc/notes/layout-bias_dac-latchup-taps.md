# Bias DAC layout: latch-up tap distance

## Seen

The first drawn bias DAC was LVS-matched and met both current rows, but `signoff run signoff/bias_dac.toml -j 2` failed drc on Magic's latch-up rules alone:

    fail bias_dac/LU.3: Magic: 226 of 'P-diff distance to N-tap must be < 15.0um (LU.3)'
    fail bias_dac/LU.2: Magic: 12 of 'N-diff distance to P-tap must be < 15.0um (LU.2)'

KLayout's deck reported nothing.

## Cause

The only taps were the n-tap ring round the unit array and logic pfets and the p-tap ring round the whole block. The array is about 65 um square inside its ring, so every unit more than 15 um from the ring had no tap in reach. The logic nfets run 22 um to the right of the p-tap ring's left side, and the ring's bottom side lies below the MIM, far from them.

## Fix

Every row now has a tap strip 0.5 um above the bottom of its bus band: an n-tap in each pfet and array row, a p-tap under the nfet and resistor row. Each strip is diffusion, contacts and local interconnect only, so the metal 1 risers and metal 2 tracks of the bus pass over it without touching it, and its local interconnect runs into both sides of its ring, which ties it to VDDA or VSS through the ring's own metal. The strips cost 0.8 um of height a row. The run then ended SIGNOFF PASS.

## Command

    make layout-bias_dac
    signoff run signoff/bias_dac.toml -j 2
