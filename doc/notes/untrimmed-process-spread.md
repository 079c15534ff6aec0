# Untrimmed VREF leaves the trim window at ss and ff

## Seen

Before trim, with no mismatch, VREF at code 16, 27 C and 1.2 V was 602.80 mV
at tt_27c_1v20, 645.06 mV at ss_m40c_1v08 and 569.09 mV at ff_85c_1v32
(`signoff sim --samples 0 --corner C signoff/semper_bias.toml trim`,
attempt 19). The project row trim_centre (575 to 635 mV) is missed at ss and
ff. The first-cut core with the same OTA and mirror gave 624.67 mV at ss and
593.02 mV at ff. With source resistors under the lift sinks (attempt 22 of
the note on lift sinks and the pair's offset gain) the same bench gives
602.68, 644.94 and 569.04 mV at tt, ss and ff, so the row is still missed at
ss and ff.

## Cause

The spread is the threshold spread of M2. V(b) - V(s) at 27 C is 317.9,
290.0 and 266.8 mV at ss, tt and ff (core_terms, attempt 19), and the sum
that trim scales is about 406 mV at tt, so V(b) alone moves it by +6.9 % and
-5.7 %. In a balanced Banba sum the total is close to the gate-source voltage
extrapolated to 0 K, so its process spread is that of the threshold, and
the steeper slope of V(b) at ss (-0.290 against -0.188 mV/K at ff) adds to
it. The mirror ratio of the output leg to the a leg moves by only +-0.5 %
(0.988, 0.992 and 0.997 at ss, tt and ff in a transient deck built from the
drift bench's netlist).

The trim range is fixed by the specification's 0.5 % step: code 0 is
-8 % and code 31 +7.5 % of code 16. The ratio of 645.06 to 569.09 mV is
1.133 against the range's 1.168, so the best centring leaves about 9 mV of
room at each end, 1.3 times the 6.85 mV sigma that the resized OTA and mirror
reached on the first-cut core.

## Fix

Open. Moving R6's base moves both corners together and cannot bring both
into 575 to 635 mV, whose ratio is 1.104. The spread needs a term in VREF
that moves against M2's threshold, and the row stays missed until then.

On the drawn and extracted core (`make signoff` on commit 330caa9) the
untrimmed VREF at code 16 reads 599.1, 641.4 and 565.5 mV at tt, ss and ff,
all about 3.5 mV below the schematic's; the ratio of ss to ff is 1.134, as
before.
