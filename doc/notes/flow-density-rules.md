# Flow density rules on sb_ctrl

## Seen

The flow bench (`signoff sim signoff/semper_bias.toml flow`, commit fa90bf7) routes sb_ctrl on a 100 x 100 um die with no routing DRC and no antenna violation. The flow's KLayout check (`make drc`, deck sg13g2_minimal) of the final GDS gives 13 markers, and every one is a density rule: AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k and M1Fil.h/k to M5Fil.h/k. Each marks the whole die. Every other rule of the deck is clean.

## Cause

The stock fill of the platform (density_fill with its fill.json) places Metal2 to TopMetal2 fill at 13 to 17 % of the die and none on Metal1, Activ or GatPoly, while the rules ask for 35 % and more. They are chip-wide rules on the global density and on any 800 x 800 um window, which a block of 19 cells can meet only with the fill of the chip around it.

## Fix

None in the block. The flow bench prints the density markers as density_markers and counts every other marker of the deck, with the routing DRC, the antenna nets, the placement and global-route violations and the final slew, capacitance, fanout and timing violation counts, in violations. Sign-off itself runs the kit's density rules on a block only with decks.density after fill, so the same split holds there. The fill of the macro and of the chip must meet these rules.
