* ==============================================================================
* sb_ctrl.sp  Power-down buffers and trim shunt drivers
* ==============================================================================

* ngspice folds node names to lower case, so the buffered power-down output is
* called pd_buf here. A port named pd would merge with the PD input and leave the
* ninth port unconnected.
.subckt sb_ctrl VDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pd_buf pdb sh4 sh3 sh2 sh1 sh0

* power-down
Xpd    pd_buf PD    VDD VSS sg13g2_buf_1    ; gates of small PD switches
Xpdb   pdb    PD    VDD VSS sg13g2_inv_1    ; gates of small PD switches

* trim shunts, high bypasses the segment
Xsh4   sh4    TRIM4 VDD VSS sg13g2_inv_1    ; one 10 um shunt gate
Xsh3   sh3    TRIM3 VDD VSS sg13g2_inv_1    ; one 10 um shunt gate
Xsh2   sh2    TRIM2 VDD VSS sg13g2_inv_1    ; one 10 um shunt gate
Xsh1   sh1    TRIM1 VDD VSS sg13g2_inv_1    ; one 10 um shunt gate
Xsh0   sh0    TRIM0 VDD VSS sg13g2_inv_1    ; one 10 um shunt gate

.ends sb_ctrl
