# Wake from PD stays above the OTA input range at the slow corner

## Seen

At ss_m40c_1v08 the wake after PD ended at VREF 993.1 mV, while the wake after
the supply ramp ended at 701.5 mV (code 31), so wake_final read 41.6 %
(`signoff sim --corner ss_m40c_1v08 signoff/semper_bias.toml wake`,
schematic). The same deck with more nodes saved showed the path: once the
injector released at 76 us, vg fell on from 0.46 to 0.40 V, the mirror legs
reached 1.3 uA against their settled 0.62 uA, and a and b rose to 0.93 and
0.90 V. The OTA tail then sat at VDD, a stayed 31 mV above b, and nothing
moved for the remaining 50 us.

## Cause

The OTA output hold (xmio) fades with the injectors over about 3 us after
release and sources about 100 nA into o1 there. The OTA sink, biased from vg,
grows as vg falls, and with o1 held up nothing answers it, so vg overshoots.
At ss, -40 C and 1.08 V the OTA input pair has only about 0.6 V of common-mode
range above ground, and once a and b pass it the pair cuts off and the loop
has no gain. The state is held by leakage on o1 and is an equilibrium of the
whole circuit.

A weaker hold removed the state but cost the wake elsewhere (exploration decks
on the schematic, code 31, wake after the ramp / after PD): with xmio at 60 um
length the ramp wake took 25.2 us at tt_27c_1v20 and 25.7 us at ff_85c_1v32;
at 50 um the PD wake took 26.0 us at ss_m40c_1v08; at 45 um the state
remained. Stopping the hold or the supply-driven pull-down at release also
removed it but slowed the ramp wake at tt_27c_1v20 to 24 to 31 us.

## Fix

A pMOS (xmcb) with its gate on b and its source on VDD replicates the input
condition of the OTA: it conducts at every operating point and turns off when
b nears the top of the OTA's input range. Its drain then falls and a weak pMOS
(xmex, 0.3u/8u) pulls vg up until b is back inside the range. The detector's
sink copies half of the leaker master and returns to pd, so it draws nothing
in power-down.

With it both wakes at ss_m40c_1v08 end at 701.54 mV and the injector fires
once in each: ramp / PD 19.2 / 23.3 us, wake_final 7.7e-5 % (`signoff sim -j 3
--corner tt_27c_1v20,ss_m40c_1v08,ff_85c_1v32 signoff/semper_bias.toml wake`,
schematic). The PD wake at this corner is now 23.3 us, inside the
specification's 25 us but above the 20 us margin.
