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

The table below holds every figure of the specification. All come from one full run of `make signoff` (signoff 1.6c, `signoff run` of signoff/semper_bias.toml, signoff/sb_core.toml and signoff/process_window.toml) on commit 0dbb8cc, whose circuit, layout and benches are those of the commit that carries this table. Every row simulates the drawn core sb_core from its extracted netlist (Magic, capacitance only), with the other blocks from their schematics, junction areas and estimated wire loads between blocks. Accuracy and drift figures are after trim, untrimmed figures are at code 16, and mismatch runs use 30 fixed seeds. The model and logic rows are marked by what they judge: the model against the extracted core, and the RTL of sb_ctrl in Icarus and in the OpenROAD flow. Open items are listed in signoff/pending with their reasons.

| row | limit | tt_27c_1v20 | ss_m40c_1v08 | ff_85c_1v32 | state |
|---|---|---|---|---|---|
| wake from PD, after trim (us) | at most 25 | 14.9 | 18.6 | 15.0 | met |
| wake from supply ramp, after trim (us) | at most 25 | 15.1 | 17.7 | 15.2 | met |
| injector current once running (nA) | at most 1 | 2.2e-5 | 1.2e-8 | 5.7e-3 | met |
| enabled supply current (uA) | at most 12, typical | 11.18 | | | met |
| power-down current (nA) | at most 200 | 4.2 | 0.33 | 89.7 | met |
| VREF after trim (mV) | 598 to 602 | 600.4 | 601.4 | 600.6 | met |
| VREF after trim, 30 mismatch samples (mV) | 598 to 602 | 598.35 to 601.66 | | | met |
| VREF before trim, mismatch sigma (mV) | reported | 10.9 | | | reported, over the plan's 6 |
| VREF before trim, no mismatch (mV) | 594 to 606, typical | 600.4 | | | met |
| drift after trim (ppm/C) | at most 150 | 38.7 | 56.6 | 116.1 | met |
| drift after trim (ppm/C) | stretch, at most 40, typical | 38.7 | | | met |
| drift spread, mismatch sigma (ppm/C) | reported | 28.6 | | | reported |
| largest VREF error over temperature, after trim (mV) | at most 18 | 3.1 | 3.7 | 9.0 | met |
| phase margin (deg) | at least 50 | 61.0 | 57.5 | 60.2 | met |
| PSRR at 10 kHz (dB) | at least 30 | 43.8 | 47.1 | 46.9 | met |
| PSRR at 10 kHz, drawn core alone (dB) | at least 30 | 43.8 | 47.1 | 46.9 | met (signoff/sb_core.toml) |
| PSRR at 1 MHz (dB) | stretch, at least 20 | 35.2 | 34.3 | 35.6 | met |
| model against transistors after trim, largest VREF difference over -40 to 85 C (mV), model | at most 1.5 | 0.42 | 0.36 | 0.63 | met |
| logic bench, failed checks, model and RTL | 0 | 0 | | | met |
| reset test, unknown outputs, RTL in Icarus | 0 | 0 | | | met |
| flow violations of sb_ctrl, routed | 0 | 0 | | | met |
| worst slack of sb_ctrl at the slow and fast Liberty corners, 5 % derate (ns) | at least 0 | 0.833, 0.641 | | | met |

The project's own rows from the same run are listed next, all on the extracted core. The crossed wake rows run at ss_m40c_1v08 with 1.32 V and at ff_85c_1v32 with 1.08 V.

| row | limit | tt_27c_1v20 | ss_m40c_1v08 | ff_85c_1v32 | state |
|---|---|---|---|---|---|
| wake from PD and from the ramp, margin (us) | at most 20 | 14.9, 15.1 | 18.6, 17.7 | 15.0, 15.2 | met |
| injector fires per wake, PD and ramp | at most 1 | 1, 1 | 1, 1 | 1, 1 | met |
| crossed wake from PD and from the ramp (us) | at most 25 | | 15.3, 13.7 | 17.5, 17.8 | met |
| final VREF of both wakes against the DC value (%) | at most 0.5 | 6.2e-5 | 3.3e-5 | 2.0e-5 | met |
| power-down current budget (nA) | at most 100 | | | 89.7 | met |
| leakage of the VREF, M2 and M1 gate switches (nA) | at most 1 each | | | 4.4e-8, 5.8e-5, 7.3e-4 | met |
| VREF at the loop and PSRR operating point, code 16 (mV) | 558 to 652 | 600.4 | 631.0 | 592.9 | met |
| VREF before trim, no mismatch, trim room (mV) | 575 to 635 | 600.4 | 628.6 | 584.6 | met |
| VREF after trim, 30 mismatch samples (mV) | 598 to 602 | | 598.33 to 601.49 | 598.42 to 601.62 | met |
| start-up yield over 30 mismatch samples, 27 C and -40 C | 1 | 1.0, 1.0 | | | met |
| model as shipped against transistors after trim, largest VREF difference over -40 to 85 C (mV), model | at most 1.5 | 0.42 | | | met |
| planted faults d1_switch_to_vss, trim_shunts_crossed, shunt_polarity and pair_drain_crossed caught | | caught | | | met |

The plain MOS corners with typical passives have a configuration of their own, signoff/process_window.toml, which runs the trim bench at ss, sf, fs and ff (27 C, 1.2 V) and the drift bench at ff with typical passives at 1.08, 1.2 and 1.32 V, in about two minutes. In the same full run its row accuracy_plain_corners gave 599.44, 599.24, 599.32 and 599.90 mV after trim at ss, sf, fs and ff, within 598 to 602 mV, its row drift_fast_typical gave 113.6, 116.0 and 117.6 ppm/C, within 150 ppm/C, and the configuration ended in SIGNOFF PASS.

The core keeps the drains of the pair and the replicas above their gates by a level shift, whose current is a share of the leg current and a copy of I_PTAT, put in and taken out beside R1. The PTAT share makes the shift grow with temperature, so M1 keeps at least 4.2 VT across it at 85 C at every MOS corner with typical and paired passives, while a and b stay within the OTA's input range at ss, -40 C and 1.08 V (note on M1's headroom at 85 C). Every offset reaches VREF with a gain of 12.34 (core_terms on the schematic, commit 0dbb8cc) against 17.09 on the earlier core, whose drain lifts returned through R1 (core_terms on commit eb40c0f). The untrimmed sigma is 10.9 mV, over the plan's 6 mV, and the gain is over the plan's 8. The note on the offset gain gives its attempts and the term that limits both. The output leg of the mirror is built from narrow stacked units whose ratio follows the pMOS corner, so that the untrimmed VREF at ss and sf, and at fs and ff, differs by at most 3.4 mV (crossings on commit 61bf41b, note on the pMOS share). One pass of `make signoff JOBS=6` took 26 minutes 7 seconds on 8 cores (1139 s for the rows and 296 s for the three faults of the macro); the whole of .ci/run is given in section 7.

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
| sb_core | VDD VSS vg b d1 r4 r5 pp p4 gin nr g3 ref s | translinear nodes for power-down, ref for the cascodes, s for the pair's sources |
| sb_trim | out VSS VDD sh4..sh0 | none; the top level ties the VDD port to pdb, which holds its dummy switches off in power-down |
| semper_bias_open | the macro's pins, drive, vg | the macro with the OTA output brought out for the loop bench |

The translinear generator in sb_core holds no local feedback loop: its input diode, follower, floating diode and output device are driven from current sources, and its only return path runs through M6, M7, R4 and R5 into a and b, inside the OTA loop that the loop bench opens with the correction in place.

sb_ctrl has synthesisable RTL in rtl/sb_ctrl.sv. Its SPICE netlist of kit standard cells is hand-written, as are all cells except the base of sb_trim, whose unit lines were typed out by a shell loop and now stand as one device.

## 4 Drawn core

The core sb_core is drawn by layout/sb_core.py, one klayout.db script that places IHP's PCells one at a time and writes build/layout/sb_core.gds (`make layout`, about a second; `make signoff` and so CI build it from source first, and no GDS is committed). The core is 244.2 x 327.4 um:

![Drawn core](doc/sb_core_layout.png)

The picture is made from the GDS by layout/plot_core.py (`make plots`). From the bottom: the four rhigh level shifts of the pair and the replicas, each bent into 8 segments, and then Ry and Rs; the thin-oxide shift sinks with their master in the middle; the pair's 5 x 7 array; the thin-oxide cascodes; the translinear loop with the x and reference mirrors; two rows of pMOS PTAT copies, the squarer's output mirror flanked by the PTAT shares of the shift sources, the reference copy and the leg shares of the shift sources in one NWell. In the array M2 sits at the centre with the eight M1 units around it, so that both centroids coincide (the script stops if they differ by a database unit), the replicas M6 and M7 stand in M2's row with its orientation, the PTAT copy MNP beside the 3 x 3, and dummies fill the ring and the spare places. Min and M4 (sharing y) and MF and M3 (sharing x) are each four fingers interdigitated ABBA ABBA. Every gate leaves its device at the top on Metal2 and every source and drain at the bottom on Metal4, into buses of Metal3 tracks between the rows; nets in more than one bus are joined by Metal2 spines left of the rows, where the ports are labelled on Metal3 in the schematic's order.

signoff/sb_core.toml (kind analog) judges the drawn core alone: zero DRC errors in the kit's KLayout deck, an LVS match of 93 devices and 14 ports, extraction with 1649 fF of wiring, and its row core_psrr_10k met at the three corners (43.8, 47.1 and 46.9 dB, table above); its run of section 1 ended in SIGNOFF PASS. The planted fault pair_drain_crossed (tests/faults/pair_drain_crossed.patch, built with `make layout`) draws one M1 unit's drain on b, and LVS catches it.

The project writes no script of its own that measures LU.b (a substrate tie within 20 um of every N+ area) or the wide-metal spacings M1.e, Mn.e and Mn.f: signoff's drc runs the kit's KLayout deck, which holds these rules, and it found no violation. The layout script draws them by construction: a tie at both ends of every MOS row and at most 36 um apart (LU_B less 2 um on each side), nSD on the well ties that LU.a counts, and the spacing of every pair of tracks taken from the rules named MN_B, MN_E and MN_F by the wider track's width. The specification asks for such a script, so the item stays listed in signoff/pending with this reason. No other layout rule is skipped; antenna and density rules are not run by signoff on this block, as its report says.

The extraction renames devices (X0, X1 and so on) and keeps net names, so the whole-circuit benches probe nets or schematic devices outside the core: the wake deck reads the mirror's leg into b, and the startup deck judges the pair by V(g2) - V(g1). The design benches core_terms and mismatch_terms read devices inside the core and run with `signoff sim --schematic`.

## 5 Model

The real-number SystemVerilog model (model/semper_bias.sv with model/sb_reference.sv) takes PD, TRIM[4:0], the supply and the temperature and gives VREF with its settling after PD falls or the supply ramps. It instantiates rtl/sb_ctrl.sv, so the decoding in the path is the RTL's. VREF is k R6(code) times the leg current, whose product with R2 is the sum of the CTAT term V(a) - V(s), the PTAT term (R2/R1)(V(a) - V(d1)) and the correction (R2/R5)(V(a) - V(r5)), each cubic in temperature, plus a supply term. The wake is a dead time followed by the output pole R6 x 5 pF, placed so that VREF enters the 0.5 % band at the wake time measured at the corner. The Semper-bias real-number model document (doc/model.md) gives the equations, every parameter with the block run that gives it, and the bench.

The command bench model runs, at each corner, the core loop with VREF on a bench source at seven temperatures, sb_trim alone at every code and one wake of the whole macro, fits the parameters, runs the model in Icarus over -40 to 85 C at the code that the transistor trim chooses, and compares it with the transistors over the same grid. The largest difference is 0.42, 0.36 and 0.63 mV at tt, ss and ff (table above). The same bench runs the model once more exactly as shipped, with no defparam, on the defaults of sb_reference.sv, which `make model-defaults` writes from the bench at tt_27c_1v20. The row model_shipped holds that run within 1.5 mV of the transistors at tt_27c_1v20, and the full run gives 0.42 mV, with wakes of 14.74 and 14.23 us after PD and after the ramp against 14.72 and 14.23 us on the transistors at code 16. The planted fault trim_shunts_crossed crosses the shunt outputs of bits 4 and 2 in the netlist of sb_ctrl: the transistor trim still lands near 600 mV, but where the chosen code has those bits unequal the model at that code is 12 steps away, and model_agreement fails by 39.6 mV at tt_27c_1v20 in the fault run of the same full run and stays within its limit at ss and ff, where the codes of the normal run (8 and 21) set both bits alike.

## 6 Control logic

sb_ctrl is combinational (pd = PD, pdb = ~PD, shunt = ~TRIM). The logic bench (benches/logic_tb.sv, run in Icarus by benches/logic.py) places it inside the model at 27 C and 1.2 V and checks the following.

| check | pass condition |
|---|---|
| PD high | VREF below 1 mV |
| wake after PD falls and after a 1 us supply ramp, at code 31 | within 0.5 % of the final value in at most 25 us |
| trim steps, codes 0 to 31 and back | each within 0.2 of a step of 0.5 % of VREF(16) |
| VREF at code 16 | 558 to 652 mV |
| one trim insertion, nearest code to 600 mV | 598 to 602 mV |
| pd, pdb and shunt | equal to the function of sb_ctrl at every step |

The reset test in the same bench starts with PD high and TRIM, the supply and the temperature unknown, sets them one at a time, and counts every X or Z bit on pd, pdb and shunt and every VREF that is not a finite number. pd and pdb are checked before TRIM is set, because power-down must not wait for the trim. The planted fault shunt_polarity (shunt = TRIM) gives 428 failed checks in the fault run of the full run of section 1.

The flow bench (benches/flow/run.py) takes rtl/sb_ctrl.sv through the stock OpenROAD flow for ihp-sg13g2 in $FLOW_HOME, in the run folder, with the settings below.

| setting | value |
|---|---|
| corners | CORNERS = slow fast (sg13g2_stdcell slow 1.08 V 125 C, fast 1.32 V -40 C) |
| clock | virtual, 10 ns |
| input budget | 40 % of the period at most and 0.5 ns at least, driven by sg13g2_inv_1 |
| output budget | 40 % of the period; 0.1 pF on pd and pdb, 0.03 pF on each shunt |
| derate | set_timing_derate -early 0.95 -late 1.05 |
| die | 100 x 100 um, for the platform's power grid |
| kit settings | tracks 0.48 / 0.42 um on Metal1 to Metal5, layer adjustment 0.3, filler cells without decap, HOLD_SLACK_MARGIN 0.1 ns |

In the full run of section 1 the routed block has no routing DRC and no antenna violation, and its worst slack is 0.833 ns at slow and 0.641 ns at fast (both hold; setup has 1.258 ns at slow), from the flow's final database with its own parasitics. The flow's KLayout deck also marks 13 density rules (Activ, GatPoly and Metal1 to Metal5 density and fill), which are chip-wide rules that a block of seven cells cannot meet with its own fill. They are printed as flow.density_markers, kept out of flow.violations, and listed in signoff/pending (flow density rules note).

## 7 Use

The project needs the sign-off command `signoff`, installed on the machine, and ngspice, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, KLayout (its Python module klayout is pinned in requirements-test.txt, and the Makefile's venv takes it from the machine where it is installed), Magic and netgen with the IHP SG13G2 PDK under PDK_ROOT. The datasheet's pictures need matplotlib, which the venv installs from requirements-test.txt. Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

The main job, the whole-circuit wake bench at typical, prints the final VREF and the wake times:

    make wake

The tests and the sign-off, as CI runs them:

    make check

`make test` runs only the project's own tests (the measurement code in tools/semper, the model bench's fits, the model in Icarus, the readers of the logic and flow benches, the datasheet script and the RTL build).

`make layout` writes build/layout/sb_core.gds from layout/sb_core.py, and `make plots` redraws doc/sb_core_layout.png from it.

`make nodeset` regenerates benches/nodeset.inc, the operating-point hints of the DC and AC benches, from a settled transient at ss_m40c_1v08 at 1.08 V and 1.32 V, with the core's loop nodes at their level at tt_27c_1v20; run it after a change to any cell. `make model-defaults` rewrites the defaults of model/sb_reference.sv from the model bench at tt_27c_1v20 (tools/semper/model_defaults.py). It refuses to run while cells, layout, benches, tools or signoff differ from HEAD, because the file names the commit of its run.

`make datasheet` redraws the pictures of doc/datasheet.md and rewrites its generated table and captions from the folders of the last `make signoff`; it stops when the run's recorded inputs differ from the tree. `make noise` runs the output-noise bench (.noise at tt_27c_1v20, code 16, 5 pF) and the check that rhigh makes thermal noise, outside CI; the datasheet quotes their run.

`make crossings` runs the wake, loop, psrr, startup and trim benches outside CI at the crossings of process, temperature, supply and passives, and rewrites the figures of doc/crossings.md; JOBS sets the number of runs side by side (2 unless given). `make crossings-trim` runs and rewrites the trim table alone, in about a minute.

One pass of .ci/run on a fresh clone of commit e4f16ba, with an empty HOME, took 1599 s on 8 cores, of which the project's own tests took 93 s, the rows of signoff/semper_bias.toml 989 s and its planted faults 359 s. All three configurations ended in SIGNOFF PASS, and every figure of the macro's rows equals that of the run of section 1. The pass before the shift's PTAT share, on commit 6baa14f, took 931 s.

## 8 Documents

doc/datasheet.md is the macro's datasheet, with its curves from the last full run. doc/model.md describes the real-number model, its equations, parameters and bench. doc/design_review.rst keeps the review of the plan and the cases found later, with their fixes and the runs that cover them. doc/notes/ keeps one note for every design failure met, with its cause and fix. A note's figures come from the run it names; where it names none, they come from exploration decks run on the schematic during design, which are not kept in the project, and not every such figure records its trim code.
