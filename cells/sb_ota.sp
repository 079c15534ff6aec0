* ==============================================================================
* sb_ota.sp  Two-stage Miller OTA holding a equal to b
* ==============================================================================
.subckt sb_ota VDD VSS inp inn vg out tail o1 nb

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* Bias is copied from vg, so the amplifier has no current of its own until
* the core runs. The start-up injector feeds the tail node directly.
xmt    tail vg   VDD  VDD sg13_lv_pmos w=2u l=10u  $ tail, half a mirror unit
xmia   da   inp  tail VDD sg13_lv_pmos w=8u l=5u   $ input pair, 40 um2 for 0.5 mV
xmib   db   inn  tail VDD sg13_lv_pmos w=8u l=5u
xmla   da   da   VSS  VSS sg13_lv_nmos w=2u l=10u  $ loads in moderate inversion,
xmlb   db   db   VSS  VSS sg13_lv_nmos w=2u l=10u  $ low gm against the pair

* current-mirror fold onto a pMOS-referenced node
xmla2  du   da   VSS  VSS sg13_lv_nmos w=2u l=10u  $ copy of the a side
xmu    du   du   VDD  VDD sg13_lv_pmos w=8u l=10u  $ pMOS load master
xmu2   o1   du   VDD  VDD sg13_lv_pmos w=8u l=10u  $ sources into o1
xmlb2  o1   db   VSS  VSS sg13_lv_nmos w=2u l=10u  $ sinks from o1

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
xmoa   out  o1   VDD  VDD sg13_lv_pmos w=8u l=10u  $ four units of xmu, so o1 sits
xmob   out  o1   VDD  VDD sg13_lv_pmos w=8u l=10u  $ at the voltage of du and the
xmoc   out  o1   VDD  VDD sg13_lv_pmos w=8u l=10u  $ fold copies without offset
xmod   out  o1   VDD  VDD sg13_lv_pmos w=8u l=10u
xmn2a  out  nb   VSS  VSS sg13_lv_nmos w=1u l=10u  $ sink, four units of the bias
xmn2b  out  nb   VSS  VSS sg13_lv_nmos w=1u l=10u
xmn2c  out  nb   VSS  VSS sg13_lv_nmos w=1u l=10u
xmn2d  out  nb   VSS  VSS sg13_lv_nmos w=1u l=10u
xmpb   nb   vg   sb   VDD sg13_lv_pmos w=3u l=10u  $ bias leg from the mirror
xrsb   sb   VDD  VSS rhigh w=1u l=600u             $ about 0.8 MOhm, degenerates it
xmnb   nb   nb   VSS  VSS sg13_lv_nmos w=1u l=10u  $ bias master

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
xcc    o1   cz   cap_cmim w=58u l=58u              $ about 5 pF, f_u near 75 kHz
xrz    cz   out  VSS rhigh w=1u l=150u             $ nulling, about 200 kOhm

.ends sb_ota
