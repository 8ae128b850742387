# Sign-off run time with the model bench

## Seen

With the model bench added, a clean `make check` took about 35 minutes, against the aim of 30. The spec check of lna.toml took 1441 s and its faults 448 s. In the fault check the model fault's five corners ran two at a time, in three rounds of about 2.5 minutes, while the two rf faults had finished after 90 s.

## Cause

The sign-off gives each planted fault an equal share of its cores (8 // 3 = 2), and a share is not handed on when a fault finishes. The model bench costs about 110 s a corner alone (three CW transients on the extracted core, of which the two detector levels run 40 ns each).

In the spec check the runs start in the order of the limits file's rows (rf, bias, detector, power, whole, model), so the 150 bias samples run before the transients of the detector and whole benches. Listing the benches in another order in lna.toml did not change it, and was taken back.

## Fix

`make signoff` runs `signoff run -j 10`, so that each fault gets 3 cores and the model fault runs in two rounds. On a clean clone the faults then took 298 s and the spec check 1244 s, and the whole of `.ci/run` about 27 minutes. The benches and their figures are unchanged.
