# Semper-bias crossings

## 1 Runs

The wake, loop, psrr and startup benches run outside CI at every process corner (ss, ff, sf, fs) crossed with -40 and 85 C and 1.08 and 1.32 V, with the passives typical, and again with the passives crossed against the transistors (ss with bcs, ff with wcs). The trim bench runs at ss with bcs and at ff with wcs passives. The configuration is crossings/crossings.toml, which includes signoff/semper_bias.toml and its locked limits and adds the crossing corners; it stays out of signoff/ because CI runs every configuration there. All figures are from the schematic, without mismatch, and are regenerated with:

    make crossings

<!-- runs -->
