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

## Fix on the lifted core

Open. Moving R6's base moves both corners together and cannot bring both
into 575 to 635 mV, whose ratio is 1.104. The spread needs a term in VREF
that moves against M2's threshold, and the row stays missed until then.

On the drawn and extracted core (`make signoff` on commit 330caa9) the
untrimmed VREF at code 16 reads 599.1, 641.4 and 565.5 mV at tt, ss and ff,
all about 3.5 mV below the schematic's; the ratio of ss to ff is 1.134, as
before.

## Process window of the level-shift core

The level-shift core (note on the offset gain) and the narrow output leg
(note on the pMOS share) narrow the spread. The trim bench at tt, at the
four MOS corners with typical passives and at ss and ff with both passive
corners gives the values below (`make crossings` on the circuit of commit 299679b,
extracted core, no mismatch, 27 C and 1.2 V, code in brackets). The locked
ss_m40c_1v08 carries the wcs passives and ff_85c_1v32 the bcs passives.

| MOS corner | wcs passives (mV) | typical passives (mV) | bcs passives (mV) |
|---|---|---|---|
| ss | 626.18, trimmed 599.87 (8) | 642.86, trimmed 598.87 (3) | 665.80, trimmed 609.51 (0) |
| sf | | 642.10, trimmed 601.52 (4) | |
| tt | | 598.81, trimmed 598.81 (16) | |
| fs | | 561.92, trimmed 600.45 (29) | |
| ff | 550.85, trimmed 594.42 (31) | 564.57, trimmed 600.33 (28) | 583.83, trimmed 599.32 (21) |

Codes 0 and 31 scale VREF by 0.9141 and 1.0801 of code 16, so an untrimmed
VREF from 553.6 to 658.6 mV trims into 598 to 602 mV, a ratio of 1.190 with
its geometric centre at 603.8 mV. The geometric mean of ss and ff with
typical passives is 602.45 mV. Centring R6's base on it would raise the
base by 0.22 %, a fifth of one of its 85 units, so the base stays at 85
whole units. That leaves 15.7 mV (2.4 %) of room at ss and 11.0 mV (1.9 %)
at ff, and 86 units would leave 1.4 % at ss and 3.0 % at ff. Both locked
rows trim_centre and accuracy_mismatch_corners are met on this core.

With crossed passives the resistor term adds to the threshold term. The
ratio of ss with bcs to ff with wcs passives is 1.209, past the trim's
1.190, so no base brings both into the range, and each stays 7.2 mV above
and 2.8 mV below it. This is the case that the Semper-bias architecture,
section 4.1, expects outside the range for any sum of this kind. The
attempts on the offset gain (five) and on the pMOS share (seven), and the
centring above, are its recorded attempts, and it stays listed in
signoff/pending.
