* ss_m40c_1v08_typ
.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerMOShv.lib mos_ss
.lib /pdk/models/cornerRES.lib res_typ
.temp -40
