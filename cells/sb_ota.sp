* ==============================================================================
* sb_ota.sp  Two-stage Miller OTA holding a equal to b
* ==============================================================================
.subckt sb_ota VDD VSS inp inn vg out tail o1 nb pd pdb

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* Bias is copied from vg, so the amplifier has no current of its own until
* the core runs. Every nMOS source and load resistor returns to pd, which the
* control buffer holds at VSS while enabled and at VDD in power-down; with no
* drain-source voltage left, the sinks and folds stop leaking (they drew 41 nA
* at ff and 85 C with their sources on VSS). The start-up injector feeds the
* tail node directly, and in power-down sb_startup holds it low.
* Every offset here reaches VREF about 11 times (mismatch_terms), so the pair
* runs at gm/I near 19 /V (25 at ss and -40 C) and the loads are held near
* 4 /V by source resistors, not by area. A long load puts its gate capacitance
* on da and db, and loads of 8u/20u left 34 degrees of phase margin at ss.
xmt    tail vg   VDD  VDD sg13_lv_pmos w=2u l=10u   $ tail, I_leg / 2
* In weak inversion most of the pair's gate capacitance is to its well, which
* sits on VDD and so couples the supply into a and b, whose impedances differ.
* At 16u/16u the rejection at 10 kHz fell to 23.6 dB at ss and -40 C; a
* shorter channel cuts that capacitance, at a larger share of the untrimmed
* sigma. The 5 um channel also lowers the pair's source-gate voltage, which
* the tail needs at ss with bcs passives and 1.08 V, where a and b sit near
* 0.48 V. Wells on the tail instead cost rejection at typical and the wake
* (pair-well-supply-rejection note).
xmia   da   inp  tail VDD sg13_lv_pmos w=16u l=5u   $ pair, 80 um2
xmib   db   inn  tail VDD sg13_lv_pmos w=16u l=5u

* degenerated loads
* Each source resistor drops about 0.2 V at I_leg / 4 (0.23 V at ss and -40 C,
* where da still sits 0.26 V below tail), so gm R is 5 to 7 and each load
* counts 0.15 to 0.2 of its threshold mismatch at the input. Scale the
* resistors with 1 / I if the tail current moves.
xmla   da   da   sla  VSS sg13_lv_nmos w=6u l=10u
xmlb   db   db   slb  VSS sg13_lv_nmos w=6u l=10u
xrla   sla  pd   VSS rhigh w=2u l=1470u             $ about 1 MOhm, 2940 um2
xrlb   slb  pd   VSS rhigh w=2u l=1470u

* fold onto a pMOS-referenced node
* xmu and xmu2 stay undegenerated: a source drop there pulled du 0.16 to 0.28 V
* below o1, and the drain mismatch of xmla2 against xmlb2 gave 0.5 to 2.3 mV
* of systematic offset that moved with the corner.
xmla2  du   da   sla2 VSS sg13_lv_nmos w=6u l=10u   $ copy of the a side
xmlb2  o1   db   slb2 VSS sg13_lv_nmos w=6u l=10u   $ sinks from o1
xrla2  sla2 pd   VSS rhigh w=2u l=1470u
xrlb2  slb2 pd   VSS rhigh w=2u l=1470u
xmu    du   du   VDD  VDD sg13_lv_pmos w=8u l=20u   $ load master
xmu2   o1   du   VDD  VDD sg13_lv_pmos w=8u l=20u   $ sources into o1
* With the folds' resistors on pd, nothing held du in power-down and the
* slow corner's operating point did not converge. xsdu pulls it up
* as xso1 (in sb_startup) does o1, and the two match each other's leakage.
xsdu   du   pdb  VDD  VDD sg13_lv_pmos w=0.5u l=0.5u $ fold master off

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* A pMOS common source drives vg, so above the dominant pole vg follows VDD
* and the mirror gate-source voltage stays free of supply ripple. The output
* (out) is joined to vg one level up, where the loop bench opens it.
* The sink bias comes from vg, which closes a local positive loop of gain
* (gm/I of xmpb) / (gm/I of xmo). xmpb is degenerated and xmo runs wide in
* weak inversion to keep that gain near 0.15; at 0.7 it held the loop gain
* flat near 0 dB from 100 to 400 kHz and the loop rang.
* Eight sink units set about 1.15 uA, which carries the vg pole above the
* larger mirror legs and pulls vg down twice as fast after a release. The
* eight xmo units then run near the current density of xmu, so o1 sits
* about 30 mV above du and the fold copies without offset.
xmoa   out  o1   VDD  VDD sg13_lv_pmos w=4u l=10u
xmob   out  o1   VDD  VDD sg13_lv_pmos w=4u l=10u
xmoc   out  o1   VDD  VDD sg13_lv_pmos w=4u l=10u
xmod   out  o1   VDD  VDD sg13_lv_pmos w=4u l=10u
xmoe   out  o1   VDD  VDD sg13_lv_pmos w=4u l=10u
xmof   out  o1   VDD  VDD sg13_lv_pmos w=4u l=10u
xmog   out  o1   VDD  VDD sg13_lv_pmos w=4u l=10u
xmoh   out  o1   VDD  VDD sg13_lv_pmos w=4u l=10u
xmn2a  out  nb   pd   VSS sg13_lv_nmos w=1u l=10u   $ sink, eight units of the bias
xmn2b  out  nb   pd   VSS sg13_lv_nmos w=1u l=10u
xmn2c  out  nb   pd   VSS sg13_lv_nmos w=1u l=10u
xmn2d  out  nb   pd   VSS sg13_lv_nmos w=1u l=10u
xmn2e  out  nb   pd   VSS sg13_lv_nmos w=1u l=10u
xmn2f  out  nb   pd   VSS sg13_lv_nmos w=1u l=10u
xmn2g  out  nb   pd   VSS sg13_lv_nmos w=1u l=10u
xmn2h  out  nb   pd   VSS sg13_lv_nmos w=1u l=10u
xmpb   nb   vg   sb   VDD sg13_lv_pmos w=3u l=10u   $ bias leg from the mirror
xrsb   sb   VDD  VSS rhigh w=1u l=600u              $ about 0.8 MOhm, degenerates it
xmnb   nb   nb   pd   VSS sg13_lv_nmos w=1u l=10u   $ bias master

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* The pair and mirror legs put 1.3 pF more on each of a and b and 3.3 pF more
* on vg than the first cut, so f_u is held at 40 to 65 kHz and the zero raised
* with Rz. VREF settles at the loop's time constant after the injector
* releases; 61 um left the ramp wake at ss 0.05 us over its 20 us margin once
* the core's wiring was extracted, and 54 um rang (extracted wiring and wake
* note). The level-shift core's offset gain is about 1.5 times lower than the
* lifted core's, and its loop gain higher by the same factor. Cc grew from 58
* to 65 um for the phase margin, and Rz fell from 175 to 90 um for the gain
* margin at the phase crossover near 210 kHz. With Rz at 175 um that margin
* was 3 dB at ss and -40 C, and VREF rang at that frequency for 15 us after
* every wake; at 120 um one overshoot still cost the wake after PD 1 us.
xcc    o1   cz   cap_cmim w=65u l=65u               $ about 6.4 pF
xrz    cz   out  VSS rhigh w=1u l=90u               $ nulling, about 125 kOhm

.ends sb_ota
