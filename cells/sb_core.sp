* ==============================================================================
* sb_core.sp  Subthreshold pair, replicas and PTAT-squared generator
* ==============================================================================
.subckt sb_core VDD VSS vg b d1 r4 r5 pp p4 gin nr g3 ref s

* ------------------------------------------------------------------------------
* 1:8 pair, common centroid
* ------------------------------------------------------------------------------
* One unit is 12.6u/3u, so M2 stays in weak inversion. M1's gate-source
* voltage is then only 20 to 40 mV at ff and 85 C, so each pair device has its
* drain held above its gate by a level shift. The pair's sources, R2 and R3
* return to s, which sits on Rs at about 0.13 V to give the shift sinks their
* headroom.
xm2    b   g2  s   VSS sg13_lv_nmos w=12.6u l=3u      $ centre unit, 37.8 um2 each
xm1a   d1  g1  s   VSS sg13_lv_nmos w=12.6u l=3u      $ eight units around M2
xm1b   d1  g1  s   VSS sg13_lv_nmos w=12.6u l=3u
xm1c   d1  g1  s   VSS sg13_lv_nmos w=12.6u l=3u
xm1d   d1  g1  s   VSS sg13_lv_nmos w=12.6u l=3u
xm1e   d1  g1  s   VSS sg13_lv_nmos w=12.6u l=3u
xm1f   d1  g1  s   VSS sg13_lv_nmos w=12.6u l=3u
xm1g   d1  g1  s   VSS sg13_lv_nmos w=12.6u l=3u
xm1h   d1  g1  s   VSS sg13_lv_nmos w=12.6u l=3u

* dummy ring
* The 3 x 3 of the pair, the replicas M6 and M7 in M2's row and the PTAT copy
* MNP sit in a 5 x 7 array whose outer ring and spare places are dummies.
xmd1    VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd2    VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd3    VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd4    VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd5    VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd6    VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd7    VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd8    VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd9    VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd10   VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd11   VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd12   VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd13   VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd14   VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd15   VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd16   VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd17   VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd18   VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd19   VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd20   VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd21   VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd22   VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u
xmd23   VSS VSS VSS VSS sg13_lv_nmos w=12.6u l=3u

* drain shifts
* Each pair device and replica has its drain held above its gate by Rl times a
* shift current I_sh, about 0.23 of the leg current plus 0.28 of I_PTAT. A
* pMOS source puts I_sh into the drain node and a sink takes it from the gate
* node, so neither R1 nor the PTAT copy carries it. A sink's error flows
* through Rl and reaches the pair as (Rl - 1/gm) times the current error, a
* source's error only as 1/gm times it, so the sinks are the matched devices
* that count. Rl is 2 um wide to halve its own mismatch. Larger sinks or pair
* units would match better, but their capacitance behind Rl raised the loop
* gain near f_u and cost 15 to 20 degrees of phase margin at ss and -40 C.
xrl1   d1  g1  VSS rhigh w=2u l=83.9u b=7
xrl2   b   g2  VSS rhigh w=2u l=83.9u b=7
xrs    s   VSS VSS rhigh w=2u l=17.25u b=3

* ------------------------------------------------------------------------------
* Replicas into R4 and R5
* ------------------------------------------------------------------------------
* Same unit and shift as M2, so V(r4) equals V(b) when they carry one I_PTAT.
* The output copies are 2.47/2 of the squarer's master, which brings I6 to
* I2 at 27 C.
xm6    r4  g6  s   VSS sg13_lv_nmos w=12.6u l=3u
xm7    r5  g7  s   VSS sg13_lv_nmos w=12.6u l=3u
xrl6   r4  g6  VSS rhigh w=2u l=83.9u b=7
xrl7   r5  g7  VSS rhigh w=2u l=83.9u b=7
xmp6   r4  p4  VDD VDD sg13_lv_pmos w=2.47u l=8u
xmp7   r5  p4  VDD VDD sg13_lv_pmos w=2.47u l=8u

* ------------------------------------------------------------------------------
* Shift sources and sinks
* ------------------------------------------------------------------------------
* M1 needs 4 VT across it at 85 C, where its gate-source voltage at ff with
* typical passives falls to a few mV, so the shift must reach about 130 mV
* there. A shift made from the leg current alone is flat over temperature and
* largest at ss, and at that size it lifts a and b out of the OTA's input
* range at ss, -40 C and 1.08 V. Part of I_sh is therefore a copy of I_PTAT
* (two 1u/4u units on pp into each node), which is smallest there: the shift
* rises by 12 % from -40 to 85 C at ss and by 17 % at ff. R1 is longer by the
* PTAT weight that this part adds to V(b).
xms1   d1  vg  VDD VDD sg13_lv_pmos w=2.3u l=25u    $ leg share
xms2   b   vg  VDD VDD sg13_lv_pmos w=2.3u l=25u
xms6   r4  vg  VDD VDD sg13_lv_pmos w=2.3u l=25u
xms7   r5  vg  VDD VDD sg13_lv_pmos w=2.3u l=25u
xmsm   nk  vg  VDD VDD sg13_lv_pmos w=2.3u l=25u
xmt1a  d1  pp  VDD VDD sg13_lv_pmos w=1u l=4u       $ PTAT share, 2 units
xmt1b  d1  pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmt2a  b   pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmt2b  b   pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmt6a  r4  pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmt6b  r4  pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmt7a  r5  pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmt7b  r5  pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmtma  nk  pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmtmb  nk  pp  VDD VDD sg13_lv_pmos w=1u l=4u

* The sinks are thin-oxide nMOS at an inversion coefficient near 2, whose
* current error per unit area is about a third of the hv devices' at the same
* headroom. Wider sinks in weak inversion would let s sit lower, but their
* master's gate-source voltage falls under 4 VT at ff and 85 C, and the sinks
* then carried 15 % more than the sources.
xmkm   nk  nk  VSS VSS sg13_lv_nmos w=6u l=20u
xmk1   g1  nk  VSS VSS sg13_lv_nmos w=6u l=20u
xmk2   g2  nk  VSS VSS sg13_lv_nmos w=6u l=20u
xmk6   g6  nk  VSS VSS sg13_lv_nmos w=6u l=20u
xmk7   g7  nk  VSS VSS sg13_lv_nmos w=6u l=20u

* ------------------------------------------------------------------------------
* PTAT and reference copies
* ------------------------------------------------------------------------------
xmnp   np  g2  s   VSS sg13_lv_nmos w=7u l=3u     $ I_PTAT copy of M2
xmnpc  pp  ref np  VSS sg13_lv_nmos w=2u l=2u     $ holds the copy's drain near V(b)
* Every PTAT copy is built from one 1u/4u unit, so that its ratio holds over
* temperature. A 1u/16u device beside the 2u/8u unit drifted by 10 %.
xmppa  pp  pp  VDD VDD sg13_lv_pmos w=1u l=4u     $ PTAT master, four units
xmppb  pp  pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmppc  pp  pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmppd  pp  pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmpina gin pp  VDD VDD sg13_lv_pmos w=1u l=4u     $ I_PTAT into the input diode
xmpinb gin pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmpinc gin pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmpind gin pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmp3a  g3  pp  VDD VDD sg13_lv_pmos w=1u l=4u     $ I_PTAT into M3
xmp3b  g3  pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmp3c  g3  pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmp3d  g3  pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmpxa  nx  pp  VDD VDD sg13_lv_pmos w=1u l=4u     $ I_PTAT, master of the x sink
xmpxb  nx  pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmpxc  nx  pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmpxd  nx  pp  VDD VDD sg13_lv_pmos w=1u l=4u
xmnxd  nx  nx  VSS VSS sg13_hv_nmos w=16u l=2u     $ x sink master
* The power-down switches leak out of gin and nr by about the same amount, and
* out of r4 and r5, so those pairs cancel. The one on g3 has no partner, and at
* ff and 85 C its 5 nA both starves M3 and adds to the follower, which bent
* VREF up by 5 mV. xlnx takes the matching share from the x sink.
xlnx   nx  VSS VSS VSS sg13_lv_nmos w=1u l=0.5u    $ off, twice the g3 switch: g3 enters twice
xmnx   x   nx  VSS VSS sg13_hv_nmos w=16u l=2u     $ sinks the M3 share at x
xmpr   nr  vg  VDD VDD sg13_lv_pmos w=1u l=20u    $ I_REF / 8 from the mirror
xmnr   nr  nr  VSS VSS sg13_hv_nmos w=16u l=2u     $ reference master
xmnrc  x   nr  VSS VSS sg13_hv_nmos w=16u l=2u     $ follower bias, I_REF / 8

* ------------------------------------------------------------------------------
* Up-down translinear loop
* ------------------------------------------------------------------------------
* VGS(in) + VGS(3) = VGS(F) + VGS(4), so I4 = I_PTAT^2 / I_REF at 27 C with the
* sizes below. MF and M3 share the source x, so their body effect cancels. MF
* runs 40 times sparser than the input diode to hold x above the sink's 4 VT.
xmin   gin gin y   VSS sg13_hv_nmos w=20u l=2u    $ input diode, I_PTAT
xmf    cf  gin x   VSS sg13_hv_nmos w=44u l=2u     $ follower, I_REF / 8
xm3    g3  g3  x   VSS sg13_hv_nmos w=24u l=2u    $ floating diode, I_PTAT
xm4    c4  g3  y   VSS sg13_hv_nmos w=24u l=2u    $ output, I_PTAT^2 / I_REF
xry    y   VSS VSS rhigh w=1u l=40.65u b=5         $ lifts x above the sinks, 250 um
xmp4   p4  p4  VDD VDD sg13_lv_pmos w=2u l=8u     $ output master

* drain cascodes on ref
* The drains of MF and M4 would otherwise follow VDD, and their drain-induced
* barrier lowering moved the correction current enough to cost 20 dB of supply
* rejection. The cascodes hold both drains near 0.3 V, biased from VREF, which
* is quiet and needs no bias leg of its own.
xmcf   VDD ref cf  VSS sg13_lv_nmos w=4u l=1u     $ follower cascode
xmc4   p4  ref c4  VSS sg13_lv_nmos w=4u l=1u     $ output cascode

.ends sb_core
