* ==============================================================================
* sb_trim.sp  R6 output resistor with binary trim
* ==============================================================================

.subckt sb_trim out VSS VDD sh4 sh3 sh2 sh1 sh0

* rhigh unit, 2.0 kOhm at tt and 27 C
* 5.5 um wide for 21 um2 per LSB in the series segments
.param wu = 5.5u
.param lu = 7.84u

* ------------------------------------------------------------------------------
* Base string
* ------------------------------------------------------------------------------
* 84 units (168 kOhm) from out down to n5, one device here and folded from
* the unit in the layout. VREF is re-centred by changing the count, each unit
* moving it by 1 %.
XRb    out  n5   VSS rhigh w={wu} l={84*lu} b=0           ; base, 84 units

* ------------------------------------------------------------------------------
* Trim segments
* ------------------------------------------------------------------------------
* One LSB is 1 kOhm (0.5 % of R6 at code 16). Each segment runs through an
* always-on dummy equal to its shunt, so a step is exactly the segment whatever
* the switch resistance. The LSB end sits on VSS where the nodes are lowest.
* Shunts are kept at 10 um because wider ones lose the carry steps at ff and
* 85 C to subthreshold and gate leakage.

* bit 4, 16 LSB
XRs4_1 n5   s4a  VSS rhigh        w={wu} l={lu} b=0      ; 8 units in series
XRs4_2 s4a  s4b  VSS rhigh        w={wu} l={lu} b=0
XRs4_3 s4b  s4c  VSS rhigh        w={wu} l={lu} b=0
XRs4_4 s4c  s4d  VSS rhigh        w={wu} l={lu} b=0
XRs4_5 s4d  s4e  VSS rhigh        w={wu} l={lu} b=0
XRs4_6 s4e  s4f  VSS rhigh        w={wu} l={lu} b=0
XRs4_7 s4f  s4g  VSS rhigh        w={wu} l={lu} b=0
XRs4_8 s4g  s4   VSS rhigh        w={wu} l={lu} b=0
XMd4   s4   VDD  n4  VSS sg13_lv_nmos w=10u l=0.13u ng=2  ; equal to its shunt
XMs4   n5   sh4  n4  VSS sg13_lv_nmos w=10u l=0.13u ng=2  ; 86 Ohm at ss -40 C

* bit 3, 8 LSB
XRs3_1 n4   s3a  VSS rhigh        w={wu} l={lu} b=0      ; 4 units in series
XRs3_2 s3a  s3b  VSS rhigh        w={wu} l={lu} b=0
XRs3_3 s3b  s3c  VSS rhigh        w={wu} l={lu} b=0
XRs3_4 s3c  s3   VSS rhigh        w={wu} l={lu} b=0
XMd3   s3   VDD  n3  VSS sg13_lv_nmos w=10u l=0.13u ng=2  ; equal to its shunt
XMs3   n4   sh3  n3  VSS sg13_lv_nmos w=10u l=0.13u ng=2  ; 86 Ohm at ss -40 C

* bit 2, 4 LSB
XRs2_1 n3   s2a  VSS rhigh        w={wu} l={lu} b=0      ; 2 units in series
XRs2_2 s2a  s2   VSS rhigh        w={wu} l={lu} b=0
XMd2   s2   VDD  n2  VSS sg13_lv_nmos w=10u l=0.13u ng=2  ; equal to its shunt
XMs2   n3   sh2  n2  VSS sg13_lv_nmos w=10u l=0.13u ng=2  ; 86 Ohm at ss -40 C

* bit 1, 2 LSB
XRs1_1 n2   s1   VSS rhigh        w={wu} l={lu} b=0      ; one unit
XMd1   s1   VDD  n1  VSS sg13_lv_nmos w=10u l=0.13u ng=2  ; equal to its shunt
XMs1   n2   sh1  n1  VSS sg13_lv_nmos w=10u l=0.13u ng=2  ; 86 Ohm at ss -40 C

* bit 0, 1 LSB
XRs0_1 n1   s0   VSS rhigh        w={wu} l={lu} b=0      ; 2 units in parallel
XRs0_2 n1   s0   VSS rhigh        w={wu} l={lu} b=0
XMd0   s0   VDD  VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2  ; equal to its shunt
XMs0   n1   sh0  VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2  ; 86 Ohm at ss -40 C

.ends sb_trim
