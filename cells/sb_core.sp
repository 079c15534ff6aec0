* ==============================================================================
* sb_core.sp  Subthreshold pair, replicas and PTAT-squared generator
* ==============================================================================
.subckt sb_core VDD VSS vg b d1 r4 r5 pp p4 gin nr g3 ref

* ------------------------------------------------------------------------------
* 1:8 pair, common centroid
* ------------------------------------------------------------------------------
* One unit is 2u/12u. The lv device has so low a threshold that a wider unit
* puts M1 below four thermal voltages of drain-source at ff and 85 C, where
* the diode leaves saturation, so the pair runs at the edge of moderate inversion.
xm2    b   b   VSS VSS sg13_lv_nmos w=2u l=12u    $ centre unit, 24 um2 each
xm1a   d1  d1  VSS VSS sg13_lv_nmos w=2u l=12u    $ eight units around M2
xm1b   d1  d1  VSS VSS sg13_lv_nmos w=2u l=12u
xm1c   d1  d1  VSS VSS sg13_lv_nmos w=2u l=12u
xm1d   d1  d1  VSS VSS sg13_lv_nmos w=2u l=12u
xm1e   d1  d1  VSS VSS sg13_lv_nmos w=2u l=12u
xm1f   d1  d1  VSS VSS sg13_lv_nmos w=2u l=12u
xm1g   d1  d1  VSS VSS sg13_lv_nmos w=2u l=12u
xm1h   d1  d1  VSS VSS sg13_lv_nmos w=2u l=12u

* dummy ring
xmd1   VSS VSS VSS VSS sg13_lv_nmos w=2u l=12u    $ sixteen around the 3 x 3 array
xmd2   VSS VSS VSS VSS sg13_lv_nmos w=2u l=12u
xmd3   VSS VSS VSS VSS sg13_lv_nmos w=2u l=12u
xmd4   VSS VSS VSS VSS sg13_lv_nmos w=2u l=12u
xmd5   VSS VSS VSS VSS sg13_lv_nmos w=2u l=12u
xmd6   VSS VSS VSS VSS sg13_lv_nmos w=2u l=12u
xmd7   VSS VSS VSS VSS sg13_lv_nmos w=2u l=12u
xmd8   VSS VSS VSS VSS sg13_lv_nmos w=2u l=12u
xmd9   VSS VSS VSS VSS sg13_lv_nmos w=2u l=12u
xmd10  VSS VSS VSS VSS sg13_lv_nmos w=2u l=12u
xmd11  VSS VSS VSS VSS sg13_lv_nmos w=2u l=12u
xmd12  VSS VSS VSS VSS sg13_lv_nmos w=2u l=12u
xmd13  VSS VSS VSS VSS sg13_lv_nmos w=2u l=12u
xmd14  VSS VSS VSS VSS sg13_lv_nmos w=2u l=12u
xmd15  VSS VSS VSS VSS sg13_lv_nmos w=2u l=12u
xmd16  VSS VSS VSS VSS sg13_lv_nmos w=2u l=12u

* ------------------------------------------------------------------------------
* Replicas into R4 and R5
* ------------------------------------------------------------------------------
* Same unit as M2, so at 27 C their gate voltage equals that of M2 when they
* carry one I_PTAT.
xm6    r4  r4  VSS VSS sg13_lv_nmos w=2u l=12u    $ replica of M2, feeds b
xm7    r5  r5  VSS VSS sg13_lv_nmos w=2u l=12u    $ replica of M2, feeds a
xmp6   r4  p4  VDD VDD sg13_lv_pmos w=2u l=8u     $ 1:1 copy of the squarer output
xmp7   r5  p4  VDD VDD sg13_lv_pmos w=2u l=8u

* ------------------------------------------------------------------------------
* PTAT and reference copies
* ------------------------------------------------------------------------------
xmnp   np  b   VSS VSS sg13_lv_nmos w=2u l=12u    $ I_PTAT copy of M2
xmnpc  pp  ref np  VSS sg13_lv_nmos w=2u l=2u     $ holds the copy's drain near V(b)
xmpp   pp  pp  VDD VDD sg13_lv_pmos w=2u l=8u     $ PTAT master
xmpin  gin pp  VDD VDD sg13_lv_pmos w=2u l=8u     $ I_PTAT into the input diode
xmp3   g3  pp  VDD VDD sg13_lv_pmos w=1u l=16u    $ I_PTAT / 4 into M3
xmpx   nx  pp  VDD VDD sg13_lv_pmos w=1u l=16u    $ I_PTAT / 4, master of the x sink
xmnxd  nx  nx  VSS VSS sg13_hv_nmos w=4u l=2u      $ x sink master
xmnx   x   nx  VSS VSS sg13_hv_nmos w=4u l=2u      $ sinks the M3 share at x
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
xmf    cf  gin x   VSS sg13_hv_nmos w=10.6u l=2u   $ follower, I_REF / 8
xm3    g3  g3  x   VSS sg13_hv_nmos w=6u l=2u     $ floating diode, I_PTAT / 4
xm4    c4  g3  y   VSS sg13_hv_nmos w=24u l=2u    $ output, I_PTAT^2 / I_REF
xry    y   VSS VSS rhigh w=1u l=250u                $ lifts x above the sinks
xmp4   p4  p4  VDD VDD sg13_lv_pmos w=2u l=8u     $ output master

* drain cascodes on ref
* The drains of MF and M4 would otherwise follow VDD, and their drain-induced
* barrier lowering moved the correction current enough to cost 20 dB of supply
* rejection. The cascodes hold both drains near 0.3 V, biased from VREF, which
* is quiet and needs no bias leg of its own.
xmcf   VDD ref cf  VSS sg13_lv_nmos w=4u l=1u     $ follower cascode
xmc4   p4  ref c4  VSS sg13_lv_nmos w=4u l=1u     $ output cascode

.ends sb_core
