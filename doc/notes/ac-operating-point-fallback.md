# AC benches on an unsettled operating point

## Seen

At ss, -40 C, 1.08 V with typical passives the loop and psrr decks gave
34.7 degrees and 22.6 dB at 10 kHz. Their operating point came from
ngspice's transient fallback, which stopped at VREF 649.0 mV while a wake
at the same crossing settles at 656.95 mV. The crossings table counted
the case as void, and the window of 558 to 652 mV on the operating point
admitted the unsettled state.

## Cause

The AC decks solved the operating point from the shared hints of
benches/nodeset.inc, which hold the state at ss_m40c_1v08. Away from that
corner Newton did not converge from them, and the transient fallback ended
before the core loop had settled. A fixed window on VREF cannot tell a
settled state from an unsettled one when the corner moves VREF by more than
the window's slack.

## Fix

Each AC bench (loop, psrr, noise) first runs a wake of its own at the
corner, from a supply ramp with PD held for 1 us and code 16, and writes
every node at the end with `wrnodev`. The AC deck takes those values as
`.nodeset` lines (tools/semper/settle.py). The operating point counts only
within 0.5 % of that wake's final VREF and with the current of M2 within
2 % of its settled value. A log that shows "Transient op" fails the run.

From the settled state the same crossing gives 52.7 degrees and 26.8 dB
(`signoff sim -j 2 --samples 0 crossings/crossings.toml loop` and `psrr`
at ss_m40c_1v08_typ, commit e7bd0c9), so the rejection there is a real
miss of 30 dB, now listed at its crossing. The fixed window of 558 to
652 mV on the operating point stays only at the three locked corners, as a
coarse check beside the bench's own.
