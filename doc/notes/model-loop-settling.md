# Model bench core loop read before it settled

## Seen

The first model bench read each core loop point (the macro without sb_trim, VREF on a bench source) at the end of a 40 us wake from PD. At ss_m40c_1v08 and 85 C the output current was still moving at the read, so the bench's settling check stopped the run there (`signoff sim` of the model bench, extracted core, during its design).

## Cause

At ss_m40c_1v08 and 85 C the core loop settles with a time constant near 3 us after the injector releases, so 40 us left the current short of its final value by more than 1e-4 of itself over the last 10 us.

## Fix

Each point is read after 60 us. The check stays as it was: the bench stops when the output current moved by more than 1e-4 of itself over the last 10 us, or when V(a) - V(d1) is under two thermal voltages. With it, model_agreement reads 0.08, 0.07 and 0.25 mV at tt, ss and ff (`make signoff` on commit 5ba21a2).
