# Core layout, first DRC

## Seen

The first GDS of layout/sb_core.py passed LVS (80 devices and 14 ports) but the kit's deck, run by `signoff run signoff/sb_core.toml --only drc,lvs,pex`, found four kinds of error:

- M3.d and Pin.f_M3 at the top bus: the track of vg, a port with a single stub, was 0.4 um long, under the 0.144 um2 of Metal3 area, and its port label reached past its end.
- V2.b on the wide supply tracks: the two vias where a 0.8 um track meets its spine stood 0.21 um apart, under 0.22.
- LU.a in both pMOS rows: the deck counts a well tie only where nSD covers its N+ Activ, and the ties drawn from Activ alone did not count. Once counted, ten 1u/4u units between two ties still left P+ Activ more than 20 um from a tie.

## Cause

Sizes of the script taken without the kit's rule table at hand: no shortest track, a via pair spaced by a quarter of the track width, and well ties drawn as the kit's ntap1 PCell is drawn, without nSD.

## Fix

Every track is at least TRACK_MIN (1 um) long and each port label sits inside its track; the vias across a wide track are spaced by VN_A + VN_B; the well ties carry nSD, and each pMOS row holds a tie after every five units. The script checks every MOS row for ties at its ends and at most TIE_PITCH (2 x (LU_B - 2 um)) apart before it writes the GDS. The deck then found no error.
