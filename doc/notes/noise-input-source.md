# Noise bench without an AC input

## Seen

After the noise bench was moved onto the settled operating point (the note
on AC benches on an unsettled operating point), `signoff sim -j 1
signoff/semper_bias.toml noise --corner tt_27c_1v20 --samples 0` stopped
with "Noise input source vsup has no AC value" and "noise simulation(s)
aborted", and the bench gave no figure.

## Cause

The settled deck drives the supply from a ramp with a DC value and no AC
value. ngspice's .noise refers the output noise to an input source and
aborts when that source has no AC magnitude, although the output noise
itself does not depend on it. The rejection bench had the same deck and
was not affected, because it sets the supply's AC magnitude itself before
its analysis.

## Fix

The noise analysis now sets `acmag=1` on vsup before its three .noise runs.
On the circuit of commit 299679b the bench gives 2.80 uV/sqrt(Hz) at 1 kHz,
122 uV rms from 0.1 to 10 Hz and 660 uV rms from 10 Hz to 100 kHz at
tt_27c_1v20, with the operating point 4.5e-5 % from the settled VREF.
