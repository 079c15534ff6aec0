# Extracted core, probe names

## Seen

The first wake run with the extracted core (`signoff sim signoff/semper_bias.toml wake --corner tt_27c_1v20`) gave no value for any of its rows: ngspice stopped with 'no such vector branch'.

## Cause

The wake deck read M2's drain current as @n.xdut.xopen.xcore.xm2.nsg13_lv_nmos[ids]. Magic names the extracted devices X0, X1 and so on, so the extracted core has no xm2. Net names survive the extraction; device names do not.

## Fix

The branch current that the wake deck records (for the printed release_share only) is the mirror's leg into b, xmpb in sb_mirror, which stays a schematic block. It is positive into the core. No other bench probes a device inside the core; the operating-point hints name only nets, which the extraction keeps.
