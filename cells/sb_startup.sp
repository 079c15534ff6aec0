* ==============================================================================
* sb_startup.sp  Start-up injector and power-down switches
* ==============================================================================
.subckt sb_startup VDD VSS pd pdb vg tail b o1 nb d1 pp p4 gin nr g3 r4 r5 VREF

* ------------------------------------------------------------------------------
* Release sense
* ------------------------------------------------------------------------------
* The sense copy is 1/8 of a mirror unit. The leaker copies (VDD - VGS) / R
* from its own resistor leg, so that it follows the core current over the
* resistor corners and temperature; a leaker set by its own gate drive stayed
* above the sense at ss and -40 C and never released. With both leaker halves
* on, sen flips to VDD at 0.74 of the settled current at tt, 0.84 at ss and
* -40 C and 0.64 at ff and 85 C. Once sen is high, one half is cut, so the
* injectors come back only if the core falls under about 0.4 of its current:
* without this hysteresis the dip while the injectors faded out re-armed them
* and the core relaxed with a 3 to 10 us period at ss and -40 C. sen is held
* low in power-down, so injection starts at the PD edge. An inverter and a
* NAND with pdb square the flip, because an injector left half on holds the
* core below its operating point. The NAND pulls up weakly, so the injectors
* fade out over a few us: a sudden release dropped the pull-down under the
* OTA faster than its loop could follow, and the core fell back to zero.
xmss   sen  vg   VDD  VDD sg13_lv_pmos w=1u l=20u    $ 1/8 of a mirror unit
xslb   lbt  pd   VDD  VDD sg13_lv_pmos w=1u l=0.5u   $ leaker leg off in power-down
xrlb   lbt  lg   VSS rhigh w=0.5u l=1350u            $ about 4 MOhm
xmlg   lg   lg   VSS  VSS sg13_lv_nmos w=1u l=4u     $ leaker master, about 0.2 uA
xmlka  sen  lg   VSS  VSS sg13_lv_nmos w=1u l=38u    $ leaker half, always on
xmlkb  sen  lg   lks  VSS sg13_lv_nmos w=1u l=38u    $ leaker half, off once released
xmlks  lks  senb VSS  VSS sg13_lv_nmos w=0.5u l=0.5u $ hysteresis switch
xmi1p  senb sen  VDD  VDD sg13_lv_pmos w=0.3u l=2u   $ long channels limit the
xmi1n  senb sen  VSS  VSS sg13_lv_nmos w=0.3u l=2u   $ crowbar current while sen
xmi2p  inj  senb VDD  VDD sg13_lv_pmos w=0.15u l=15u $ weak pull-up, slow fade
xmi3p  inj  pdb  VDD  VDD sg13_lv_pmos w=0.3u l=2u   $ NAND with pdb, injectors
xmi2n  inj  senb nd   VSS sg13_lv_nmos w=0.3u l=2u   $ off in power-down
xmi3n  nd   pdb  VSS  VSS sg13_lv_nmos w=0.3u l=2u

* ------------------------------------------------------------------------------
* Injector legs
* ------------------------------------------------------------------------------
* All three legs conduct while inj is low and stop once the core runs. The b
* leg steers the OTA whatever the sign of its offset, the tail leg biases the
* OTA before the mirror conducts, and the pull-down leg discharges vg, which
* the pMOS output stage of the OTA can only raise.
xmit   tail inj  VDD  VDD sg13_lv_pmos w=0.15u l=100u $ into the OTA tail, 44 to 68 nA
xmib   b    inj  VDD  VDD sg13_lv_pmos w=0.2u l=100u  $ into node b, 57 nA at ss and -40 C
xmik   kd   inj  VDD  VDD sg13_lv_pmos w=0.2u l=16u  $ pull-down bias
xmkd   kd   kd   VSS  VSS sg13_lv_nmos w=1u l=2u     $ pull-down master
xmkp   vg   kd   VSS  VSS sg13_lv_nmos w=1u l=2u     $ sinks about 0.4 uA from vg

* ------------------------------------------------------------------------------
* Power-down switches
* ------------------------------------------------------------------------------
* pMOS gates go to VDD, nMOS gates and VREF to VSS. The
* nMOS switches use 0.5 um channels to keep their leakage at ff and 85 C low.
xsvg   vg   pdb  VDD  VDD sg13_lv_pmos w=1u l=0.5u   $ mirror off
xso1   o1   pdb  VDD  VDD sg13_lv_pmos w=0.5u l=0.5u $ OTA output stage off
xspp   pp   pdb  VDD  VDD sg13_lv_pmos w=0.5u l=0.5u $ PTAT master off
xsp4   p4   pdb  VDD  VDD sg13_lv_pmos w=0.5u l=0.5u $ squarer output off
xssen  sen  pd   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u $ sense node low
xsb    b    pd   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u $ pair gates
xsd1   d1   pd   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u
xsnb   nb   pd   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u $ OTA sink gate
xsnr   nr   pd   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u $ translinear gates
xsgin  gin  pd   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u
xsg3   g3   pd   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u
xsr4   r4   pd   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u $ replica gates
xsr5   r5   pd   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u
xskd   kd   pd   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u $ pull-down gate
xsref  VREF pd   VSS  VSS sg13_lv_nmos w=1u l=0.5u   $ output to ground

.ends sb_startup
