* ==============================================================================
* dut_dc.inc  DC harness around semper_bias for trim and drift
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply through its source resistance
* ------------------------------------------------------------------------------
vsup     vsrc      0     dc {supply}
rsup     vsrc      vdd   10

* ------------------------------------------------------------------------------
* PD and TRIM drivers
* ------------------------------------------------------------------------------
* Each pin is the output of a kit inverter, so its source sits at the
* complement of the wanted level. The trim search alters vtrim0 to vtrim4.
vpd      pd_in     0     dc {supply}
vtrim4   trim4_in  0     dc 0
vtrim3   trim3_in  0     dc {supply}
vtrim2   trim2_in  0     dc {supply}
vtrim1   trim1_in  0     dc {supply}
vtrim0   trim0_in  0     dc {supply}

xpd      pd        pd_in     vdd  0  sg13g2_inv_1
xtrim4   trim4     trim4_in  vdd  0  sg13g2_inv_1
xtrim3   trim3     trim3_in  vdd  0  sg13g2_inv_1
xtrim2   trim2     trim2_in  vdd  0  sg13g2_inv_1
xtrim1   trim1     trim1_in  vdd  0  sg13g2_inv_1
xtrim0   trim0     trim0_in  vdd  0  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Macro and load
* ------------------------------------------------------------------------------
xdut     vdd  0  pd  trim4  trim3  trim2  trim1  trim0  vref  semper_bias
cload    vref      0     5p
