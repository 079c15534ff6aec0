# Semper-bias

Semper-bias is a curvature-compensated, all-CMOS, current-mode 600 mV voltage reference macro for IHP SG13G2. It runs from a 1.2 V rail (1.08 to 1.32 V) over -40 to 85 C, has a power-down pin with fast wake and a 5-bit trim, and biases the laser driver and TIA of an optical-link transceiver. A 1:8 sg13_lv nMOS pair and a pMOS mirror form a PTAT and a CTAT current, a subthreshold translinear loop forms I_PTAT squared over I_REF to bias two replicas of M2 that feed R4 and R5 back into the core, and the reference current is copied into a trimmed rhigh R6.

```
 PD, TRIM[4:0] --> sb_ctrl --pd_buf, pdb, sh[4:0]------------------------+
                                                                          |
 VDD -+-> sb_mirror: pMOS legs on vg into a, b and VREF (k = 4), R1 to R5 |
      |        ^ vg                                                       |
      |    sb_ota: pMOS pair, folded onto pMOS loads, pMOS output on vg   |
      |        ^ a, b                                                     |
      +-> sb_core: M1 (8 units) and M2, replicas M6 and M7, translinear   |
      |            PTAT-squared generator cascoded from VREF              |
      +-> sb_startup: sense on M2, injector into tail, b and a vg pull-down,
      |               power-down switches                                 |
      +-> sb_trim: R6 base and binary segments shunted at the ground end <+
                 VREF --> 5 pF load
```

## 1 Results

The table below holds every figure of the specification that is measured so far. All come from one full run of `signoff run signoff/semper_bias.toml` (signoff 1.6c) on the schematic, with junction areas and estimated wire loads, since no layout exists yet. Accuracy and drift figures are after trim, untrimmed figures are at code 16. Open rows are listed in signoff/pending with their reasons.

| row | limit | tt_27c_1v20 | ss_m40c_1v08 | ff_85c_1v32 | state |
|---|---|---|---|---|---|
| wake from PD, after trim (us) | at most 25 | 15.4 | 19.3 | 14.6 | met |
| wake from supply ramp, after trim (us) | at most 25 | 17.1 | 21.1 | 16.0 | met |
| injector current once running (nA) | at most 1 | 3.8e-5 | 2.2e-8 | 6.2e-3 | met |
| enabled supply current (uA) | at most 12, typical | 7.4 | | | met |
| power-down current (nA) | at most 200 | 6.6 | 0.7 | 129 | met |
| final VREF of both wakes against the DC value (%) | at most 0.5 | 1.8e-6 | 4.1e-5 | 2.4e-5 | met |
| VREF after trim (mV) | 598 to 602 | 600.0 | 599.0 | 599.3 | met |
| VREF after trim, 30 mismatch samples (mV) | 598 to 602 | 598.6 to 601.4 | | | met |
| VREF before trim, mismatch sigma (mV) | reported | 19.1 | | | reported |
| VREF before trim, no mismatch (mV) | 594 to 606, typical | 600.0 | | | met |
| VREF before trim, no mismatch, trim room (mV) | 575 to 635 | 600.0 | 626.8 | 590.5 | met |
| drift after trim (ppm/C) | at most 150 | 517 | 237 | 994 | open |
| drift after trim (ppm/C) | stretch, at most 40, typical | 517 | | | missed |
| drift spread, mismatch sigma (ppm/C) | reported | not measured | | | open |
| largest VREF error over temperature, after trim (mV) | at most 18 | 29.6 | 15.7 | 47.0 | open |
| phase margin (deg) | at least 50 | 70.1 | 73.9 | 67.3 | met |
| VREF at the loop and PSRR operating point, code 16 (mV) | 558 to 652 | 600.0 | 628.7 | 637.4 | met |
| PSRR at 10 kHz (dB) | at least 30 | 43.5 | 45.2 | 44.8 | met |
| PSRR at 1 MHz (dB) | stretch, at least 20 | 28.5 | 27.8 | 29.1 | met |
| start-up yield over 30 mismatch samples | 1 | 1.0 | | | met |
| model agreement, logic bench, reset test, flow | | not built | | | open |

The drift spread was not measured because one mismatch sample of the drift bench stopped with 'Timestep too small', and 2 of the other 29 (samples 1 and 21) read 470 and 461 mV at -40 C, stalled in a false low state (see the design note "Mismatch samples stall in a false low state when cold"). One pass of .ci/run on a fresh clone took 255 s on 8 cores, of which the sign-off's spec runs took 210 s and the project's own tests 39 s.

## 2 Pins

The macro's pins are listed below.

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| PD | input | power-down, active high; VREF is tied to VSS and every current stops |
| TRIM4 to TRIM0 | input | trim code, VREF rises with the code, 0.5 % (about 3 mV) per step |
| VREF | output | 600 mV after trim, for a 5 pF load |

## 3 Blocks

Each block is one hand-written SPICE subcircuit in cells/, and the top level is cells/semper_bias.sp. The ports below extend the plan where a block needed more.

| block | ports | added to the plan |
|---|---|---|
| sb_ctrl | VDD VSS PD TRIM4..TRIM0 pd_buf pdb sh4..sh0 | pd is named pd_buf, because ngspice folds PD and pd together |
| sb_startup | VDD VSS pd pdb vg tail b o1 nb d1 pp p4 gin nr g3 r4 r5 VREF | every node that power-down ties |
| sb_ota | VDD VSS inp inn vg out tail o1 nb pd pdb | out (opened by the loop bench), o1 and nb for power-down, pd as the return of its sinks and folds, pdb for the fold master's switch |
| sb_mirror | VDD VSS vg a b d1 r4 r5 out s | s, the core's source node, as the return of R1 to R5 |
| sb_core | VDD VSS vg b d1 r4 r5 pp p4 gin nr g3 ref s | translinear nodes for power-down, ref for the cascodes, s for the lifted pair's sources |
| sb_trim | out VSS VDD sh4..sh0 | none; the top level ties the VDD port to pdb, which holds its dummy switches off in power-down |
| semper_bias_open | the macro's pins, drive, vg | the macro with the OTA output brought out for the loop bench |

The translinear generator in sb_core holds no local feedback loop: its input diode, follower, floating diode and output device are driven from current sources, and its only return path runs through M6, M7, R4 and R5 into a and b, inside the OTA loop that the loop bench opens with the correction in place.

sb_ctrl has synthesisable RTL in rtl/sb_ctrl.sv. Its SPICE netlist of kit standard cells is hand-written, as are all cells except the base of sb_trim, whose unit lines were typed out by a shell loop and now stand as one device.

## 4 Use

The project needs the sign-off command `signoff`, installed on the machine, and ngspice, Icarus Verilog and Yosys with the IHP SG13G2 PDK under PDK_ROOT. Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

The main job, the whole-circuit wake bench at typical, prints the final VREF and the wake times:

    make wake

The tests and the sign-off, as CI runs them:

    make check

`make test` runs only the project's own tests (the measurement code in tools/semper and the RTL build).

`make nodeset` regenerates benches/nodeset.inc, the operating-point hints of the DC and AC benches, from a settled transient at ss_m40c_1v08; run it after a change to any cell.

## 5 Documents

doc/design_review.rst keeps the review of the plan and the cases found later, with their fixes and the runs that cover them. doc/notes/ keeps one note for every design failure met, with its cause and fix. A note's figures come from the run it names; where it names none, they come from exploration decks run on the schematic during design, which are not kept in the project, and not every such figure records its trim code.
