# Top level: operating point of the bias loop

## Seen

After the resonant middle inductor went in, the rf bench's noise deck at ss_cold logged "source stepping failed" and ngspice fell back to a transient operating point (code 8, schematic). The first cure, `itl1=1000`, converged it, but on the extracted DAC every operating point then took 2.5 times as long: the trim deck of one sample ran in 47 s against 18 s, because each point still ended in gmin stepping after a thousand Newton steps.

## Cause

The DAC's start-up kick and the cascode-bias loop give Newton no path from an all-zero start, so every operating point of the full circuit needs gmin stepping. At ss_cold a plain gmin and source stepping also failed once.

## Fix

The configuration's ngspice options are `rshunt=1e12 noopiter`: a 1 Tohm shunt on every node, which moved no figure (S21 15.00 against 15.00 dB, NF 2.566 against 2.565 dB at ss_cold), converges the ss_cold deck, and noopiter goes to gmin stepping at once. Local runs read the same options from the configuration.

## Command

    signoff sim signoff/lna.toml rf --corner ss_cold
