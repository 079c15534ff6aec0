=============
Design review
=============

The plan of the macro was reviewed by reading alone, against the specification and its locked limits, before any design work began. The findings R1 to R8 of that reading are kept here with the fixes as built, and the findings C1 to C4 of a second reading of the plan follow them. The table below gives each finding with its cover and status. Every figure in it comes from simulation in ngspice: a status names the run that made its figures, and the full run is ``make signoff`` on the commit that carries this file, which simulates the drawn core from its extracted netlist and the other blocks from their schematics, and the design figures of the fixes of R2 and R3 (leg currents, release points) come from block runs made during design whose decks are not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 33 18 12

   * - id
     - failing case
     - severity
     - fix as built, or reason for none
     - test or run that covers it
     - status
   * - R1
     - An nMOS common-source OTA output holds vg to ground above the dominant pole. Supply ripple then lands on the gate-source voltage of every mirror leg and only the loop gain rejects it, which gives 5 to 14 dB at 10 kHz against the specification's 30 dB.
     - serious
     - The OTA output is a pMOS common source (xmoa to xmod in sb_ota) whose Miller capacitor returns to o1, a node held by pMOS loads, so vg follows VDD above the dominant pole. The output leg is not cascoded, because at ss, 1.08 V and code 31 only about 0.43 V is left across it. Its 10 um channel keeps the supply term small instead. The first rejection run gave 27.8 dB at 10 kHz at typical. The drains of the translinear follower and output device followed VDD, and drain-induced barrier lowering moved the correction current. Cascodes biased from VREF and 4 um channels in the translinear loop fixed it.
     - Locked row psrr_10k at every corner, project row psrr_operating_point.
     - Met at every corner: 41.0 dB at 10 kHz at tt_27c_1v20, 33.2 dB at ss_m40c_1v08 and 43.6 dB at ff_85c_1v32 on the extracted core (``make signoff`` on the commit that carries this file; the schematic gives 40.2, 33.3 and 42.8 dB). After the OTA resize the slow corner fell to 23.6 dB through the pair's gate capacitance to its well, which a pair of half the channel length mended (pair-well supply rejection note). An earlier 4.8 dB at the slow corner came from an operating point that ngspice reached only through its transient fallback (see R8).
   * - R2
     - After PD falls, a and b both sit at 0 V and R2 = R3 keeps them equal. An injector that feeds only the OTA tail then leaves the direction of vg to the sign of the random offset, and with the wrong sign the core never starts. The wake bench has no mismatch and cannot show it.
     - serious
     - Injector legs source 44 to 68 nA into the OTA tail (xmit) and 57 nA (ss, -40 C) to 91 nA (ff, 85 C) into node b (xmib), so b rises while a stays at ground and the OTA is steered whatever its offset. A third leg pulls vg down with about 0.4 uA (see C2).
     - Project bench startup, wake from PD over 30 fixed mismatch seeds at typical, held by project row startup_yield at a minimum of 1.
     - Met at typical. 30 of 30 samples started at 27 C and at -40 C on the extracted core, judged by the pair's gate voltages since the extraction renames the core's devices (startup_yield and startup_yield_cold, ``make signoff`` on the commit that carries this file; extracted probe names note). The mismatch run at ss_m40c_1v08 and ff_85c_1v32 is not run.
   * - R3
     - When the offset raises vg, the core has three equilibria, and the unstable one can lie near 44 % of the operating current at ss and -40 C. An injector that releases below that point lets the core fall back to zero, and the macro hiccups.
     - serious
     - A sense copy of 1/8 of a mirror unit (xmss) against a leaker that copies (VDD - VGS) / R from its own rhigh leg, so that it follows the core over resistor corners and temperature. An inverter and a NAND with pdb square the decision, a weak NAND pull-up fades the injectors out, and half of the leaker is cut once released, so the injectors re-arm only under about 0.4 of the settled current.
     - ``wake.release_ua`` (printed), locked row startup_release, the startup mismatch run.
     - Met. The sense now copies M2 (E4), so the flat state with M1 and M2 off cannot release the injector. The injector fired once in every wake at the three corners and at both crossed supplies, and released to 2.2e-5, 1.2e-8 and 5.7e-3 nA at tt, ss and ff. The drift bench's mismatch run, where 2 of 30 samples once stalled at -40 C, finished all 30 samples with VREF within 9.4 mV of its trimmed value over temperature (``make signoff`` on the commit that carries this file).
   * - R4
     - With gains solved from the linearized core, and the a to b legs counted, the untrimmed sigma of the plan's budget came to 8 mV. At ff a -3 sigma sample then reads 552 mV at code 16, and code 31 reaches only 593 mV.
     - serious
     - The design bench mismatch_terms gives each device group's share of the sigma from the kit's mismatch parameters (doc/notes/mismatch-budget.md). It put 16.2 mV of the first cut's 19.3 mV on the OTA loads and fold devices, 7.3 mV on the a and b legs and 5.4 mV on the OTA pair. The OTA pair is now 16u/8u (16u/16u at first, halved for supply rejection, see D2), its loads 4u/10u on 1 MOhm rhigh source resistors, its fold devices 8u/20u, the a and b legs 10u/25u (250 um2) and the output leg four 3.77u/10u units. The core was reworked for drift (E1, D4), and its lift sinks now set most of the sigma.
     - Locked rows untrimmed_sigma and accuracy_mismatch, project row accuracy_mismatch_corners (30 seeds at ss_m40c_1v08 and ff_85c_1v32), design bench mismatch_terms.
     - Open. On the first-cut core the resized OTA and mirror reached 6.85 mV. On the core reworked for drift, drawn and extracted, the untrimmed sigma is 16.0 mV at tt_27c_1v20, and 15.9 and 16.0 mV at ss and ff over the 30 seeds of the trim runs (``make signoff`` on the commit that carries this file; 17.2, 17.0 and 17.5 mV on the schematic, lift sink mismatch note). accuracy_mismatch is met at typical (598.69 to 601.63 mV); at ss and ff 1 and 12 of 30 samples cannot be trimmed, and accuracy_mismatch_corners stands in signoff/pending.
   * - R5
     - The 15 to 16 step is one LSB plus three switch on-resistances (3.9 mV), which leaves 0.05 mV of the 2 mV band. Segment mismatch adds 0.6 to 1 mV of step sigma, so a sample whose target lies in that step passes or fails by its seed.
     - serious
     - Every segment of sb_trim runs through an always-on dummy switch equal to its shunt, so the on-resistance cancels. Segments carry 21 um2 of rhigh per LSB, built from a 5.5 um x 7.84 um unit.
     - Locked row accuracy_mismatch, ``trim.step_max_lsb``, and the block bench trim_steps, whose figures no row judges.
     - Met at typical on the block. The block bench trim_steps, run by ``signoff sim signoff/semper_bias.toml trim_steps`` on the schematic (signoff 1.6c), gave steps of 0.994 to 1.017 LSB at tt_27c_1v20, 0.990 to 1.014 LSB at ss_m40c_1v08 and 0.938 to 1.034 LSB at ff_85c_1v32, where shunt leakage lowers the 15 to 16 carry step, the smallest at every corner. Its 300-seed mismatch run at tt_27c_1v20 (``--samples 300``) gave that carry step 0.817 to 1.225 LSB with a sigma of 0.066 LSB, about 0.2 mV. In ``make signoff`` on the commit that carries this file every corner trimmed to 598.8 to 600.1 mV and all 30 typical samples to 598.69 to 601.63 mV; at ss and ff some samples fall outside the trim range (R4).
   * - R6
     - At the slow corner R6 grows by 1.56 (code 31, wcs, -40 C). With the slew left to the OTA, the wake then takes 30 to 35 us.
     - moderate
     - The loop crosses near 75 kHz at typical with a 5 pF Miller capacitor. That is below the 250 kHz the plan asked, because the d1 and vg poles sit near 300 kHz. The tail injection was cut to 60 nA, because a larger tail current raised the OTA transconductance during start-up and made the loop ring.
     - Locked rows wake_pd and wake_ramp at every corner.
     - Met by the wake rows, not by the plan's f_u. ramp_us and pd_us read 12.7 and 16.1 us at tt_27c_1v20, 17.1 and 14.6 us at ss_m40c_1v08 and 15.2 and 15.9 us at ff_85c_1v32 on the extracted core, against 25 us and the project's 20 us margin. The loop bench put f_u at 45.4 kHz (tt), 63.1 kHz (ss) and 41.6 kHz (ff), below the plan's 250 kHz; the Miller capacitor, raised to 5.6 pF for the resized OTA and mirror, is 5.1 pF since the extracted core's wiring slowed the ramp wake at ss to 20.05 us (extracted wiring and wake note), and the injectors carry the slew (``make signoff`` on the commit that carries this file).
   * - R7
     - Core poles at three times f_u, a Miller zero near 1.8 f_u and a vg pole from 3 to 4 pF of mirror gates leave 8 to 35 degrees of phase margin.
     - moderate
     - The Miller capacitor is about 5 pF (cap_cmim, 58 um x 58 um) with an rhigh nulling resistor of about 200 kOhm. The first cut with 1 pF had a negative phase margin. The output sink was first biased from vg, which closed a second, positive loop. It held the loop gain near 0 dB from 100 to 400 kHz, and the loop rang for 10 us after a kick although the phase margin read 80 degrees. The bias leg is now degenerated and the output device runs wide.
     - Locked row stability at every corner, through the loop bench (Middlebrook double injection at the OTA output).
     - Met at every corner: 71.1 degrees at tt_27c_1v20, 66.8 at ss_m40c_1v08, 68.0 at ff_85c_1v32 on the extracted core (``make signoff`` on the commit that carries this file).
   * - R8
     - If the offset raises vg, ngspice can converge on the zero state. VREF is then 0 V and couples to VDD only through a junction, and an AC bench reads about 60 dB of rejection and passes.
     - moderate
     - Every AC and DC bench includes one nodeset file, generated from every node of the macro at the end of a settled transient at ss_m40c_1v08; hints for the main nodes alone did not converge at the slow corner. The loop and psrr benches print vref_op_mv, and the wake bench compares its final values with its operating point.
     - Project rows loop_operating_point and psrr_operating_point, 558 to 652 mV.
     - Met at every corner: 599.1 mV (tt), 646.0 mV (ss) and 573.7 mV (ff) in both benches (``make signoff`` on the commit that carries this file). At some crossings of doc/crossings.md the decks still reach their operating point only through the transient fallback, and their figures there are void (listed in signoff/pending).
   * - C1
     - A core left dead after PD falls holds VREF at its own final value of zero. The settling rows wake_pd and wake_ramp can then pass although the core never started.
     - serious
     - The wake bench also takes VREF at the enabled operating point and prints final_error_pct, the larger deviation of the two final values from it. startup_yield is gated at a minimum of 1.
     - Project row wake_final (0.5 %) at every corner, project row startup_yield.
     - Fixed. final_error_pct is at most 6.7e-5 % at every corner (``make signoff`` on the commit that carries this file).
   * - C2
     - The pMOS common-source output of the OTA can only raise vg, and nothing else pulls vg down from VDD after PD falls.
     - serious
     - A third injector leg (xmik, xmkd and xmkp in sb_startup) sinks about 0.4 uA from vg until release.
     - Locked rows wake_pd and wake_ramp, project rows wake_final and startup_yield.
     - Fixed. The wake settles at every corner (``make signoff`` on the commit that carries this file, see R6 and D1).
   * - C3
     - A process corner can move the untrimmed VREF at code 16 far enough that mismatch then pushes samples out of the trim range, and no row held the process shift on its own.
     - moderate
     - Project row trim_centre holds VREF at code 16 without mismatch to 575 to 635 mV at every process corner.
     - Project row trim_centre.
     - Row added, missed at ss and ff: 599.1 mV (tt), 641.4 mV (ss) and 565.5 mV (ff) on the extracted core (``make signoff`` on the commit that carries this file; 602.7, 644.9 and 569.0 mV on the schematic). The core reworked for drift moves the untrimmed VREF with the threshold of M2 (untrimmed process spread note), and with the untrimmed sigma of R4 the samples at ss and ff that fall outside the trim range miss accuracy_mismatch_corners. Both rows stand in signoff/pending. The crossed resistor corners run outside CI (doc/crossings.md) and read 678.6 mV (ss, bcs) and 530.2 mV (ff, wcs) on the extracted core.
   * - C4
     - The plan left the OTA output open between a pMOS common source and a stage that drives a pMOS diode mastering the mirror.
     - moderate
     - None needed. The OTA output is built as a pMOS common source, and the diode-master form is not used.
     - Locked rows stability and psrr_10k, on the form as built.
     - Handled.

Second round
============

The first cut was simulated at its operating points (DC at -40, 27 and 85 C at each locked corner, code 16), and what that showed revised the plan's core, start-up and project rows. The plan so revised was read once more against the specification. Findings E1 to E4 come from the first cut's runs, D1 to D5 from that reading. The table below gives each with its cover and status in the same form as the first round. Figures are from schematic runs of ``signoff sim --samples 0`` (one bench, the three locked corners) unless a status says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 33 18 12

   * - id
     - failing case
     - severity
     - fix as built, or reason for none
     - test or run that covers it
     - status
   * - E1
     - The translinear squarer does not square. Its product I_in I_3 / (I_F I_4) read 0.86 to 1.15 against the 2.0 of its sizes, and I6/I2 stayed at 0.69 to 0.78 at every temperature, so the correction was only an extra PTAT current and the drift read 517, 237 and 994 ppm/C.
     - serious
     - The loop moved to sg13_hv devices in weak inversion, fed from hv mirrors, with R4 = R5 = R2. The loop diode and output sources are lifted on rhigh towards an inversion coefficient of 0.1, and a leak that only the g3 power-down switch had is matched at the x sink master (drift design note, attempts 5 to 19).
     - Design bench core_terms, locked rows drift and vref_range at the three corners.
     - Drift met: 57.0, 124.7 and 131.2 ppm/C at tt, ss and ff, with vref_range 2.3, 5.1 and 7.3 mV on the extracted core (``make signoff`` on the commit that carries this file; 52.6, 118.7 and 135.2 ppm/C on the schematic). The plan's own targets for the loop are not: the product stays 12 to 15 % above its design value and I6/I2 at 27 C is 0.857 (ss), 0.946 (tt) and 1.021 (ff) (core_terms, drift design note).
   * - E2
     - The pair ran in moderate inversion, so (V(b) - V(d1)) / T rose 16 % over temperature and VREF bowed by 5 to 7 mV.
     - serious
     - The pair unit is 4.2u/3u, which keeps M2 at an inversion coefficient of 0.29 at ff and 85 C. M1's drain is lifted above its gate by Rl and a PTAT sink, so M1 stays saturated with 5.7 VT of drain-source voltage there.
     - core_terms, drift rows, the stretch row drift_typical.
     - Fixed. core_terms gives a bow of -0.50, +0.42 and -2.53 mV at tt, ss and ff, within the 3 mV of the plan. The stretch figure at typical is 57.0 ppm/C against 40 on the extracted core and stays printed as missed.
   * - E3
     - The slope of V(b) moves with process, so VREF's slope ran from -0.02 to +0.82 mV/K from ss to ff and no single trim at 27 C could hold 150 ppm/C at both.
     - serious
     - The correction and the first-order balance R2/R1 were set at the three corners together on the drift bench (R1 404 um, R2 to R5 688 um).
     - core_terms at three corners, the drift rows, the crossings.
     - Drift met at the three locked corners. The chord slope still spreads by 0.149 mV/K from ss to ff against the plan's 0.13, and the untrimmed VREF at code 16 leaves the trim_centre window at ss and ff (untrimmed process spread note).
   * - E4
     - The untrimmed sigma was 19.1 mV against a budget of 5.5 mV, and 2 of 30 mismatch samples rested at -40 C in a state where the pair is off, which a VREF window counted as started.
     - serious
     - The OTA and mirror were resized with the design bench mismatch_terms (mismatch budget note). The start-up releases on a copy of M2's current (xmsb), so the flat state cannot release it, and the startup bench judges started on the pair's current at its settled value.
     - untrimmed_sigma, accuracy_mismatch, project rows accuracy_mismatch_corners and startup_yield_cold, drift_spread, mismatch_terms.
     - Open in part. The start-up half is fixed: startup_yield and startup_yield_cold found 30 of 30 samples started at 27 and -40 C, and drift_spread was measured over all 30 seeds at 43.1 ppm/C, none of them stalled (``make signoff`` on the commit that carries this file). The sigma is not: the core rework for drift lifts the pair's drains on PTAT sinks of their own, whose mismatch reaches VREF through the pair's offset gain of about 15, and the untrimmed sigma is 16.0 mV at typical. accuracy_mismatch is met at typical (598.69 to 601.63 mV) and accuracy_mismatch_corners is missed (1 of 30 samples at ss and 12 at ff) and stands in signoff/pending with attempts 20 to 23 (lift sink mismatch note).
   * - D1
     - The OTA cannot pull vg down, and a pull-down of 0.4 uA on about 10 pF would take 17 us for 0.7 V at ss and -40 C.
     - serious
     - Not built as the plan sized it. A pull-down of 3 to 4 uA slewed vg past the operating point in 0.6 us and the core died after release, because the Miller capacitor loads vg only once the OTA is biased (pulldown slew note). The supply-driven leg sinks 0.2 to 0.6 uA and a second sink copies the leaker master (0.12 to 0.38 uA), which rises when hot.
     - Locked rows wake_pd and wake_ramp, project rows wake_pd_margin and wake_ramp_margin (20 us).
     - Met by the rows. wake_pd read 16.1, 14.6 and 15.9 us and wake_ramp 12.7, 17.1 and 15.2 us at tt, ss and ff on the extracted core, under the 20 us margin (``make signoff`` on the commit that carries this file). Two crossings still take more than 25 us: 27.9 us after PD and 27.3 us after the ramp at ss, bcs, -40 C, 1.08 V, and 26.6 us after the ramp at ff, wcs, 85 C, 1.08 V (doc/crossings.md, extracted wiring and wake note, listed in signoff/pending).
   * - D2
     - Lowering the mirror legs' gm/I for matching costs saturation voltage that the OTA tail, sharing vg, must match, and more gate area on vg slows the loop.
     - moderate
     - The a and b legs are 10u/25u, the output leg four 3.77u/10u units, and the OTA tail 2u/10u. The pair's wells stay on VDD and the pair is 16u/8u, because at 16u/16u its gate capacitance to the well coupled the supply into a and b and cost 6 dB below the specification at ss (pair-well supply rejection note).
     - mismatch_terms, untrimmed_sigma, stability, psrr_10k, the crossing at ss, -40 C, 1.08 V.
     - psrr_10k read 41.0, 33.2 and 43.6 dB and the phase margin 71.1, 66.8 and 68.0 degrees at tt, ss and ff on the extracted core (``make signoff`` on the commit that carries this file). The a and b legs count 4.2 mV of the untrimmed sigma (mismatch_terms, lift sink mismatch note, attempt 22). At ss, 85 C and 1.08 V with typical passives the rejection reads 28.3 dB (doc/crossings.md, listed in signoff/pending).
   * - D3
     - The rule of poles at eight times f_u cannot hold at d1 once M1 grows for matching, but d1 is a pole-zero doublet.
     - moderate
     - d1 is budgeted by its phase at f_u. The pair unit was set to 4.2u/3u for a faster doublet (drift design note, attempt 16).
     - Locked row stability, wake rows.
     - Met. The phase margins are given under D2 (``make signoff`` on the commit that carries this file).
   * - D4
     - Near the bottom of weak inversion M1's gate-source voltage falls below 4 VT at ff and 85 C, a cascode tied to the diode cannot lift M1's drain, and a lift by a drop adds its own mismatch.
     - moderate
     - M1 and M2 drains are lifted by Rl times a PTAT sink current each. The lift holds headroom and drift, but each sink's threshold mismatch becomes pair offset (lift sink mismatch note).
     - core_terms, mismatch_terms, accuracy_mismatch.
     - Open. Each lift sink got an rhigh source resistor (attempt 22), which halved the sinks' share of the untrimmed sigma from 28.4 to 14.5 mV (mismatch_terms at tt_27c_1v20), but M2 (9.4 mV) and every other core term still pass the pair's offset gain of about 15. accuracy_mismatch_corners stands in signoff/pending.
   * - D5
     - A leaker of (VDD - VGS) / R follows the supply and the sense does not, so at ss, -40 C and 1.32 V the first cut never released, its injector stayed on at 0.83 uA and VREF swung from 590 to 734 mV through the wake.
     - serious
     - The leaker is a peaking source on its own master, nVT ln(I1 A2 / (A1 I2)) / R, which follows I_M2 over temperature and resistor corners and the supply only through the logarithm (leaker follows supply note).
     - Project rows wake_pd_crossed, wake_ramp_crossed, release_crossed, inject_once_crossed and wake_final_crossed at ss, -40 C, 1.32 V and their hot twins at ff, 85 C, 1.08 V; doc/crossings.md.
     - Met at the two crossings of the configuration: after PD 16.9 and 18.2 us, after the ramp 20.1 and 17.2 us, the injector fired once and released to 1.3e-8 and 5.7e-3 nA on the extracted core (``make signoff`` on the commit that carries this file). Over the 24 crossings of doc/crossings.md the injector fired once in every wake.

Drawn core
==========

The core was drawn by layout/sb_core.py and its extracted netlist put in place of its schematic in every whole-circuit bench. Findings L1 to L4 come from the first runs of the drawn core; they are given in the same form. Figures are from ``signoff run signoff/sb_core.toml`` and ``make signoff`` on the commit that carries this file unless a status says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 33 18 12

   * - id
     - failing case
     - severity
     - fix as built, or reason for none
     - test or run that covers it
     - status
   * - L1
     - The first GDS broke M3.d and Pin.f_M3 (a one-stub track), V2.b (two vias across a wide track) and LU.a (well ties without nSD, and ten pMOS units between two ties).
     - moderate
     - Shortest track of 1 um with its label inside, vias across a wide track spaced by Vn.a plus Vn.b, nSD on the well ties, a tie after every five pMOS units; the script checks every MOS row's ties before it writes the GDS (core layout first DRC note).
     - drc of signoff/sb_core.toml (the kit's KLayout deck).
     - Fixed. No violation; LVS matches 87 devices and 14 ports.
   * - L2
     - Resistors drawn as straight segments joined in Metal1 gave the extraction about 100 joint nodes with tiny capacitances. A 35 us transient of the drift deck took 11.2 s against 5.0 s on the schematic, and the first full run was stopped after 18 minutes, still in the drift bench at 5 to 7 minutes a sample.
     - serious
     - Each rhigh is one bent PCell with both heads on one side; the schematic gives the same l and b, chosen so that the kit's leff equals the design length (resistor joints note).
     - lvs of signoff/sb_core.toml (l, w and b), the CI run time.
     - Fixed. One pass of ``make signoff`` took 609 s on 8 cores with the drawn core, and takes about 13 minutes since the model, logic and flow benches and their faults were added.
   * - L3
     - The extraction renames the core's devices, so the wake and startup decks, which read M2 and a unit of M1 by name, gave no value.
     - serious
     - The wake deck reads the mirror's leg into b; the startup deck judges the pair by V(g2) - V(g1), which in weak inversion sets the ratio of M2's current to a unit's (extracted probe names note). core_terms and mismatch_terms run with ``signoff sim --schematic``.
     - Project rows startup_yield, startup_yield_cold and the wake rows.
     - Fixed. 30 of 30 samples started at 27 and -40 C; gate_ratio read 11.4 to 15.2 over those 60 runs against the bound of 4.
   * - L4
     - The extracted wiring (30 to 90 fF on each inner net) slowed the ramp wake at ss_m40c_1v08 to 20.05 us, over the project's 20 us margin; the schematic had 19.6 us.
     - moderate
     - Spines moved to the side of the ports with wider spacing, and the Miller capacitor set to 58 um (about 5.1 pF), which lifts f_u by about 10 %; 54 um rang after PD (extracted wiring and wake note).
     - Project rows wake_pd_margin and wake_ramp_margin, locked row stability.
     - Fixed. 17.1 us after the ramp and 14.6 us after PD at ss, with a phase margin of 66.8 degrees there.

Model, logic and datasheet
==========================

The model, the logic benches and the datasheet's curves change no block of the macro, so they needed no new review of the plan. Their first runs showed the cases M1 to M4 below; the figures come from ``make signoff`` on the commit that carries this file unless a status names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 33 18 12

   * - id
     - failing case
     - severity
     - fix as built, or reason for none
     - test or run that covers it
     - status
   * - M1
     - The model bench read each core loop point after a 40 us wake. At ss_m40c_1v08 and 85 C the core settles with a time constant near 3 us, and the output current was still moving at the read, so the fitted terms were not those of the settled loop.
     - moderate
     - Each point is read after 60 us (model bench loop settling note), and the bench stops when the output current moved by more than 1e-4 of itself over the last 10 us, or when V(a) - V(d1) is under two thermal voltages.
     - Locked row model_agreement at every corner.
     - Fixed. The model meets the transistors within 0.08, 0.07 and 0.25 mV at tt, ss and ff over -40 to 85 C.
   * - M2
     - The flow's KLayout deck marks 13 density rules on routed sb_ctrl (Activ, GatPoly and Metal1 to Metal5 density and fill). The stock fill reaches 13 to 17 % on Metal2 to TopMetal2 and places none on Metal1, Activ or GatPoly.
     - minor
     - None in the block. The rules are chip-wide (global and 800 um windows), which a block of seven cells on a 100 um die cannot meet with its own fill. The markers are printed as flow.density_markers, kept out of flow.violations, and listed in signoff/pending (flow density rules note).
     - flow bench, locked row flow_violations.
     - Open, left to the fill of the macro and the chip. flow_violations is 0 with no routing DRC and no antenna violation.
   * - M3
     - The rejection curve of the datasheet has its minimum between the two frequencies that the rows judge: 12.0 dB at 178 kHz at ss_m40c_1v08, against 28.6 dB at 398 kHz at tt_27c_1v20 and 29.3 dB at 112 kHz at ff_85c_1v32. Supply ripple in that band reaches VREF with the least attenuation at the slow corner.
     - moderate
     - None. The specification judges rejection at 10 kHz (33.2 dB at ss) and, as a stretch, at 1 MHz (31.7 dB at ss), and both hold. The dip lies above the loop's unity-gain frequency at ss (63.1 kHz, loop bench), and its mechanism has not been analysed further. The datasheet shows the curve at the three corners so that the transceiver's supply filter can be chosen against it.
     - psrr bench, its curve in the datasheet.
     - Reported, no row.
   * - M4
     - Output noise from .noise at tt_27c_1v20, code 16, is 4.80 uV/sqrt(Hz) at 1 kHz, 218 uV rms from 0.1 to 10 Hz and 979 uV rms from 10 Hz to 100 kHz, high for a reference. The mirror legs, the OTA input pair and the core's rhigh resistors contribute most at 10 kHz, by an exploration deck not kept.
     - moderate
     - None. The specification sets no noise limit. The figures and the spectrum's shape are given in the datasheet, and a check shows that the kit's rhigh model makes thermal noise (1.0001 times sqrt(4kTR)), so the figure is not lowered by a silent resistor.
     - noise and rhigh_noise benches, ``make noise`` outside CI, on commit 5ba21a2.
     - Reported, no row.

Every corner
============

The landed macro was then run at the plain MOS corners, at the crossed passives and from states that the locked benches do not start from (P1 to P6), and the revised plan was read once more against those runs (H1 to H5). The fixes of P1 to P3 and H1 to H3 are the level-shift core and the narrow output leg, and P7 gave the shift a PTAT share. The figures come from ``make signoff`` on commit 0dbb8cc, whose circuit and layout are those of the commit that carries this file, unless a status names another run, and the crossing figures from ``make crossings`` on commit 61bf41b, the same circuit (doc/crossings.md).

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 33 18 12

   * - id
     - failing case
     - severity
     - fix as built, or reason for none
     - test or run that covers it
     - status
   * - P1
     - The untrimmed VREF at code 16 with typical passives was 656.8 mV at ss and 544.9 mV at ff, a ratio of 1.205 against the 1.190 that the trim can take into 598 to 602 mV. At ff no code reached 598 mV (588.5 mV at code 31). With crossed passives it was 678.6 mV (ss, bcs) and 530.2 mV (ff, wcs). The locked corners pair MOS and passive corners that pull against each other, so the locked accuracy row passed.
     - serious
     - The level-shift core and the narrow output leg (P2, P3) bring ss and ff with typical passives to 644.85 and 565.99 mV, a ratio of 1.139. R6's base is 84 whole units, 0.6 of a unit above the geometric centre of ss and ff, because 83 units would leave the untrimmed VREF at typical under 594 mV.
     - Project rows accuracy_plain_corners in signoff/process_window.toml; the trim table of doc/crossings.md (``make crossings-trim``).
     - Fixed with typical passives: 599.44, 599.24, 599.32 and 599.90 mV at ss, sf, fs and ff. Open with crossed passives: 608.99 mV at code 0 (ss, bcs) and 597.78 mV at code 31 (ff, wcs), in signoff/pending.
   * - P2
     - Every offset reached VREF with a gain near 15 (17.09 VREF per mV at the OTA input in core_terms), because the lift currents returned through R1 and R2 I_PTAT fell to 47 mV. The untrimmed sigma was 16.0 mV over 30 seeds, and 12 of 30 samples at ff_85c_1v32 could not be trimmed.
     - serious
     - A level shift of Rl times a copy of the leg current, put into the drain by a pMOS source on vg and taken from the gate by an nMOS sink, so that neither R1 nor the PTAT copy carries it. Five attempts reached a gain of 10.83 and a sigma of 8.77 mV on the schematic before the output leg changed. The PTAT term, the offset across R1 weighted by R2/R1 = 3.26, limits the gain, and the sigma follows the gain (offset gain note).
     - core_terms gain_dvref_dvos; untrimmed_sigma; accuracy_mismatch_corners.
     - Improved, open against the plan's gain of 8 and sigma of 6 mV: the gain is 12.34 (core_terms on the schematic, commit 0dbb8cc) and the untrimmed sigma 10.9 mV over 30 seeds, listed in signoff/pending as offset-gain. accuracy_mismatch_corners is met: 598.33 to 601.49 mV at ss_m40c_1v08 and 598.42 to 601.62 mV at ff_85c_1v32.
   * - P3
     - The untrimmed VREF differed by 24.5 mV between ss and sf and by 22.9 mV between fs and ff, read as an OTA offset that moves with the pMOS corner.
     - moderate
     - The OTA's offset does not move (-0.10 to -0.13 mV at every corner). The kit's sf and fs corners carry half an nMOS step, which makes most of the difference. The output leg is built from 0.84u/2.5u units stacked four high, whose ratio to the a leg rises with pMOS speed through the kit's width term and cancels that half step. Keepers hold the stack's inner nodes in power-down (pMOS share note).
     - The trim table at ss, sf, fs and ff; accuracy_plain_corners.
     - Fixed: 0.18 mV between ss and sf and -3.36 mV between fs and ff. A wafer whose pMOS sits at its edge with a typical nMOS carries the output leg's term in full (-16 mV at ss, +24 mV at ff, pmos_share on the schematic of commit 5caaff3), within the trim range.
   * - P4
     - The loop and rejection decks took ngspice's transient fallback at several crossings. At ss, -40 C, 1.08 V with typical passives it stopped at VREF 649.0 mV and gave 34.7 degrees and 22.6 dB, and the crossings table called the case void.
     - serious
     - Each AC deck settles the macro by a wake of its own at the corner and solves the operating point from that state. The point counts only within 0.5 % of the wake's final VREF and with M2 within 2 % of its settled current, and a log that shows the transient fallback fails the run (AC operating point note).
     - loop, psrr and noise at the locked corners and at every crossing.
     - Fixed. At all 24 crossings the loop and psrr decks solved within 0.0002 % of their wake's VREF. At ss, -40 C, 1.08 V with typical passives the core gives 50.6 degrees and 38.8 dB there.
   * - P5
     - A second stable enabled state: at ss with bcs passives the DC solution sits at VREF 0.995 V (-40 C, 1.08 V) and 1.207 V (85 C, 1.32 V), and a transient started there holds it for 200 us.
     - serious
     - Not yet built. The recover bench and the start-up or OTA change that removes the state are open.
     - The recover rows (not yet written).
     - Open, listed in signoff/pending as high-state.
   * - P6
     - The rejection at 10 kHz missed 30 dB and the wake missed 25 us at some crossings.
     - serious
     - None yet. The level-shift core changed both; the crossings were run again on it.
     - The crossings table.
     - Partly fixed. The rejection at 10 kHz is at least 30.8 dB and the wake at most 21.9 us after PD and 23.0 us after the ramp at every crossing. Open: the phase margin at two slow crossings with bcs passives at 1.08 V (39.3 degrees at -40 C, 49.3 at 85 C), listed in signoff/pending as crossing-pm.
   * - H1
     - The gain formula of the plan left out the move of V(b) with I2, a factor 1 + x. At W/L near 1 the floor is about 8, not 5.5.
     - serious
     - The corrected formula gives a floor near 8.8 for the level-shift pair (M2's gate-source voltage near 155 mV, R2/R1 = 3.26). The correction's part and the body effect of the pair's common source took the measured gain to 10.83, and the shift's PTAT share (P7) to 12.34 (offset gain note).
     - core_terms prints gain_dvref_dvos and its parts at tt_27c_1v20, code 16.
     - Open with P2.
   * - H2
     - A cascode with its own bias cannot keep M1 saturated, so a level shift outside R1's path is needed.
     - moderate
     - The level shift of P2, its current a share of the leg current and a copy of I_PTAT (P7). M1 keeps at least 4.2 VT of drain-source voltage at 85 C at every MOS corner with typical and paired passives.
     - core_terms; mismatch_terms (groups shift_sink, shift_source and shift_res); drift rows.
     - Fixed. The shift sinks are the largest term of the sigma (6.71 mV of a 10.09 mV root sum, mismatch_terms on the schematic of commit f18f4c4).
   * - H3
     - The plan's window target did not follow from its own terms: a pMOS share of +-4 mV left ss and ff with typical passives outside the trim.
     - serious
     - The pMOS term is held within +-2 mV at the kit's corners (P3), and R6 is centred (P1).
     - accuracy_plain_corners; the trim table.
     - Fixed with typical passives, with about 14.5 mV of room at ss and 13.1 mV at ff, the distance of the untrimmed VREF to the value that code 0 or code 31 brings to the edge of the window (code ratios 0.913 and 1.082 of the crossed-passive trim runs). The crossed passives stay outside, as section 4.1 of the plan expects.
   * - H4
     - A recover row measured against the run's own final value would pass a macro that falls into the high state and stays.
     - serious
     - Not yet built; the recover bench is to be judged against the VREF and M2 current recorded before the forced state.
     - The recover rows (not yet written).
     - Open with P5.
   * - H5
     - The window of 558 to 652 mV on the AC operating point rejected the right state at the crossed passives and admitted an unsettled one.
     - moderate
     - The window is judged only at the three locked corners, and at any corner the bench fails unless its operating point is within 0.5 % of its own settling wake's VREF, with M2 within 2 %.
     - loop_operating_point and psrr_operating_point at the locked corners; loop and psrr at every crossing.
     - Fixed.
   * - P7
     - Drift near 205 ppm/C at ff with typical passives, M1 at 2.9 VT at 85 C.
     - serious
     - Part of the shift current copies I_PTAT, and R1 and R4 are retuned (M1 headroom note).
     - drift_fast_typical, plain-corner configuration.
     - Fixed, 114 to 118 ppm/C.
   * - P8
     - The model as shipped missed the transistors by 3.8 mV at typical, its defaults older than the level-shift core.
     - moderate
     - ``make model-defaults`` writes them from the model bench at tt_27c_1v20.
     - model_shipped.
     - Fixed, 0.42 mV.
