# Trim bench tolerance

## Seen

With the default reltol, VREF converged only to about 0.6 mV at each code of the block trim bench. That is a large part of a 3 mV trim step, so the printed step sizes could be no better than that.

## Cause

reltol of 1e-3 on a 600 mV node allows 0.6 mV of error at every solution, and a step is the difference of two such solutions.

## Fix

The block trim bench (trim_steps) sets tight tolerances (reltol = 1e-7, vntol = 1e-9, abstol = 1e-15) before its operating points.
