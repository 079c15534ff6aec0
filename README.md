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

The table below holds every figure of the specification that is measured so far. All come from one full run of `make signoff` (signoff 1.6c, `signoff run` of signoff/semper_bias.toml and signoff/sb_core.toml) on the schematic of the commit that carries this table, with junction areas and estimated wire loads, since no layout exists yet. Accuracy and drift figures are after trim, untrimmed figures are at code 16, and mismatch runs use 30 fixed seeds. Open rows are listed in signoff/pending with their reasons.

| row | limit | tt_27c_1v20 | ss_m40c_1v08 | ff_85c_1v32 | state |
|---|---|---|---|---|---|
| wake from PD, after trim (us) | at most 25 | 13.6 | 15.7 | 14.1 | met |
| wake from supply ramp, after trim (us) | at most 25 | 16.2 | 19.6 | 13.3 | met |
| injector current once running (nA) | at most 1 | 2.2e-5 | 1.2e-8 | 5.7e-3 | met |
| enabled supply current (uA) | at most 12, typical | 9.86 | | | met |
| power-down current (nA) | at most 200 | 3.7 | 0.27 | 79.1 | met |
| VREF after trim (mV) | 598 to 602 | 599.5 | 599.9 | 599.5 | met |
| VREF after trim, 30 mismatch samples (mV) | 598 to 602 | 598.53 to 601.53 | | | met |
| VREF before trim, mismatch sigma (mV) | reported | 17.2 | | | reported, over the plan's 5.5 |
| VREF before trim, no mismatch (mV) | 594 to 606, typical | 602.7 | | | met |
| drift after trim (ppm/C) | at most 150 | 53.3 | 124.4 | 135.1 | met |
| drift after trim (ppm/C) | stretch, at most 40, typical | 53.3 | | | missed |
| drift spread, mismatch sigma (ppm/C) | reported | 37.6 | | | reported |
| largest VREF error over temperature, after trim (mV) | at most 18 | 2.2 | 5.6 | 8.3 | met |
| phase margin (deg) | at least 50 | 74.1 | 72.4 | 70.0 | met |
| PSRR at 10 kHz (dB) | at least 30 | 39.0 | 34.0 | 41.4 | met |
| PSRR at 1 MHz (dB) | stretch, at least 20 | 32.6 | 31.8 | 32.9 | met |
| model agreement, logic bench, reset test, flow | | not built | | | open |

The project's own rows from the same run are listed next. The crossed wake rows run at ss_m40c_1v08 with 1.32 V and at ff_85c_1v32 with 1.08 V.

| row | limit | tt_27c_1v20 | ss_m40c_1v08 | ff_85c_1v32 | state |
|---|---|---|---|---|---|
| wake from PD and from the ramp, margin (us) | at most 20 | 13.6, 16.2 | 15.7, 19.6 | 14.1, 13.3 | met |
| injector fires per wake, PD and ramp | at most 1 | 1, 1 | 1, 1 | 1, 1 | met |
| crossed wake from PD and from the ramp (us) | at most 25 | | 18.3, 21.6 | 16.8, 14.5 | met |
| final VREF of both wakes against the DC value (%) | at most 0.5 | 1.8e-5 | 1.2e-4 | 6.9e-5 | met |
| power-down current budget (nA) | at most 100 | | | 79.1 | met |
| leakage of the VREF, M2 and M1 gate switches (nA) | at most 1 each | | | 7.4e-8, 2.9e-5, 3.4e-4 | met |
| VREF at the loop and PSRR operating point, code 16 (mV) | 558 to 652 | 602.7 | 649.2 | 577.6 | met |
| VREF before trim, no mismatch, trim room (mV) | 575 to 635 | 602.7 | 644.9 | 569.0 | missed at ss and ff |
| VREF after trim, 30 mismatch samples (mV) | 598 to 602 | | 598.37 to 624.66, 4 out | 573.97 to 601.31, 8 out | missed |
| start-up yield over 30 mismatch samples, 27 C and -40 C | 1 | 1.0, 1.0 | | | met |
| planted fault d1_switch_to_vss caught | | caught | | | met |

The trim rows at ss and ff are missed because the untrimmed VREF moves with the threshold of M2 (644.9 and 569.0 mV at code 16) and the untrimmed sigma of 17 mV is three times the plan's budget; both are analysed in the notes on the untrimmed process spread and on the lift sinks' mismatch. One pass of `make signoff` took 528 s on 8 cores; the whole of .ci/run is given in section 4.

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

`make nodeset` regenerates benches/nodeset.inc, the operating-point hints of the DC and AC benches, from a settled transient at ss_m40c_1v08 at 1.08 V and 1.32 V; run it after a change to any cell.

`make crossings` runs the wake, loop, psrr, startup and trim benches outside CI at the crossings of process, temperature, supply and passives, and rewrites the figures of doc/crossings.md (about 10 minutes on 8 cores).

One pass of .ci/run on a fresh clone, with an empty HOME, took 595 s on 8 cores, of which the sign-off took about 530 s and the project's own tests 57 s.

## 5 Documents

doc/design_review.rst keeps the review of the plan and the cases found later, with their fixes and the runs that cover them. doc/notes/ keeps one note for every design failure met, with its cause and fix. A note's figures come from the run it names; where it names none, they come from exploration decks run on the schematic during design, which are not kept in the project, and not every such figure records its trim code.
