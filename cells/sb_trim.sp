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
* 92 units (184 kOhm) from out down to n5. VREF is re-centred by changing this
* count, each unit moving it by 1 %.
XRb01 out  b01  VSS rhigh        w={wu} l={lu} b=0
XRb02 b01  b02  VSS rhigh        w={wu} l={lu} b=0
XRb03 b02  b03  VSS rhigh        w={wu} l={lu} b=0
XRb04 b03  b04  VSS rhigh        w={wu} l={lu} b=0
XRb05 b04  b05  VSS rhigh        w={wu} l={lu} b=0
XRb06 b05  b06  VSS rhigh        w={wu} l={lu} b=0
XRb07 b06  b07  VSS rhigh        w={wu} l={lu} b=0
XRb08 b07  b08  VSS rhigh        w={wu} l={lu} b=0
XRb09 b08  b09  VSS rhigh        w={wu} l={lu} b=0
XRb10 b09  b10  VSS rhigh        w={wu} l={lu} b=0
XRb11 b10  b11  VSS rhigh        w={wu} l={lu} b=0
XRb12 b11  b12  VSS rhigh        w={wu} l={lu} b=0
XRb13 b12  b13  VSS rhigh        w={wu} l={lu} b=0
XRb14 b13  b14  VSS rhigh        w={wu} l={lu} b=0
XRb15 b14  b15  VSS rhigh        w={wu} l={lu} b=0
XRb16 b15  b16  VSS rhigh        w={wu} l={lu} b=0
XRb17 b16  b17  VSS rhigh        w={wu} l={lu} b=0
XRb18 b17  b18  VSS rhigh        w={wu} l={lu} b=0
XRb19 b18  b19  VSS rhigh        w={wu} l={lu} b=0
XRb20 b19  b20  VSS rhigh        w={wu} l={lu} b=0
XRb21 b20  b21  VSS rhigh        w={wu} l={lu} b=0
XRb22 b21  b22  VSS rhigh        w={wu} l={lu} b=0
XRb23 b22  b23  VSS rhigh        w={wu} l={lu} b=0
XRb24 b23  b24  VSS rhigh        w={wu} l={lu} b=0
XRb25 b24  b25  VSS rhigh        w={wu} l={lu} b=0
XRb26 b25  b26  VSS rhigh        w={wu} l={lu} b=0
XRb27 b26  b27  VSS rhigh        w={wu} l={lu} b=0
XRb28 b27  b28  VSS rhigh        w={wu} l={lu} b=0
XRb29 b28  b29  VSS rhigh        w={wu} l={lu} b=0
XRb30 b29  b30  VSS rhigh        w={wu} l={lu} b=0
XRb31 b30  b31  VSS rhigh        w={wu} l={lu} b=0
XRb32 b31  b32  VSS rhigh        w={wu} l={lu} b=0
XRb33 b32  b33  VSS rhigh        w={wu} l={lu} b=0
XRb34 b33  b34  VSS rhigh        w={wu} l={lu} b=0
XRb35 b34  b35  VSS rhigh        w={wu} l={lu} b=0
XRb36 b35  b36  VSS rhigh        w={wu} l={lu} b=0
XRb37 b36  b37  VSS rhigh        w={wu} l={lu} b=0
XRb38 b37  b38  VSS rhigh        w={wu} l={lu} b=0
XRb39 b38  b39  VSS rhigh        w={wu} l={lu} b=0
XRb40 b39  b40  VSS rhigh        w={wu} l={lu} b=0
XRb41 b40  b41  VSS rhigh        w={wu} l={lu} b=0
XRb42 b41  b42  VSS rhigh        w={wu} l={lu} b=0
XRb43 b42  b43  VSS rhigh        w={wu} l={lu} b=0
XRb44 b43  b44  VSS rhigh        w={wu} l={lu} b=0
XRb45 b44  b45  VSS rhigh        w={wu} l={lu} b=0
XRb46 b45  b46  VSS rhigh        w={wu} l={lu} b=0
XRb47 b46  b47  VSS rhigh        w={wu} l={lu} b=0
XRb48 b47  b48  VSS rhigh        w={wu} l={lu} b=0
XRb49 b48  b49  VSS rhigh        w={wu} l={lu} b=0
XRb50 b49  b50  VSS rhigh        w={wu} l={lu} b=0
XRb51 b50  b51  VSS rhigh        w={wu} l={lu} b=0
XRb52 b51  b52  VSS rhigh        w={wu} l={lu} b=0
XRb53 b52  b53  VSS rhigh        w={wu} l={lu} b=0
XRb54 b53  b54  VSS rhigh        w={wu} l={lu} b=0
XRb55 b54  b55  VSS rhigh        w={wu} l={lu} b=0
XRb56 b55  b56  VSS rhigh        w={wu} l={lu} b=0
XRb57 b56  b57  VSS rhigh        w={wu} l={lu} b=0
XRb58 b57  b58  VSS rhigh        w={wu} l={lu} b=0
XRb59 b58  b59  VSS rhigh        w={wu} l={lu} b=0
XRb60 b59  b60  VSS rhigh        w={wu} l={lu} b=0
XRb61 b60  b61  VSS rhigh        w={wu} l={lu} b=0
XRb62 b61  b62  VSS rhigh        w={wu} l={lu} b=0
XRb63 b62  b63  VSS rhigh        w={wu} l={lu} b=0
XRb64 b63  b64  VSS rhigh        w={wu} l={lu} b=0
XRb65 b64  b65  VSS rhigh        w={wu} l={lu} b=0
XRb66 b65  b66  VSS rhigh        w={wu} l={lu} b=0
XRb67 b66  b67  VSS rhigh        w={wu} l={lu} b=0
XRb68 b67  b68  VSS rhigh        w={wu} l={lu} b=0
XRb69 b68  b69  VSS rhigh        w={wu} l={lu} b=0
XRb70 b69  b70  VSS rhigh        w={wu} l={lu} b=0
XRb71 b70  b71  VSS rhigh        w={wu} l={lu} b=0
XRb72 b71  b72  VSS rhigh        w={wu} l={lu} b=0
XRb73 b72  b73  VSS rhigh        w={wu} l={lu} b=0
XRb74 b73  b74  VSS rhigh        w={wu} l={lu} b=0
XRb75 b74  b75  VSS rhigh        w={wu} l={lu} b=0
XRb76 b75  b76  VSS rhigh        w={wu} l={lu} b=0
XRb77 b76  b77  VSS rhigh        w={wu} l={lu} b=0
XRb78 b77  b78  VSS rhigh        w={wu} l={lu} b=0
XRb79 b78  b79  VSS rhigh        w={wu} l={lu} b=0
XRb80 b79  b80  VSS rhigh        w={wu} l={lu} b=0
XRb81 b80  b81  VSS rhigh        w={wu} l={lu} b=0
XRb82 b81  b82  VSS rhigh        w={wu} l={lu} b=0
XRb83 b82  b83  VSS rhigh        w={wu} l={lu} b=0
XRb84 b83  b84  VSS rhigh        w={wu} l={lu} b=0
XRb85 b84  b85  VSS rhigh        w={wu} l={lu} b=0
XRb86 b85  b86  VSS rhigh        w={wu} l={lu} b=0
XRb87 b86  b87  VSS rhigh        w={wu} l={lu} b=0
XRb88 b87  b88  VSS rhigh        w={wu} l={lu} b=0
XRb89 b88  b89  VSS rhigh        w={wu} l={lu} b=0
XRb90 b89  b90  VSS rhigh        w={wu} l={lu} b=0
XRb91 b90  b91  VSS rhigh        w={wu} l={lu} b=0
XRb92 b91  n5   VSS rhigh        w={wu} l={lu} b=0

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
