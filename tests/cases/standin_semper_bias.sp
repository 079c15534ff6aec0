* ==============================================================================
* standin_semper_bias.sp  Resistive stand-in for the semper_bias top level
* ==============================================================================

.subckt semper_bias VDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF
xdrive4  shunt4  TRIM4  VDD  VSS  sg13g2_inv_1
xdrive3  shunt3  TRIM3  VDD  VSS  sg13g2_inv_1
xdrive2  shunt2  TRIM2  VDD  VSS  sg13g2_inv_1
xdrive1  shunt1  TRIM1  VDD  VSS  sg13g2_inv_1
xdrive0  shunt0  TRIM0  VDD  VSS  sg13g2_inv_1
xladder  VDD  VSS  PD  vg  VREF  shunt4  shunt3  shunt2  shunt1  shunt0  standin_ladder
.ends semper_bias
