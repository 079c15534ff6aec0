* ==============================================================================
* sb_startup.sp  Start-up injector and power-down switches
* ==============================================================================
.subckt sb_startup VDD VSS pd pdb vg tail b o1 nb d1 pp p4 gin nr g3 r4 r5 VREF

* ------------------------------------------------------------------------------
* Release sense on M2
* ------------------------------------------------------------------------------
* The sense copies half the current of M2 (gate on core node b), so the
* release needs the pair itself to conduct. A release decided on the mirror
* current let the core stop with a and b near 0.15 V, M1 and M2 off and the
* mirror at half its current; M2 carries almost nothing there.
xmsb   sp   b    VSS  VSS sg13_lv_nmos w=1u l=12u    $ half of M2, same length
xmspa  sp   sp   VDD  VDD sg13_lv_pmos w=0.5u l=2u   $ small, so sp follows fast
xmspb  sen  sp   VDD  VDD sg13_lv_pmos w=0.5u l=2u

* leaker
* The leaker is a peaking source, nVT ln(I1 A2 / (A1 I2)) / R, which follows
* I_M2 = nVT ln 8 / R1 over temperature and the resistor corners. The master
* current I1 = (VDD - VGS) / R reaches it only through the logarithm. Both
* halves on set the release near 0.7 of the settled M2 current; once released
* only the weak half is left, which re-arms near 0.2 of it, below the dip while
* the injectors fade out.
xslb   lbt  pd   VDD  VDD sg13_lv_pmos w=1u l=0.5u   $ master off in power-down
xrlb   lbt  lg   VSS rhigh w=0.5u l=1350u            $ about 4 MOhm
xmlg   lg   lg   VSS  VSS sg13_lv_nmos w=1u l=4u     $ master, about 0.2 uA
xmlka  sen  lg   lsa  VSS sg13_lv_nmos w=1u l=8u     $ weak half, always on
xrlsa  lsa  VSS  VSS rhigh w=0.5u l=2400u
xmlkb  sen  lg   lks  VSS sg13_lv_nmos w=1u l=8u     $ strong half, off once released
xmlks  lks  senb lsb  VSS sg13_lv_nmos w=0.5u l=0.5u
xrlsb  lsb  VSS  VSS rhigh w=0.5u l=650u

* release logic
* sen is held low in power-down, so injection starts at the PD edge. The
* nMOS here and the vg pull-down return to pd instead of VSS: pd is low while
* enabled and at VDD in power-down, where they then hold no drain-source
* voltage and leak nothing. The NAND
* with pdb pulls inj up weakly, so the injectors fade out over about 3 us; a
* faster fade let the OTA lift vg past its operating point and the core fell
* back to the flat state and fired again.
xmi1p  senb sen  VDD  VDD sg13_lv_pmos w=0.3u l=2u   $ long channels limit the
xmi1n  senb sen  pd   VSS sg13_lv_nmos w=0.3u l=2u   $ crowbar current
xmi2p  inj  senb VDD  VDD sg13_lv_pmos w=0.15u l=60u $ weak pull-up, slow fade
xmi3p  inj  pdb  VDD  VDD sg13_lv_pmos w=0.3u l=2u
xmi2n  inj  senb nd   VSS sg13_lv_nmos w=0.3u l=2u
xmi3n  nd   pdb  pd   VSS sg13_lv_nmos w=0.3u l=2u

* vg pull-up above the OTA input range
* The OTA output hold lets vg overshoot after release. At ss, -40 C and
* 1.08 V a and b then rose above 0.6 V, the input pair of the OTA cut off and
* the core stayed at VREF 993 mV. xmcb turns off once b nears that range,
* and xmex then pulls vg up until b is back inside it.
xmcb   cb   b    VDD  VDD sg13_lv_pmos w=1u l=1u     $ on at every operating point
xmcs   cb   lg   pd   VSS sg13_lv_nmos w=1u l=8u     $ half of I1, returns to pd
xmex   vg   cb   VDD  VDD sg13_lv_pmos w=0.3u l=8u   $ weak, so the release holds

* ------------------------------------------------------------------------------
* Injector legs
* ------------------------------------------------------------------------------
* All three legs conduct while inj is low and stop once the core runs. The b
* leg steers the OTA whatever the sign of its offset, the tail leg biases the
* OTA before the mirror conducts, and the pull-down leg discharges vg, which
* the pMOS output stage of the OTA can only raise.
* OTA output held off
* Once the mirror biases the OTA, its output stage answers a pull on vg through
* the Miller capacitor and cancels it, so vg crept at about 10 mV/us and the
* wake took up to 32 us hot. xmio lifts o1 weakly while injecting, so the
* pull-down moves vg unopposed, and fades with the other legs.
xmio   o1   inj  VDD  VDD sg13_lv_pmos w=0.15u l=40u
xmit   tail inj  VDD  VDD sg13_lv_pmos w=0.15u l=100u $ into the OTA tail, 44 to 68 nA
xmib   b    inj  VDD  VDD sg13_lv_pmos w=0.2u l=150u  $ into node b, 38 nA at ss and -40 C
xmik   kd   inj  VDD  VDD sg13_lv_pmos w=0.2u l=32u  $ pull-down bias
xmkd   kd   kd   VSS  VSS sg13_lv_nmos w=1u l=2u     $ pull-down master
xmkp   vg   kd   pd   VSS sg13_lv_nmos w=1u l=2u     $ sinks 0.2 to 0.6 uA from vg

* vg pull-down from the leaker master
* xmik follows the supply and weakens when hot, where the wake after PD took
* up to 30 us at 1.08 V. This sink copies I1, which rises 2 times from -40 to
* 85 C, and stops at release; it returns through pd like xmkp.
xmkl   vg   lg   kl   VSS sg13_lv_nmos w=1u l=4u     $ I1, 0.12 to 0.38 uA
xmkls  kl   senb pd   VSS sg13_lv_nmos w=1u l=0.5u   $ only while injecting

* ------------------------------------------------------------------------------
* Power-down switches
* ------------------------------------------------------------------------------
* pMOS gates go to VDD, nMOS gates and VREF to VSS. The switches on VREF and
* on the pair's gates discharge into pdb, which is low in power-down and at
* VDD while enabled: their gate-source voltage is then negative and each leaks
* well under 1 nA at ff and 85 C. With the source on VSS they leaked 2 to 5 nA
* there whatever the channel length. The OTA's nMOS sources return to pd, and
* its sink gate nb goes to VSS: their gate-source voltage is then -VDD. With
* nb pulled up to pd instead the sinks turned on hard at the PD edge and the
* wake after PD took 21 to 24 us. The OTA's tail goes low: with the loads on
* pd the tail and the pair's drains otherwise floated between off devices and
* the slow corner's power-down operating point did not converge. Pulled up
* instead, the pair's gates tunnelled 40 nA.
xsvg   vg   pdb  VDD  VDD sg13_lv_pmos w=1u l=0.5u   $ mirror off
xso1   o1   pdb  VDD  VDD sg13_lv_pmos w=0.5u l=0.5u $ OTA output stage off
xspp   pp   pdb  VDD  VDD sg13_lv_pmos w=0.5u l=0.5u $ PTAT master off
xsp4   p4   pdb  VDD  VDD sg13_lv_pmos w=0.5u l=0.5u $ squarer output off
xssen  sen  pd   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u $ sense node low
xssp   sp   pdb  VDD  VDD sg13_lv_pmos w=0.5u l=0.5u $ sense master off
xsb    b    pd   pdb  VSS sg13_lv_nmos w=0.5u l=0.5u $ pair gates
xsd1   d1   pd   pdb  VSS sg13_lv_nmos w=0.5u l=0.5u
xsnb   nb   pd   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u $ OTA sink gate
xstl   tail pd   pdb  VSS  sg13_lv_nmos w=0.5u l=0.5u $ OTA tail low, so the pair's drains cannot float
xsnr   nr   pd   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u $ translinear gates
xsgin  gin  pd   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u
xsg3   g3   pd   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u
xsr4   r4   pd   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u $ replica gates
xsr5   r5   pd   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u
xskd   kd   pd   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u $ pull-down gate
xsref  VREF pd   pdb  VSS sg13_lv_nmos w=1u l=0.5u   $ output to ground

.ends sb_startup
