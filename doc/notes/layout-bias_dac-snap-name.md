# Bias DAC layout: a Tcl helper named snap

## Seen

`make layout-bias_dac` wrote a GDS and reported success, but the log held this line nine times, once for each generator cell (seven MOS sizes and two resistor groups):

    wrong # args: should be "snap value"

## Cause

The script defined its own `snap` procedure to round coordinates to the 0.005 um grid. Magic has a command of that name, and the kit's MOS generator calls it with no argument (`set savesnap [snap]`, then `snap internal`) to save and set the grid. The script's procedure replaced Magic's command, so the first call for each cell failed inside the generator. The error is printed without "Error parsing", so the Makefile's log check does not catch it.

## Fix

The helper is named `on_grid`. A script that draws with the kit's generators must not define a procedure under a name that Magic or the generators use (snap, box, paint, label, select and the like). `info commands NAME` in Magic shows whether a name is taken.

## Command

    make layout-bias_dac
    grep -c "wrong # args" build/mag/bias_dac.log    # 0
