# Supply rejection of the translinear loop

## Seen

The psrr bench at typical gave 27.8 dB, flat from 10 kHz to 1 MHz, against the specification's 30 dB at 10 kHz. A DC supply sweep showed r4 and r5 moving 6 mV per 100 mV of VDD, while the core without the correction moved VREF by only 4 mV/V.

## Cause

The drains of the follower xmf and the output device xm4 followed VDD. Drain-induced barrier lowering in those short devices moved the correction current with the supply, and the replicas carried it into R4 and R5.

## Fix

Drain cascodes (xmcf and xmc4) hold both drains near 0.3 V. They are biased from VREF, which is quiet and needs no bias leg of its own. Every translinear device now has a 4 um channel. The psrr bench at typical then gave 43.9 dB at 10 kHz (schematic).
