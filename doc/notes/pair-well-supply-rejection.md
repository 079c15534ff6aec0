# Pair well and supply rejection

## Seen

Tying the wells of the OTA input pair to the tail raised the phase margin by about 3 degrees, but the psrr bench then read 34.9 dB at 10 kHz at tt_27c_1v20 instead of 40.6 dB with the wells on VDD (schematic, code 16), against a budget of 36 dB.

## Cause

With the wells on the tail, the well-to-substrate capacitance of the two 256 um2 devices loads the tail node, which the supply reaches through the tail source. The path was not traced further.

## Fix

The pair's wells stay on VDD.

## Seen again at the slow corner

After the OTA was resized for mismatch, the psrr bench read 23.6 dB at 10 kHz
at ss_m40c_1v08 against the specification's 30 dB, with 45.9 and 47.0 dB at
tt_27c_1v20 and ff_85c_1v32 (`signoff sim -j 3 --samples 0 --corner
tt_27c_1v20,ss_m40c_1v08,ff_85c_1v32 signoff/semper_bias.toml psrr`,
schematic, code 16). The rejection fell at 20 dB per decade from about 1 kHz,
down to 5 dB at 100 kHz, and rose again to 32.6 dB at 1 MHz.

## Cause

An AC run of the psrr deck at ss_m40c_1v08 showed vg departing from VDD by
10.2 mV per volt at 10 kHz against 1.5 mV per volt at 100 Hz, and VREF
following it through the output leg and R6. In weak inversion most of the
pair's gate capacitance is to its well, so with the wells on VDD the supply
drives a current into a and into b, and the two nodes answer with different
impedances. The pair of 16u/16u had doubled that capacitance. Three changes on
the same deck confirm it: a tail of longer channel changed nothing (23.6 to
24.4 dB), a pair of 32u/16u fell to 20.0 dB, and a pair of 16u/8u rose to
34.0 dB. Wells on the tail gave 37.0 dB at ss but only 31.8 dB at tt, and the
well capacitance on the tail stretched the wake after the ramp to 27 to 30 us.

## Fix

The pair is 16u/8u with its wells on VDD. The psrr bench now reads 39.0,
34.0 and 41.1 dB at 10 kHz at tt_27c_1v20, ss_m40c_1v08 and ff_85c_1v32 (same
command), and the loop bench gives phase margins of 73.8, 71.7 and 70.1
degrees. The pair's share of the untrimmed sigma rises by about the square
root of two (mismatch-budget note).
