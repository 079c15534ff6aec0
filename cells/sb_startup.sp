* ==============================================================================
* sb_startup.sp  Start-up injector and power-down switches
* ==============================================================================
.subckt sb_startup VDD VSS pd pdb vg tail b o1 nb d1 pp p4 gin nr g3 r4 r5 VREF

* ------------------------------------------------------------------------------
* Release sense
* ------------------------------------------------------------------------------
* The sense copy settles near 0.1 uA and the leaker stack draws about 0.08 uA,
* so sen flips to VDD at roughly 0.75 of the settled branch current. sen is held
* low in power-down, so injection starts at the PD edge without waiting for the
* leaker. The leaker gates sit on VDD and a small switch cuts the stack, because
* their large gate area would couple the pdb edge straight into sen. An inverter and a NAND with pdb square the flip, because an injector
* left half on holds the core below its operating point and stretches the wake.
xmss   sen  vg   VDD  VDD sg13_lv_pmos w=1u l=20u    $ 1/8 of a mirror unit
xmlk1  sen  VDD  lk1  VSS sg13_lv_nmos w=0.2u l=120u $ leaker stack
xmlk2  lk1  VDD  lk2  VSS sg13_lv_nmos w=0.2u l=120u
xmlk3  lk2  VDD  lk3  VSS sg13_lv_nmos w=0.2u l=120u
xmlks  lk3  pdb  VSS  VSS sg13_lv_nmos w=0.5u l=0.5u $ cuts the leaker in power-down
xmi1p  senb sen  VDD  VDD sg13_lv_pmos w=0.3u l=2u   $ long channels limit the
xmi1n  senb sen  VSS  VSS sg13_lv_nmos w=0.3u l=2u   $ crowbar current while sen
xmi2p  inj  senb VDD  VDD sg13_lv_pmos w=0.15u l=40u $ weak pull-up, about 3 us
xmi3p  inj  pdb  VDD  VDD sg13_lv_pmos w=0.3u l=2u   $ NAND with pdb, injectors
xmi2n  inj  senb nd   VSS sg13_lv_nmos w=0.3u l=2u   $ off in power-down
xmi3n  nd   pdb  VSS  VSS sg13_lv_nmos w=0.3u l=2u

* ------------------------------------------------------------------------------
* Injector legs
* ------------------------------------------------------------------------------
* All three legs conduct while inj is low and stop once the core runs. The b
* leg steers the OTA whatever the sign of its offset, the tail leg sets the
* slew of vg, and the pull-down leg discharges vg, which the pMOS output
* stage of the OTA can only raise.
xmit   tail inj  VDD  VDD sg13_lv_pmos w=0.15u l=100u $ into the OTA tail, about 60 nA
xmib   b    inj  VDD  VDD sg13_lv_pmos w=0.15u l=100u $ into node b, about 60 nA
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
